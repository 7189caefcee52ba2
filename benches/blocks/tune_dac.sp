tune_dac block bench, unit current and bias outputs at codes 0, 12 and 31
.include ../../spice/cmfb.spice
.include ../../spice/tune_dac.spice
.include ../../spice/buffer.spice
.include bias.spice
.include loads.spice

vsup vdd 0 {vdd}

* BUFFER
* The buffer takes vbb and ibuf, with its inputs held at vref as the core holds Y.
vibuf ibuf bufin 0
xbuffer held held vbb bufin outp outn vdd 0 buffer
cadcp outp 0 0.5p
cadcn outn 0 0.5p

.control
foreach code 0 12 31
  alterparam code=$code
  reset
  op
  let unit_ua = @n.xdac.xreplica.nsg13_lv_nmos[ids] / (17 + $code) * 1e6
  let vcm_v = v(vcm)
  let servo_error_mv = (v(vcm) - v(vref)) * 1e3
  let vbb_v = v(vbb)
  let vbb_headroom_v = v(vdd) - v(vbb)
  let irefx_ua = i(virefx) * 1e6
  let irefy_ua = i(virefy) * 1e6
  let ibuf_ua = i(vibuf) * 1e6
  let ibias_v = v(ibias)
  print unit_ua vcm_v servo_error_mv vbb_v vbb_headroom_v irefx_ua irefy_ua ibuf_ua ibias_v
  destroy
end
.endc
.end
