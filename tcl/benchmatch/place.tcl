# ----------------------------------------------------------------------
# place.tcl   rows of leaves stacked into a cell
# ----------------------------------------------------------------------

namespace eval bm::place {
    variable poly_space [bm::rules::nm poly.2]   ;# between the gate bars of two rows
}

# Stacks the rows that bm::tile::row laid out, each at the pitch its routing
# needs: leaf instances {kind x y orientation}, fingers {letter role x y gate
# drain source} in roles, and the rows {base tile}. B units are flipped about
# the middle of the diffusion, so their gate contacts lie below the row.
proc bm::place::rows {tiles source dev w mode} {
    set extent [row_extent $dev $w $source $mode]
    set step [lindex $extent 2]
    set instances {}
    set fingers {}
    set rows {}
    set index 0
    foreach tile $tiles {
        set base [expr {$index * $step}]
        lappend rows [list $base $tile]

        foreach instance [dict get $tile instances] {
            lassign $instance kind x letter
            if {$letter eq "B"} {
                lappend instances [list $kind $x [expr {$base + $w}] v]
            } else {
                lappend instances [list $kind $x $base {}]
            }
        }

        foreach finger [dict get $tile fingers] {
            lassign $finger letter role x
            set roles [bm::tile::roles $letter $source]
            lappend fingers [list $letter $role $x [expr {$base + $w / 2}] \
                                 [dict get $roles gate] [dict get $roles drain] [dict get $roles source]]
        }
        incr index
    }
    dict create rows $rows instances $instances fingers $fingers extent $extent \
        width [dict get [lindex $tiles 0] width]
}

# Vertical extent of one row, metal and poly included, and the row pitch.
proc bm::place::row_extent {dev w source mode} {
    variable poly_space
    set space [bm::rules::nm m1.2]
    set end [bm::rules::nm line_end]
    set levels [bm::leaf::gate_levels $dev]
    set top [expr {$w + [dict get $levels contact_bottom] + 250}]
    dict for {net span} [bm::route::tracks $dev $w $source $mode] {
        set top [expr {max($top, [lindex $span 1] + $end)}]
    }
    set bottom [expr {$w - $top}]
    set bar_gap [expr {$top - $w - [dict get $levels bar_top]}]
    list $bottom $top [expr {$top - $bottom + max($space, $poly_space - 2 * $bar_gap)}]
}
