# ----------------------------------------------------------------------
# run.tcl   runs the Magic script that BM_SCRIPT names
# ----------------------------------------------------------------------

if {![info exists ::env(BM_SCRIPT)]} {
    puts stderr "run.tcl: set BM_SCRIPT to the script to run"
    exit 2
}
if {[catch {uplevel #0 [list source $::env(BM_SCRIPT)]} message]} {
    puts stderr "$::env(BM_SCRIPT): $message"
    exit 1
}
exit 0
