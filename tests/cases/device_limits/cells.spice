* Cells for the known answers of benches/device_limits.py
.param lscale=2

.subckt leaf d g s b wunit=1u fingers=2 length={lscale*0.25u}
xn d g s b sg13_lv_nmos w={wunit*fingers} l={length} ng={fingers}
.ends leaf

.subckt pair d g s b wunit=2u
xa d g s b leaf wunit={wunit*1.5} fingers=3
xb d g s b leaf
xp d g s b sg13_lv_pmos w={3MEG*2p} l={0.4m*1m}   ; 6 um and 0.4 um
.ends pair
