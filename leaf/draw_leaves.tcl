# ----------------------------------------------------------------------
# draw_leaves.tcl   redraws every committed leaf cell
# ----------------------------------------------------------------------

package require benchmatch

set bm::draw::generator "leaf/draw_leaves.tcl"
set folder [bm::leaf_dir]

# nfet_01v8 at the input pair's size
set w 1000
set l 500
bm::draw::pair_leaves "make leaves" nfet_01v8 $w $l $folder 1

# pfet_01v8 at the latch's size
bm::draw::pair_leaves "make leaves" pfet_01v8 2000 150 $folder 1

# guard ring corners and edge pieces
foreach type {ptap ntap} {
    bm::ring::leaves "make leaves" $type $folder 1
}
