set gds [lindex $argv end]
set folder [file dirname $gds]
set top [file rootname [file tail $gds]]

# READ, FLATTEN AND EXTRACT
# Flattened first, as signoff extract does. ext2spice on the hierarchy gives the
# devices of a nested cell lumped junction areas instead of Magic's usual split.
gds read $gds
load $top
select top cell
flatten ${top}_flat
load ${top}_flat
extract path $folder
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p $folder -o $folder/$top.spice
quit -noprompt
