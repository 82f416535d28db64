# ----------------------------------------------------------------------
# device.test   bm::device and bm::row cells, matches and logs
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set folder [use_build device]

# The match of a cell against its hand schematic by signoff's extraction.
proc matches {cell} {
    set status [catch {exec signoff extract [file join tests cases device device.toml] $cell 2>@1} output]
    if {$status || ![regexp "wrote build/extracted/$cell.spice" $output]} {
        if {[regexp -line {^FAIL.*$} $output line]} {
            return $line
        }
        return "no match: [string range $output 0 200]"
    }
    return match
}

# sa_top's single devices and rows
set cells {
    dev_tail  {bm::device dev_tail -dev nfet_01v8 -w 1.0 -l 0.15 -nets {TAIL CLKI VSS VSS}}
    dev_reset {bm::device dev_reset -dev pfet_01v8 -w 0.42 -l 0.15 -nets {X CLKI VDD VDD}}
    dev_clock {bm::device dev_clock -dev pfet_01v8 -w 0.84 -l 0.15 -nets {CLKI CLKB VDD_CLK VDD_CLK}}
    dev_three {bm::device dev_three -dev nfet_01v8 -w 1.0 -l 0.15 -nf 3 -nets {D G S B}}
    nor_n     {bm::row nor_n -dev nfet_01v8 -w 0.42 -l 0.15 -gates {SP OUTP} -nets {VSS OUTN VSS VSS}}
    nor_p     {bm::row nor_p -dev pfet_01v8 -w 0.42 -l 0.15 -gates {SP OUTP} -nets {VDD STACKN OUTN VDD}}
}

# clean cells

set index 0
foreach {cell script} $cells {
    incr index
    test device-1.$index "$cell is clean and matches its schematic" {
        eval $script
        list [drc_errors $cell] [matches $cell]
    } {{} match}
}

test device-1.7 {a minimum nfet and pfet with default nets are clean} {
    bm::device dev_n -dev nfet_01v8 -w 0.42 -l 0.15
    bm::device dev_p -dev pfet_01v8 -w 0.42 -l 0.15
    concat [drc_errors dev_n] [drc_errors dev_p]
} {}

test device-1.8 {two, three and sixteen fingers are clean} {
    bm::device dev_nf2 -dev pfet_01v8 -w 0.42 -l 0.15 -nf 2 -nets {D G VDD VDD}
    bm::device dev_nf3 -dev nfet_01v8 -w 0.42 -l 0.15 -nf 3
    bm::device dev_nf16 -dev pfet_01v8 -w 0.42 -l 0.15 -nf 16
    concat [drc_errors dev_nf2] [drc_errors dev_nf3] [drc_errors dev_nf16]
} {}

test device-1.9 {w at its upper limit, and l at its upper limit without taps, are clean} {
    bm::device dev_widest -dev nfet_01v8 -w 100 -l 0.15
    bm::device dev_longest -dev nfet_01v8 -w 0.42 -l 20 -nf 2 -tap none
    concat [drc_errors dev_widest] [drc_errors_without_taps dev_longest]
} {}

test device-1.10 {sizes off the 10 nm grid and a wide long device are clean} {
    bm::device dev_odd -dev nfet_01v8 -w 0.425 -l 0.155 -nf 2
    bm::device dev_wide -dev pfet_01v8 -w 2.5 -l 1.0 -nf 4
    concat [drc_errors dev_odd] [drc_errors dev_wide]
} {}

# An nwell without taps is tied by its ntap ring (nwell.4).
test device-1.11 {a device with no taps is clean but for the tie rules the ring meets} {
    bm::device dev_ringed -dev nfet_01v8 -w 0.42 -l 0.15 -tap none
    bm::device dev_ringed_p -dev pfet_01v8 -w 0.42 -l 0.15 -nets {D G VDD VDD} -tap none
    lsearch -all -inline -not -regexp [concat [drc_errors_without_taps dev_ringed] \
        [drc_errors_without_taps dev_ringed_p]] {\(nwell\.4\)}
} {}

