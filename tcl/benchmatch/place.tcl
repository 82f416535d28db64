# ----------------------------------------------------------------------
# place.tcl   rows of leaves stacked into a cell
# ----------------------------------------------------------------------

namespace eval bm::place {}

# Stacks the rows that bm::tile::row laid out, each at the pitch its routing
# needs: leaf instances {kind x y orientation}, fingers {letter role x y gate
# drain source} in roles, and the rows {base tile}. B units are flipped about
# the middle of the diffusion, so their gate contacts lie below the row.
proc bm::place::rows {tiles source dev w mode} {
    set extent [bm::route::row_extent $dev $w $source $mode]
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
