250 MHz gm-C filter, loop gain of the common-mode loops and of the vcm servo at codes 0 and 31
.include ../spice/gm_cell.spice
.include ../spice/cmfb.spice
.include ../spice/tune_dac.spice
.include ../spice/buffer.spice
.include ../spice/lpf_core.spice
.include drive.spice

vsup vdd 0 {vdd}

* MACRO WITH VCPX AND VCPY OPENED
* The instances and wire loads of lpf_top. Each vcp net is split between the load gates (x side)
* and the CMFB's diode (y side) for Tian's double injection.
xcore inp inn xp xn yp yn vcpx_load vcpy_load vdd 0 lpf_core
xcmfbx xp xn irefx vref vref vcpx vdd 0 cmfb nsense=1 msense=2 nref=10.5 ntrack=4 kdiode=20 wint=27u ncint=3
xcmfby yp yn irefy vref vref vcpy vdd 0 cmfb nsense=1 msense=2.0 nref=5.5 ntrack=4 kdiode=16 wint=12u ncint=2
xdac ibias code4 code3 code2 code1 code0 inp inn vcm vref irefx irefy vbb ibuf vdd 0 tune_dac
xbuffer yp yn vbb ibuf outp outn vdd 0 buffer
xwxp xp 0 cparasitic c=6f
xwxn xn 0 cparasitic c=6f
xwyp yp 0 cparasitic c=10f
xwyn yn 0 cparasitic c=10f
xwvcpx vcpx 0 cparasitic c=8f
xwvcpy vcpy 0 cparasitic c=8f
xwirefx irefx 0 cparasitic c=10f
xwirefy irefy 0 cparasitic c=10f
xwvbb vbb 0 cparasitic c=15f
xwibuf ibuf 0 cparasitic c=15f
xwvcm vcm 0 cparasitic c=20f
xwvref vref 0 cparasitic c=20f
xwinp inp 0 cparasitic c=10f
xwinn inn 0 cparasitic c=10f
xwrefyp inp 0 cparasitic c=10f
xwrefyn inn 0 cparasitic c=10f
xwoutp outp 0 cparasitic c=20f
xwoutn outn 0 cparasitic c=20f

* PROBES
.param vinjx=0 iinjx=0 vinjy=0 iinjy=0
vprobex vcpx_load vcpx dc 0 ac {vinjx}
iprobex 0 vcpx_load dc 0 ac {iinjx}
vprobey vcpy_load vcpy dc 0 ac {vinjy}
iprobey 0 vcpy_load dc 0 ac {iinjy}

.control
foreach code 0 31
  alterparam code=$code
  reset

  * Trim PMOS of each integral path over its reference copy, the integrator's place in its range
  op
  let x_trim_ratio = @n.xcmfbx.xtrim.nsg13_lv_pmos[ids] / @n.xcmfbx.xrefdiode.nsg13_lv_pmos[ids]
  let y_trim_ratio = @n.xcmfby.xtrim.nsg13_lv_pmos[ids] / @n.xcmfby.xrefdiode.nsg13_lv_pmos[ids]
  print x_trim_ratio y_trim_ratio
  destroy

  alterparam vinjx=1
  reset
  ac dec 40 100k 10g
  wrdata x_code{$code}_v.txt v(vcpx_load) i(vprobex)
  destroy
  alterparam vinjx=0
  alterparam iinjx=1
  reset
  ac dec 40 100k 10g
  wrdata x_code{$code}_i.txt v(vcpx_load) i(vprobex)
  destroy
  alterparam iinjx=0

  alterparam vinjy=1
  reset
  ac dec 40 100k 10g
  wrdata y_code{$code}_v.txt v(vcpy_load) i(vprobey)
  destroy
  alterparam vinjy=0
  alterparam iinjy=1
  reset
  ac dec 40 100k 10g
  wrdata y_code{$code}_i.txt v(vcpy_load) i(vprobey)
  destroy
  alterparam iinjy=0

  * The servo with the slowest driving stage and the lightest load, then the fastest and the heaviest
  set servo_speed = slow
  foreach servo_bw 10e6 1e9
    alterparam drive_cm_bw=$servo_bw
    let servo_load = 1e-12*floor($servo_bw/1e9)
    alterparam drive_cm_load=$&servo_load
    alterparam vinjs=1
    reset
    ac dec 40 1k 10g
    wrdata servo_{$servo_speed}_code{$code}_v.txt v(drvsense) i(vprobes)
    destroy
    alterparam vinjs=0
    alterparam iinjs=1
    reset
    ac dec 40 1k 10g
    wrdata servo_{$servo_speed}_code{$code}_i.txt v(drvsense) i(vprobes)
    destroy
    alterparam iinjs=0
    set servo_speed = fast
  end
  alterparam drive_cm_bw=100meg
  alterparam drive_cm_load=0.5p
end
.endc
.end
