# ----------------------------------------------------------------------
# draw.tcl   painting plans into Magic cells
# ----------------------------------------------------------------------

namespace eval bm::draw {
    # Magic layer of each plan layer
    variable layers [dict create ndiff ndiff ndiffc ndiffc psd psd psc psc poly poly pc pc \
                         li li mcon mcon m1 metal1 via via m2 metal2]
    variable generator "tcl/benchmatch/leaf.tcl through bm::pair"
}

proc bm::draw::require_magic {command} {
    if {[info commands ::magic::paint] eq "" && [info commands ::paint] eq ""} {
        bm::refuse $command "(drawing)" "needs Magic with the sky130A technology; run it in magic -dnull"
    }
    if {[tech name] ne "sky130A"} {
        bm::refuse $command "(drawing)" "needs the sky130A technology, not '[tech name]'"
    }
}

proc bm::draw::search {args} {
    foreach folder $args {
        if {$folder ni [path search]} {
            addpath $folder
        }
    }
}

proc bm::draw::internal {nm} {
    if {$nm % 5 != 0} {
        error "bm::draw: $nm nm is off the 5 nm grid"
    }
    return [expr {$nm / 5}]i
}

proc bm::draw::box_at {x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
}

proc bm::draw::paint_shapes {shapes} {
    variable layers
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        box_at $x1 $y1 $x2 $y2
        paint [dict get $layers $layer]
    }
}

# Magic answers the name of an existing cell, or 0.
proc bm::draw::exists {name} {
    expr {[cellname list exists $name] ne "0"}
}

proc bm::draw::forget {name} {
    if {[exists $name]} {
        cellname delete $name
    }
    if {[exists $name]} {
        error "bm::draw: cell $name is in use by another cell and cannot be redrawn"
    }
}

# A new empty cell in memory, replacing any of the same name.
proc bm::draw::fresh_cell {name} {
    forget $name
    cellname create $name
    load $name
    snap internal
}

proc bm::draw::save_cell {name folder} {
    file mkdir $folder
    set path [file join $folder $name.mag]
    save $path
    return $path
}

# A leaf is saved with a fixed timestamp and no checkpaint, so a redraw gives the same file.
proc bm::draw::save_leaf {name folder} {
    set path [save_cell $name $folder]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -line {^timestamp [0-9]+$} $text {timestamp 1} text
    regsub {<< checkpaint >>\n(rect [-0-9 ]+\n)*} $text {} text
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Draws a leaf into folder unless it is in memory or on the search path.
proc bm::draw::leaf {name shapes folder {force 0}} {
    variable generator
    if {!$force} {
        if {[exists $name]} {
            return $name
        }
        foreach place [list [bm::leaf_dir] [bm::build_dir]] {
            if {[file exists [file join $place $name.mag]]} {
                return $name
            }
        }
    }
    drc off
    fresh_cell $name
    paint_shapes $shapes
    property generator $generator
    save_leaf $name $folder
    return $name
}

# Leaves of a pair, drawn on demand into the build folder.
proc bm::draw::pair_leaves {dev w l tap_pitch {folder ""} {force 0}} {
    if {$folder eq ""} {
        set folder [bm::build_dir]
    }
    set names [dict create]
    foreach kind {unit dummy} {
        dict set names $kind [leaf [bm::leaf::name $kind $dev $w $l] \
                                  [bm::leaf::unit_shapes $kind $dev $w $l] $folder $force]
    }
    dict set names end [leaf [bm::leaf::name end $dev $w $l] [bm::leaf::end_shapes $dev $w] $folder $force]
    set tap [dict get [bm::leaf::device bm::draw $dev] tap]
    dict set names tap [leaf [bm::leaf::tap_name $tap $tap_pitch] \
                            [bm::leaf::tap_shapes $tap $tap_pitch] $folder $force]
    return $names
}

# Draws a planned cell: leaf instances, routing, labelled ports.
proc bm::draw::planned_cell {name plan leaves nets} {
    drc off
    fresh_cell $name
    foreach instance [dict get $plan instances] {
        lassign $instance kind x y
        box values 0 0 0 0
        getcell [dict get $leaves $kind] child 0 0 parent [internal $x] [internal $y]
    }
    select clear
    paint_shapes [dict get $plan shapes]
    set number 1
    dict for {role net} $nets {
        lassign [dict get $plan labels $role] layer x1 y1 x2 y2
        box_at $x1 $y1 $x2 $y2
        label $net c [dict get $bm::draw::layers $layer]
        port make $number
        incr number
    }
    select clear
    return [save_cell $name [bm::build_dir]]
}
