# ----------------------------------------------------------------------
# inputs.test   bad inputs end in a reported error, never a figure
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set folder [bench::folder inputs]

# A copy of the kit whose model library is edited by a command on its text.
# Everything else is linked to the real kit.
proc kit_with {name edit} {
    set kit [file join $::env(PDK_ROOT) sky130A]
    set copy [file join $::folder $name sky130A]
    set combined [file join libs.tech combined]
    file mkdir [file join $copy $combined]
    foreach entry [glob -directory $kit *] {
        if {[file tail $entry] ne "libs.tech"} {
            file link -symbolic [file join $copy [file tail $entry]] $entry
        }
    }
    foreach entry [glob -directory [file join $kit libs.tech] *] {
        if {[file tail $entry] ne "combined"} {
            file link -symbolic [file join $copy libs.tech [file tail $entry]] $entry
        }
    }
    foreach entry [glob -directory [file join $kit $combined] *] {
        if {[file tail $entry] ne "sky130.lib.spice"} {
            file link -symbolic [file join $copy $combined [file tail $entry]] $entry
        }
    }
    set handle [open [file join $kit $combined sky130.lib.spice] r]
    set text [read $handle]
    close $handle
    set edited [{*}$edit $text]
    if {$edited eq $text} {
        error "the edit left the model library as it was"
    }
    set handle [open [file join $copy $combined sky130.lib.spice] w]
    puts -nonewline $handle $edited
    close $handle
    return [file dirname $copy]
}

# the tt section without the line that loads the transistor models
proc without_fet_models {text} {
    regsub {(\n\.lib tt\n(?:[^\n]*\n)*?)\.include continuous/models_fet\.spice\n} $text {\1} text
    return $text
}

# the model library without its tt section
proc without_tt {text} {
    regsub {\n\.lib tt\n.*?\n\.endl tt\n} $text "\n" text
    return $text
}

# the offset testbench at tt, mismatch-free, under another kit
proc offset_with_kit {name kit} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $kit
    try {
        bench::sim [file join $::folder $name run] $bench::config offset --samples 0 --corner tt
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

proc has_figure {run} {
    expr {[dict size [dict get $run logs]] > 0
          && [dict exists [bench::values [bench::log $run tt]] vos_mv]}
}

test inputs-1.1 {a schematic without the sa_top subcircuit is an error that signoff reports} -body {
    set schematic [file join $folder no_subcircuit.spice]
    set handle [open [file join $::bm_test_root spice sa_top.spice] r]
    set text [read $handle]
    close $handle
    set handle [open $schematic w]
    puts -nonewline $handle [string map {".subckt sa_top " ".subckt sa_top_renamed "} $text]
    close $handle
    set config [bench::config_with [file join $folder no_subcircuit.toml] [list \
        "name = \"sa_top\"\n" \
        "name = \"sa_top\"\nschematic = \"[file join build tests bench inputs no_subcircuit.spice]\"\n"]]
    set run [bench::sim [file join $folder no_subcircuit] $config offset --samples 0 --corner tt]
    list [dict get $run status] [has_figure $run] \
        [string match "*SIGNOFF ERROR: the schematic of sa_top has no .subckt sa_top*" [dict get $run output]]
} -result {1 0 1}

test inputs-1.2 {a model library whose tt section loads no transistor models is an error that signoff reports} -body {
    set run [offset_with_kit no_fet_models [kit_with no_fet_models without_fet_models]]
    list [dict get $run status] [has_figure $run] \
        [string match "*offset tt: ngspice: *" [dict get $run output]]
} -result {1 0 1}

test inputs-1.3 {a model library without the tt section ends without a figure} -body {
    set run [offset_with_kit no_tt [kit_with no_tt without_tt]]
    list [dict get $run status] [has_figure $run]
} -result {1 0}

test inputs-1.4 {a common mode at which sa_top never decides is an error that signoff reports} -body {
    set handle [open [file join $::bm_test_root benches offset offset.sp] r]
    set text [read $handle]
    close $handle
    set deck [file join $folder never_decides.sp]
    set count [regsub -line {^alter vcm dc = \$&cm_high$} $text {alter vcm dc = 0.3} text]
    regsub -line {^\.include .*sa_top\.spice$} $text {} text
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    set config [bench::config_with [file join $folder never_decides.toml] [list \
        {deck = "benches/offset/offset.sp"} "deck = \"[file join build tests bench inputs never_decides.sp]\""]]
    set run [bench::sim [file join $folder never_decides] $config offset --samples 0 --corner tt]
    list $count [dict get $run status] [has_figure $run] \
        [string match "*offset tt: ngspice: Error: offset: 93 of 93 cycles did not decide*" [dict get $run output]]
} -result {1 1 0 1}
