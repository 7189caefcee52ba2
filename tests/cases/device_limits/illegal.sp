Devices beyond the generator limits
.param trimmed=0

.subckt mirror d g s nunit=1
xm d g s s sg13_lv_pmos w={nunit*12u} l=0.15u ng=2
.ends mirror

xwide d g 0 0 sg13_lv_nmos w=12u l=0.5u
xsplit d g 0 0 sg13_lv_nmos w=24u l=0.5u ng=3
xedge d g 0 0 sg13_lv_nmos w=20u l=10u ng=2
xlong d g vdd vdd sg13_lv_pmos w=1u l=20u
xshort d g 0 0 sg13_lv_nmos w=1u l=0.1u
xnarrow d g 0 0 sg13_lv_nmos w=0.1u l=0.13u
xthick d g 0 0 sg13_hv_nmos w=1u l=0.3u
xmany d g 0 0 sg13_lv_nmos w=101u l=0.5u ng=101
xdefault a b vdd mirror
xscaled a b vdd mirror nunit=3.2

.if (trimmed == 1)
xhidden d g 0 0 sg13_lv_nmos w=30u l=0.5u ng=2
.endif
.end
