* 250 MHz gm-C channel filter macro
.subckt lpf_top inp inn outp outn vcm ibias code4 code3 code2 code1 code0 vdd vss

* FILTER CORE
xcore inp inn xp xn yp yn vcpx vcpy vdd vss lpf_core

* COMMON-MODE FEEDBACK
* msense sets each loop's proportional gain and kdiode the speed of its vcp node. nref puts each integrator
* near its reference drain voltage over the corners, so that the trim PMOS carries about its copy's current.
* Y's diode current comes partly from the feedforward rings in the core, so its nref is the smaller. Both
* nodes are held at vref, where the vcm servo also puts the inputs, so every ring is biased as the replica.
xcmfbx xp xn irefx vref vref vcpx vdd vss cmfb nsense=1 msense=2 nref=10.5 ntrack=4 kdiode=20 wint=27u ncint=3
xcmfby yp yn irefy vref vref vcpy vdd vss cmfb nsense=1 msense=2.0 nref=5.5 ntrack=4 kdiode=16 wint=12u ncint=2

* TUNING AND BIAS
xdac ibias code4 code3 code2 code1 code0 inp inn vcm vref irefx irefy vbb ibuf vdd vss tune_dac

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
xwvref vref vss cparasitic c=20f
xwinp inp vss cparasitic c=10f
xwinn inn vss cparasitic c=10f
* inputs on to the vcm servo
xwrefyp inp vss cparasitic c=10f
xwrefyn inn vss cparasitic c=10f
xwoutp outp vss cparasitic c=20f
xwoutn outn vss cparasitic c=20f
.ends lpf_top
