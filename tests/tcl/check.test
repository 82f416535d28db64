# ----------------------------------------------------------------------
# check.test   symmetry check engine without Magic
# ----------------------------------------------------------------------

source [file join $::bm_test_root tests common.tcl]

proc case {name} {
    file join $::bm_test_root tests cases $name
}

# A finger of group sym; nets follow the letter unless given as gate drain source.
proc finger {device x y {nets {}}} {
    set letter [string index $device 0]
    if {$nets eq ""} {
        set nets [dict get {A {ga da s} B {gb db s} D {s s s}} $letter]
    }
    lassign $nets gate drain source
    set role [expr {$letter eq "D" ? "dummy" : "finger"}]
    dict create line 0 cell sym group sym device $device letter $letter role $role \
        model sky130_fd_pr__nfet_01v8 w 1.0 l 0.5 x $x y $y gate $gate drain $drain source $source run y
}

proc fingers {specs} {
    lmap spec $specs {finger {*}$spec}
}

# ABBA with one dummy unit at each end, as bm::pair places it
set abba {
    {A1 2.09 0.5} {A2 2.87 0.5} {B1 3.65 0.5} {B2 4.43 0.5}
    {B3 5.21 0.5} {B4 5.99 0.5} {A3 6.77 0.5} {A4 7.55 0.5}
}

# Builds a folder with a layout and a log of cell sym, and runs script with
# BM_BUILD set to it. A copy keeps the time of its case file, so the log is
# dated a second after the layout.
proc in_build {log script} {
    set folder [file join $::bm_test_root build tests check]
    file delete -force $folder
    file mkdir $folder
    file copy [case symmetry_via.mag] [file join $folder sym.mag]
    if {$log ne ""} {
        file copy [case $log] [file join $folder sym.positions]
        file mtime [file join $folder sym.positions] [expr {[file mtime [file join $folder sym.mag]] + 1}]
    }
    set saved [expr {[info exists ::env(BM_BUILD)] ? $::env(BM_BUILD) : ""}]
    set ::env(BM_BUILD) $folder
    try {
        uplevel 1 $script
    } finally {
        set ::env(BM_BUILD) $saved
    }
}

# log reader

test check-1.1 {a good log gives every transistor with numbers in um} {
    set fingers [bm::check::read_log [case symmetry_good.positions] sym]
    set third [lindex $fingers 2]
    list [llength $fingers] [lmap key {device letter role x y gate drain source} {dict get $third $key}] \
        [llength [bm::check::fingers_of $fingers B]]
} {12 {A1 A finger 2.09 0.5 ga da s} 4}

test check-1.2 {a wrong header is refused} {
    refusal {bm::check::read_log [case symmetry_header.positions] sym}
} "bm::check symmetry: [case symmetry_header.positions] does not begin with the header '# cell group device role model w l x y gate drain source run'"

test check-1.3 {a line of twelve fields is refused} {
    string match {*symmetry_fields.positions line 5 has 12 fields, not 13: *} \
        [refusal {bm::check::read_log [case symmetry_fields.positions] sym}]
} 1

test check-1.4 {a position that is no number is refused} {
    string match {*symmetry_number.positions line 6 has x 3.6x5, not a number of um} \
        [refusal {bm::check::read_log [case symmetry_number.positions] sym}]
} 1

test check-1.5 {an unknown role is refused} {
    string match {*symmetry_role.positions line 7 has role unit, not one of finger, dummy, single} \
        [refusal {bm::check::read_log [case symmetry_role.positions] sym}]
} 1

test check-1.6 {a letter other than A, B, D or S is refused} {
    string match {*symmetry_letter.positions line 9 has device C4, whose letter C is not A, B, D or S} \
        [refusal {bm::check::read_log [case symmetry_letter.positions] sym}]
} 1

test check-1.7 {a log without B fingers is refused} {
    string match {*symmetry_no_b.positions holds no B finger} \
        [refusal {bm::check::read_log [case symmetry_no_b.positions] sym}]
} 1

