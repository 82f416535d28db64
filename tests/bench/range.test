# ----------------------------------------------------------------------
# range.test   common-mode range solved in the runs, against the record
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set folder [bench::folder range]

# The sizing record's table: corner temperature level low high, in V.
proc recorded {} {
    set handle [open [file join $::bm_test_root benches sizing cm_range.txt] r]
    set rows {}
    foreach line [split [read $handle] \n] {
        if {[llength $line] == 5} {
            lappend rows $line
        }
    }
    close $handle
    return $rows
}

# the decision deck at every corner and temperature of the table
proc range_runs {} {
    bench::once range {
        bench::sim [file join $::folder decision] $bench::config decision \
            --corner tt,ss,ff --at temp=-40,27,125
    }
}

test range-1.1 {both ends solved by the decision deck lie within 2 mV of the record at all 9 points} -body {
    set off {}
    set count 0
    foreach row [recorded] {
        lassign $row corner temperature level low high
        set log [bench::log [range_runs] ${corner}_temp_[format %.1f $temperature]]
        foreach {name recorded} [list cm_low $low cm_high $high] {
            incr count
            set solved [bench::value $log $name]
            if {abs($solved - $recorded) > 0.002} {
                lappend off "$corner $temperature C $name: $solved V against $recorded V"
            }
        }
    }
    list $count $off
} -result {18 {}}

test range-1.2 {the high end solved by the offset and energy decks at tt, 27 C lies within 2 mV of the record} -body {
    set high [lindex [lsearch -inline -index 0 [lsearch -all -inline -index 1 [recorded] 27] tt] 4]
    set off {}
    foreach bench {offset energy} {
        set run [bench::sim [file join $::folder $bench] $bench::config $bench --samples 0 --corner tt]
        set solved [bench::value [bench::log $run tt] cm_high]
        if {abs($solved - $high) > 0.002} {
            lappend off "$bench: $solved V against $high V"
        }
    }
    return $off
} -result {}
