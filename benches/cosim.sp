250 MHz gm-C filter, trimmed in the loop by trim_sar in d_cosim, then AC at the code reached
.include ../spice/gm_cell.spice
.include ../spice/cmfb.spice
.include ../spice/tune_dac.spice
.include ../spice/buffer.spice
.include ../spice/lpf_core.spice
.include ../spice/lpf_top.spice

xdut inp inn outp outn vcm ibias code4 code3 code2 code1 code0 vdd 0 lpf_top

vsup vdd 0 {vdd}

.param trimmed=0       ; 1 for the AC at the code reached
.param code=16         ; trim_sar's code out of reset
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
.param fref=10meg
.param ftest=250meg
.param tone=50m        ; differential peak to peak, each tone
.param twindow=100n
.param cint=1p
.param tstart=40n

* DRIVING STAGE
* Both tones in series on each side, on the driving stage's common mode, 200 Ohm a side. The 10 MHz tone
* starts 3.7 deg early, the lead of the output coupling (0.65 MHz at tt), so that it enters the coupling
* without a slow tail.
.include driver_cm.spice
vrefp refp drv dc 0 ac 0.5 sin(0 {tone/4} {fref} 0 0 -3.7)
vtestp sigp refp dc 0 sin(0 {tone/4} {ftest})
vrefn refn drv dc 0 ac 0.5 180 sin(0 {-tone/4} {fref} 0 0 -3.7)
vtestn sign refn dc 0 sin(0 {-tone/4} {ftest})
rsrcp sigp inp 200
rsrcn sign inn 200

* PTAT REFERENCE
bref 0 ibias i=20u*(temper+273.15)/300.15
rref ibias 0 10meg
cref ibias 0 0.2p

* ADC INPUT
cadcp outp 0 0.5p
cadcn outn 0 0.5p

* CODE PINS
rcode4 drive4 code4 1k
rcode3 drive3 code3 1k
rcode2 drive2 code2 1k
rcode1 drive1 code1 1k
rcode0 drive0 code0 1k

* CORRELATORS
* Each integrates its differential input times one sine or cosine while window is high, scaled to the
* tone's amplitude over one window, and is discharged while clear is high.
.subckt correlator inp inn window clear out freq=10meg cosine=0
bintegrate 0 out i={2*cint/twindow}*v(window)*(v(inp)-v(inn))*sin(2*pi*freq*time+pi/2*cosine) - 1m*v(clear)*v(out)
cintegrate out 0 {cint}
rleak out 0 1g
.ends correlator

* The controller is left out of the AC, because a d_cosim instance cannot start its Verilog run twice.
.if (trimmed == 0)

* CONTROLLER AND TESTER
vreset reset_level 0 pwl(0 0 10n 0 11n 1)
vstart start_level 0 pwl(0 0 {tstart} 0 {tstart+1n} 1 {tstart+40n} 1 {tstart+41n} 0)
alevels [reset_level start_level] [rst_n start] level_in
acompare [margin] [compare_above] margin_in
.model level_in adc_bridge in_low=0.5 in_high=0.5
.model margin_in adc_bridge in_low=0 in_high=0

acontroller [rst_n start compare_above] [code4_d code3_d code2_d code1_d code0_d clear_d window_d done_d fail_d] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cosim.vvp"]

aoutputs [code4_d code3_d code2_d code1_d code0_d clear_d window_d done_d fail_d]
+ [level4 level3 level2 level1 level0 clear window done fail] level_out
.model level_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* CODE DRIVERS
* The reset code holds the pins through the operating point, where the d_cosim outputs are still 0, and
* hands them to the controller at 20 ns.
vselect select 0 pwl(0 1 20n 1 21n 0)
bcode4 drive4 0 v=v(vdd)*(v(select)*{bit4}+(1-v(select))*v(level4))
bcode3 drive3 0 v=v(vdd)*(v(select)*{bit3}+(1-v(select))*v(level3))
bcode2 drive2 0 v=v(vdd)*(v(select)*{bit2}+(1-v(select))*v(level2))
bcode1 drive1 0 v=v(vdd)*(v(select)*{bit1}+(1-v(select))*v(level1))
bcode0 drive0 0 v=v(vdd)*(v(select)*{bit0}+(1-v(select))*v(level0))

