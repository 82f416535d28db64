# ----------------------------------------------------------------------
# common.tcl   testbench runs through signoff sim
# ----------------------------------------------------------------------

source [file join $::bm_test_root tests common.tcl]

namespace eval bench {
    variable config [file join $::bm_test_root signoff benchmatch.toml]
    variable runs [dict create]
}

# A scratch folder of this suite, emptied once a run of the suite.
proc bench::folder {name} {
    set folder [file join $::bm_test_root build tests bench $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Runs `signoff sim CONFIG BENCH ARGS` on sa_top's schematic from the
# project's root and returns a dict of its exit status, its output, and each
# run's log by point folder. The cross-checks judge the testbenches, so they
# run the schematic even where sa_top has a layout.
proc bench::sim {out config bench args} {
    set here [pwd]
    cd $::bm_test_root
    set status [catch {exec signoff sim $config $bench --schematic --out $out {*}$args 2>@1} output]
    cd $here
    regsub {\nchild process exited abnormally$} $output {} output
    set logs [dict create]
    foreach folder [glob -nocomplain -type d -directory [file join $out spec $bench] *] {
        set log [file join $folder run.log]
        if {[file exists $log]} {
            set handle [open $log r]
            dict set logs [file tail $folder] [read $handle]
            close $handle
        }
    }
    dict create status [expr {$status ? 1 : 0}] output $output logs $logs
}

# The same run, made once however many tests read it.
proc bench::once {key script} {
    variable runs
    if {![dict exists $runs $key]} {
        dict set runs $key [uplevel 1 $script]
    }
    return [dict get $runs $key]
}

# The values printed as "name = number" in a log, the last of each name.
proc bench::values {log} {
    set result [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} $log] {
        dict set result [string tolower $name] $value
    }
    return $result
}

# One printed value, which must be a number.
proc bench::value {log name} {
    set values [values $log]
    if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
        error "no number '$name' in the log"
    }
    return [dict get $values $name]
}

# The log of one point, by its folder name.
proc bench::log {run point} {
    set logs [dict get $run logs]
    if {![dict exists $logs $point]} {
        error "no run $point; the runs are [lsort [dict keys $logs]]:\n[dict get $run output]"
    }
    return [dict get $logs $point]
}

# The configuration with some of its text replaced, written beside the runs.
proc bench::config_with {path replacements} {
    variable config
    set handle [open $config r]
    set text [read $handle]
    close $handle
    foreach {old new} $replacements {
        if {[string first $old $text] < 0} {
            error "the configuration holds no '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# The sa_top schematic read by the budget's reader, with the tt kit.
proc bench::schematic {} {
    set kit [bm::budget::kit tt]
    dict get [bm::budget::schematic $kit [file join $::bm_test_root spice sa_top.spice]] devices
}
