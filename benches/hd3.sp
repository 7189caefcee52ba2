250 MHz gm-C filter, third harmonic at 10 MHz and 200 mVpp differential after trim
.include ../spice/gm_cell.spice
.include ../spice/cmfb.spice
.include ../spice/tune_dac.spice
.include ../spice/buffer.spice
.include ../spice/lpf_core.spice
.include ../spice/lpf_top.spice
.include fixture.spice

vsup vdd 0 {vdd}
.param vamp=0.2
.param fin=10meg

.include fourier.spice

.include search.spice

.control
* The coupling corner near 0.7 MHz leaves a slow tail, so the window starts after 600 ns. HD3 still rises by
* about 1 dB from this window to one at 1.2 to 1.6 us (ss_cold, 85 C, code 31), so the window is not moved
* earlier. A 250 ps step limit, 130 points a period of the third harmonic, gives HD3 within 0.01 dB of a
* 100 ps limit (ss_cold, 85 C, code 31 and ff_hot, -40 C).
tran 250p 1u 600n
meas tran is1 integ v(s1) from=600n to=1u
meas tran ic1 integ v(c1) from=600n to=1u
meas tran is3 integ v(s3) from=600n to=1u
meas tran ic3 integ v(c3) from=600n to=1u
let a1 = sqrt(is1^2 + ic1^2)
let a3 = sqrt(is3^2 + ic3^2)
let hd3_dbc = db(a3 / a1)
print hd3_dbc
.endc
.end
