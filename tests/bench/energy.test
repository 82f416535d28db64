# ----------------------------------------------------------------------
# energy.test   clock term of the energy testbench by hand
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set folder [bench::folder energy]

proc energy_run {} {
    bench::once energy {
        bench::sim [file join $::folder row] $bench::config energy
    }
}

# A model parameter of the bin that holds w and l, in SI units.
proc card_value {kit model w l key} {
    set locals [bm::budget::locals $kit $model $w $l]
    foreach card [dict get [bm::budget::device $kit $model] cards] {
        set bounds [lmap bound {lmin lmax wmin wmax} {
            bm::budget::evaluate $kit $locals [dict get $card $bound]
        }]
        lassign $bounds lmin lmax wmin wmax
        if {$l * 1e-6 >= $lmin * (1 - 1e-9) && $l * 1e-6 < $lmax * (1 - 1e-9)
            && $w * 1e-6 >= $wmin * (1 - 1e-9) && $w * 1e-6 < $wmax * (1 - 1e-9)} {
            return [bm::budget::evaluate $kit $locals [dict get $card $key]]
        }
    }
    error "no bin of $model holds w $w l $l"
}

# Capacitance that the clock supply charges in every cycle, in F. The clock
# nodes are the drains of the devices sourced from VDD_CLK. Each gate on them
# counts Cox w (l - 2 dlc) and both overlaps, and each drain on them its
# overlap twice, because its gate swings the other way. The schematic has no
# drain areas, so no junction is counted.
proc clock_capacitance {} {
    set kit [bm::budget::kit tt]
    set devices [bench::schematic]
    set nodes {}
    foreach device $devices {
        if {[dict get $device s] eq "VDD_CLK" && [dict get $device d] ni $nodes} {
            lappend nodes [dict get $device d]
        }
    }
    if {[llength $nodes] == 0} {
        error "no device of sa_top is sourced from VDD_CLK"
    }
    set total 0.0
    foreach device $devices {
        dict with device {
            set card [bm::budget::card $kit $model $w $l]
            set width [expr {$w * 1e-6}]
            if {$g in $nodes} {
                set dlc [card_value $kit $model $w $l dlc]
                set total [expr {$total + [dict get $card cox] * $width * ($l * 1e-6 - 2 * $dlc)
                                 + ([dict get $card cgso] + [dict get $card cgdo]) * $width}]
            }
            if {$d in $nodes} {
                set total [expr {$total + 2 * [dict get $card cgdo] * $width}]
            }
        }
    }
    return $total
}

test energy-1.1 {the clock term, e_fj less the VDD term, is within 10 % of C VDD^2 by hand} -body {
    set log [bench::log [energy_run] tt]
    set clock [expr {[bench::value $log e_fj] - [bench::value $log e_vdd_fj]}]
    set supply [bench::value $log supply]
    set hand [expr {[clock_capacitance] * $supply ** 2 * 1e15}]
    puts [tcltest::outputChannel] [format "energy-1.1: clock term %.2f fJ, C VDD^2 %.2f fJ, ratio %.3f" \
                                       $clock $hand [expr {$clock / $hand}]]
    expr {abs($clock / $hand - 1.0) <= 0.10}
} -result 1
