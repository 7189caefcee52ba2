* CMFB LOADS ON THE DAC
* Each reference goes into its CMFB as in the filter, through a zero-volt source that reads its current.
* The CMFB's node is held at vcm, where its loop would hold it, so that the reference diode works at
* its own voltage.
virefx irefx refx 0
virefy irefy refy 0
xcmfbx heldxp heldxn refx vcm vcm vcpx vdd 0 cmfb nsense=1 msense=3.2 nref=11 ntrack=6 kdiode=20 wint=27u
xcmfby heldyp heldyn refy vcm vcm vcpy vdd 0 cmfb nsense=1 msense=2.0 nref=5.5 ntrack=4 kdiode=16 wint=12u
xwvcpx vcpx 0 cparasitic c=8f
xwvcpy vcpy 0 cparasitic c=8f

ehold held 0 vcm 0 1
rheldxp held heldxp 200
rheldxn held heldxn 200
rheldyp held heldyp 200
rheldyn held heldyn 200
