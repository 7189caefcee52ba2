MOS with three nodes
xm d g 0 sg13_lv_nmos w=1u l=0.5u
.end