* MEASUREMENT
xin10s inp inn window clear in10s correlator freq={fref} cosine=0
xin10c inp inn window clear in10c correlator freq={fref} cosine=1
xin250s inp inn window clear in250s correlator freq={ftest} cosine=0
xin250c inp inn window clear in250c correlator freq={ftest} cosine=1
xout10s outp outn window clear out10s correlator freq={fref} cosine=0
xout10c outp outn window clear out10c correlator freq={fref} cosine=1
xout250s outp outn window clear out250s correlator freq={ftest} cosine=0
xout250c outp outn window clear out250c correlator freq={ftest} cosine=1

* Gain at 250 MHz over the gain at 10 MHz plus 3 dB, so above is a positive margin. The floor keeps the
* logarithm finite while the integrators are cleared.
bmargin margin 0 v=10*log10(((v(out250s)^2+v(out250c)^2)*(v(in10s)^2+v(in10c)^2)+1e-30)
+ /((v(out10s)^2+v(out10c)^2)*(v(in250s)^2+v(in250c)^2)+1e-30)) + 3

.else

* CODE DRIVERS
ecode4 drive4 0 vdd 0 {bit4}
ecode3 drive3 0 vdd 0 {bit3}
ecode2 drive2 0 vdd 0 {bit2}
ecode1 drive1 0 vdd 0 {bit1}
ecode0 drive0 0 vdd 0 {bit0}

.endif

.control
* Trapezoidal integration for the trim, because at a 100 ps step gear's second order reads the margin
* 0.13 dB low at tt, half a code, and trapezoidal integration 0.04 dB. A 150 ps limit reads it about 0.03 dB
* lower again and takes 70 % of the time. The codes reached (8, 16, 5 at tt, ss_cold, ff_hot) were those of
* the 100 ps limit.
option method=trap
save v(inp) v(inn) v(outp) v(outn) v(start_level) v(level4) v(level3) v(level2) v(level1) v(level0)
+ v(done) v(fail) v(window) v(margin)
* Seven answers take 3.2 to 3.3 us. The stop leaves room for one check asked again, about 0.32 us at an
* unchanged code.
* The state at the end is read 10 ns before the stop, because the last time point can fall a rounding
* error short of it.
tran 150p 3.7u
set tend = 3.69u

* TRIM
meas tran start_time when v(start_level)=0.5 rise=1
let finished = v(done) + v(fail)
meas tran end_time when finished=0.5 rise=1
let trim_us = (end_time - start_time) / 1u
meas tran done_end find v(done) at=$tend
meas tran fail_end find v(fail) at=$tend
let done_without_fail = (done_end gt 0.5) * (fail_end lt 0.5)
meas tran level4_end find v(level4) at=$tend
meas tran level3_end find v(level3) at=$tend
meas tran level2_end find v(level2) at=$tend
meas tran level1_end find v(level1) at=$tend
meas tran level0_end find v(level0) at=$tend
let bit4 = level4_end gt 0.5
let bit3 = level3_end gt 0.5
let bit2 = level2_end gt 0.5
let bit1 = level1_end gt 0.5
let bit0 = level0_end gt 0.5
let code = 16*bit4 + 8*bit3 + 4*bit2 + 2*bit1 + bit0
print done_without_fail code trim_us

* MARGIN OF EACH ANSWER
* Read as the window closes. A fail ends the search early, and the measures of the answers never asked fail.
foreach answer 1 2 3 4 5 6 7 8 9
  meas tran margin_db_$answer find v(margin) when v(window)=0.01 fall=$answer
end

* AC AT THE CODE REACHED
alterparam trimmed=1
alterparam code=$&code
reset
ac dec 200 10meg 1g
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac gain_10m_db find gain at=10meg
let gain_3db = gain_10m_db - 3
meas ac fc_hz when gain=gain_3db fall=last
let fc_mhz = fc_hz / 1e6
print fc_mhz
.endc
.end
