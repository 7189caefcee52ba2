Misspelt directive
.subcircuit cell a b
xm a b 0 0 sg13_lv_nmos w=1u l=0.5u
.ends
.end
