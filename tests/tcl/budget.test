# ----------------------------------------------------------------------
# budget.test   bm::budget from schematics and the kit's model files
# ----------------------------------------------------------------------

source [file join $::bm_test_root tests common.tcl]

proc case {name} {
    file join $::bm_test_root tests cases $name
}

proc budget_of {name} {
    bm::budget [file rootname $name] -schematic [case $name] -quiet 1
}

# the kit's size factor of nfet_01v8, by hand
proc hand_factor {w l} {
    expr {(0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) * (0.001 * 56 / ($w * $l) + 0.999)}
}

set kit [bm::budget::kit tt]

# size factor

test budget-1.1 {the kit's nfet_01v8 factor at w 1.0 l 0.5 is the hand formula's 1.5056} {
    set factor [dict get [bm::budget::mismatch $kit sky130_fd_pr__nfet_01v8 1.0 0.5] factor]
    list [format %.4f $factor] [expr {abs($factor - [hand_factor 1.0 0.5]) < 1e-12}]
} {1.5056 1}

test budget-1.2 {the kit's nfet_01v8 factor at the minimum device is 4.147} {
    format %.3f [dict get [bm::budget::mismatch $kit sky130_fd_pr__nfet_01v8 0.42 0.15] factor]
} 4.147

test budget-1.3 {pfet_01v8 and nfet_01v8_lvt keep their mismatch term outside the size factor} {
    lmap model {sky130_fd_pr__pfet_01v8 sky130_fd_pr__nfet_01v8_lvt} {
        set terms [bm::budget::mismatch $kit $model 1.0 0.5]
        list [format %.6f [dict get $terms factor]] [dict get $terms inside] [format %.3f [expr {[dict get $terms a] * 1e3}]]
    }
} {{1.000000 0 5.856} {1.000000 0 5.456}}

test budget-1.4 {a factor 0.09 % off the hand formula is inside a 0.1 % tolerance} {
    set factor [dict get [bm::budget::mismatch $kit sky130_fd_pr__nfet_01v8 1.0 0.5] factor]
    format %.4f [bm::budget::compare size_factor [expr {$factor * 1.0009}] [hand_factor 1.0 0.5] 0.001]
} 1.0009

test budget-1.5 {a factor 0.11 % off the hand formula is past a 0.1 % tolerance} {
    set factor [dict get [bm::budget::mismatch $kit sky130_fd_pr__nfet_01v8 1.0 0.5] factor]
    refusal {bm::budget::compare size_factor [expr {$factor * 1.0011}] [hand_factor 1.0 0.5] 0.001}
} {size_factor: measured 1.507 against a budget of 1.506, 0.1 % off, more than 0.1 %}

# offset

test budget-2.1 {8 fingers a side of w 1.0 l 0.5 give the hand check's 3.57 mV} {
    format %.2f [expr {[dict get [budget_of budget_pair.spice] offset input_pair sigma] * 1e3}]
} 3.57

test budget-2.2 {sa_in's own schematic gives the same figure} {
    format %.2f [expr {[dict get [bm::budget sa_in -quiet 1] offset input_pair sigma] * 1e3}]
} 3.57

test budget-2.3 {a small latch pair listed first is the largest term} {
    set offset [dict get [budget_of budget_latch_larger.spice] offset]
    list [dict get $offset largest] [expr {[dict get $offset nfet_latch referred] > [dict get $offset input_pair referred]}]
} {nfet_latch 1}

test budget-2.4 {a small input pair listed last is the largest term} {
    set offset [dict get [budget_of budget_input_larger.spice] offset]
    list [dict get $offset largest] [expr {[dict get $offset input_pair referred] > [dict get $offset nfet_latch referred]}]
} {input_pair 1}

test budget-2.5 {the total is the quadrature sum of the referred terms} {
    set offset [dict get [budget_of budget_amplifier.spice] offset]
    set squares 0.0
    foreach role {input_pair nfet_latch pfet_latch} {
        set squares [expr {$squares + [dict get $offset $role referred] ** 2}]
    }
    expr {abs(sqrt($squares) - [dict get $offset total]) < 1e-15}
} 1

# energy and decision time

