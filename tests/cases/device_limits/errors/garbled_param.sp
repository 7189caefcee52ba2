Garbled parameter that no device uses
.param spare={12u*}
xm d g 0 0 sg13_lv_nmos w=1u l=0.5u
.end
