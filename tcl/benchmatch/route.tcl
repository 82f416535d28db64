# ----------------------------------------------------------------------
# route.tcl   straps, tracks over the devices and spines
# ----------------------------------------------------------------------

namespace eval bm::route {
    # from the rule table, nm
    variable width      [bm::rules::nm strap_width]   ;# metal1 and metal2 lines, via.1a + 2 via.4a
    variable pitch      [bm::rules::nm track_pitch]   ;# track pitch, m2.2 between lines
    variable space      [bm::rules::nm m1.2]          ;# m1.2 and m2.2
    variable end        [bm::rules::nm line_end]      ;# line end past a via, via.5a - via.4a

    # Tracks between the two gate tracks, listed from the top. The list maps
    # onto itself when it is turned upside down and A and B are exchanged, as
    # the row does, so both halves see the same neighbours.
    variable stacks [dict create \
        common,pair     {db s da} \
        separate,pair   {db sa sb da} \
        common,cross    {s} \
        separate,cross  {sa sb} \
        common,mirror   {db s} \
    ]
}

# Gate tracks lie on the gate pads: A's above the row, B's below it.
proc bm::route::gate_track {dev w side} {
    set bottom [dict get [bm::leaf::gate_levels $dev] contact_bottom]
    set y1 [expr {$w + $bottom - 40}]
    set y2 [expr {$w + $bottom + 220}]
    if {$side eq "top"} {
        return [list $y1 $y2]
    }
    return [list [expr {$w - $y2}] [expr {$w - $y1}]]
}

# Tracks of one row: net -> {y1 y2}, in nm from the bottom of the diffusion.
proc bm::route::tracks {dev w source mode} {
    variable stacks
    variable width
    variable pitch
    variable space
    set stack [dict get $stacks $source,$mode]
    set count [llength $stack]

    lassign [gate_track $dev $w top] top_low top_high
    lassign [gate_track $dev $w bottom] bottom_low bottom_high
    set low [expr {$bottom_high + $space}]
    set high [expr {$top_low - $space}]

    # as many tracks over the diffusion as fit, the same parity as the stack
    set inner [expr {($high - $low + $space) / $pitch}]
    set inner [expr {min($inner, $count)}]
    if {($count - $inner) % 2} {
        incr inner -1
    }
    set outer [expr {($count - $inner) / 2}]

    set result [dict create ga [list $top_low $top_high] gb [list $bottom_low $bottom_high]]
    set span [expr {$inner * $pitch - $space}]
    set first [expr {(($w - $span) / 2) / 5 * 5}]
    for {set index 0} {$index < $inner / 2} {incr index} {
        set y1 [expr {$first + $index * $pitch}]
        set bottom_net [lindex $stack [expr {$outer + $inner - 1 - $index}]]
        set top_net [lindex $stack [expr {$outer + $index}]]
        dict set result $bottom_net [list $y1 [expr {$y1 + $width}]]
        dict set result $top_net [list [expr {$w - $y1 - $width}] [expr {$w - $y1}]]
    }
    if {$inner % 2} {
        set middle [expr {$w % 10 ? $width + 5 : $width}]
        set y1 [expr {($w - $middle) / 2}]
        dict set result [lindex $stack [expr {$count / 2}]] [list $y1 [expr {$y1 + $middle}]]
    }
    for {set index 0} {$index < $outer} {incr index} {
        set y1 [expr {$top_high + $space + $index * $pitch}]
        dict set result [lindex $stack [expr {$outer - 1 - $index}]] [list $y1 [expr {$y1 + $width}]]
        dict set result [lindex $stack [expr {$count - $outer + $index}]] \
            [list [expr {$w - $y1 - $width}] [expr {$w - $y1}]]
    }
    return $result
}

proc bm::route::via_at {layer x y size net} {
    set half [expr {$size / 2}]
    return [list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $net]
}

# A via as tall as the track it lands on, which is 5 nm wider in the middle of
# a row of odd width.
proc bm::route::via_on {x t1 t2 net} {
    variable width
    set half [expr {$width / 2}]
    return [list via [expr {$x - $half}] $t1 [expr {$x + $half}] $t2 $net]
}

# The roles whose tracks a column's strap reaches. Cross-coupled drains reach
# the partner's gate track, and a mirror's reference drains both gate tracks.
proc bm::route::column_roles {kind role letter mode} {
    if {$kind eq "drain" && $mode eq "cross"} {
        return [expr {$letter eq "A" ? "gb" : "ga"}]
    }
    if {$kind eq "drain" && $mode eq "mirror" && $letter eq "A"} {
        return {ga gb}
    }
    return [list $role]
}

