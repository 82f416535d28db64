# ----------------------------------------------------------------------
# mirror.test   bm::mirror cells and the ratio of extracted sa_tail
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set folder [use_build mirror]

# Output over reference current of an extracted mirror at tt, with the output
# at the reference's voltage and 0.5 V above it, from one ngspice run.
proc mirror_ratio {netlist work} {
    set text [bm::draw::read_text $netlist]
    if {![regexp -nocase -line {^\.subckt\s+(\S+)\s+(.*)$} $text -> cell ports]} {
        error "mirror_ratio: no .subckt in $netlist"
    }
    set ports [regexp -all -inline {\S+} $ports]
    foreach port {ref out s b} {
        if {$port ni $ports} {
            error "mirror_ratio: $cell has no port $port"
        }
    }
    set deck [bm::draw::read_text [file join $::bm_test_root benches mirror_ratio mirror_ratio.sp]]
    set deck [string map [list NETLIST $netlist XTAIL "Xtail [join $ports " "] $cell"] $deck]
    file mkdir $work
    bm::draw::write_text [file join $work deck.sp] $deck
    set here [pwd]
    cd $work
    try {
        set status [catch {exec ngspice -b deck.sp 2>@1} output]
    } finally {
        cd $here
    }
    set ratios [dict create]
    foreach {all lift current reference} [regexp -all -inline -line {^ratio (\S+) (\S+) (\S+)$} $output] {
        dict set ratios $lift [expr {-$current / 20e-6}]
    }
    if {[dict size $ratios] != 2} {
        error "mirror_ratio: ngspice gave [dict size $ratios] of 2 ratios: [string range $output end-300 end]"
    }
    return $ratios
}

# drawing

test mirror-1.1 {sa_tail from its layout script is clean} {
    source [file join $::bm_test_root layout sa_tail.tcl]
    drc_errors sa_tail
} {}

test mirror-1.2 {the centroid pattern of 1:2 is BAB, and other ratios are common centroids} {
    set patterns [lmap ratio {1:2 2:2 1:4 2:1 1:1 1:3 3:3} {bm::mirror_centroid {*}[split $ratio :]}]
    list $patterns [lmap pattern $patterns {
        expr {[bm::pattern::centroid [list $pattern] A] eq [bm::pattern::centroid [list $pattern] B]}
    }]
} {{BAB BAAB BBABB ABA BAAB BABBBBAB BABABAABABAB} {1 1 1 1 1 1 1}}

test mirror-1.3 {a ratio whose centroid multiple is past the unit limit is refused} {
    string match {bm::mirror: -ratio is drawn as 66:66 in '*', past 64 units a side} \
        [refusal {bm::mirror m33 -dev nfet_01v8 -ratio 33:33 -pattern centroid}]
} 1

test mirror-1.4 {a pattern that does not hold the ratio is refused} {
    refusal {bm::mirror m12 -dev nfet_01v8 -ratio 1:2 -pattern ABAB}
} {bm::mirror: -pattern needs 1 A and 2 B units for -ratio 1:2, or a multiple of both, not 2 A and 2 B in 'ABAB'}

test mirror-1.5 {a garbled ratio is refused} {
    string match {bm::mirror: -ratio accepts*'1-2'} [refusal {bm::mirror m12 -dev nfet_01v8 -ratio 1-2}]
} 1

test mirror-1.6 {a 1:4 pfet mirror and a 2:2 mirror in two rows are clean} {
    bm::mirror mirror_p -dev pfet_01v8 -ratio 1:4 -w 1.0 -l 0.5 -pattern centroid -nets {ref out VDD VDD}
    bm::mirror mirror_rows -dev nfet_01v8 -ratio 2:2 -w 1.0 -l 0.5 -pattern BA/AB
    concat [drc_errors mirror_p] [drc_errors mirror_rows]
} {}

test mirror-1.7 {sa_tail passes bm::check symmetry by its centroid and mirror image} {
    source [file join $::bm_test_root layout sa_tail.tcl]
    refusal {bm::check symmetry sa_tail}
} {accepted: }

test mirror-1.8 {1:1 is drawn as 2:2 in BAAB, said once and kept as a property} -body {
    bm::mirror mirror_one -dev nfet_01v8 -ratio 1:1
    load mirror_one
    set letters [lmap line [lrange [split [string trim [bm::draw::read_text [file join $folder mirror_one.positions]]] \n] 1 end] {
        string index [lindex $line 2] 0
    }]
    list [property ratio] [lsort $letters] [drc_errors mirror_one]
} -match glob -output "bm::mirror: mirror_one -ratio 1:1 drawn as 2:2 in BAAB\n*" \
  -result {{-ratio 1:1 drawn as 2:2 in BAAB} {A A A A B B B B D D D D} {}}

test mirror-1.9 {1:3 is drawn as 2:6 in BABBBBAB} -body {
    bm::mirror mirror_three -dev nfet_01v8 -ratio 1:3 -w 1.0 -l 0.5
    load mirror_three
    property ratio
} -output "bm::mirror: mirror_three -ratio 1:3 drawn as 2:6 in BABBBBAB\n" \
  -result {-ratio 1:3 drawn as 2:6 in BABBBBAB}

test mirror-1.10 {a pattern of a multiple of the ratio is drawn} -body {
    bm::mirror mirror_rows_one -dev nfet_01v8 -ratio 1:1 -w 1.0 -l 0.5 -pattern AB/BA
    drc_errors mirror_rows_one
} -match glob -output "bm::mirror: mirror_rows_one -ratio 1:1 drawn as 2:2 in AB/BA\n*" -result {}

test mirror-1.11 {a ratio drawn at its own counts says nothing} -body {
    bm::mirror mirror_plain -dev nfet_01v8 -ratio 1:2 -w 1.0 -l 0.5
    load mirror_plain
    property ratio
} -output "" -result {-ratio 1:2 drawn as 1:2 in BAB}

# ratio of the extracted cell

# With equal drain voltages a mirror of 2 output units to 1 reference unit of
# the same size gives 2 by hand. Its output conductance then raises the ratio
# when the output sits 0.5 V higher, and a mirror drawn the wrong way round
# would give 0.5.
test mirror-2.1 {extracted sa_tail gives 2.00 within 1 % at equal drain voltages, and more above} {
    source [file join $::bm_test_root layout sa_tail.tcl]
    set ratios [mirror_ratio [extract_flat sa_tail [file join $folder extract]] [file join $folder ratio]]
    set equal [dict get $ratios 0]
    set above [dict get $ratios 0.5]
    puts [tcltest::outputChannel] [format "sa_tail ratio %.4f at equal drains, %.4f with the output 0.5 V above" $equal $above]
    list [expr {abs($equal - 2.0) < 0.02}] [expr {$above > $equal && $above < 2.2}]
} {1 1}
