set out [lindex $argv end]

# TWO-FINGER NMOS OF THE FINGERED CORE
load fingered_nmos_test
box values 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos finger w 0.76 l 0.3 nf 2 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0 botc 0 topc 1
select top cell
flatten fingered_flat
load fingered_flat

# WRITE AND EXTRACT
gds write $out/fingered_nmos_test.gds
extract path $out
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p $out -o $out/fingered_nmos_test.spice
quit -noprompt
