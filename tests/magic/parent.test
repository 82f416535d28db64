# ----------------------------------------------------------------------
# parent.test   parents of placed pairs and their symmetry check
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set parent_build [use_build parent]
set unit {-dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern AB/BA -dummies 1 -tap none}

# Mean x in um of the A and B fingers of a cell's log.
proc centre_of {cell} {
    set fingers [bm::check::read_log [file join $::parent_build $cell.positions] $cell]
    set matched [concat [bm::check::fingers_of $fingers A] [bm::check::fingers_of $fingers B]]
    bm::check::mean [lmap finger $matched {dict get $finger x}]
}

# Box in nm of a port label of a saved cell, which bm::pair writes in 10 nm.
proc port_box {cell net} {
    set text [bm::draw::read_text [file join $::parent_build $cell.mag]]
    if {![regexp -line "^rlabel \\S+ (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) \\d+ $net\$" $text -> x1 y1 x2 y2]} {
        error "no port label $net in $cell"
    }
    lmap value [list $x1 $y1 $x2 $y2] {expr {$value * 10}}
}

# The two children, drawn once, because a child placed in a parent in
# memory cannot be drawn again.
proc children {} {
    if {![file exists [file join $::parent_build par_in.mag]]} {
        bm::pair par_in {*}$::unit -nets {X LN Y LP TAIL VSS}
        bm::pair par_latch {*}$::unit -nets {LP LN LN LP VSS VSS}
    }
}

