* 250 MHz gm-C channel filter macro
.subckt lpf_top inp inn outp outn vcm ibias code4 code3 code2 code1 code0 vdd vss

* FILTER CORE
xcore inp inn xp xn yp yn vcpx vcpy vdd vss lpf_core

* COMMON-MODE FEEDBACK
* msense sets each loop's proportional gain. X is stiffer than planned, because a stiff X weakens the
* positive X to Y to X common-mode loop that Y must hold. nref puts each integrator mid-range at tt.
xcmfbx xp xn irefx vcm vcpx vdd vss cmfb nsense=1 msense=1.2 nref=5 kdiode=6 wint=27u
xcmfby yp yn irefy vcm vcpy vdd vss cmfb nsense=1 msense=1.7 nref=7 kdiode=9 wint=12u

* TUNING AND BIAS
xdac ibias code4 code3 code2 code1 code0 vcm irefx irefy vbb ibuf vdd vss tune_dac

* OUTPUT BUFFER
xbuffer yp yn vbb ibuf outp outn vdd vss buffer

* WIRE LOADS
* Estimates before layout, about 0.1 fF/um of Metal2 to Metal4 over routes of 60 to 200 um.
xwxp xp vss cparasitic c=6f
xwxn xn vss cparasitic c=6f
xwyp yp vss cparasitic c=10f
xwyn yn vss cparasitic c=10f
xwvcpx vcpx vss cparasitic c=8f
xwvcpy vcpy vss cparasitic c=8f
xwirefx irefx vss cparasitic c=10f
xwirefy irefy vss cparasitic c=10f
xwvbb vbb vss cparasitic c=15f
xwibuf ibuf vss cparasitic c=15f
xwvcm vcm vss cparasitic c=20f
xwinp inp vss cparasitic c=10f
xwinn inn vss cparasitic c=10f
xwoutp outp vss cparasitic c=20f
xwoutn outn vss cparasitic c=20f
.ends lpf_top
