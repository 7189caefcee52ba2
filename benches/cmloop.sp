250 MHz gm-C filter, loop gain of the two common-mode loops at codes 0 and 31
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
xcmfbx xp xn irefx vcm vcm vcpx vdd 0 cmfb nsense=1 msense=3.2 nref=11 ntrack=6 kdiode=20 wint=27u
xcmfby yp yn irefy inp inn vcpy vdd 0 cmfb nsense=1 msense=2.0 nref=5.5 ntrack=4 kdiode=16 wint=12u
xdac ibias code4 code3 code2 code1 code0 vcm irefx irefy vbb ibuf vdd 0 tune_dac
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
end
.endc
.end
