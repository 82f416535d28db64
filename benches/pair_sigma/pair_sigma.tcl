#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# pair_sigma.tcl   runs pair_sigma.sp on an extracted pair
# ----------------------------------------------------------------------

namespace eval pair_sigma {
    variable deck [file join [file dirname [file normalize [info script]]] pair_sigma.sp]
    variable samples 200
}

# The extracted cell and the wrapper that the deck places.
proc pair_sigma::wrapper {netlist} {
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -line {^\.subckt\s+(\S+)\s+(.*)$} $text -> cell ports]} {
        error "pair_sigma: no .subckt in $netlist"
    }
    set ports [regexp -all -inline {\S+} $ports]
    foreach port {da ga db gb s b} {
        if {$port ni $ports} {
            error "pair_sigma: $cell in $netlist has no port $port"
        }
    }
    return "$text\n.subckt pair da ga db gb s b\nXcell [join $ports " "] $cell\n.ends\n"
}

# dVth of every sample in V, from dI/gm at equal gates, by seed.
proc pair_sigma::run {netlist folder} {
    variable deck
    variable samples
    file mkdir $folder
    set handle [open [file join $folder pair.spice] w]
    puts -nonewline $handle [wrapper $netlist]
    close $handle
    file copy -force $deck [file join $folder pair_sigma.sp]

    # ngspice drops its files where it runs, so it runs in the scratch folder.
    set log [file join $folder pair_sigma.log]
    if {[catch {exec sh -c {cd "$1" && ngspice -b pair_sigma.sp > pair_sigma.log 2>&1} sh $folder} message]} {
        error "pair_sigma: ngspice failed in $folder: $message"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle

    set result {}
    foreach {line seed dvth gm} [regexp -all -inline -line {^sample\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $text] {
        if {$seed != [llength $result] + 1 || ![string is double -strict $dvth]
            || ![string is double -strict $gm] || $gm <= 0} {
            error "pair_sigma: sample line cannot be read in $log: $line"
        }
        lappend result $dvth
    }
    if {[llength $result] != $samples} {
        error "pair_sigma: $log holds [llength $result] samples, not $samples"
    }
    if {[llength [lsort -unique -real $result]] != $samples} {
        error "pair_sigma: samples in $log repeat, so the seeds gave no new draw"
    }
    return $result
}

# sample standard deviation
proc pair_sigma::sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

# command line: netlist, cell whose schematic the budget reads, scratch folder
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: pair_sigma.tcl NETLIST CELL ?FOLDER?"
        exit 2
    }
    lassign $argv netlist cell folder
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    if {$folder eq ""} {
        set folder [file join $root build pair_sigma $cell]
    }
    lappend auto_path [file join $root tcl]
    package require benchmatch
    set samples [pair_sigma::run $netlist $folder]
    set measured [pair_sigma::sigma $samples]
    set budget [dict get [bm::budget $cell -quiet 1] offset input_pair sigma]
    puts [format "pair_sigma.samples          = %d" [llength $samples]]
    puts [format "pair_sigma.sigma_dvth_mv    = %.4f" [expr {$measured * 1e3}]]
    puts [format "budget.sigma_dvth_mv        = %.4f" [expr {$budget * 1e3}]]
    if {[catch {bm::budget::compare $cell $measured $budget 0.15} ratio]} {
        puts $ratio
        exit 1
    }
    puts [format "pair_sigma.ratio            = %.4f" $ratio]
}
