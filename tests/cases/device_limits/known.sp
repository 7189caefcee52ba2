Known answers of the device limit evaluator
.include cells.spice
.param units={floor(7/2)}
.param wide=12U

vsup vdd 0 1.2
xtop d g 0 0 pair wunit=4u
xsolo d g vdd vdd sg13_lv_pmos w={wide} l={min(0.2u, 0.3u)} ng={units > 2 ? 4 : 1}
+ ad=1p as=1p $ three fingers of 3 um
xcap d 0 cap_cmim w=10u l=10u

* Both branches are walked
.if (units == 3)
xchosen d g 0 0 sg13_lv_nmos w=5u l=1u
.else
xother d g 0 0 sg13_lv_nmos w=7u l=2u ng=7
.endif

.control
.include nofile.spice
alterparam units=5
xignored d g 0 0 sg13_lv_nmos w=50u l=20u
.endc
.end
