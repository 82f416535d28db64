# ----------------------------------------------------------------------
# route.tcl   straps, tracks and spines of a matched pair
# ----------------------------------------------------------------------

namespace eval bm::route {
    variable width 260          ;# metal1 and metal2 lines, via.1a + 2 via.4a
    variable pitch 450          ;# line pitch, so every neighbour sits 190 away
    variable via 260            ;# Magic draws a via with its metal enclosure, via.1a + 2 via.4a
    variable end 30             ;# line end past a track, via.5a - via.4a
    variable drain_gap 140      ;# diffusion to the first drain-side track
    variable gate_gap 500       ;# diffusion to the first gate-side track

    # Tracks from the devices outward. The partner tracks are adjacent, so da lies
    # between s and db, and db between da and s one pitch further out. Their
    # couplings therefore differ. The last gate-side track lies on the substrate tap.
    variable bundles [dict create \
        common   [dict create drain {s da db s} gate {b ga gb b} left {da ga s b} right {db gb s b}] \
        separate [dict create drain {b sa da db sb b} gate {b ga gb b} left {da ga sa b} right {db gb sb b}] \
    ]
}

proc bm::route::track {side index w} {
    variable width
    variable pitch
    variable drain_gap
    variable gate_gap
    if {$side eq "drain"} {
        set top [expr {-$drain_gap - $index * $pitch}]
        return [list [expr {$top - $width}] $top]
    }
    set bottom [expr {$w + $gate_gap + $index * $pitch}]
    return [list $bottom [expr {$bottom + $width}]]
}

# Rows are stacked with one line pitch between the tap of a row and the tracks of the next.
proc bm::route::row_height {source w} {
    variable bundles
    variable pitch
    variable width
    set drain [dict get $bundles $source drain]
    set gate [dict get $bundles $source gate]
    set top [lindex [track gate [expr {[llength $gate] - 1}] $w] 1]
    set bottom [lindex [track drain [expr {[llength $drain] - 1}] $w] 0]
    return [expr {$top - $bottom + $pitch - $width}]
}

proc bm::route::via_at {x y net} {
    variable via
    set half [expr {$via / 2}]
    return [list via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $net]
}

# Whole plan of a pair: leaf instances, routing shapes with nets, labels and fingers.
proc bm::route::plan {tiles source w} {
    variable bundles
    variable width
    variable pitch
    variable end
    variable via
    set bundle [dict get $bundles $source]
    set drain_tracks [dict get $bundle drain]
    set gate_tracks [dict get $bundle gate]
    set half [expr {$width / 2}]
    set step [row_height $source $w]
    set row_width [dict get [lindex $tiles 0] width]

    set instances {}
    set shapes {}
    set fingers {}
    set tracks {}
    set leftmost 0
    set row_index 0
    foreach tile $tiles {
        set base [expr {$row_index * $step}]

        # leaves
        foreach instance [dict get $tile instances] {
            lassign $instance kind x letter
            lappend instances [list $kind $x $base]
        }
        set slots [dict get $tile slots]
        set tap_pitch [dict get $tile pitch]
        set tap_start [expr {($row_width - $slots * $tap_pitch) / 2}]
        set leftmost [expr {min($leftmost, $tap_start)}]
        set tap_track [lindex [track gate [expr {[llength $gate_tracks] - 1}] $w] 0]
        for {set slot 0} {$slot < $slots} {incr slot} {
            lappend instances [list tap [expr {$tap_start + $slot * $tap_pitch}] \
                                   [expr {$base + $tap_track - $bm::leaf::tap_metal_bottom}]]
        }

        # tracks of this row
        set index 0
        foreach net $drain_tracks {
            lappend tracks [list $net {*}[lmap y [track drain $index $w] {expr {$base + $y}}]]
            incr index
        }
        set index 0
        foreach net $gate_tracks {
            lappend tracks [list $net {*}[lmap y [track gate $index $w] {expr {$base + $y}}]]
            incr index
        }

        # reach of each strap kind: the outermost track any of its nets uses
        set reach [dict create]
        foreach column [dict get $tile columns] {
            lassign $column kind x net
            set side [expr {$kind eq "gate" ? "gate" : "drain"}]
            set order [expr {$side eq "gate" ? $gate_tracks : $drain_tracks}]
            set last [lsearch -exact -all $order $net]
            if {$last eq ""} {
                error "bm::route::plan: net $net has no track"
            }
            set last [lindex $last end]
            if {![dict exists $reach $kind] || [dict get $reach $kind] < $last} {
                dict set reach $kind $last
            }
        }

        # straps and their vias
        foreach column [dict get $tile columns] {
            lassign $column kind x net
            set outer [dict get $reach $kind]
            if {$kind eq "gate"} {
                set y1 [expr {$base + $w + $bm::leaf::gate_pad_bottom}]
                set y2 [expr {$base + [lindex [track gate $outer $w] 1] + $end}]
                set order $gate_tracks
                set side gate
            } else {
                set y1 [expr {$base + [lindex [track drain $outer $w] 0] - $end}]
                set y2 [expr {$base + $w}]
                set order $drain_tracks
                set side drain
            }
            lappend shapes [list m1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 $net]
            foreach index [lsearch -exact -all $order $net] {
                lassign [track $side $index $w] t1 t2
                lappend shapes [via_at $x [expr {$base + ($t1 + $t2) / 2}] $net]
            }
        }

        # fingers
        foreach finger [dict get $tile fingers] {
            lassign $finger letter role x
            set roles [bm::tile::roles $letter $source]
            lappend fingers [list $letter $role $x [expr {$base + $w / 2}] \
                                 [dict get $roles gate] [dict get $roles drain] [dict get $roles source]]
        }
        incr row_index
    }

    # spines, mirrored about the centre line
    set inner [expr {min($leftmost, $bm::leaf::contact_region / 2 - $half)}]
    set bottom [expr {min(0, [lindex [lsort -integer [lmap t $tracks {lindex $t 1}]] 0]) - $end}]
    set top [expr {[lindex [lsort -integer -decreasing [lmap t $tracks {lindex $t 2}]] 0] + $end}]
    set labels {}
    set spines {}
    set index 0
    foreach left [dict get $bundle left] right [dict get $bundle right] {
        set x2 [expr {$inner - ($pitch - $width) - $index * $pitch}]
        set x1 [expr {$x2 - $width}]
        lappend spines [list $left $x1 $x2]
        lappend spines [list $right [expr {$row_width - $x2}] [expr {$row_width - $x1}]]
        incr index
    }
    set outer_left [expr {[lindex $spines end-1 1] - $end}]
    set outer_right [expr {$row_width - $outer_left}]
    foreach spine $spines {
        lassign $spine net x1 x2
        lappend shapes [list m1 $x1 $bottom $x2 $top $net]
        foreach track $tracks {
            lassign $track track_net t1 t2
            if {$track_net eq $net} {
                lappend shapes [via_at [expr {($x1 + $x2) / 2}] [expr {($t1 + $t2) / 2}] $net]
            }
        }
        if {![dict exists $labels $net]} {
            dict set labels $net [list m1 $x1 $bottom $x2 $top]
        }
    }
    foreach track $tracks {
        lassign $track net t1 t2
        lappend shapes [list m2 $outer_left $t1 $outer_right $t2 $net]
    }

    return [dict create instances $instances shapes $shapes labels $labels fingers $fingers \
                bbox [list $outer_left $bottom $outer_right $top] tap_pitch $tap_pitch]
}
