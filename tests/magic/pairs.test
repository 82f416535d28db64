# ----------------------------------------------------------------------
# pairs.test   pfet, cross-coupled and tapless pairs, and their logs
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set folder [use_build pairs]
set cases [file join $::bm_test_root tests cases pairs]

# The match of a cell against its hand schematic by signoff's extraction.
proc matches {cell} {
    set status [catch {exec signoff extract [file join tests cases pairs pairs.toml] $cell 2>@1} output]
    if {$status || ![regexp "wrote build/extracted/$cell.spice" $output]} {
        if {[regexp -line {^FAIL.*$} $output line]} {
            return $line
        }
        return "no match: [string range $output 0 200]"
    }
    return match
}

# pfet pairs

test pairs-1.1 {a pfet pair in its nwell is clean} {
    bm::pair pair_p -dev pfet_01v8 -w 2.0 -l 0.15 -nf 4 -pattern ABBA -dummies 1
    drc_errors pair_p
} {}

test pairs-1.2 {the pfet pair matches its schematic} {
    bm::pair pair_p -dev pfet_01v8 -w 2.0 -l 0.15 -nf 4 -pattern ABBA -dummies 1
    matches pair_p
} match

test pairs-1.3 {pfet pairs in two rows, with separate sources and at the kit minimum are clean} {
    bm::pair pair_p_rows -dev pfet_01v8 -w 0.42 -l 0.15 -nf 8 -pattern ABBA/BAAB -dummies 2
    bm::pair pair_p_separate -dev pfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern ABBA -dummies 1 -source separate
    concat [drc_errors pair_p_rows] [drc_errors pair_p_separate]
} {}

# cross-coupled pairs

set latch_n {-dev nfet_01v8 -w 2.0 -nf 4 -pattern ABBA -dummies 1 -source separate -nets {OUTN OUTP OUTP OUTN X Y VSS}}
set latch_p {-dev pfet_01v8 -w 2.0 -nf 4 -pattern ABBA -dummies 1 -nets {OUTN OUTP OUTP OUTN VDD VDD}}

set index 0
foreach {kind options} [list n $latch_n p $latch_p] {
    foreach {l tag} {0.15 l0p15 0.3 l0p3} {
        incr index
        test pairs-2.$index "cross-coupled $kind pair at l $l is clean and matches its schematic" {
            bm::pair latch_${kind}_$tag {*}$options -l $l
            list [drc_errors latch_${kind}_$tag] [matches latch_${kind}_$tag]
        } {{} match}
    }
}

test pairs-2.5 {a cross-coupled pair drawn against the wrong schematic does not match} {
    bm::pair latch_n_l0p3 {*}$latch_n -l 0.15
    string match {FAIL*} [matches latch_n_l0p3]
} 1

# X and Y, the latch's separate sources, for ABBA and ABBAABBA with dummies
foreach {pattern nf number} {ABBA 4 1 ABBAABBA 8 2} {
    test pairs-3.$number "X and Y of a cross-coupled $pattern have equal AD, PD and terminals, dummies on VSS" {
        bm::pair latch_xy -dev nfet_01v8 -w 2.0 -l 0.3 -nf $nf -pattern $pattern -dummies 2 -source separate \
            -nets {OUTN OUTP OUTP OUTN X Y VSS}
        set devices [bm::netlist::read [extract_flat latch_xy [file join $folder xy$number]]]
        set dummies [llength [lmap device $devices {
            if {[lsort -unique [list [dict get $device drain] [dict get $device gate] [dict get $device source]]] ne "VSS"} continue
            set device
        }]]
        list [bm::netlist::balance $devices X Y] [bm::netlist::balance $devices OUTN OUTP] $dummies
    } {{} {} 8}
}

# pairs inside a ring

test pairs-4.1 {a pair with no taps is clean but for the latch-up rules the ring meets} {
    bm::pair pair_ringed -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBAABBA -dummies 2 -tap none
    drc_errors_without_taps pair_ringed
} {}

test pairs-4.2 {without taps the pair is 1.32 um narrower than with them} {
    bm::pair pair_ringed -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBAABBA -dummies 2 -tap none
    bm::pair pair_tapped -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBAABBA -dummies 2
    set ringed [memory_bbox pair_ringed]
    set tapped [memory_bbox pair_tapped]
    expr {([lindex $tapped 2] - [lindex $tapped 0]) - ([lindex $ringed 2] - [lindex $ringed 0])}
} 264

# position log

# Sorted {model w l gate drain-source} of each transistor, source and drain
# taken as a set because extraction may swap them.
proc transistors {entries} {
    lsort [lmap entry $entries {
        lassign $entry model w l gate drain source
        list $model [format %.3f $w] [format %.3f $l] $gate [lsort [list $drain $source]]
    }]
}

proc logged {path} {
    set handle [open $path r]
    set lines [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    lmap line $lines {
        lassign $line cell group device role model w l x y gate drain source
        list $model $w $l $gate $drain $source
    }
}

proc extracted {devices} {
    lmap device $devices {
        dict with device {
            list $model $w $l $gate $drain $source
        }
    }
}

test pairs-5.1 {the log of sa_in lists every extracted transistor with its size and nets} {
    set drawn [use_build positions]
    source [file join $::bm_test_root layout sa_in.tcl]
    set devices [bm::netlist::read [extract_flat sa_in [file join $drawn extract]]]
    set log [logged [file join $drawn sa_in.positions]]
    list [llength $log] [expr {[transistors $log] eq [transistors [extracted $devices]]}]
} {24 1}

test pairs-5.2 {the log of a cross-coupled pair names its nets as the cell's ports} {
    set drawn [use_build positions]
    bm::pair latch_log {*}$latch_n -l 0.3
    set devices [bm::netlist::read [extract_flat latch_log [file join $drawn extract_latch]]]
    expr {[transistors [logged [file join $drawn latch_log.positions]]] eq [transistors [extracted $devices]]}
} 1

test pairs-5.3 {a refused call writes no log} {
    set drawn [use_build positions]
    catch {bm::pair log_refused -dev nfet_01v8 -w 1.0 -l 0.5 -nf 2 -pattern BAB}
    file exists [file join $drawn log_refused.positions]
} 0