test device-1.12 {rows of three gates, of a gate net met twice, and of eight gates are clean} {
    bm::row row_three -dev nfet_01v8 -w 1.0 -l 0.15 -gates {A B C} -nets {N0 N1 N2 N3 VSS}
    bm::row row_twice -dev nfet_01v8 -w 1.0 -l 0.22 -gates {A B C A} -nets {N0 N1 N2 N3 N4 VSS}
    bm::row row_eight -dev pfet_01v8 -w 4.0 -l 0.15 -gates {A B A B A B A B} \
        -nets {N0 N1 N2 N3 N4 N5 N6 N7 N8 VDD}
    concat [drc_errors row_three] [drc_errors row_twice] [drc_errors row_eight]
} {}

test device-1.13 {at l 0.52 the gate contacts block no strip, and the row is clean} {
    bm::row row_long -dev nfet_01v8 -w 0.42 -l 0.52 -gates {A A B} -nets {N0 N1 N0 N2 VSS}
    drc_errors row_long
} {}

# matches that must fail

test device-2.1 {the tail drawn at w 0.42 does not match its schematic} {
    bm::device dev_tail -dev nfet_01v8 -w 0.42 -l 0.15 -nets {TAIL CLKI VSS VSS}
    string match {FAIL*} [matches dev_tail]
} 1

test device-2.2 {two fingers do not match a schematic of three} {
    bm::device dev_three -dev nfet_01v8 -w 1.0 -l 0.15 -nf 2 -nets {D G S B}
    string match {FAIL*} [matches dev_three]
} 1

test device-2.3 {the series pfets with their gates exchanged do not match} {
    bm::row nor_p -dev pfet_01v8 -w 0.42 -l 0.15 -gates {OUTP SP} -nets {VDD STACKN OUTN VDD}
    string match {FAIL*} [matches nor_p]
} 1

# ports and areas

test device-3.1 {ports follow -nets, and a row's follow the row} {
    bm::device dev_ports -dev nfet_01v8 -w 0.42 -l 0.15 -nets {D G S B}
    bm::row nor_p -dev pfet_01v8 -w 0.42 -l 0.15 -gates {SP OUTP} -nets {VDD STACKN OUTN VDD}
    list [ports_of [file join $folder dev_ports.mag]] [ports_of [file join $folder nor_p.mag]]
} {{D G S B} {VDD SP STACKN OUTP OUTN}}

# Magic boxes in internal units of 5 nm.
proc box_size {cell} {
    lassign [memory_bbox $cell] x1 y1 x2 y2
    list [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]
}

test device-3.2 {a minimum nfet is 0.75 x 1.23 um without taps and 2.07 um wide with them} {
    bm::device dev_small -dev nfet_01v8 -w 0.42 -l 0.15 -tap none
    bm::device dev_small_taps -dev nfet_01v8 -w 0.42 -l 0.15
    list [box_size dev_small] [box_size dev_small_taps]
} {{0.75 1.23} {2.07 1.23}}

test device-3.3 {sa_top's devices without taps are clean but for the tie rules the ring meets} {
    bm::device bare_tail -dev nfet_01v8 -w 1.0 -l 0.15 -nets {TAIL CLKI VSS VSS} -tap none
    bm::device bare_reset -dev pfet_01v8 -w 0.42 -l 0.15 -nets {X CLKI VDD VDD} -tap none
    bm::device bare_clock -dev pfet_01v8 -w 0.84 -l 0.15 -nets {CLKI CLKB VDD_CLK VDD_CLK} -tap none
    bm::device bare_inverter -dev nfet_01v8 -w 0.42 -l 0.15 -nets {SP LP VSS VSS} -tap none
    bm::row bare_nor_p -dev pfet_01v8 -w 0.42 -l 0.15 -gates {SP OUTP} -nets {VDD STACKN OUTN VDD} -tap none
    set errors {}
    foreach cell {bare_tail bare_reset bare_clock bare_inverter bare_nor_p} {
        lappend errors {*}[drc_errors_without_taps $cell]
    }
    lsearch -all -inline -not -regexp $errors {\(nwell\.4\)}
} {}

