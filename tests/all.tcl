# ----------------------------------------------------------------------
# all.tcl   runs one folder of tcltest suites and totals them
# ----------------------------------------------------------------------

package require tcltest

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(BM_TESTS)]} {
    set folder $::env(BM_TESTS)
} elseif {[llength $argv] == 1} {
    set folder [lindex $argv 0]
} else {
    puts stderr "usage: tclsh tests/all.tcl FOLDER"
    exit 2
}
set folder [file normalize [file join $root $folder]]
set files [lsort [glob -nocomplain -directory $folder *.test]]
if {[llength $files] == 0} {
    puts stderr "all.tcl: no suite in $folder"
    exit 1
}

# listed misses: a name and its reason a line
set misses [dict create]
set listing [file join $root tests misses]
if {[info exists ::env(BM_MISSES)]} {
    set listing $::env(BM_MISSES)
}
set handle [open $listing r]
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    dict set misses [lindex $line 0] [lrange $line 1 end]
}
close $handle

set outputs [file join $root build tests]
file mkdir $outputs
set report [file join $outputs [file tail $folder].out]
file delete $report
tcltest::configure -outfile $report -verbose {pass body error} -singleproc 1
set ::bm_test_root $root
lappend auto_path [file join $root tcl]

set broken {}
foreach file $files {
    if {[catch {uplevel #0 [list source $file]} message]} {
        lappend broken "[file tail $file]: $message"
    }
}
flush [tcltest::outputChannel]

set handle [open $report r]
set text [read $handle]
close $handle
puts -nonewline $text

# tally
set failed [regexp -all -inline -line {^==== (\S+) FAILED$} $text]
set failed [lmap {line name} $failed {set name}]
set unlisted {}
set listed {}
foreach name $failed {
    if {[dict exists $misses $name]} {
        lappend listed $name
    } else {
        lappend unlisted $name
    }
}
set passed $tcltest::numTests(Passed)
set skipped $tcltest::numTests(Skipped)
set passing [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED$} $text]
set passing [lmap {line name} $passing {set name}]
set problems {}
foreach name [dict keys $misses] {
    if {$name in $passing} {
        lappend problems "listed miss $name passes now; take it off tests/misses"
    }
}
foreach line $broken {
    lappend problems "suite did not finish: $line"
}
if {$skipped > 0} {
    lappend problems "$skipped tests were skipped"
}
foreach name $listed {
    puts "listed miss: $name ([dict get $misses $name])"
}
foreach line $problems {
    puts "problem: $line"
}
set count [expr {[llength $unlisted] + [llength $problems]}]
puts "[llength $listed] listed misses"
puts "$passed passed, $count failed"
exit [expr {$count > 0 || $passed == 0 ? 1 : 0}]
