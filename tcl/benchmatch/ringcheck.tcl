# ----------------------------------------------------------------------
# ringcheck.tcl   bm::check ring, the guard rings of a cell
# ----------------------------------------------------------------------

# The check reads with layout.tcl, connect.tcl and extract.tcl and names
# their errors as its own.
namespace eval bm::ringcheck {
    variable command "bm::check ring"
}

# coverage

# The first point of region {outer inner} that no box covers, as {x y}, or
# "" when the boxes cover it all. Columns are swept between distinct x edges.
proc bm::ringcheck::uncovered {outer inner boxes} {
    lassign $outer u1 v1 u2 v2
    lassign $inner x1 y1 x2 y2
    set edges [list $u1 $u2 $x1 $x2]
    set inside {}
    foreach box $boxes {
        lassign $box b1 c1 b2 c2
        if {$b2 <= $u1 || $b1 >= $u2 || $c2 <= $v1 || $c1 >= $v2} {
            continue
        }
        lappend inside $box
        lappend edges [expr {max($b1, $u1)}] [expr {min($b2, $u2)}]
    }
    set edges [lsort -real -unique $edges]
    foreach left [lrange $edges 0 end-1] right [lrange $edges 1 end] {
        if {$left >= $u2 || $right <= $u1} {
            continue
        }
        if {$left >= $x1 && $right <= $x2} {
            set wanted [list [list $v1 $y1] [list $y2 $v2]]
        } else {
            set wanted [list [list $v1 $v2]]
        }
        set spans {}
        foreach box $inside {
            lassign $box b1 c1 b2 c2
            if {$b1 <= $left && $b2 >= $right} {
                lappend spans [list $c1 $c2]
            }
        }
        set spans [bm::connect::merge $spans]
        foreach want $wanted {
            lassign $want low high
            set at $low
            foreach span $spans {
                lassign $span s1 s2
                if {$s2 <= $at} continue
                if {$s1 > $at} break
                set at $s2
            }
            if {$at < $high} {
                set top $high
                foreach span $spans {
                    if {[lindex $span 0] > $at} {
                        set top [expr {min($high, [lindex $span 0])}]
                        break
                    }
                }
                return [list [expr {($left + $right) / 2.0}] [expr {($at + $top) / 2.0}]]
            }
        }
    }
    return ""
}

proc bm::ringcheck::boxes_of {rects types} {
    lmap rect $rects {
        if {[lindex $rect 0] ni $types} continue
        lrange $rect 1 4
    }
}

# ring check

proc bm::ringcheck::fail {message} {
    variable command
    return -code error -errorcode {BM RING} "$command: $message"
}

# Runs script in the caller with the errors of the shared parts named as this
# check's.
proc bm::ringcheck::part {script} {
    variable command
    uplevel 1 [list bm::layout::under $command $script]
}

# The cell's ring record, read for this check.
proc bm::ringcheck::read_record {path} {
    part {bm::ring::read_record $path}
}

proc bm::ringcheck::report_line {cell ring figure result} {
    string trimright [format "%-12s %-4s %-8s %-16s %s" $cell [dict get $ring type] [dict get $ring net] $figure $result]
}