proc paint_nm {layer x1 y1 x2 y2} {
    bm::draw::box_at [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
    paint $layer
}

# A parent of an AB/BA pair (input) and a cross-coupled AB/BA latch above it,
# both centred on x 0 but for a shift of the latch in um. Metal1 joins the
# left spines of LN and, as their mirror image, the right spines of LP. A
# jog adds a bump to the LN wire. The log is written after the wire.
proc parent_of {name {shift 0} {jog 0}} {
    children
    bm::draw::forget $name
    file delete [file join $::parent_build $name.mag] [file join $::parent_build $name.positions]
    set input [expr {-[centre_of par_in]}]
    set latch [expr {-[centre_of par_latch] + $shift}]
    bm::place $name par_in -at [list [format %.3f $input] 0] -name input
    bm::place $name par_latch -at [list [format %.3f $latch] 6.0] -name latch

    lassign [port_box par_in LN] a1 a2 a3 a4
    lassign [port_box par_latch LN] b1 b2 b3 b4
    set a1 [expr {$a1 + round($input * 1000)}]
    set a3 [expr {$a3 + round($input * 1000)}]
    set b1 [expr {$b1 + round($latch * 1000)}]
    set b3 [expr {$b3 + round($latch * 1000)}]
    set b2 [expr {$b2 + 6000}]
    set low [expr {$a4 + 220}]
    set high [expr {$low + 260}]
    load $name
    units internal
    foreach sign {1 -1} {
        paint_nm metal1 [expr {$sign * $a1}] [expr {$a4 - 130}] [expr {$sign * $a3}] $high
        paint_nm metal1 [expr {$sign * min($a1, $b1)}] $low [expr {$sign * max($a3, $b3)}] $high
        paint_nm metal1 [expr {$sign * $b1}] $low [expr {$sign * $b3}] [expr {$b2 + 160}]
    }
    if {$jog} {
        paint_nm metal1 [expr {$b1 - 270}] [expr {$high + 200}] $b1 [expr {$high + 600}]
    }
    select clear
    bm::draw::save_cell $name $::parent_build
    bm::positions $name
}

proc log_rows {cell} {
    set text [bm::draw::read_text [file join $::parent_build $cell.positions]]
    lmap line [lrange [split [string trim $text] \n] 1 end] {regexp -all -inline {\S+} $line}
}

# two pairs about one axis

test parent-1.1 {a pair and a latch about one axis, joined by mirrored metal1, pass the full check} -body {
    parent_of par_top
    refusal {bm::check symmetry par_top}
} -match glob -output {*input *axis *input *par_top *0.0000 *0.0000 um*latch *axis *latch *par_top*par_top *capacitance *LN-X *LP-Y*} \
    -result {accepted: }

test parent-1.2 {the parent's log holds both children's transistors in its nets and coordinates} {
    parent_of par_top
    set rows [log_rows par_top]
    list [llength $rows] [lsort -unique [lmap row $rows {lindex $row 1}]] \
        [lsearch -inline -index 2 [lsearch -all -inline -index 1 $rows latch] A1]
} {32 {input latch} {par_top latch A1 finger sky130_fd_pr__nfet_01v8 1.000 0.500 -1.170 6.500 LN LP VSS y}}

test parent-1.3 {the LN wire lengthened by a drawn jog fails the wire figure, which names LN and LP} -body {
    parent_of par_jog 0 1
    refusal {bm::check symmetry par_jog}
} -match glob -result {bm::check symmetry: input wire metal1 area of LN and LP is * um2 against * um2, not equal}

test parent-1.4 {the latch placed 0.05 um off the axis fails the axis figure} -body {
    parent_of par_off 0.05
    refusal {bm::check symmetry par_off}
} -result {bm::check symmetry: input axis of input and par_off is 0.0000 um against 0.0250 um, more than 0.001 um apart}

# orientations

# Centres in um of the transistor gates of a flat layout, each gate the
# bounding box of touching transistor rects.
proc gate_centres {path} {
    set layout [bm::check::read_layout $path]
    set scale [dict get $layout scale]
    set boxes [lmap rect [dict get $layout rects] {
        if {[lindex $rect 0] ni {nmos pmos}} continue
        lrange $rect 1 4
    }]
    set parent [lsearch -all $boxes *]
    foreach i [lsearch -all $boxes *] {
        foreach j [lsearch -all $boxes *] {
            if {$j > $i && [bm::connect::touch [lindex $boxes $i] [lindex $boxes $j]]} {
                bm::connect::join_sets parent $i $j
            }
        }
    }
    set gates [dict create]
    foreach i [lsearch -all $boxes *] {
        dict lappend gates [bm::connect::root $parent $i] [lindex $boxes $i]
    }
    set centres {}
    dict for {root members} $gates {
        set x1 [tcl::mathfunc::min {*}[lmap box $members {lindex $box 0}]]
        set y1 [tcl::mathfunc::min {*}[lmap box $members {lindex $box 1}]]
        set x2 [tcl::mathfunc::max {*}[lmap box $members {lindex $box 2}]]
        set y2 [tcl::mathfunc::max {*}[lmap box $members {lindex $box 3}]]
        lappend centres [format %.3f,%.3f [expr {($x1 + $x2) * $scale / 2000.0}] [expr {($y1 + $y2) * $scale / 2000.0}]]
    }
    lsort $centres
}

foreach orient {R0 MX MY R180 R90 R270 90h 270h} {
    test parent-2.$orient "every transistor of a child placed $orient lies on a gate of the flat parent" {
        children
        set name par_$orient
        bm::place $name par_in -at {1.5 2.0} -orient $orient
        set scratch [file join $::parent_build .flat $orient]
        set flat [bm::extract::in_flat $name [file join $::parent_build $name.mag] $scratch layout]
        set logged [lsort [lmap row [log_rows $name] {format %.3f,%.3f [lindex $row 7] [lindex $row 8]}]]
        list [llength $logged] [expr {$logged eq [gate_centres $flat]}]
    } {16 1}
}

test parent-2.5 {a child placed MY lands at the mirror image of the same child placed R0} {
    set left [lmap row [log_rows par_R0] {expr {3.0 - [lindex $row 7]}}]
    set right [lmap row [log_rows par_MY] {lindex $row 7}]
    expr {[lmap x $left {format %.3f $x}] eq [lmap x $right {format %.3f $x}]}
} 1

# a group of two children

test parent-3.1 {two copies of one pair, mirrored and declared one group, pass the full check} -body {
    bm::pair par_half -dev nfet_01v8 -w 1.0 -l 0.5 -nf 2 -pattern AB -dummies 1 -tap none
    lassign [memory_bbox par_half] x1 y1 x2 y2
    set edge [format %.3f [expr {$x2 * 0.005 + 0.5}]]
    bm::place par_two par_half -at [list -$edge 0] -name left -group pair -side A \
        -nets {da DL ga GL db EL gb HL s S}
    bm::place par_two par_half -at [list $edge 0] -orient MY -name right -group pair -side B \
        -nets {da DR ga GR db ER gb HR s S}
    refusal {bm::check symmetry par_two}
} -match glob -output {*pair *centroid x *not compared: *pair *centroid y *pair *mirror image *A1 *B1 *pair *wire metal2 area *DL *DR *} \
    -result {accepted: }

test parent-3.2 {the group's log numbers the left copy's transistors A and the right copy's B} {
    set rows [log_rows par_two]
    list [lsort -unique [lmap row $rows {lindex $row 1}]] \
        [lsort -unique [lmap row $rows {string index [lindex $row 2] 0}]] \
        [llength [lsearch -all -index 2 $rows A*]] [llength [lsearch -all -index 2 $rows B*]]
} {pair {A B D} 4 4}

test parent-3.3 {a group with one side placed so far fails the check in one line} -body {
    bm::place par_one_side par_half -at {0 0} -group pair -side A
    refusal {bm::check symmetry par_one_side}
} -match glob -result {bm::check symmetry: *par_one_side.positions holds no B finger}

# quarter turns

# A parent of the two-row AB/BA input pair alone, turned by orient, with the
# centre line between its rows on x 0. A turned row stands as a column at
# minus the row's y (R90, 90h) or at its y (R270, 270h).
proc turned_parent {name orient} {
    children
    bm::draw::forget $name
    file delete [file join $::parent_build $name.mag] [file join $::parent_build $name.positions]
    set fingers [bm::check::read_log [file join $::parent_build par_in.positions] par_in]
    set matched [concat [bm::check::fingers_of $fingers A] [bm::check::fingers_of $fingers B]]
    set middle [bm::check::mean [lmap finger $matched {dict get $finger y}]]
    set x [expr {$orient in {R90 90h} ? $middle : -$middle}]
    bm::place $name par_in -at [list [format %.3f $x] 0] -orient $orient -name input
}

foreach orient {R90 R270} {
    test parent-5.$orient "the input pair placed $orient on the axis passes the full check, its fingers along x" -body {
        turned_parent par_turn_$orient $orient
        list [refusal {bm::check symmetry par_turn_$orient}] [lsort -unique [lmap row [log_rows par_turn_$orient] {lindex $row 12}]]
    } -match glob -output {*input *centroid x *A *B *0.0000 *0.0000 um*input *mirror image *A1 *B3 *input *capacitance *LN-X *LP-Y *} \
        -result {{accepted: } x}

    test parent-5.$orient.log "the log of the input pair placed $orient lies on the gates of the flat parent" {
        set scratch [file join $::parent_build .flat turn_$orient]
        set flat [bm::extract::in_flat par_turn_$orient [file join $::parent_build par_turn_$orient.mag] $scratch layout]
        set logged [lsort [lmap row [log_rows par_turn_$orient] {format %.3f,%.3f [lindex $row 7] [lindex $row 8]}]]
        list [llength $logged] [expr {$logged eq [gate_centres $flat]}]
    } {16 1}

    test parent-5.$orient.drc "the parent of the input pair placed $orient passes Magic's rules" {
        drc_errors_without_taps par_turn_$orient
    } {}
}

test parent-5.1 {a group of one copy as drawn and one turned R90 is refused in one line} -body {
    if {![file exists [file join $parent_build par_half.mag]]} {
        bm::pair par_half -dev nfet_01v8 -w 1.0 -l 0.5 -nf 2 -pattern AB -dummies 1 -tap none
    }
    lassign [memory_bbox par_half] x1 y1 x2 y2
    set edge [format %.3f [expr {$x2 * 0.005 + 0.5}]]
    bm::place par_mixed par_half -at [list -$edge 0] -name left -group pair -side A
    bm::place par_mixed par_half -at [list $edge 0] -orient R90 -name right -group pair -side B
    refusal {bm::check symmetry par_mixed}
} -result {bm::check symmetry: group pair has A fingers along y and B fingers along x; its matched fingers must share one orientation}

test parent-5.2 {a garbled orientation is refused in one line and leaves no parent} {
    children
    list [refusal {bm::place par_askew par_in -at {0 0} -orient R45}] [file exists [file join $parent_build par_askew.mag]]
} {{bm::place: -orient accepts R0, MY, MX, R180, R90, R270, 90h, 270h, not 'R45'} 0}

test parent-5.3 {a ptap ring around the input pair placed R90 passes the ring check and Magic's rules} -body {
    turned_parent par_ringed R90
    bm::guardring -around par_ringed -type ptap -net VSS
    list [refusal {bm::check ring par_ringed}] [drc_errors par_ringed]
} -match glob -output {*par_ringed *ptap *VSS *devices *16 inside*} -result {{accepted: } {}}

# refused inputs

test parent-4.1 {a parent without its log is refused} -body {
    parent_of par_unlogged
    file delete [file join $parent_build par_unlogged.positions]
    refusal {bm::check symmetry par_unlogged}
} -match glob -result {bm::check symmetry: no position log of par_unlogged at *par_unlogged.positions}

test parent-4.2 {a garbled parent log is refused in one line} -body {
    parent_of par_garbled
    set log [file join $parent_build par_garbled.positions]
    bm::draw::write_text $log "[bm::draw::read_text $log]par_garbled input A9 finger m 1.0 0.5 wide 0.5 LN X TAIL y\n"
    refusal {bm::check symmetry par_garbled}
} -match glob -result {bm::check symmetry: *par_garbled.positions line 34 has x wide, not a number of um}

test parent-4.3 {a child whose log is missing is refused by bm::positions and the check} -body {
    bm::pair par_lone {*}$unit
    bm::place par_lonely par_lone -at {0 0} -name only
    file delete [file join $parent_build par_lone.positions]
    list [refusal {bm::positions par_lonely}] [refusal {bm::check symmetry par_lonely}]
} -match glob -result {{bm::positions: par_lone, placed as only in par_lonely, has no position log at *par_lone.positions} {bm::check symmetry: par_lone, placed as only in par_lonely, has no position log at *}}

test parent-4.4 {a place that fails at the parent's log leaves the parent's files and cell as they were} -body {
    children
    set paths [lmap extension {mag positions} {file join $parent_build par_lonely.$extension}]
    set before [lmap path $paths {bm::draw::read_text $path}]
    set message [refusal {bm::place par_lonely par_in -at {20 0}}]
    list $message [expr {[lmap path $paths {bm::draw::read_text $path}] eq $before}] [cellname list children par_lonely]
} -match glob -result {{bm::place: par_lone, placed as only in par_lonely, has no position log at *} 1 par_lone}

test parent-4.5 {a net map naming a port the child lacks is refused and leaves no parent} {
    children
    list [refusal {bm::place par_bad par_in -at {0 0} -nets {da X}}] \
        [file exists [file join $parent_build par_bad.mag]] [file exists [file join $parent_build par_bad.positions]] \
        [bm::draw::exists par_bad]
} {{bm::place: -nets names port 'da', which 'par_in' lacks; its ports are X, LN, Y, LP, TAIL} 0 0 0}

test parent-4.6 {a parent saved after its log is refused until bm::positions writes the log again} -body {
    parent_of par_saved
    set log [file join $parent_build par_saved.positions]
    file mtime $log [expr {[file mtime [file join $parent_build par_saved.mag]] - 1}]
    set before [refusal {bm::check symmetry par_saved}]
    bm::positions par_saved
    list $before [bm::check::centroid par_saved]
} -match glob -result {{bm::check symmetry: position log * is older than its layout *; run bm::positions par_saved} {}}

test parent-4.7 {a child drawn again after the parent's log makes the log stale} -body {
    bm::pair par_fresh {*}$unit
    bm::place par_redrawn par_fresh -at {0 0}
    bm::draw::forget par_redrawn
    set past [expr {[::tcl::clock::milliseconds] / 1000 - 10}]
    foreach extension {mag positions} {
        file mtime [file join $parent_build par_redrawn.$extension] $past
    }
    bm::pair par_fresh {*}$unit
    refusal {bm::check symmetry par_redrawn}
} -match glob -result {bm::check symmetry: position log * is older than *par_fresh.*; run bm::positions par_redrawn}

test parent-4.8 {a child moved by hand is followed by bm::positions, and then fails the axis} -body {
    parent_of par_moved
    load par_moved
    units internal
    select cell latch
    move e 20
    select clear
    bm::draw::save_cell par_moved $parent_build
    set refused [string match {*; run bm::positions par_moved} [refusal {bm::check symmetry par_moved}]]
    bm::positions par_moved
    list $refused [refusal {bm::check::axis par_moved}]
} -result {1 {bm::check symmetry: input axis of input and par_moved is 0.0000 um against 0.0500 um, more than 0.001 um apart}}

test parent-4.9 {bm::place keeps the caller's window cell and box} {
    children
    load par_in
    units internal
    box values 2 4 6 8
    bm::place par_kept par_in -at {0 0}
    list [cellname list window] [box values]
} {par_in {2 4 6 8}}
