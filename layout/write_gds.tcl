# ----------------------------------------------------------------------
# write_gds.tcl   GDS of a built cell for hand-over
# ----------------------------------------------------------------------

set cell $::env(BM_CELL)
set folder [file normalize build/mag]
set target [file normalize [file join build views $cell.gds]]
file mkdir [file dirname $target]

cd $folder
load $cell
gds write $target
if {![file isfile $target]} {
    error "write_gds: Magic wrote no $target"
}
puts "write_gds: $target"
