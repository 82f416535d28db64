# ----------------------------------------------------------------------
# symmetry.test   bm::check symmetry on drawn pairs
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set symmetry_build [use_build symmetry]
set abba {-dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern ABBA -dummies 1}

# ABBA as drawn

test symmetry-1.1 {centroids and mirror images of ABBA agree} {
    bm::pair sym_abba {*}$abba
    list [bm::check::centroid sym_abba] [bm::check::mirror sym_abba]
} {{} {}}

test symmetry-1.2 {wire of ABBA agrees, and the check leaves no cell of its own in memory} {
    bm::pair sym_abba {*}$abba
    list [bm::check::wire sym_abba] [bm::draw::exists sym_abba_flat] [bm::draw::exists sym_abba_saved]
} {{} 0 0}

test symmetry-1.3 {extracted devices of ABBA agree} {
    bm::pair sym_abba {*}$abba
    bm::check::devices sym_abba
} {}

test symmetry-1.4 {the full check of ABBA passes} {
    bm::pair sym_abba {*}$abba
    refusal {bm::check symmetry sym_abba}
} {accepted: }

# patterns that balance

set index 0
foreach {cell options} {
    sym_rows    {-dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBA/BAAB -dummies 1}
    sym_mixed   {-dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBABAAB -dummies 2}
    sym_latch_n {-dev nfet_01v8 -w 2.0 -l 0.3 -nf 8 -pattern ABBABAAB -dummies 2 -source separate -nets {OUTN OUTP OUTP OUTN X Y VSS}}
    sym_latch_p {-dev pfet_01v8 -w 2.0 -l 0.15 -nf 8 -pattern ABBABAAB -dummies 2 -nets {OUTN OUTP OUTP OUTN VDD VDD}}
} {
    incr index
    test symmetry-2.$index "the full check of [dict get $options -pattern] ([dict get $options -dev]) passes" {
        bm::pair $cell {*}$options
        refusal {bm::check symmetry $cell}
    } {accepted: }
}

# patterns and wires that must fail

test symmetry-3.1 {AABBAABB fails its centroid} -body {
    bm::pair sym_split -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern AABBAABB -dummies 2
    refusal {bm::check symmetry sym_split}
} -match glob -result {bm::check symmetry: sym_split centroid x of A and B is * um against * um, more than 0.001 um apart}

# The package is copied and patched, and the copy draws in a Magic of its own.
test symmetry-3.2 {a copy of the package with one drain wire lengthened fails the wire figure} -body {
    set copy [file join $::bm_work patched]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $::bm_test_root tcl] [file join $::bm_test_root leaf] $copy
    exec patch -s -p1 -d $copy < [file join $::bm_test_root tests faults drain_wire_lengthened.patch]
    set script [file join $copy wire.tcl]
    set handle [open $script w]
    puts $handle "package require benchmatch"
    puts $handle "bm::pair sym_wire $abba"
    puts $handle {catch {bm::check::wire sym_wire} message}
    puts $handle {puts "RESULT: $message"}
    puts $handle exit
    close $handle
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set output [exec env TCLLIBPATH=[file join $copy tcl] BM_BUILD=[file join $copy build] \
                    magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1]
    regexp -line {^RESULT: (.*)$} $output -> message
    set message
} -match glob -result {bm::check symmetry: sym_wire wire metal1 * of da and db is * against *}

# refused inputs

test symmetry-4.1 {a log older than its layout is refused} {
    bm::pair sym_stale {*}$abba
    set log [file join $symmetry_build sym_stale.positions]
    file mtime [file join $symmetry_build sym_stale.mag] [expr {[file mtime $log] + 1}]
    string match {bm::check symmetry: position log * is older than its layout *} [refusal {bm::check symmetry sym_stale}]
} 1

test symmetry-4.2 {a pair without a log is refused} {
    bm::pair sym_unlogged {*}$abba
    file delete [file join $symmetry_build sym_unlogged.positions]
    string match {bm::check symmetry: no position log of sym_unlogged at *} [refusal {bm::check symmetry sym_unlogged}]
} 1

test symmetry-4.3 {a garbled log is refused} {
    bm::pair sym_garbled {*}$abba
    set log [file join $symmetry_build sym_garbled.positions]
    set handle [open $log a]
    puts $handle "sym_garbled sym_garbled A9 finger sky130_fd_pr__nfet_01v8 1.0 0.5 wide 0.5 ga da s y"
    close $handle
    string match {bm::check symmetry: *} [refusal {bm::check symmetry sym_garbled}]
} 1

# every matched cell of the layout build