# position log

proc transistors {entries} {
    lsort [lmap entry $entries {
        lassign $entry model w l gate drain source
        list $model [format %.3f $w] [format %.3f $l] $gate [lsort [list $drain $source]]
    }]
}

proc logged {path} {
    set handle [open $path r]
    set lines [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    lmap line $lines {
        lassign $line cell group device role model w l x y gate drain source
        list $model $w $l $gate $drain $source
    }
}

proc extracted {devices} {
    lmap device $devices {
        dict with device {
            list $model $w $l $gate $drain $source
        }
    }
}

test device-4.1 {the logs of a device and two rows list every extracted transistor, role single} {
    set result {}
    foreach {cell script} [list dev_three [dict get $cells dev_three] nor_n [dict get $cells nor_n] \
                               nor_p [dict get $cells nor_p]] {
        eval $script
        set devices [bm::netlist::read [extract_flat $cell [file join $folder extract_$cell]]]
        set log [logged [file join $folder $cell.positions]]
        set handle [open [file join $folder $cell.positions] r]
        set roles [lsort -unique [lmap line [lrange [split [string trim [read $handle]] \n] 1 end] {lindex $line 3}]]
        close $handle
        lappend result [llength $log] [expr {[transistors $log] eq [transistors [extracted $devices]]}] $roles
    }
    set result
} {3 1 single 2 1 single 2 1 single}

test device-4.2 {a device's log names the drain and source by -nets} {
    bm::device dev_logged -dev nfet_01v8 -w 0.42 -l 0.15 -nf 2 -nets {D G S B}
    lmap entry [logged [file join $folder dev_logged.positions]] {lrange $entry 3 5}
} {{G D S} {G D S}}

# refusals leave nothing behind, and the session as it was

set refused {
    bm::device {-dev nfet_01v8 -w 0.42 -l 0.15 -nf 17}
    bm::device {-dev nfet_01v8 -w 0.415 -l 0.15}
    bm::device {-dev nfet_01v8 -w 0.42 -l 0.15 -nets {D G D B}}
    bm::device {-dev nfet_01v8 -w 0.42 -l 1.52 -nf 16}
    bm::row    {-dev nfet_01v8 -w 0.42 -l 0.15 -gates {A B C} -nets {N0 N1 N2 N3 VSS}}
    bm::row    {-dev nfet_01v8 -w 0.42 -l 0.15 -gates {A B C A} -nets {N0 N1 N2 N3 N4 VSS}}
    bm::row    {-dev nfet_01v8 -w 0.42 -l 0.15 -gates {A B C D E F G H I} -nets {}}
}
set index 0
foreach {command arguments} $refused {
    incr index
    test device-5.$index "refused $command $arguments leaves no cell and no file" {
        set message [refusal {$command refused_$index {*}$arguments}]
        list [string match "$command: -* *" $message] [bm::draw::exists refused_$index] \
            [glob -nocomplain -directory $folder refused_$index.*]
    } {1 0 {}}
}

test device-5.8 {a call and a refused call leave the session as it was} {
    load device_user
    drc style drc(full)
    drc on
    box values 20 40 60 100
    set before [list [drc status] [drc list style] [box values] [cellname list window]]
    refusal {bm::device refused_session -dev nfet_01v8 -w 0.42 -l 0.15 -tap sides}
    set refused [list [drc status] [drc list style] [box values] [cellname list window]]
    bm::row kept_session -dev nfet_01v8 -w 0.42 -l 0.15 -gates {A B} -nets {N0 N1 N2 VSS}
    set drawn [list [drc status] [drc list style] [box values] [cellname list window]]
    list [expr {$refused eq $before}] [expr {$drawn eq $before}] [lindex $before 3]
} {1 1 device_user}
