# ----------------------------------------------------------------------
# decision.test   flip-flop captures of the decision testbench
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set folder [bench::folder decision]

# the row's conditions, ss at -40, 27 and 125 C
proc decision_runs {} {
    bench::once decision {
        bench::sim [file join $::folder row] $bench::config decision
    }
}

# The point lines of a log: common mode, sign, time, OUTP before and after,
# the flip-flop's Q before and after, the highest of the lower output.
proc points {log} {
    set result {}
    foreach {line fields} [regexp -all -inline -line {^point\s+(.*)$} $log] {
        lappend result [regexp -all -inline {\S+} $fields]
    }
    return $result
}

test decision-1.1 {the flip-flop holds the preset and then captures the right value at every point} -body {
    set half 0.81
    set wrong {}
    set count 0
    foreach temperature {-40 27 125} {
        set log [bench::log [decision_runs] ss_temp_$temperature]
        foreach point [points $log] {
            lassign $point level sign time preset held preset_q captured_q both
            incr count
            set want [expr {$sign > 0}]
            if {($preset_q > $half) == $want || ($captured_q > $half) != $want} {
                lappend wrong "$temperature C, $level V, sign $sign: Q $preset_q then $captured_q"
            }
        }
    }
    list $count $wrong
} -result {12 {}}

test decision-1.2 {tdec_ns is the slowest of the four points in every run} -body {
    set off {}
    foreach temperature {-40 27 125} {
        set log [bench::log [decision_runs] ss_temp_$temperature]
        set slowest 0.0
        foreach point [points $log] {
            set slowest [expr {max($slowest, [lindex $point 2] * 1e9)}]
        }
        set figure [bench::value $log tdec_ns]
        puts [tcltest::outputChannel] [format "decision-1.2: %s C, tdec_ns %.4f" $temperature $figure]
        if {abs($figure - $slowest) > 1e-4 || $figure <= 0} {
            lappend off "$temperature C: $figure against $slowest"
        }
    }
    return $off
} -result {}
