Unknown parameter of the kit's MOS
xm d g 0 0 sg13_lv_nmos wf=1u l=0.5u
.end