# Judges every ring of a record against a parsed flat layout, the devices of
# the cell's log and the transistors of the layout. Prints one line a figure
# and raises at the first that fails.
proc bm::ringcheck::judge {cell layout rings fingers} {
    set kinds $bm::ring::kinds
    set well_margin $bm::ring::well_margin
    set scale [dict get $layout scale]
    set rects [dict get $layout rects]
    set nets [part {bm::connect::nets $layout}]
    foreach ring $rings {
        set name "$cell [dict get $ring type] ring on [dict get $ring net]"
        set outer [lmap value [dict get $ring outer] {expr {$value * 1000.0 / $scale}}]
        set inner [lmap value [dict get $ring inner] {expr {$value * 1000.0 / $scale}}]
        lassign [bm::ring::band $inner $outer $scale] band_inner band_outer
        set type [dict get $ring type]
        set taps [expr {$type eq "ptap" ? {psubdiff psubdiffcont} : {nsubdiff nsubdiffcont}}]
        set metal [lsearch -all -inline -regexp [dict keys $bm::layout::types] {^(metal1|viali|via1)$}]

        # closed
        set figures [list "tap diffusion" $taps $outer $inner "metal1 band" $metal $band_outer $band_inner]
        if {[dict get [dict get $kinds $type] well] ne ""} {
            set margin [expr {$well_margin / $scale}]
            lassign $outer u1 v1 u2 v2
            lassign $inner x1 y1 x2 y2
            lappend figures nwell {nwell} \
                [list [expr {$u1 - $margin}] [expr {$v1 - $margin}] [expr {$u2 + $margin}] [expr {$v2 + $margin}]] \
                [list [expr {$x1 + $margin}] [expr {$y1 + $margin}] [expr {$x2 - $margin}] [expr {$y2 - $margin}]]
        }
        foreach {figure types from to} $figures {
            set point [uncovered $from $to [boxes_of $rects $types]]
            if {$point ne ""} {
                puts [report_line $cell $ring $figure "break at x [bm::ring::um [lindex $point 0] $scale] y [bm::ring::um [lindex $point 1] $scale] um"]
                fail "$name has a break in its $figure at x [bm::ring::um [lindex $point 0] $scale] y [bm::ring::um [lindex $point 1] $scale] um"
            }
            lassign $from u1 v1 u2 v2
            puts [report_line $cell $ring $figure [format "closed, %s x %s um" \
                [bm::ring::um [expr {$u2 - $u1}] $scale] [bm::ring::um [expr {$v2 - $v1}] $scale]]]
        }

        # tied
        set net [dict get $ring net]
        if {![dict exists $nets $net]} {
            puts [report_line $cell $ring tie "no port $net"]
            fail "$name is not tied: the layout has no port label $net"
        }
        set on [dict get $nets $net]
        set band_metal 0
        set band_tap 0
        foreach rect $on {
            set box [lrange $rect 1 4]
            set inside_band [expr {[bm::connect::overlap $box $band_outer] && ![bm::connect::inside $box $band_inner]}]
            if {$inside_band && [lindex $rect 0] in $metal} {
                set band_metal 1
            }
            if {[lindex $rect 0] in $taps && [bm::connect::overlap $box $outer] && ![bm::connect::inside $box $inner]} {
                set band_tap 1
            }
        }
        if {!$band_metal} {
            puts [report_line $cell $ring tie "port $net is not on the ring"]
            fail "$name is not tied: its metal1 does not carry the port label $net"
        }
        if {!$band_tap} {
            puts [report_line $cell $ring tie "tap not on $net"]
            fail "$name is not tied: its tap diffusion is not on net $net"
        }
        puts [report_line $cell $ring tie "port $net on the ring's metal1 and tap"]

        # devices inside
        lassign [dict get $ring inner] x1 y1 x2 y2
        foreach finger $fingers {
            set half_x [expr {[dict get $finger l] / 2.0}]
            set half_y [expr {[dict get $finger w] / 2.0}]
            if {[dict get $finger run] eq "x"} {
                lassign [list $half_x $half_y] half_y half_x
            }
            set x [dict get $finger x]
            set y [dict get $finger y]
            if {$x - $half_x <= $x1 || $x + $half_x >= $x2 || $y - $half_y <= $y1 || $y + $half_y >= $y2} {
                set at [format "x %.3f y %.3f um" $x $y]
                puts [report_line $cell $ring devices "[dict get $finger device] at $at is outside"]
                fail "$name does not enclose device [dict get $finger device] of group [dict get $finger group] at $at\
                      (inner box [format {%.3f %.3f %.3f %.3f} $x1 $y1 $x2 $y2] um)"
            }
        }
        if {[llength $fingers] == 0} {
            fail "$name has no transistor in its position log to enclose"
        }
        puts [report_line $cell $ring devices "[llength $fingers] inside [format {%.3f %.3f %.3f %.3f} $x1 $y1 $x2 $y2] um"]

        # the layout's own transistors inside, as it stands after a hand edit
        set devices [lmap rect $rects {
            if {[lindex [dict get $bm::layout::types [lindex $rect 0]] 0] ne "device"} continue
            set rect
        }]
        foreach rect $devices {
            lassign [lmap value [lrange $rect 1 4] {expr {$value * $scale / 1000.0}}] u1 v1 u2 v2
            if {$u1 <= $x1 || $u2 >= $x2 || $v1 <= $y1 || $v2 >= $y2} {
                set at [format "x %.3f y %.3f um" [expr {($u1 + $u2) / 2}] [expr {($v1 + $v2) / 2}]]
                puts [report_line $cell $ring transistors "[lindex $rect 0] at $at is outside"]
                fail "$name does not enclose the [lindex $rect 0] of the layout at $at\
                      (inner box [format {%.3f %.3f %.3f %.3f} $x1 $y1 $x2 $y2] um)"
            }
        }
        puts [report_line $cell $ring transistors "[llength $devices] rects of the layout inside"]
    }
    return ""
}

proc bm::ringcheck::check {cell} {
    variable command
    bm::check_name $command CELL $cell
    set folder [bm::build_dir]
    set layout [file join $folder $cell.mag]
    set log [file join $folder $cell.positions]
    set record [file join $folder $cell.rings]
    if {![file isfile $layout]} {
        fail "no layout of $cell at $layout"
    }

    # The record names the rings and the log the devices. A layout edited by
    # hand after them is read as it stands, not refused.
    foreach {path what} [list $record "ring record" $log "position log"] {
        if {![file isfile $path]} {
            fail "no $what of $cell at $path"
        }
    }
    set rings [read_record $record]
    set fingers [part {bm::layout::read_log $log $cell}]
    part {bm::layout::readable $layout [bm::extract::scratch ring $cell read]}
    bm::draw::require_magic $command
    set parsed [part {
        bm::layout::read_mag [bm::extract::in_flat $cell $layout [bm::extract::scratch ring $cell layout] layout]
    }]
    judge $cell $parsed $rings $fingers
}
