buffer block bench, gain at 10 MHz, high-pass corner, output common mode and sink headroom at codes 0 and 31
.include ../../spice/buffer.spice
.include ../../spice/cmfb.spice
.include ../../spice/tune_dac.spice
.include bias.spice
.include loads.spice

vsup vdd 0 {vdd}

* DRIVE AT Y
* Y's common mode is vref, through 200 Ohm a side as the core's input.
edrive drive 0 vref 0 1
vsigp sigp drive dc 0 ac 0.5
vsign sign drive dc 0 ac 0.5 180
rsrcp sigp yp 200
rsrcn sign yn 200
xwyp yp 0 cparasitic c=10f
xwyn yn 0 cparasitic c=10f

* BUFFER INTO THE ADC
xdut yp yn vbb ibuf outp outn vdd 0 buffer
xwoutp outp 0 cparasitic c=20f
xwoutn outn 0 cparasitic c=20f
cadcp outp 0 0.5p
cadcn outn 0 0.5p

.control
foreach code 0 31
  alterparam code=$code
  reset
  op
  let out_cm_v = (v(outp) + v(outn)) / 2
  let sink_headroom_v = v(outp) - @n.xdut.xsinkp.nsg13_lv_nmos[vdss]
  print out_cm_v sink_headroom_v
  destroy

  ac dec 100 10k 10g
  let gain = db((v(outp) - v(outn)) / (v(yp) - v(yn)))
  meas ac gain_10m find gain at=10meg
  let gain_3db = gain_10m - 3
  meas ac hp_hz when gain=gain_3db rise=1
  meas ac pole_hz when gain=gain_3db fall=last
  let gain_10m_db = gain_10m
  let hp_corner_mhz = hp_hz / 1e6
  let pole_ghz = pole_hz / 1e9
  print gain_10m_db hp_corner_mhz pole_ghz
  destroy
end
.endc
.end