set built [file join $::bm_test_root build mag]
foreach log [lsort [glob -nocomplain -directory $built *.positions]] {
    set cell [file rootname [file tail $log]]

    # A cell of single devices and rows holds no matched group, so its test
    # states that every transistor of its log is single.
    set matched [lmap finger [bm::layout::read_log $log $cell 0] {
        if {[dict get $finger role] ne "finger"} continue
        set finger
    }]
    if {[llength $matched] == 0 && ![bm::parent::is_parent symmetry.test [file join $built $cell.mag]]} {
        test symmetry-5.$cell "$cell as built holds single devices only, with no group to compare" {
            lsort -unique [lmap finger [bm::layout::read_log $log $cell 0] {dict get $finger role}]
        } single
        continue
    }
    set saved $::env(BM_BUILD)
    set ::env(BM_BUILD) $built
    test symmetry-5.$cell "$cell as built passes its centroid, mirror, wire and device figures" {
        list [bm::check::centroid $cell] [bm::check::mirror $cell] [bm::check::wire $cell] [bm::check::devices $cell]
    } {{} {} {} {}}
    test symmetry-6.$cell "$cell as built passes the full check" {
        refusal {bm::check symmetry $cell}
    } {accepted: }
    set ::env(BM_BUILD) $saved
}

test symmetry-7.1 {the layout build has a matched cell to check} {
    expr {[llength [glob -nocomplain -directory $built *.positions]] > 0}
} 1

# mirrors of equal counts, whose gate and source are common to both halves

test symmetry-8.1 {a 2:2 mirror in one row (BAAB) passes the full check, its wire against its own image} -body {
    bm::mirror sym_m22 -dev nfet_01v8 -ratio 2:2 -pattern centroid
    refusal {bm::check symmetry sym_m22}
} -match glob -output {*sym_m22 *image metal1 *out *out *sym_m22 *devices area *ref *out *} -result {accepted: }

test symmetry-8.2 {a 2:2 mirror in two rows (AB/BA) passes the full check, its reference drain on its port ref} -body {
    bm::mirror sym_m22_rows -dev nfet_01v8 -ratio 2:2 -pattern AB/BA
    refusal {bm::check symmetry sym_m22_rows}
} -match glob -output {*sym_m22_rows *devices area *ref *out *1.120000 *1.120000 um2*} -result {accepted: }

test symmetry-8.3 {an unbalanced 2:2 mirror (AABB) fails its centroid} -body {
    bm::mirror sym_m22_split -dev nfet_01v8 -ratio 2:2 -pattern AABB
    refusal {bm::check symmetry sym_m22_split}
} -match glob -result {bm::check symmetry: sym_m22_split centroid x of A and B is * um against * um, more than 0.001 um apart}

# One output strap of a BAAB mirror gets its right edge moved out by 0.03 um
# in the cell by hand; the log is written again so that it stays newer.
test symmetry-8.4 {a 2:2 mirror with one output strap edge moved fails the image of its wire} -body {
    bm::mirror sym_m22_moved -dev nfet_01v8 -ratio 2:2 -pattern centroid
    set log [file join $symmetry_build sym_m22_moved.positions]
    set fingers [bm::check::read_log $log sym_m22_moved]
    set first [lsearch -inline -regexp [lmap finger $fingers {list [dict get $finger device] [dict get $finger x] [dict get $finger y] [dict get $finger w]}] {^B1 }]
    set second [lsearch -inline -regexp [lmap finger $fingers {list [dict get $finger device] [dict get $finger x]}] {^B2 }]
    lassign $first - x1 y w
    set drain [expr {round(([lindex $second 1] + $x1) * 500)}]
    set edge [expr {$drain + [bm::rules::nm strap_width] / 2}]
    set bottom [expr {round(($y - $w / 2) * 1000)}]
    load sym_m22_moved
    bm::draw::box_at $edge $bottom [expr {$edge + 30}] [expr {$bottom + round($w * 1000)}]
    paint metal1
    select clear
    bm::draw::save_cell sym_m22_moved $symmetry_build
    bm::draw::write_text $log [bm::draw::read_text $log]
    refusal {bm::check symmetry sym_m22_moved}
} -match glob -result {bm::check symmetry: sym_m22_moved image metal1 of out and out is * um2 against * um2, not equal}

test symmetry-8.5 {a 2:2 mirror drawn ABBA, the pattern of a 1:1 mirror at twice its units, passes the full check} {
    bm::mirror sym_m22_abba -dev nfet_01v8 -ratio 2:2 -pattern ABBA
    refusal {bm::check symmetry sym_m22_abba}
} {accepted: }
