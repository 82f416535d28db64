# ----------------------------------------------------------------------
# tile.tcl   units, dummies and row ends placed along each row
# ----------------------------------------------------------------------

namespace eval bm::tile {}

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

# Tap pitch of a row: one tap a unit slot.
proc bm::tile::slot_pitch {source l} {
    set pitch [bm::leaf::unit_pitch $l]
    if {$source eq "separate"} {
        incr pitch [expr {$bm::leaf::contact_region + [dict get $bm::leaf::rule difftap.3]}]
    }
    return $pitch
}

# One row: leaf instances, metal columns and fingers, x in nm from the row's left edge.
# With separate sources each unit is its own diffusion island with its own row end.
proc bm::tile::row {letters dummies source l} {
    set contact $bm::leaf::contact_region
    set pitch [bm::leaf::unit_pitch $l]
    set gap [dict get $bm::leaf::rule difftap.3]
    set units [concat [lrepeat $dummies D] [split $letters ""] [lrepeat $dummies D]]

    set instances {}
    set columns {}
    set fingers {}
    set x 0
    set index 0
    foreach letter $units {
        set roles [roles $letter $source]
        if {$source eq "separate" || $index == 0} {
            if {$index > 0} {
                incr x $gap
            }
            lappend instances [list end $x E]
            lappend columns [list source [expr {$x + $contact / 2}] [dict get $roles source]]
            incr x $contact
        }
        set kind [expr {$letter eq "D" ? "dummy" : "unit"}]
        lappend instances [list $kind $x $letter]
        set drain [expr {$x + $l + $contact / 2}]
        if {$letter eq "D"} {
            lappend columns [list source $drain [dict get $roles drain]]
        } else {
            lappend columns [list drain $drain [dict get $roles drain]]
            lappend columns [list gate $drain [dict get $roles gate]]
        }
        lappend columns [list source [expr {$x + 2 * $l + $contact + $contact / 2}] [dict get $roles source]]
        set role [expr {$letter eq "D" ? "dummy" : "finger"}]
        foreach finger [list [expr {$x + $l / 2}] [expr {$x + $l + $contact + $l / 2}]] {
            lappend fingers [list $letter $role $finger]
        }
        incr x $pitch
        incr index
    }
    return [dict create instances $instances columns $columns fingers $fingers width $x \
                slots [llength $units] pitch [slot_pitch $source $l]]
}
