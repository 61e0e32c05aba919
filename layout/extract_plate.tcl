# capacitance only: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract_plate.tcl
set gds [expr {[info exists ::env(PLATE_GDS)] ? $::env(PLATE_GDS) : "build/plate/plate_shield.gds"}]
set folder [file dirname $gds]
set name [file rootname [file tail $gds]]

gds read $gds
load plate_shield
cd $folder
extract path .
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $name.spice
quit -noprompt
