gm_cell block bench, gm and output conductance of one unit at the DAC's current
.include ../../spice/gm_cell.spice
.include ../../spice/cmfb.spice
.include ../../spice/tune_dac.spice
.include ../../spice/buffer.spice
.include bias.spice
.include loads.spice

vsup vdd 0 {vdd}

* BUFFER ON VBB AND IBUF
xbuffer held held vbb ibuf outbp outbn vdd 0 buffer
cadcp outbp 0 0.5p
cadcn outbn 0 0.5p

* DRIVING STAGE
.param vin=0 vout=0
edrive drive 0 vref 0 1
vsigp sigp drive dc 0 ac {vin/2}
vsign sign drive dc 0 ac {-vin/2}
rsrcp sigp inp 200
rsrcn sign inn 200

* LOAD DIODE
* A unit with its outputs on vcp is the load diode. Each side's four loads carry the current of
* one input ring at vref, which is where the CMFB sets them.
xdiode vref vref vcp vcp vcp vdd 0 gm_cell
xwvcp vcp 0 cparasitic c=8f

* UNIT UNDER TEST
* The outputs are held at vref, where the CMFB holds them in the filter, and the hold sources
* measure the short-circuit currents.
xdut inp inn outp outn vcp vdd 0 gm_cell
vholdp outp drive dc 0 ac {vout/2}
vholdn outn drive dc 0 ac {-vout/2}

.control
foreach code 0 12 31
  alterparam code=$code

  * Operating point
  alterparam vin=0
  alterparam vout=0
  reset
  op
  let id_ua = @n.xdut.xinp.nsg13_lv_nmos[ids] * 1e6
  let offset_ua = (i(vholdp) + i(vholdn)) / 2 * 1e6
  let vsd = v(vdd) - v(outp)
  let load_vdsat_v = @n.xdut.xloadp1.nsg13_lv_pmos[vdss]
  let load_headroom_mv = (vsd - 0.06 - abs(load_vdsat_v)) * 1e3
  print id_ua offset_ua load_vdsat_v load_headroom_mv
  destroy

  * Transconductance
  alterparam vin=1
  reset
  ac lin 1 10meg 10meg
  let gm_ms = real(-(i(vholdp) - i(vholdn)) / (v(inp) - v(inn))) * 1e3
  print gm_ms
  set gm_kept="$&gm_ms"
  destroy

  * Output conductance
  alterparam vin=0
  alterparam vout=1
  reset
  ac lin 1 10meg 10meg
  let gout_us = real(-(i(vholdp) - i(vholdn)) / (v(outp) - v(outn))) * 1e6
  let gain = $gm_kept * 1e3 / gout_us
  print gout_us gain
  destroy
end
.endc
.end
