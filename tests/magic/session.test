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