test budget-3.1 {the energy total is the sum of its parts, each of them positive but the bias} {
    set energy [dict get [budget_of budget_amplifier.spice] energy]
    set sum 0.0
    set signs {}
    foreach key {x_y latch tail inverters sr_latch clock bias} {
        set sum [expr {$sum + [dict get $energy $key]}]
        lappend signs [expr {[dict get $energy $key] > 0}]
    }
    list [expr {abs($sum - [dict get $energy total]) < 1e-20}] $signs
} {1 {1 1 1 1 1 1 0}}

test budget-3.2 {a bias current adds VDD times the current times the period} {
    set energy [dict get [bm::budget budget_amplifier -schematic [case budget_amplifier.spice] -quiet 1 \
                              -bias 10e-6 -period 10e-9] energy]
    format %.1f [expr {[dict get $energy bias] * 1e15}]
} 180.0

test budget-3.3 {the decision time is the clock, the two integrations, regeneration and the SR latch} {
    set decision [dict get [budget_of budget_amplifier.spice] decision]
    expr {abs([dict get $decision clock] + [dict get $decision integration] + [dict get $decision latch_integration]
              + [dict get $decision regeneration] + [dict get $decision sr_latch] - [dict get $decision total]) < 1e-21}
} 1

test budget-3.4 {every printed line is a name and a number} {
    set channel [open |[list [info nameofexecutable] << "lappend auto_path [file join $::bm_test_root tcl]
        package require benchmatch
        bm::budget budget_amplifier -schematic [case budget_amplifier.spice]"] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [expr {[llength $lines] > 20}] \
        [llength [lsearch -all -inline -not -regexp $lines {^[a-z_.]+ += [-0-9.e+]+$}]]
} {1 0}

# refusals

test budget-4.1 {a missing schematic} {
    string match {bm::budget: no schematic at *budget_missing.spice} [refusal {budget_of budget_missing.spice}]
} 1

test budget-4.2 {an instance line without its length} {
    string match {bm::budget: * line 8 is not a kit transistor with w and l: XB1 *} [refusal {budget_of budget_garbled.spice}]
} 1

test budget-4.3 {a model that is not in the kit's files} {
    refusal {budget_of budget_unknown_model.spice}
} {bm::budget: model sky130_fd_pr__nfet_09v9 is not in the kit's models_fet.spice}

test budget-4.4 {a schematic without an input pair} {
    string match {bm::budget: *budget_no_input.spice has no input pair *} [refusal {budget_of budget_no_input.spice}]
} 1

test budget-4.5 {a pair whose sides have unequal finger counts} {
    refusal {budget_of budget_unequal_sides.spice}
} {bm::budget: the sides of the pair on X and Y have 8 and 7 fingers}

test budget-4.6 {an option that does not exist} {
    string match {bm::budget: -corners is not an option*} [refusal {bm::budget sa_in -corners ss}]
} 1

# pair check against samples

test budget-5.1 {a measured sigma 14.99 % above the budget passes} {
    format %.4f [bm::budget::compare sa_in [expr {3.5729e-3 * 1.1499}] 3.5729e-3 0.15]
} 1.1499

test budget-5.2 {a measured sigma 15.01 % above the budget fails} {
    refusal {bm::budget::compare sa_in [expr {3.5729e-3 * 1.1501}] 3.5729e-3 0.15}
} {sa_in: measured 0.004109 against a budget of 0.003573, 15.0 % off, more than 15.0 %}

test budget-5.3 {a measured sigma 14.99 % below the budget passes} {
    format %.4f [bm::budget::compare sa_in [expr {3.5729e-3 * 0.8501}] 3.5729e-3 0.15]
} 0.8501

test budget-5.4 {a measured sigma 15.01 % below the budget fails} {
    string match {sa_in: measured * -15.0 % off, more than 15.0 %} \
        [refusal {bm::budget::compare sa_in [expr {3.5729e-3 * 0.8499}] 3.5729e-3 0.15}]
} 1

test budget-5.5 {an empty measurement is refused, never passed} {
    refusal {bm::budget::compare sa_in "" 3.5729e-3 0.15}
} {bm::budget::compare: sa_in needs positive numbers, not ''}

# design C against its runs

# Rows of a runs file as dicts, refused if a row is not seven fields with
# numbers where numbers belong.
proc read_runs {path} {
    set handle [open $path r]
    set rows {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7 || [lindex $fields 0] ni {offset decision}} {
            close $handle
            error "runs: row cannot be read: $line"
        }
        lassign $fields figure corner supply temp cm measured run
        foreach value [list $supply $temp $cm $measured] {
            if {![string is double -strict $value]} {
                close $handle
                error "runs: '$value' is not a number in: $line"
            }
        }
        lappend rows [dict create figure $figure corner $corner supply $supply temp $temp cm $cm \
                          measured $measured run $run]
    }
    close $handle
    return $rows
}

# The runs' schematic carries no source and drain areas, so neither does the budget.
proc design_c {row} {
    set result [bm::budget sa_top -corner [dict get $row corner] -vdd [dict get $row supply] \
                    -temp [dict get $row temp] -cm [dict get $row cm] -junctions 0 -quiet 1]
    if {[dict get $row figure] eq "offset"} {
        return [dict get $result offset total]
    }
    dict get $result decision total
}

proc against_run {figure corner temp {scale 1.0}} {
    foreach row [read_runs [case budget_design_c_runs.txt]] {
        if {[dict get $row figure] eq $figure && [dict get $row corner] eq $corner && [dict get $row temp] == $temp} {
            set name "[dict get $row run] $figure $corner [dict get $row temp] C"
            return [format %.3f [bm::budget::against $name [expr {$scale * [design_c $row]}] \
                                     [dict get $row measured] 0.30]]
        }
    }
    error "no run of $figure at $corner $temp C"
}

foreach {corner temp} {tt -40 tt 125 ss -40 ss 125 ff -40 ff 125} {
    test budget-6.offset.$corner.$temp "design C's offset at $corner, $temp C is within 30 % of its run" -body {
        refusal {against_run offset $corner $temp}
    } -match glob -result {accepted: *}
}

foreach temp {-40 27 125} {
    test budget-6.decision.$temp "design C's decision time at ss, 1.62 V, $temp C is within 30 % of CD1" -body {
        refusal {against_run decision ss $temp}
    } -match glob -result {accepted: *}
}

test budget-6.1 {budgets 29.9 % above and below a run pass, 30.1 % fail} {
    list [format %.3f [bm::budget::against run 1.299 1.0 0.30]] [format %.3f [bm::budget::against run 0.701 1.0 0.30]] \
        [refusal {bm::budget::against run 1.301 1.0 0.30}] [refusal {bm::budget::against run 0.699 1.0 0.30}] \
        [refusal {bm::budget::against run 1.0 "" 0.30}]
} {1.299 0.701 {run: budget 1.301 against a run of 1, +30.1 % off, more than 30.0 %} {run: budget 0.699 against a run of 1, -30.1 % off, more than 30.0 %} {bm::budget::against: run needs positive numbers, not ''}}

test budget-6.2 {an offset budget doubled fails against CO6} {
    string match {CO6 offset ff 125 C: budget * % off, more than 30.0 %} [refusal {against_run offset ff 125 2.0}]
} 1

test budget-6.3 {an offset budget halved fails against CO1} {
    string match {CO1 offset tt -40 C: budget * % off, more than 30.0 %} [refusal {against_run offset tt -40 0.5}]
} 1

test budget-6.4 {a decision budget doubled fails against CD1 at 27 C} {
    string match {CD1 decision ss 27 C: budget * % off, more than 30.0 %} [refusal {against_run decision ss 27 2.0}]
} 1

test budget-6.5 {a decision budget halved fails against CD1 at 125 C} {
    string match {CD1 decision ss 125 C: budget * % off, more than 30.0 %} [refusal {against_run decision ss 125 0.5}]
} 1

test budget-6.6 {a runs row without its measured figure is refused} {
    refusal {read_runs [case budget_runs_garbled.txt]}
} {runs: row cannot be read: offset      tt      1.80    -40   1.175        CO1}

test budget-6.7 {the runs file holds the six offset and three decision conditions} {
    lmap row [read_runs [case budget_design_c_runs.txt]] {dict get $row run}
} {CO1 CO2 CO3 CO4 CO5 CO6 CD1 CD1 CD1}

cleanupTests
