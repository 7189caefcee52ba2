Unbalanced braces
xm d g 0 0 sg13_lv_nmos w={2*1u l=0.5u
.end
