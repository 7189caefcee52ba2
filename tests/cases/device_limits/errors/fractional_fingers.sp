Fractional number of fingers
xm d g 0 0 sg13_lv_nmos w=5u l=0.5u ng=2.5
.end