test check-1.8 {a line of another cell is refused} {
    string match {*symmetry_cell.positions line 9 is of cell sym_in, not sym} \
        [refusal {bm::check::read_log [case symmetry_cell.positions] sym}]
} 1

test check-1.9 {a missing log is refused} {
    string match {bm::check symmetry: no position log at *} \
        [refusal {bm::check::read_log [case symmetry_missing.positions] sym}]
} 1

test check-1.10 {a dummy that is not a D device is refused} {
    set path [file join $::bm_test_root build tests check_dummy.positions]
    set handle [open $path w]
    puts $handle "# cell group device role model w l x y gate drain source run"
    puts $handle "sym sym A1 dummy m 1.0 0.5 2.09 0.5 ga da s y"
    close $handle
    string match {*line 2 has device A1 in role dummy;*} [refusal {bm::check::read_log $path sym}]
} 1

# A parent's log holds its single devices beside its pairs.
proc log_with {lines} {
    set path [file join $::bm_test_root build tests check_single.positions]
    set handle [open $path w]
    puts $handle "# cell group device role model w l x y gate drain source run"
    puts $handle "sym sym A1 finger m 1.0 0.5 2.09 0.5 ga da s y"
    puts $handle "sym sym B1 finger m 1.0 0.5 2.87 0.5 gb db s y"
    foreach line $lines {
        puts $handle $line
    }
    close $handle
    return $path
}

test check-1.11 {single devices are read beside the fingers, and only S devices are singles} {
    set fingers [bm::check::read_log [log_with {"sym tail S1 single m 1.0 0.15 4.0 0.5 CLKI TAIL VSS y"}] sym]
    list [llength $fingers] [llength [bm::check::fingers_of $fingers A]] \
        [string match {*line 4 has device A2 in role single; S devices and only they are singles} \
             [refusal {bm::check::read_log [log_with {"sym tail A2 single m 1.0 0.15 4.0 0.5 CLKI TAIL VSS y"}] sym}]] \
        [string match {*line 4 has device S1 in role finger; S devices and only they are singles} \
             [refusal {bm::check::read_log [log_with {"sym tail S1 finger m 1.0 0.15 4.0 0.5 CLKI TAIL VSS y"}] sym}]]
} {3 1 1 1}

test check-1.12 {a finger along x is read, and a run other than x or y is refused} {
    set fingers [bm::check::read_log [log_with {"sym tail S1 single m 1.0 0.15 4.0 0.5 CLKI TAIL VSS x"}] sym]
    list [dict get [lindex $fingers end] run] \
        [string match {*line 4 has run sideways, not y or x} \
             [refusal {bm::check::read_log [log_with {"sym tail S1 single m 1.0 0.15 4.0 0.5 CLKI TAIL VSS sideways"}] sym}]]
} {x 1}

# inputs in the build folder

test check-2.1 {a missing layout is refused} {
    in_build symmetry_good.positions {
        file delete [file join $::env(BM_BUILD) sym.mag]
        string match {bm::check symmetry: no layout of sym at *sym.mag} [refusal {bm::check::inputs sym}]
    }
} 1

test check-2.2 {a missing log is refused} {
    in_build "" {
        string match {bm::check symmetry: no position log of sym at *sym.positions} [refusal {bm::check::inputs sym}]
    }
} 1

test check-2.3 {a log older than its layout is refused, one of the same time is read} {
    in_build symmetry_good.positions {
        set layout [file join $::env(BM_BUILD) sym.mag]
        set log [file join $::env(BM_BUILD) sym.positions]
        file mtime $log [file mtime $layout]
        set same [llength [dict get [bm::check::inputs sym] fingers]]
        file mtime $layout [expr {[file mtime $log] + 1}]
        list $same [string match {*position log * is older than its layout *; draw sym again} \
                        [refusal {bm::check::inputs sym}]]
    }
} {12 1}

