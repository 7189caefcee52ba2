250 MHz gm-C filter, AC response after trim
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
* OUTPUT COMMON MODE
op
let out_cm_v = (v(outp)+v(outn))/2
print out_cm_v

* Inputs' common mode against the internal reference, what the vcm servo leaves
let input_cm_error_mv = ((v(inp)+v(inn))/2 - v(xdut.vref)) * 1e3
print input_cm_error_mv

* Drain voltage above saturation of the follower sinks and of the PMOS that feeds vbb, no signal.
* The kit's PMOS reports vds and vdss as magnitudes.
let sink_headroom_mv = (@n.xdut.xbuffer.xsinkp.nsg13_lv_nmos[vds] - @n.xdut.xbuffer.xsinkp.nsg13_lv_nmos[vdss]) * 1e3
let vbb_headroom_mv = (@n.xdut.xdac.xvbb.nsg13_lv_pmos[vds] - @n.xdut.xdac.xvbb.nsg13_lv_pmos[vdss]) * 1e3
print sink_headroom_mv vbb_headroom_mv

ac dec 200 100k 2g
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))

* PASSBAND
meas ac gain_10m_db find gain at=10meg
meas ac gain_max max gain from=10meg to=1g
let peaking_db = gain_max - gain_10m_db
print peaking_db

* CORNERS
let gain_3db = gain_10m_db - 3
meas ac fc_hz when gain=gain_3db fall=last
meas ac hp_hz when gain=gain_3db rise=1
let fc_mhz = fc_hz / 1e6
let hp_corner_mhz = hp_hz / 1e6
print fc_mhz hp_corner_mhz
.endc
.end
