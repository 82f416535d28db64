# ----------------------------------------------------------------------
# offset.test   planted input sources against the offset testbench
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set folder [bench::folder offset]

# mismatch-free tt, planted 0, +2, -2 and 40 mV in series with INP
proc planted_runs {} {
    bench::once planted {
        bench::sim [file join $::folder planted] $bench::config offset \
            --samples 0 --corner tt --at planted=0,0.002,-0.002,0.04
    }
}

proc offset_at {planted} {
    bench::value [bench::log [planted_runs] tt_planted_$planted] vos_mv
}

test offset-1.1 {+2.00 mV planted at INP moves vos_mv by +2.00 +- 0.05 mV} -body {
    set shift [expr {[offset_at 0.002] - [offset_at 0.0]}]
    puts [tcltest::outputChannel] [format "offset-1.1: shift %.3f mV" $shift]
    expr {abs($shift - 2.0) <= 0.05}
} -result 1

test offset-1.2 {-2.00 mV planted at INP moves vos_mv by -2.00 +- 0.05 mV} -body {
    set shift [expr {[offset_at -0.002] - [offset_at 0.0]}]
    puts [tcltest::outputChannel] [format "offset-1.2: shift %.3f mV" $shift]
    expr {abs($shift + 2.0) <= 0.05}
} -result 1

test offset-2.1 {a flip beyond the coarse ramp is an error that signoff reports, with no figure} -body {
    set log [bench::log [planted_runs] tt_planted_0.04]
    list [dict exists [bench::values $log] vos_mv] \
        [string match "*tt planted=0.04: ngspice: Error: offset: the flip lies outside the coarse ramp*" \
             [dict get [planted_runs] output]]
} -result {0 1}
