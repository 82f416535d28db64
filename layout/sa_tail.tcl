# ----------------------------------------------------------------------
# sa_tail.tcl   1:2 mirror of the sense amplifier's tail
# ----------------------------------------------------------------------

package require benchmatch

bm::mirror sa_tail -dev nfet_01v8 -ratio 1:2 -pattern centroid
