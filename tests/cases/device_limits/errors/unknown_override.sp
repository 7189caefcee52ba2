Override of a parameter that the subcircuit lacks
.subckt cell a b nunit=1
xm a b 0 0 sg13_lv_nmos w={nunit*1u} l=0.5u
.ends cell
xa a b cell nsense=2
.end
