# ----------------------------------------------------------------------
# session.test   the user's session, line by line in build/session
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# The lines run exactly as typed, each as one test, in the session's own
# folder with no BM_BUILD, as the user runs them. A line that fails gives
# its message as the test's result, so a listed miss names it.
set session [file join $::bm_test_root build session]
file delete -force $session
file mkdir $session
set handle [open [file join $::bm_test_root tests cases session.tcl] r]
set lines [split [string trim [read $handle]] \n]
close $handle

set saved [use_build session_unused]
unset ::env(BM_BUILD)
set here [pwd]
cd $session
set number 0
foreach line $lines {
    incr number

    # sa_top is drawn in the session's folder before the line that checks it
    if {$number == [llength $lines]} {
        test session-3.1 {layout/sa_top.tcl builds sa_top in the session's folder from its own cells} -body {
            uplevel #0 [list source [file join $::bm_test_root layout sa_top.tcl]]
            list [file exists [file join $session sa_top.mag]] [file exists [file join $session sa_top_input.mag]]
        } -result {1 1}
    }
    test session-1.$number $line -body {
        if {[catch {uplevel #0 $line} message]} {
            return "error: $message"
        }
        return ran
    } -result ran
}
cd $here
set ::env(BM_BUILD) $saved

test session-2.1 {the session's sa_in is written into build/session} {
    file exists [file join $session sa_in.mag]
} 1