# Routing of placed rows: straps, tracks, spines and labels, with the
# placement's instances and fingers carried into the plan.
proc bm::route::plan {placement source dev w tap mode {tied 0}} {
    set tracks [tracks $dev $w $source $mode]
    set row_width [dict get $placement width]
    set rows [llength [dict get $placement rows]]
    lassign [dict get $placement extent] bottom top step

    set shapes {}
    set row_tracks {}
    set taps {}
    foreach row [dict get $placement rows] {
        lassign $row base tile
        set straps [straps $tile $base $dev $w $tracks $mode $tied]
        lappend shapes {*}[dict get $straps shapes]
        lappend taps {*}[dict get $straps taps]
        lappend shapes {*}[dummy_bars [dict get $straps dummies] $base $w $row_width $tap]
        dict for {net span} $tracks {
            lappend row_tracks [list $net {*}[lmap y $span {expr {$base + $y}}]]
        }
    }
    set spines [spines $shapes $row_tracks $row_width $rows $bottom $top $step]
    lappend shapes {*}[dict get $spines shapes]
    lappend shapes {*}[body $taps $rows $bottom [dict get $spines high] $dev $w $row_width $step]
    set labels [labels [dict get $spines spines] $row_tracks $shapes [dict get $spines low] \
                    [dict get $spines high] [dict get $spines left]]
    return [dict create instances [dict get $placement instances] shapes $shapes labels $labels \
                fingers [dict get $placement fingers] \
                bbox [list [dict get $spines left] [dict get $spines low] [dict get $spines right] [dict get $spines high]]]
}

# Straps and vias of one row's columns: a dict of shapes, the taps' boxes and
# the x of the dummy columns, which have no track of their own.
proc bm::route::straps {tile base dev w tracks mode tied} {
    variable width
    variable end
    set half [expr {$width / 2}]
    set shapes {}
    set taps {}
    set dummy_columns {}
    foreach column [dict get $tile columns] {
        lassign $column kind x role letter
        set x1 [expr {$x - $half}]
        set x2 [expr {$x + $half}]
        if {$kind eq "tap"} {
            lappend taps [list $x1 [expr {$base}] $x2 [expr {$base + $w}]]
            if {$tied} {
                lassign [dict get $tracks s] t1 t2
                lappend shapes [via_on $x [expr {$base + $t1}] [expr {$base + $t2}] s]
            }
            continue
        }
        if {$kind eq "gate"} {
            set side [expr {$letter eq "A" ? "top" : "bottom"}]
            lassign [gate_track $dev $w $side] t1 t2
            set p1 [expr {$t1 - $end}]
            set p2 [expr {$t2 + $end}]
            lappend shapes [list m1 $x1 [expr {$base + $p1}] $x2 [expr {$base + $p2}] $role]
            lappend shapes [via_on $x [expr {$base + $t1}] [expr {$base + $t2}] $role]
            continue
        }
        set reach [column_roles $kind $role $letter $mode]
        if {![dict exists $tracks [lindex $reach 0]]} {
            if {$role ne "b"} {
                error "bm::route::plan: net $role has no track"
            }
            lappend dummy_columns $x
            continue
        }
        set s1 0
        set s2 $w
        foreach target $reach {
            lassign [dict get $tracks $target] t1 t2
            set s1 [expr {min($s1, $t1 - $end)}]
            set s2 [expr {max($s2, $t2 + $end)}]
            lappend shapes [via_on $x [expr {$base + $t1}] [expr {$base + $t2}] $role]
        }
        lappend shapes [list m1 $x1 [expr {$base + $s1}] $x2 [expr {$base + $s2}] $role]
    }
    dict create shapes $shapes taps $taps dummies $dummy_columns
}

# Dummies of one row tied to the body by a metal1 bar to the taps, one bar
# on each side of the middle.
proc bm::route::dummy_bars {columns base w row_width tap} {
    variable width
    if {[llength $columns] == 0} {
        return {}
    }
    set half [expr {$width / 2}]
    set bar [expr {$w % 10 ? $width + 5 : $width}]
    set y1 [expr {$base + ($w - $bar) / 2}]
    set y2 [expr {$y1 + $bar}]
    set columns [lsort -integer $columns]
    set middle [expr {$row_width / 2}]
    set left_group [lmap x $columns {if {$x < $middle} {set x} else continue}]
    set right_group [lmap x $columns {if {$x > $middle} {set x} else continue}]
    set shapes {}
    foreach group [list $left_group $right_group] edge [list 0 $row_width] {
        if {[llength $group] == 0} {
            continue
        }
        if {$tap eq "none"} {
            set from [lindex $group [expr {$edge == 0 ? 0 : "end"}]]
        } else {
            set from [expr {$edge == 0 ? $bm::tile::tap_width / 2 : $row_width - $bm::tile::tap_width / 2}]
        }
        set to [lindex $group [expr {$edge == 0 ? "end" : 0}]]
        lappend shapes [list m1 [expr {min($from, $to) - $half}] $y1 [expr {max($from, $to) + $half}] $y2 b]
    }
    return $shapes
}

