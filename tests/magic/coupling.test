# ----------------------------------------------------------------------
# coupling.test   coupling capacitance balance of extracted pairs
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# 0.01 fF on one net pair is 0.25 mV by the estimate of 25 mV per fF on one drain node (design
# review table, finding O1), a quarter of the 1 mV that gradient_offset allows. The drain capacitance
# study measured 7.0 mV per fF on sa_top's design A, so the estimate holds a margin.
set tolerance 0.01

set coupling_build [use_build coupling]
set mirror          {da db db da ga gb gb ga s s b b}
set mirror_separate {da db db da ga gb gb ga sa sb sb sa b b}

# Draws a cell afresh and reads its coupling capacitances.
proc coupling_of {cell} {
    switch -exact -- $cell {
        sa_in {
            source [file join $::bm_test_root layout sa_in.tcl]
        }
        coupling_abba {
            bm::pair coupling_abba -dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern ABBA -dummies 1
        }
        coupling_separate {
            bm::pair coupling_separate -dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern ABBA -dummies 1 \
                -source separate
        }
        coupling_mixed {
            bm::pair coupling_mixed -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBABAAB -dummies 2
        }
        coupling_rows {
            bm::pair coupling_rows -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBA/BAAB -dummies 1
        }
        coupling_mixed_separate {
            bm::pair coupling_mixed_separate -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBABAAB -dummies 2 \
                -source separate
        }
        default {
            error "coupling_of: no drawing for $cell"
        }
    }
    bm::netlist::capacitances [extract_coupling $cell [file join $::coupling_build $cell]]
}

# Nets of the list that no capacitor touches.
proc without_capacitor {capacitances nets} {
    set touched [concat {*}[dict keys $capacitances]]
    lmap net $nets {
        if {$net in $touched} {
            continue
        }
        set net
    }
}

# Prints every pair of a matched net beside its mirror image, in fF.
proc print_table {cell capacitances mirror} {
    set rows [dict create]
    foreach pair [dict keys $capacitances] {
        set image [lsort [lmap net $pair {dict get $mirror $net}]]
        if {[string compare $pair $image] > 0} {
            lassign [list $image $pair] pair image
        }
        dict set rows $pair $image
    }

    set channel [tcltest::outputChannel]
    puts $channel "coupling of $cell in fF"
    puts $channel [format "    %-8s %9s    %-8s %9s %11s" pair C image C difference]
    foreach pair [lsort [dict keys $rows]] {
        set image [dict get $rows $pair]

        # s-b and other pairs without a matched net
        if {[lmap net $pair {dict get $mirror $net}] eq $pair} {
            continue
        }
        set values [lmap key [list $pair $image] {
            expr {[dict exists $capacitances $key] ? [dict get $capacitances $key] : 0.0}
        }]
        lassign $values one two
        if {$pair eq $image} {
            puts $channel [format "    %-8s %9.5f    %-8s" [join $pair -] $one "own image"]
        } else {
            puts $channel [format "    %-8s %9.5f    %-8s %9.5f %+11.5f" [join $pair -] $one \
                               [join $image -] $two [expr {$one - $two}]]
        }
    }
}

# sa_in as drawn

test coupling-1.1 {da, ga, db and gb of sa_in each have a capacitor} {
    without_capacitor [coupling_of sa_in] {da ga db gb}
} {}

test coupling-1.2 {A and B sides of sa_in see the same coupling} {
    set capacitances [coupling_of sa_in]
    set differences [bm::netlist::coupling_balance $capacitances $mirror $tolerance]
    print_table sa_in $capacitances $mirror
    set differences
} {}

# common-source ABBA

test coupling-2.1 {da, ga, db and gb of ABBA each have a capacitor} {
    without_capacitor [coupling_of coupling_abba] {da ga db gb}
} {}

test coupling-2.2 {A and B sides of ABBA see the same coupling} {
    set capacitances [coupling_of coupling_abba]
    set differences [bm::netlist::coupling_balance $capacitances $mirror $tolerance]
    print_table ABBA $capacitances $mirror
    set differences
} {}

# separate-source ABBA

test coupling-3.1 {da, ga, db, gb, sa and sb of separate-source ABBA each have a capacitor} {
    without_capacitor [coupling_of coupling_separate] {da ga db gb sa sb}
} {}

test coupling-3.2 {A and B sides of separate-source ABBA see the same coupling} {
    set capacitances [coupling_of coupling_separate]
    set differences [bm::netlist::coupling_balance $capacitances $mirror_separate $tolerance]
    print_table "separate-source ABBA" $capacitances $mirror_separate
    set differences
} {}

# patterns whose rows end in A on one side and B on the other

test coupling-4.1 {A and B sides of ABBABAAB see the same coupling} {
    set capacitances [coupling_of coupling_mixed]
    set differences [bm::netlist::coupling_balance $capacitances $mirror $tolerance]
    print_table ABBABAAB $capacitances $mirror
    set differences
} {}

test coupling-4.2 {A and B sides of ABBA/BAAB see the same coupling} {
    set capacitances [coupling_of coupling_rows]
    set differences [bm::netlist::coupling_balance $capacitances $mirror $tolerance]
    print_table ABBA/BAAB $capacitances $mirror
    set differences
} {}

test coupling-4.3 {A and B sides of separate-source ABBABAAB see the same coupling} {
    set capacitances [coupling_of coupling_mixed_separate]
    set differences [bm::netlist::coupling_balance $capacitances $mirror_separate $tolerance]
    print_table "separate-source ABBABAAB" $capacitances $mirror_separate
    set differences
} {}

# reader against a hand figure

# Two square metal2 plates of 10 and 20 um over the substrate. Their difference,
# C20 - 2 C10, leaves 200 um2 of area and no perimeter, which by hand is 200 times
# the tech's metal2 area capacitance of 17.5 aF/um2 (defaultareacap allm2), 3.5 fF.
test coupling-5.1 {a metal2 plate's area capacitance agrees with the tech file's by hand} {
    set plates [file join $coupling_build plates]
    file mkdir $plates
    set values {}
    foreach side {10 20} {
        bm::draw::fresh_cell plate_$side
        bm::draw::box_at 0 0 [expr {$side * 1000}] [expr {$side * 1000}]
        paint metal2
        label p c metal2
        port make 1
        bm::draw::save_cell plate_$side $plates
        set capacitances [bm::netlist::capacitances [extract_coupling plate_$side [file join $plates c$side]]]
        lappend values [dict get $capacitances {VSUBS p}]
    }
    lassign $values small large
    set area [expr {($large - 2 * $small) / 200.0 * 1000}]
    puts [tcltest::outputChannel] [format "metal2 area capacitance %.2f aF/um2 against 17.5 by hand" $area]
    expr {abs($area - 17.5) < 0.35}
} 1
