# ----------------------------------------------------------------------
# sa_in.tcl   input pair of the sense amplifier, in its ring
# ----------------------------------------------------------------------

package require benchmatch

# The ring ties the body, so the pair needs no taps of its own.
bm::pair sa_in -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBAABBA -dummies 2 -tap none
bm::guardring -around sa_in -type ptap