test check-2.4 {a log of another cell is refused} {
    in_build symmetry_good.positions {
        file copy [file join $::env(BM_BUILD) sym.mag] [file join $::env(BM_BUILD) sym_in.mag]
        file copy [file join $::env(BM_BUILD) sym.positions] [file join $::env(BM_BUILD) sym_in.positions]
        string match {*line 2 is of cell sym, not sym_in} [refusal {bm::check::inputs sym_in}]
    }
} 1

test check-2.5 {centroid and mirror of a good log pass quietly, and print their figures} -body {
    in_build symmetry_good.positions {
        list [bm::check::centroid sym] [bm::check::mirror sym]
    }
} -match glob -output "sym *centroid x *A *B *4.8200 *4.8200 um\n*mirror image *B4 *B1 *3.6500,0.5000 *3.6500,0.5000 um\n" \
    -result {{} {}}

test check-2.6 {checks that need Magic fail in tclsh} {
    in_build symmetry_good.positions {
        refusal {bm::check::wire sym}
    }
} {bm::check symmetry: (drawing) needs Magic with the sky130A technology; run it in magic -dnull}

# commands

test check-3.1 {the ring check of a cell with no layout is refused} -body {
    refusal {bm::check ring x}
} -match glob -result {bm::check ring: no layout of x at *}

test check-3.2 {an unknown check lists the checks} {
    refusal {bm::check mirror x}
} {bm::check: 'mirror' is not a check; the checks are symmetry, ring}

test check-3.3 {symmetry takes one cell name} {
    list [refusal {bm::check symmetry}] [refusal {bm::check symmetry a b}]
} {{bm::check symmetry: needs exactly one cell name, not ''} {bm::check symmetry: needs exactly one cell name, not 'a b'}}

test check-3.4 {a cell name that is no name is refused} {
    string match {bm::check symmetry: CELL accepts a name *} [refusal {bm::check symmetry sym.mag}]
} 1

test check-3.5 {the full check stops at the centroid first} -body {
    in_build symmetry_good.positions {
        set log [file join $::env(BM_BUILD) sym.positions]
        set text [bm::draw::read_text $log]
        regsub { 7.55 0.5 } $text { 7.56 0.5 } text
        bm::draw::write_text $log $text
        refusal {bm::check symmetry sym}
    }
} -match glob -output "*centroid x*" \
    -result {bm::check symmetry: sym centroid x of A and B is 4.8225 um against 4.8200 um, more than 0.001 um apart}

# mirror map

test check-4.1 {common source: gates and drains swap, the source maps onto itself} {
    set fingers [fingers $abba]
    list [lsort -stride 2 [bm::check::mirror_map sym $fingers]] [bm::check::net_pairs $fingers]
} {{da db db da ga gb gb ga s s} {{ga gb} {da db}}}

test check-4.2 {separate sources pair as well} {
    set fingers [fingers {{A1 0 0 {ga da sa}} {B1 1 0 {gb db sb}} {B2 2 0 {gb db sb}} {A2 3 0 {ga da sa}}}]
    bm::check::net_pairs $fingers
} {{ga gb} {da db} {sa sb}}

test check-4.3 {a cross-coupled pair maps X onto Y once} {
    set fingers [fingers {{A1 0 0 {x y s}} {B1 1 0 {y x s}} {B2 2 0 {y x s}} {A2 3 0 {x y s}}}]
    list [lsort -stride 2 [bm::check::mirror_map sym $fingers]] [bm::check::net_pairs $fingers]
} {{s s x y y x} {{x y}}}

test check-4.4 {a net that would map onto two nets is refused} {
    set fingers [fingers {{A1 0 0 {ga da s}} {B1 1 0 {gb ga s}}}]
    refusal {bm::check::mirror_map sym $fingers}
} {bm::check symmetry: group sym maps net ga onto both gb and da}

test check-4.5 {a group of one letter is refused} {
    refusal {bm::check::matched_groups [fingers {{A1 0 0} {A2 1 0}}]}
} {bm::check symmetry: group sym has no B finger}

