# ----------------------------------------------------------------------
# common.tcl   shared procedures of the Magic suites
# ----------------------------------------------------------------------

source [file join $::bm_test_root tests common.tcl]

set ::bm_work [file join $::bm_test_root build tests magic]
file mkdir $::bm_work

proc use_build {name} {
    set folder [file join $::bm_work $name]
    file delete -force $folder
    file mkdir $folder
    set ::env(BM_BUILD) $folder
    return $folder
}

# Errors of Magic's full rule deck on a cell, as "rule count" lines.
proc drc_errors {cell} {
    load $cell
    select top cell
    drc on
    drc style drc(full)
    drc check
    drc catchup
    set result {}
    foreach {why boxes} [drc listall why] {
        lappend result "$why: [llength $boxes]"
    }
    drc off
    lassign [box values] x1 y1 x2 y2
    puts [tcltest::outputChannel] [format "area of %s: %.2f x %.2f um, %.2f um2" $cell \
        [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}] [expr {($x2 - $x1) * ($y2 - $y1) * 25e-6}]]
    return $result
}

# Errors of a cell drawn with -tap none, whose body tie and latch-up rules
# (LU.2, LU.3) are the guard ring's.
proc drc_errors_without_taps {cell} {
    lsearch -all -inline -not -regexp [drc_errors $cell] {\((LU\.2|LU\.3)\)}
}

# A flat copy of a cell, loaded, with extraction set to write into folder.
proc flat_copy {cell folder} {
    load $cell
    select top cell
    set flat ${cell}_flat
    bm::draw::forget $flat
    flatten $flat
    load $flat
    file mkdir $folder
    extract path $folder
    return $flat
}

# Flat extraction of a cell into folder; returns the netlist path.
proc extract_flat {cell folder} {
    set flat [flat_copy $cell $folder]
    extract all
    ext2spice lvs
    ext2spice -p $folder -o [file join $folder $flat.spice]
    return [file join $folder $flat.spice]
}

# Flat extraction of a cell into folder with every coupling capacitor kept;
# returns the netlist path.
proc extract_coupling {cell folder} {
    set flat [flat_copy $cell $folder]
    extract do coupling
    extract all

    # ext2spice lvs sets the capacitance threshold to infinite, so cthresh 0 must
    # follow it. The next ext2spice lvs, as in extract_flat, sets it back.
    ext2spice lvs
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice -p $folder -o [file join $folder $flat.spice]
    return [file join $folder $flat.spice]
}

# Empties Magic's memory, parents before children. Pending DRC work is done
# first, as bm::draw::forget does, to keep deleted cells off Magic's list.
proc forget_all {} {
    drc catchup
    for {set round 0} {$round < 20} {incr round} {
        set cells [lsearch -all -inline -not -exact [cellname list topcells] "(UNNAMED)"]
        if {[llength $cells] == 0} {
            return
        }
        foreach cell $cells {
            cellname delete $cell
        }
    }
    error "forget_all: cells are left in memory: [cellname list allcells]"
}

# Port names of a saved cell, in port order.
proc ports_of {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result {}
    foreach {all name number} [regexp -all -inline -line {^rlabel \S+ [-0-9 ]+ (\S+)\nport ([0-9]+)} $text] {
        lappend result [list $number $name]
    }
    lmap entry [lsort -integer -index 0 $result] {lindex $entry 1}
}

# Bounding box of a cell in memory, in internal units.
proc memory_bbox {cell} {
    load $cell
    select top cell
    set result [box values]
    select clear
    return $result
}

# Instances of the w 1.0 l 0.5 unit leaf that a saved cell places.
proc unit_uses {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    llength [regexp -all -inline -line {^use nfet_01v8_w1p0_l0p5 } $text]
}
