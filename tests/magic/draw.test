# ----------------------------------------------------------------------
# draw.test   bm::pair cells under Magic's full rules
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set drawn [use_build draw]

# clean cells

test draw-1.1 {sa_in from its layout script is clean} {
    source [file join $::bm_test_root layout sa_in.tcl]
    drc_errors sa_in
} {}

test draw-1.2 {sa_in has the six ports in order} {
    ports_of [file join $drawn sa_in.mag]
} {da ga db gb s b}

test draw-1.3 {AB is clean} {
    bm::pair pair_ab -dev nfet_01v8 -w 1.0 -l 0.5 -nf 2 -pattern AB
    drc_errors pair_ab
} {}

test draw-1.4 {ABAB with one dummy is clean} {
    bm::pair pair_abab -dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern ABAB -dummies 1
    drc_errors pair_abab
} {}

test draw-1.5 {ABBA/BAAB in two rows is clean} {
    bm::pair pair_rows -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBA/BAAB -dummies 1
    drc_errors pair_rows
} {}

test draw-1.6 {kit minimum size 0.42/0.15 is clean} {
    bm::pair pair_small -dev nfet_01v8 -w 0.42 -l 0.15 -nf 4 -pattern ABBA -dummies 2
    drc_errors pair_small
} {}

test draw-1.7 {separate sources are clean} {
    bm::pair pair_separate -dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern ABBA -dummies 1 -source separate
    drc_errors pair_separate
} {}

test draw-1.8 {separate sources in two rows at the kit minimum are clean} {
    bm::pair pair_separate_rows -dev nfet_01v8 -w 0.42 -l 0.15 -nf 8 -pattern ABBA/BAAB -dummies 2 -source separate
    drc_errors pair_separate_rows
} {}

test draw-1.9 {a wide long device is clean} {
    bm::pair pair_wide -dev nfet_01v8 -w 2.5 -l 1.0 -nf 2 -pattern AB
    drc_errors pair_wide
} {}

test draw-1.10 {leaves of a new size are drawn on demand into the build folder} {
    bm::pair pair_demand -dev nfet_01v8 -w 0.45 -l 0.16 -nf 2 -pattern AB
    lmap leaf {nfet_01v8_w0p45_l0p16 nfet_01v8_w0p45_l0p16_end ptap_h0p45} {
        file exists [file join $drawn $leaf.mag]
    }
} {1 1 1}

test draw-1.11 {a second call with the same name replaces the cell on disk and in memory} {
    bm::pair pair_again -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBAABBA
    bm::pair pair_again -dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern ABBA
    bm::pair pair_twin -dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern ABBA
    list [unit_uses [file join $drawn pair_again.mag]] [expr {[memory_bbox pair_again] eq [memory_bbox pair_twin]}] \
        [drc_errors pair_again]
} {4 1 {}}

test draw-1.12 {sizes off the 10 nm grid are clean} {
    bm::pair pair_odd -dev nfet_01v8 -w 0.425 -l 0.155 -nf 4 -pattern ABBA -dummies 1 -source separate
    drc_errors pair_odd
} {}

test draw-1.13 {w at its upper limit, and l at its upper limit without taps, are clean} {
    bm::pair pair_widest -dev nfet_01v8 -w 100 -l 0.5 -nf 4 -pattern ABBA -dummies 1
    bm::pair pair_largest -dev nfet_01v8 -w 13 -l 20 -nf 4 -pattern ABBA -dummies 1 -tap none
    concat [drc_errors pair_widest] [drc_errors_without_taps pair_largest]
} {}

test draw-1.14 {nf and dummies at their upper limits are clean} {
    set rows [lrepeat 4 ABBAABBAABBAABBA BAABBAABBAABBAAB]
    bm::pair pair_longest -dev nfet_01v8 -w 0.42 -l 0.15 -nf 128 -pattern [join $rows /] -dummies 8
    drc_errors pair_longest
} {}

