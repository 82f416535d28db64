# ----------------------------------------------------------------------
# sa_in.tcl   input pair of the sense amplifier
# ----------------------------------------------------------------------

package require benchmatch

bm::pair sa_in -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBAABBA -dummies 2
