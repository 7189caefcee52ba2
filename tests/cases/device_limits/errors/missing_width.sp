MOS without a width
xm d g 0 0 sg13_lv_nmos l=0.5u
.end
