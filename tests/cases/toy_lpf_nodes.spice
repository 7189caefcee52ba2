* Behavioural stand-in for lpf_top with differential integrating nodes, used only by the tests: the loop of
* toy_lpf_top.spice on xp, xn, yp and yn, 20 kOhm from each side of Y to vss (50 uS a side), and a gain
* of 1 + 10 (Vcm,in - 0.5 V) from the inputs' common mode.

.subckt lpf_top inp inn outp outn vcm ibias code4 code3 code2 code1 code0 vdd vss

* COMMON MODE AND BIAS
vref ref vss 0.5
rvcm ref vcm 1k
rbias ibias vss 10k

* CODE FROM THE PINS
bcode code vss v=16*u(v(code4,vss)-v(vdd,vss)/2)+8*u(v(code3,vss)-v(vdd,vss)/2)+4*u(v(code2,vss)-v(vdd,vss)/2)
+ +2*u(v(code1,vss)-v(vdd,vss)/2)+u(v(code0,vss)-v(vdd,vss)/2)

* INPUTS' COMMON MODE, from a divider that is held at DC
rcmp inp cm 1meg
rcmn inn cm 1meg
bscale scale vss v=1+10*(v(cm,vss)-0.5)

* TWO-INTEGRATOR LOOP, DIFFERENTIAL
* Each side carries half of the differential current, so a side's capacitance is 2 pF for 1 pF differential.
.param base_fc=200e6
.param unit_gm={2*3.141592653589793*base_fc*1e-12}
bgm gm vss v=unit_gm*exp(v(code,vss)*ln(1.02))
cxp xp vss 2p
cxn xn vss 2p
cyp yp vss 2p
cyn yn vss 2p
bxp vss xp i=v(gm,vss)*(v(inp,inn)-v(yp,yn)-sqrt(2)*v(xp,xn))
bxn vss xn i=-v(gm,vss)*(v(inp,inn)-v(yp,yn)-sqrt(2)*v(xp,xn))
byp vss yp i=v(gm,vss)*v(xp,xn)
byn vss yn i=-v(gm,vss)*v(xp,xn)
ryp yp vss 20k
ryn yn vss 20k

* OUTPUTS
bp outp vss v=0.5+v(scale,vss)*v(yp,yn)/2
bn outn vss v=0.5-v(scale,vss)*v(yp,yn)/2

.ends
