# ----------------------------------------------------------------------
# tile.tcl   units, dummies, row ends and taps along a row
# ----------------------------------------------------------------------

namespace eval bm::tile {
    variable tap_width [bm::rules::nm tap_width]
}

# Net roles of a unit's columns: drain, gate and source.
proc bm::tile::roles {letter source} {
    switch -- $letter {
        A { set roles [dict create drain da gate ga source s] }
        B { set roles [dict create drain db gate gb source s] }
        D { set roles [dict create drain s gate s source s] }
    }
    if {$source eq "separate"} {
        switch -- $letter {
            A { dict set roles source sa }
            B { dict set roles source sb }
            D { set roles [dict create drain b gate b source b] }
        }
    }
    return $roles
}

# One row, x in nm from the row's left edge: leaf instances {kind x letter},
# metal columns {kind x net letter}, fingers {letter role x} and the row's
# width. A units are placed as drawn and B units flipped about the middle of
# the diffusion, so A has its gate contacts above the row and B below. With
# separate sources each unit is its own diffusion island with its own row end.
proc bm::tile::row {letters dummies source l tap} {
    variable tap_width
    set contact $bm::leaf::contact_region
    set pitch [bm::leaf::unit_pitch $l]
    set gap [dict get $bm::leaf::rule difftap.3]
    set units [concat [lrepeat $dummies D] [split $letters ""] [lrepeat $dummies D]]

    set instances {}
    set columns {}
    set fingers {}
    set x 0
    if {$tap ne "none"} {
        lappend instances [list tap 0 T]
        lappend columns [list tap [expr {$tap_width / 2}] b T]
        set x [expr {$tap_width + $gap}]
    }
    set index 0
    foreach letter $units {
        set roles [roles $letter $source]
        if {$source eq "separate" || $index == 0} {
            if {$index > 0} {
                incr x $gap
            }
            lappend instances [list end $x E]
            lappend columns [list source [expr {$x + $contact / 2}] [dict get $roles source] $letter]
            incr x $contact
        }
        set kind [expr {$letter eq "D" ? "dummy" : "unit"}]
        lappend instances [list $kind $x $letter]
        set drain [expr {$x + $l + $contact / 2}]
        if {$letter eq "D"} {
            lappend columns [list source $drain [dict get $roles drain] $letter]
        } else {
            lappend columns [list drain $drain [dict get $roles drain] $letter]
            lappend columns [list gate $drain [dict get $roles gate] $letter]
        }
        lappend columns [list source [expr {$x + 2 * $l + $contact + $contact / 2}] [dict get $roles source] $letter]
        set role [expr {$letter eq "D" ? "dummy" : "finger"}]
        foreach finger [list [expr {$x + $l / 2}] [expr {$x + $l + $contact + $l / 2}]] {
            lappend fingers [list $letter $role $finger]
        }
        incr x $pitch
        incr index
    }
    set diffusion [list [expr {$tap eq "none" ? 0 : $tap_width + $gap}] $x]
    if {$tap ne "none"} {
        incr x $gap
        lappend instances [list tap $x T]
        lappend columns [list tap [expr {$x + $tap_width / 2}] b T]
        incr x $tap_width
    }
    return [dict create instances $instances columns $columns fingers $fingers width $x \
                diffusion $diffusion]
}