# ABBA with the fingers of one letter turned to run along x
proc turned {letter} {
    lmap finger [fingers $::abba] {
        if {[dict get $finger letter] eq $letter} {
            dict set finger run x
        }
        set finger
    }
}

test check-4.9 {a group whose A fingers run along x and B fingers along y is refused, and the other way round} {
    list [refusal {bm::check::matched_groups [turned A]}] [refusal {bm::check::matched_groups [turned B]}]
} {{bm::check symmetry: group sym has A fingers along x and B fingers along y; its matched fingers must share one orientation} {bm::check symmetry: group sym has A fingers along y and B fingers along x; its matched fingers must share one orientation}}

test check-4.10 {a group whose fingers all run along x is taken} {
    set fingers [lmap finger [fingers $abba] {dict set finger run x}]
    dict keys [bm::check::matched_groups $fingers]
} sym

test check-4.6 {A and B on the same nets have no pair to compare} {
    refusal {bm::check::net_pairs [fingers {{A1 0 0 {g d s}} {B1 1 0 {g d s}}}]}
} {bm::check symmetry: group sym has no matched net pair; A and B share every net}

test check-4.7 {a mirror's gate and source are common nets, its drains a bridged pair, not a conflict} {
    set fingers [fingers {{A1 0 0 {ref ref s}} {B1 1 0 {ref out s}} {B2 2 0 {ref out s}} {A2 3 0 {ref ref s}}}]
    list [lsort -stride 2 [bm::check::mirror_map sym $fingers]] [bm::check::bridged_pairs sym $fingers] \
        [bm::check::mirror_group sym $fingers]
} {{ref ref s s} {{ref out}} {{ref out}}}

test check-4.8 {a pair is no mirror group} {
    bm::check::mirror_group sym [fingers $abba]
} {}

# centroids

proc centroid_of {specs} {
    bm::check::disagreement [bm::check::centroid_figures sym [fingers $specs]]
}

test check-5.1 {ABBA has equal centroids} {
    centroid_of $abba
} {}

test check-5.2 {A centroid right of B} {
    centroid_of {{A1 1.0 0} {A2 3.02 0} {B1 2.0 0} {B2 2.0 0}}
} {bm::check symmetry: sym centroid x of A and B is 2.0100 um against 2.0000 um, more than 0.001 um apart}

test check-5.3 {B centroid above A} {
    centroid_of {{A1 1.0 0} {A2 3.0 0} {B1 2.0 0} {B2 2.0 0.02}}
} {bm::check symmetry: sym centroid y of A and B is 0.0000 um against 0.0100 um, more than 0.001 um apart}

test check-5.4 {centroids 0.0011 um apart fail} {
    centroid_of {{A1 1.0 0} {A2 3.0022 0} {B1 2.0 0} {B2 2.0 0}}
} {bm::check symmetry: sym centroid x of A and B is 2.0011 um against 2.0000 um, more than 0.001 um apart}

test check-5.5 {centroids 0.0009 um apart pass} {
    centroid_of {{A1 1.0 0} {A2 3.0018 0} {B1 2.0 0} {B2 2.0 0}}
} {}

# mirror images

proc mirror_of {specs} {
    bm::check::disagreement [bm::check::mirror_figures sym [fingers $specs]]
}

test check-6.1 {ABBA is mirrored, each finger onto its partner} {
    set figures [bm::check::mirror_figures sym [fingers $::abba]]
    list [bm::check::disagreement $figures] [lmap figure $figures {dict get $figure second}]
} {{} {A4 A3 A2 A1 B4 B3 B2 B1}}

test check-6.2 {AABB is mirrored with every A onto a B, so only its centroid fails} {
    set specs {{A1 2.09 0.5} {A2 2.87 0.5} {B1 3.65 0.5} {B2 4.43 0.5}}
    list [mirror_of $specs] [string match {*centroid x of A and B*} [centroid_of $specs]]
} {{} 1}

