# ----------------------------------------------------------------------
# runner.test   exit status and closing line of tests/all.tcl
# ----------------------------------------------------------------------

source [file join $::bm_test_root tests common.tcl]

# Runs the runner on a case folder; returns its exit status and last line.
proc run_cases {folder misses} {
    set script [file join $::bm_test_root tests all.tcl]
    set cases [file join tests cases runner $folder]
    set listing [file join $::bm_test_root tests cases runner $misses]
    set status [catch {exec env BM_MISSES=$listing [info nameofexecutable] $script $cases 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list [expr {$status ? [lindex $::errorCode 2] : 0}] [lindex [split [string trimright $output] \n] end]
}

test runner-1.1 {passing suite} {
    run_cases pass misses_none
} {0 {2 passed, 0 failed}}

test runner-1.2 {one failure fails the run} {
    run_cases fail misses_none
} {1 {1 passed, 1 failed}}

test runner-1.3 {a listed miss does not fail the run} {
    run_cases fail misses_fail
} {0 {1 passed, 0 failed}}

test runner-1.4 {a listed miss that passes fails the run} {
    run_cases pass misses_pass
} {1 {2 passed, 1 failed}}

test runner-1.5 {a suite that stops fails the run} {
    run_cases broken misses_none
} {1 {1 passed, 1 failed}}

test runner-1.6 {a skipped test fails the run} {
    run_cases skip misses_none
} {1 {1 passed, 1 failed}}

test runner-1.7 {a folder without suites fails} {
    lindex [run_cases empty misses_none] 0
} 1

test runner-1.8 {a listed miss that fails with another result fails the run} {
    run_cases fail misses_other
} {1 {1 passed, 1 failed}}

test runner-1.9 {a listed miss that errors fails the run} {
    run_cases error misses_error
} {1 {1 passed, 1 failed}}

test runner-1.10 {a listing without the expected failure is refused} {
    lindex [run_cases fail misses_garbled] 0
} 1

test runner-1.11 {a listed miss is printed with its reason} -body {
    set script [file join $::bm_test_root tests all.tcl]
    set listing [file join $::bm_test_root tests cases runner misses_fail]
    exec env BM_MISSES=$listing [info nameofexecutable] $script [file join tests cases runner fail]
} -match glob -result {*listed miss: fail-1.2 (the answer 7 is wrong on purpose)*}
