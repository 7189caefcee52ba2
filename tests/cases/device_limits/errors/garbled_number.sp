Garbled width
xm d g 0 0 sg13_lv_nmos w=12uu l=0.5u
.end