test check-6.3 {partner 0.0011 um above the image fails} {
    mirror_of [lreplace $::abba end end {A4 7.55 0.5011}]
} {bm::check symmetry: sym mirror image of A1 and A4 is 7.5500,0.5000 um against 7.5500,0.5011 um, more than 0.001 um apart}

test check-6.4 {partner 0.0011 um below the image fails} {
    mirror_of [lreplace $::abba end end {A4 7.55 0.4989}]
} {bm::check symmetry: sym mirror image of A1 and A4 is 7.5500,0.5000 um against 7.5500,0.4989 um, more than 0.001 um apart}

test check-6.5 {partner 0.0009 um off the image passes} {
    mirror_of [lreplace $::abba end end {A4 7.55 0.5009}]
} {}

# layout files

test check-7.1 {rects and port labels of a hand-written cell, 5 nm a unit} {
    set layout [bm::check::read_layout [case symmetry_via.mag]]
    list [dict get $layout scale] [llength [dict get $layout rects]] [lindex [dict get $layout labels] 0] \
        [lindex [dict get $layout labels] 2 end]
} {5.0 4 {metal1 0 0 20 20 a 1} 0}

test check-7.2 {metal joined by a via is one net, crossing metal is another, a plain label names none} {
    set nets [bm::check::layout_nets [bm::check::read_layout [case symmetry_via.mag]]]
    list [lsort [dict keys $nets]] [lsort [dict get $nets a]] [dict get $nets b]
} {{a b} {{metal1 0 0 100 20} {metal2 120 0 200 20} {via1 100 0 120 20}} {{metal2 40 -50 60 100}}}

test check-7.3 {two port labels on one node are refused} {
    refusal {bm::check::layout_nets [bm::check::read_layout [case symmetry_short.mag]]}
} {bm::check symmetry: port labels a and b lie on one node}

test check-7.4 {a transistor splits the diffusion, and its gate joins the poly} {
    set nets [bm::check::layout_nets [bm::check::read_layout [case symmetry_transistor.mag]]]
    list [lsort [dict keys $nets]] [lsort [lmap rect [dict get $nets g] {lindex $rect 0}]] \
        [lsort [lmap rect [dict get $nets d] {lindex $rect 0}]]
} {{d g s} {locali nmos poly polycont} {locali ndiff ndiffc}}

test check-7.5 {without the transistor, drain and source are one node} {
    refusal {bm::check::layout_nets [bm::check::read_layout [case symmetry_no_transistor.mag]]}
} {bm::check symmetry: port labels s and d lie on one node}

test check-7.6 {a port label off its layer is refused} {
    refusal {bm::check::layout_nets [bm::check::read_layout [case symmetry_label_off.mag]]}
} {bm::check symmetry: port label a at 0 0 20 20 lies on no metal2}

test check-7.7 {an unknown layer is refused} {
    string match {*symmetry_unknown_layer.mag line 9 has layer metal9, which is not known} \
        [refusal {bm::check::read_layout [case symmetry_unknown_layer.mag]}]
} 1

test check-7.8 {a rect of three numbers is refused} {
    string match {*symmetry_bad_rect.mag line 8 is not a rect of four whole numbers: rect 100 0 120} \
        [refusal {bm::check::read_layout [case symmetry_bad_rect.mag]}]
} 1

test check-7.9 {a cell that places another is refused} {
    set path [file join $::bm_test_root build tests check_use.mag]
    bm::draw::write_text $path "magic\ntech sky130A\nuse leaf leaf_0 ../leaf\n<< end >>\n"
    string match {*line 3 places cell leaf; the layout must be flat} [refusal {bm::check::read_layout $path}]
} 1

# wire

proc wire_of {name} {
    set layout [bm::check::read_layout [case $name]]
    bm::check::wire_figures sym {{da db}} [bm::check::layout_nets $layout] [dict get $layout scale]
}

test check-8.1 {union area and perimeter, contacts on both layers they join} {
    set sums [bm::connect::wire_sums [dict get [bm::check::layout_nets [bm::check::read_layout [case symmetry_wire_balanced.mag]]] da]]
    lsort -stride 2 $sums
} {locali {2400 280} metal1 {4400 480} metal2 {2400 280} via1 1 viali 1}

