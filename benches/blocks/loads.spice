* CMFB LOADS ON THE DAC
* Each reference goes into its CMFB as in the filter, through a zero-volt source that reads its current.
* The CMFB's node is held at vref, where its loop would hold it, so that the reference diode works at
* its own voltage.
virefx irefx refx 0
virefy irefy refy 0
xcmfbx heldxp heldxn refx vref vref vcpx vdd 0 cmfb nsense=1 msense=2 nref=10.5 ntrack=4 kdiode=20 wint=27u ncint=3
xcmfby heldyp heldyn refy vref vref vcpy vdd 0 cmfb nsense=1 msense=2.0 nref=5.5 ntrack=4 kdiode=16 wint=12u ncint=2
xwvcpx vcpx 0 cparasitic c=8f
xwvcpy vcpy 0 cparasitic c=8f

ehold held 0 vref 0 1
rheldxp held heldxp 200
rheldxn held heldxn 200
rheldyp held heldyp 200
rheldyn held heldyn 200
