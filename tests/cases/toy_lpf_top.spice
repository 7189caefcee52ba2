* Behavioural stand-in for lpf_top, used only by the tests: an ideal Butterworth low-pass with
* fc = 200 MHz * 1.02^code * (1 + 0.001 (T - 27 C))

.subckt lpf_top inp inn outp outn vcm ibias code4 code3 code2 code1 code0 vdd vss

* COMMON MODE AND BIAS
vref ref vss 0.5
rvcm ref vcm 1k
rbias ibias vss 10k

* CODE FROM THE PINS
bcode code vss v=16*u(v(code4,vss)-v(vdd,vss)/2)+8*u(v(code3,vss)-v(vdd,vss)/2)+4*u(v(code2,vss)-v(vdd,vss)/2)
+ +2*u(v(code1,vss)-v(vdd,vss)/2)+u(v(code0,vss)-v(vdd,vss)/2)

* TWO-INTEGRATOR LOOP
.param base_fc=200e6
.param unit_gm={2*3.141592653589793*base_fc*1e-12}
cx x vss 1p
cy y vss 1p
bx vss x i=unit_gm*(1+0.001*(temper-27))*exp(v(code,vss)*ln(1.02))*(v(inp,inn)-v(y,vss)-sqrt(2)*v(x,vss))
by vss y i=unit_gm*(1+0.001*(temper-27))*exp(v(code,vss)*ln(1.02))*v(x,vss)

* OUTPUTS
bp outp vss v=0.5+v(y,vss)/2
bn outn vss v=0.5-v(y,vss)/2

.ends