test check-8.2 {mirrored wire agrees on every figure} {
    set figures [wire_of symmetry_wire_balanced.mag]
    list [llength $figures] [bm::check::disagreement $figures] [lmap key {figure one unit} {dict get [lindex $figures 5] $key}]
} {8 {} {{wire metal2 perimeter} 1.400 um}}

test check-8.3 {longer metal2 on A} {
    bm::check::disagreement [wire_of symmetry_wire_a_larger.mag]
} {bm::check symmetry: sym wire metal2 area of da and db is 0.065000 um2 against 0.060000 um2, not equal}

test check-8.4 {longer metal2 on B} {
    bm::check::disagreement [wire_of symmetry_wire_b_larger.mag]
} {bm::check symmetry: sym wire metal2 area of da and db is 0.060000 um2 against 0.065000 um2, not equal}

test check-8.5 {a matched net without a port label is refused} {
    set layout [bm::check::read_layout [case symmetry_wire_balanced.mag]]
    refusal {bm::check::wire_figures sym {{da dx}} [bm::check::layout_nets $layout] 5.0}
} {bm::check symmetry: no port label of net dx in the flat layout}

# devices and capacitance

test check-9.1 {balanced drains and gates agree} {
    set devices [bm::netlist::read [case netlist_balanced.spice]]
    bm::check::disagreement [bm::check::device_figures sym {{ga gb} {da db}} $devices]
} {}

test check-9.2 {more drain area on A} {
    set devices [bm::netlist::read [case netlist_a_larger.spice]]
    bm::check::disagreement [bm::check::device_figures sym {{ga gb} {da db}} $devices]
} {bm::check symmetry: sym devices area of da and db is 0.420000 um2 against 0.280000 um2, more than 1e-6 apart}

test check-9.3 {a net pair without transistors cannot be compared} {
    set devices [bm::netlist::read [case netlist_balanced.spice]]
    refusal {bm::check::device_figures sym {{xa xb}} $devices}
} {bm::check symmetry: sym nets xa and xb have no transistor in the extracted netlist}

test check-9.4 {unequal coupling to the body names both pairs} {
    set capacitances [bm::netlist::capacitances [case coupling_a_larger.spice]]
    bm::check::disagreement [bm::check::capacitance_figures sym {ga gb gb ga} $capacitances]
} {bm::check symmetry: sym capacitance of b-ga and b-gb is 4.58600 fF against 4.47400 fF, more than 0.01 fF apart}

test check-9.5 {balanced coupling agrees, nets outside the group are their own image} {
    set capacitances [bm::netlist::capacitances [case coupling_balanced.spice]]
    set figures [bm::check::capacitance_figures sym {da db db da ga gb gb ga} $capacitances]
    list [bm::check::disagreement $figures] [expr {[llength $figures] > 0}]
} {{} 1}

test check-9.6 {a matched net without a capacitor cannot be compared} {
    set capacitances [bm::netlist::capacitances [case coupling_balanced.spice]]
    refusal {bm::check::capacitance_figures sym {da dx dx da} $capacitances}
} {bm::check symmetry: sym net dx has no capacitor in the extracted netlist}

test check-6.9 {ABBABAAB is mirrored with every A onto a B} {
    mirror_of {{A1 0.5 0.5} {B1 1.5 0.5} {B2 2.5 0.5} {A2 3.5 0.5} {B3 4.5 0.5} {A3 5.5 0.5} {A4 6.5 0.5} {B4 7.5 0.5}}
} {}

test check-6.10 {a pattern mirrored in neither way fails} {
    string match {*mirror image of A1 and *} [mirror_of {{A1 0.5 0.5} {B1 1.5 0.5} {A2 2.5 0.5} {A3 3.5 0.5} {B2 4.5 0.5} {B3 5.5 0.5}}]
} 1