test draw-1.15 {the longest row the end taps reach is clean} {
    bm::pair pair_reach -dev nfet_01v8 -w 1.0 -l 0.515 -nf 18 -pattern [string repeat AB 9]
    drc_errors pair_reach
} {}

# The plan is drawn without its settings check, to show why the row stops there.
test draw-1.16 {a row one grid step longer in l breaks LU.2} {
    set settings [bm::pair_settings pair_breaking {-dev nfet_01v8 -w 1.0 -l 0.515 -nf 18 -pattern ABABABABABABABABAB -tap none}]
    dict set settings l 520
    dict set settings tap ends
    set plan [bm::pair_plan $settings]
    set leaves [bm::draw::pair_leaves bm::pair nfet_01v8 1000 520 $drawn]
    bm::draw::planned_cell pair_breaking $plan $leaves [dict get $settings nets] $drawn
    expr {[llength [lsearch -all -glob [drc_errors pair_breaking] {*(LU.2)*}]] > 0}
} 1

# refusals leave nothing behind

set refused {
    bab        {-dev nfet_01v8 -w 1.0 -l 0.5 -nf 2 -pattern BAB}
    counts     {-dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern AABBB}
    nf         {-dev nfet_01v8 -w 1.0 -l 0.5 -nf 6 -pattern ABBAABBA}
    empty      {-dev nfet_01v8 -w 1.0 -l 0.5 -nf 2 -pattern {}}
    letter     {-dev nfet_01v8 -w 1.0 -l 0.5 -nf 2 -pattern AC}
    dummies    {-dev nfet_01v8 -w 1.0 -l 0.5 -nf 2 -pattern AB -dummies -1}
    narrow     {-dev nfet_01v8 -w 0.41 -l 0.5 -nf 2 -pattern AB}
    device     {-dev nokit -w 1.0 -l 0.5 -nf 2 -pattern AB}
    wide       {-dev nfet_01v8 -w 100.005 -l 0.5 -nf 2 -pattern AB}
    reach      {-dev nfet_01v8 -w 1.0 -l 0.52 -nf 18 -pattern ABABABABABABABABAB}
    huge       {-dev nfet_01v8 -w 1e9 -l 0.5 -nf 2 -pattern AB}
    long       {-dev nfet_01v8 -w 1.0 -l 20.005 -nf 2 -pattern AB}
    fingers    {-dev nfet_01v8 -w 1.0 -l 0.5 -nf 130 -pattern ABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABAB}
    padding    {-dev nfet_01v8 -w 1.0 -l 0.5 -nf 2 -pattern AB -dummies 9}
}
set index 0
foreach {case arguments} $refused {
    incr index
    test draw-2.$index "refused $case leaves no cell and no file" {
        set message [refusal {bm::pair refused_$case {*}$arguments}]
        list [string match {bm::pair: -* *} $message] [bm::draw::exists refused_$case] \
            [file exists [file join $drawn refused_$case.mag]]
    } {1 0 0}
}

test draw-2.16 {the fingers case is refused for its count, not its pattern} {
    string match {bm::pair: -nf accepts a whole number from 2 to 128*} \
        [refusal {bm::pair refused_fingers {*}[dict get $refused fingers]}]
} 1

test draw-2.9 {BAB is refused by bm::pair for its counts} {
    refusal {bm::pair refused_bab -dev nfet_01v8 -w 1.0 -l 0.5 -nf 2 -pattern BAB}
} {bm::pair: -pattern needs as many A as B units, not 1 A and 2 B in 'BAB'}

test draw-2.10 {a build folder that cannot be written leaves no cell} {
    set blocked [file join $::bm_work blocked]
    file delete -force $blocked
    close [open $blocked w]
    set ::env(BM_BUILD) $blocked
    set failed [catch {bm::pair refused_folder -dev nfet_01v8 -w 1.0 -l 0.5 -nf 2 -pattern AB}]
    set ::env(BM_BUILD) $drawn
    list $failed [bm::draw::exists refused_folder]
} {1 0}
