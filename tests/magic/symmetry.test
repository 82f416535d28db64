# ----------------------------------------------------------------------
# symmetry.test   bm::check symmetry on drawn pairs
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set symmetry_build [use_build symmetry]
set abba {-dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern ABBA -dummies 1}

# Writes the position log of a pair from its plan until bm::pair writes its own.
proc write_log {cell arguments} {
    set settings [bm::pair_settings $cell $arguments]
    set plan [bm::pair_plan $settings]
    set nets [dict get $settings nets]
    set model [dict get [bm::leaf::device write_log [dict get $settings dev]] model]
    set w [expr {[dict get $settings w] / 1000.0}]
    set l [expr {[dict get $settings l] / 1000.0}]
    set lines [list "# cell group device role model w l x y gate drain source"]
    set counts [dict create]
    foreach finger [dict get $plan fingers] {
        lassign $finger letter role x y gate drain source
        dict incr counts $letter
        lappend lines [join [list $cell $cell $letter[dict get $counts $letter] $role $model $w $l \
                                 [expr {$x / 1000.0}] [expr {$y / 1000.0}] \
                                 {*}[lmap role [list $gate $drain $source] {dict get $nets $role}]]]
    }
    bm::draw::write_text [file join [bm::build_dir] $cell.positions] "[join $lines \n]\n"
}

proc pair_with_log {cell arguments} {
    bm::pair $cell {*}$arguments
    write_log $cell $arguments
}

# ABBA as drawn

test symmetry-1.1 {centroids and mirror images of ABBA agree} {
    pair_with_log sym_abba $abba
    list [bm::check::centroid sym_abba] [bm::check::mirror sym_abba]
} {{} {}}

test symmetry-1.2 {wire of ABBA agrees, and the check leaves no cell of its own in memory} {
    pair_with_log sym_abba $abba
    list [bm::check::wire sym_abba] [bm::draw::exists sym_abba_flat] [bm::draw::exists sym_abba_saved]
} {{} 0 0}

test symmetry-1.3 {extracted devices of ABBA agree} {
    pair_with_log sym_abba $abba
    bm::check::devices sym_abba
} {}

test symmetry-1.4 {the full check of ABBA stops at a capacitance figure} -body {
    pair_with_log sym_abba $abba
    refusal {bm::check symmetry sym_abba}
} -match glob -result {bm::check symmetry: sym_abba capacitance of * and * is * fF against * fF, more than 0.01 fF apart}

test symmetry-1.5 {a longer A drain spine fails the wire figure} -body {
    set arguments $abba
    bm::pair sym_wire {*}$arguments
    lassign [dict get [bm::pair_plan [bm::pair_settings sym_wire $arguments]] labels da] - x1 - x2 y2
    load sym_wire
    bm::draw::box_at $x1 $y2 $x2 [expr {$y2 + 400}]
    paint metal1
    bm::draw::save_cell sym_wire $::symmetry_build
    write_log sym_wire $arguments
    refusal {bm::check::wire sym_wire}
} -match glob -result {bm::check symmetry: sym_wire wire metal1 area of da and db is * um2 against * um2, not equal}

# refused inputs

test symmetry-2.1 {a log older than its layout is refused} {
    pair_with_log sym_stale $abba
    set log [file join $symmetry_build sym_stale.positions]
    file mtime [file join $symmetry_build sym_stale.mag] [expr {[file mtime $log] + 1}]
    string match {bm::check symmetry: position log * is older than its layout *} [refusal {bm::check symmetry sym_stale}]
} 1

test symmetry-2.2 {a pair without a log is refused} {
    bm::pair sym_unlogged {*}$abba
    string match {bm::check symmetry: no position log of sym_unlogged at *} [refusal {bm::check symmetry sym_unlogged}]
} 1
