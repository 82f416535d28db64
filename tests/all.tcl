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

# listed misses: a name, the text its failure must show, then the reason
set misses [dict create]
set listing [file join $root tests misses]
if {[info exists ::env(BM_MISSES)]} {
    set listing $::env(BM_MISSES)
}
set handle [open $listing r]
set number 0
foreach line [split [read $handle] \n] {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {[catch {llength $line} count] || $count < 3 || [string trim [lindex $line 1]] eq ""} {
        puts stderr "all.tcl: $listing line $number needs a name, {expected failure} and a reason: $line"
        exit 1
    }
    dict set misses [lindex $line 0] [list [lindex $line 1] [lrange $line 2 end]]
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

# report of one failed test, from its first line to its last
proc failure_of {text name} {
    set text \n$text\n
    set first [string first "\n==== $name " $text]
    set last [string first "\n==== $name FAILED\n" $text [expr {$first + 1}]]
    if {$first < 0 || $last < 0} {
        return ""
    }
    string range $text $first $last
}

# tally
set failed [regexp -all -inline -line {^==== (\S+) FAILED$} $text]
set failed [lmap {line name} $failed {set name}]
set unlisted {}
set listed {}
set problems {}
foreach name $failed {
    if {![dict exists $misses $name]} {
        lappend unlisted $name
        continue
    }
    lassign [dict get $misses $name] expected reason
    set report [failure_of $text $name]
    if {[regexp -line {^---- Test (generated error|setup failed|cleanup failed)} $report -> how]} {
        lappend problems "listed miss $name failed otherwise: test $how"
    } elseif {![regexp {\n---- Result was:\n(.*?)\n---- Result should have been} $report -> result]} {
        lappend problems "listed miss $name failed otherwise: no result in its report"
    } elseif {[string first $expected $result] < 0} {
        lappend problems "listed miss $name failed otherwise: its result does not show '$expected'"
    } else {
        lappend listed $name
    }
}
set passed $tcltest::numTests(Passed)
set skipped $tcltest::numTests(Skipped)
set passing [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED$} $text]
set passing [lmap {line name} $passing {set name}]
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
    puts "listed miss: $name ([lindex [dict get $misses $name] 1])"
}
foreach line $problems {
    puts "problem: $line"
}
set count [expr {[llength $unlisted] + [llength $problems]}]
puts "[llength $listed] listed misses"
puts "$passed passed, $count failed"
exit [expr {$count > 0 || $passed == 0 ? 1 : 0}]
