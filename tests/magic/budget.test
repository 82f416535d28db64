# ----------------------------------------------------------------------
# budget.test   offset budget against seeds of the extracted pair
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
source [file join $::bm_test_root benches pair_sigma pair_sigma.tcl]

set folder [use_build budget]

test budget-1.1 {sa_in's sigma(dVth) over 200 tt_mm seeds of its extracted pair is within 15 % of bm::budget} -body {
    source [file join $::bm_test_root layout sa_in.tcl]
    set netlist [extract_flat sa_in [file join $folder extract]]
    set measured [pair_sigma::sigma [pair_sigma::run $netlist [file join $folder pair_sigma]]]
    set budget [dict get [bm::budget sa_in -quiet 1] offset input_pair sigma]
    puts [tcltest::outputChannel] [format "sa_in sigma(dVth): %.4f mV over 200 seeds, %.4f mV budgeted" \
        [expr {$measured * 1e3}] [expr {$budget * 1e3}]]
    bm::budget::compare sa_in $measured $budget 0.15
    set verdict within
} -result within
