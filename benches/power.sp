250 MHz gm-C filter, supply power after trim
.include ../spice/gm_cell.spice
.include ../spice/cmfb.spice
.include ../spice/tune_dac.spice
.include ../spice/buffer.spice
.include ../spice/lpf_core.spice
.include ../spice/lpf_top.spice
.include fixture.spice

vsup vdd 0 {vdd}

.include search.spice

.control
* Taken from a transient, because a failed operating point falls back to a transient silently.
tran 100p 300n
meas tran idd avg i(vsup) from=200n to=300n
meas tran vsupply avg v(vdd) from=200n to=300n
let power_mw = -idd * vsupply * 1e3
print power_mw
.endc
.end
