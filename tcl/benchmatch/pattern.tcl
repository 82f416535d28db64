# ----------------------------------------------------------------------
# pattern.tcl   placement patterns of matched units
# ----------------------------------------------------------------------

namespace eval bm::pattern {}

# A pattern is rows of letters A and B separated by '/', every row as long as the first.
proc bm::pattern::parse {command text} {
    set accepts "accepts rows of the letters A and B of equal length separated by '/' (ABBA/BAAB), not '$text'"
    if {![regexp {^[AB]+(/[AB]+)*$} $text]} {
        bm::refuse $command -pattern $accepts
    }
    set rows [split $text /]
    set length [string length [lindex $rows 0]]
    foreach row $rows {
        if {[string length $row] != $length} {
            bm::refuse $command -pattern $accepts
        }
    }
    return $rows
}

proc bm::pattern::count {rows letter} {
    set total 0
    foreach row $rows {
        incr total [regexp -all $letter $row]
    }
    return $total
}

# Centroid of a letter's units in unit pitches, rows counted upward from row 0.
proc bm::pattern::centroid {rows letter} {
    set sumx 0.0
    set sumy 0.0
    set n 0
    set y 0
    foreach row $rows {
        set x 0
        foreach unit [split $row ""] {
            if {$unit eq $letter} {
                set sumx [expr {$sumx + $x}]
                set sumy [expr {$sumy + $y}]
                incr n
            }
            incr x
        }
        incr y
    }
    if {$n == 0} {
        return {}
    }
    return [list [expr {$sumx / $n}] [expr {$sumy / $n}]]
}