# Spines join the rows, and each row's tracks run between the cell's left
# and right ends. The right side holds the partner of each net on the left,
# so the cell maps onto itself when A and B are exchanged. Returns a dict of
# the spines {net x1 x2}, their shapes with the tracks, and the cell's left,
# right, low and high ends.
proc bm::route::spines {shapes row_tracks row_width rows bottom top step} {
    variable width
    variable space
    variable end
    variable pitch
    set nets [lsort -unique [lmap track $row_tracks {lindex $track 0}]]
    set partners [dict create da db db da ga gb gb ga sa sb sb sa s s]
    set vias [lsearch -all -inline -index 0 $shapes via]
    set left [expr {min(0, [tcl::mathfunc::min {*}[lmap via $vias {lindex $via 1}]] - $end)}]
    set right [expr {$row_width - $left}]
    set spines {}
    if {$rows > 1} {
        set index 0
        foreach net $nets {
            set x2 [expr {$left - $space - $index * $pitch}]
            lappend spines [list $net [expr {$x2 - $width}] $x2]
            lappend spines [list [dict get $partners $net] [expr {$row_width - $x2}] [expr {$row_width - $x2 + $width}]]
            incr index
        }
        set left [expr {[lindex $spines end-1 1] - $end}]
        set right [expr {$row_width - $left}]
    }
    set low [expr {$bottom}]
    set high [expr {($rows - 1) * $step + $top}]
    set result {}
    foreach entry $spines {
        lassign $entry net x1 x2
        lappend result [list m1 $x1 $low $x2 $high $net]
        foreach track $row_tracks {
            lassign $track track_net t1 t2
            if {$track_net eq $net} {
                lappend result [via_on [expr {($x1 + $x2) / 2}] $t1 $t2 $net]
            }
        }
    }
    foreach track $row_tracks {
        lassign $track net t1 t2
        lappend result [list m2 $left $t1 $right $t2 $net]
    }
    dict create spines $spines shapes $result left $left right $right low $low high $high
}

# The body: the taps of each side joined on metal1 across the rows, and the
# nwell of a pfet pair over every row.
proc bm::route::body {taps rows bottom high dev w row_width step} {
    variable width
    set shapes {}
    foreach tap $taps {
        lappend shapes [list m1 {*}$tap b]
    }
    if {$rows > 1 && [llength $taps] > 0} {
        foreach column [lsort -unique [lmap tap $taps {lindex $tap 0}]] {
            lappend shapes [list m1 $column $bottom [expr {$column + $width}] $high b]
        }
    }
    if {[dict get [bm::leaf::device bm::route $dev] diff] eq "pdiff"} {
        set margin [bm::rules::nm nwell.5a]
        lappend shapes [list nwell [expr {-$margin}] [expr {-$margin}] [expr {$row_width + $margin}] \
                            [expr {($rows - 1) * $step + $w + $margin}] {}]
    }
    return $shapes
}

# Labels: one a net, on a spine that joins its tracks or at the left end of
# its track, and the body's on its first shape. A mirror's reference drain
# has no track of its own (its straps reach the gate tracks), so its spine,
# kept as the image of the output's, joins nothing and carries no label.
proc bm::route::labels {spines row_tracks shapes low high left} {
    variable width
    set labels [dict create]
    set tracked [lsort -unique [lmap track $row_tracks {lindex $track 0}]]
    foreach entry $spines {
        lassign $entry net x1 x2
        if {$net in $tracked && ![dict exists $labels $net]} {
            dict set labels $net [list m1 $x1 $low $x2 $high]
        }
    }
    foreach track $row_tracks {
        lassign $track net t1 t2
        if {![dict exists $labels $net]} {
            dict set labels $net [list m2 $left $t1 [expr {$left + $width}] $t2]
        }
    }
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2 net
        if {$net eq "b" && ![dict exists $labels b]} {
            dict set labels b [list $layer $x1 $y1 $x2 $y2]
        }
    }
    return $labels
}
