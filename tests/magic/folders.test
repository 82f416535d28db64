# ----------------------------------------------------------------------
# folders.test   where cells are written and how they reopen
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set folder [use_build folders]
set signed [file join $::bm_test_root build mag sa_in.mag]

# Opens a saved cell in a fresh Magic started in another folder, with the
# kit's magicrc and the package alone, or with the magicrc only, and returns
# what it printed.
proc reopen {path {package 1}} {
    set elsewhere [file join $::bm_work elsewhere]
    file delete -force $elsewhere
    file mkdir $elsewhere
    set script [file join $elsewhere reopen.tcl]
    set handle [open $script w]
    if {$package} {
        puts $handle "package require benchmatch"
    }
    puts $handle "load [list $path]"
    puts $handle "select top cell"
    puts $handle "expand"
    puts $handle "puts \"children: \[lsort \[cellname list children [file rootname [file tail $path]]\]\]\""
    puts $handle "exit"
    close $handle
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $elsewhere
    try {
        exec env TCLLIBPATH=[file join $::bm_test_root tcl] HOME=$elsewhere \
            magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1
    } finally {
        cd $here
    }
}

# Folders each child was read from, and every warning about a missing one.
proc reopened {output} {
    set read {}
    foreach {all cell place} [regexp -all -inline -line {^Cell (\S+) read from path (\S+)$} $output] {
        lappend read [list $cell [file normalize $place]]
    }
    set problems [regexp -all -inline -line {^.*(not found|does not exist|couldn't|Duplicate cell|Can't).*$} $output]
    regexp -line {^children: (.*)$} $output -> children
    list [lsort $read] $problems $children
}

# the user's folder

test folders-1.1 {an interactive call writes where Magic was started, not into build/mag} {
    set before [expr {[file exists $signed] ? [list [bm::draw::read_binary $signed] [file mtime $signed]] : "missing"}]
    set work [file join $::bm_work user]
    file delete -force $work
    file mkdir $work
    set saved $::env(BM_BUILD)
    unset ::env(BM_BUILD)
    set here [pwd]
    cd $work
    try {
        bm::pair sa_in -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBAABBA -dummies 2
    } finally {
        cd $here
        set ::env(BM_BUILD) $saved
    }
    set after [expr {[file exists $signed] ? [list [bm::draw::read_binary $signed] [file mtime $signed]] : "missing"}]
    list [file exists [file join $work sa_in.mag]] [expr {$before eq $after}]
} {1 1}

test folders-1.2 {BM_BUILD names the build folder} {
    bm::pair pair_named -dev nfet_01v8 -w 1.0 -l 0.5 -nf 2 -pattern AB
    list [bm::build_dir] [file exists [file join $folder pair_named.mag]]
} [list $folder 1]

test folders-1.3 {a plain save after a command writes the cell into the build folder} {
    set work [file join $::bm_work plain_save]
    file delete -force $work
    file mkdir $work
    bm::pair pair_saved_by_hand -dev nfet_01v8 -w 1.0 -l 0.5 -nf 2 -pattern AB
    set here [pwd]
    cd $work
    try {
        load pair_saved_by_hand
        box values 0 0 100 100
        paint metal5
        save
    } finally {
        cd $here
    }
    list [glob -nocomplain -tails -directory $work *] \
         [regexp -line {^<< metal5 >>$} [bm::draw::read_text [file join $folder pair_saved_by_hand.mag]]]
} {{} 1}

# reopening

test folders-2.1 {sa_in reopens in a fresh Magic elsewhere with every leaf found} {
    source [file join $::bm_test_root layout sa_in.tcl]
    lassign [reopened [reopen [file join $folder sa_in.mag]]] read problems children
    list $read $problems $children
} [list [list [list nfet_01v8_w1p0_l0p5 [file join $::bm_test_root leaf]] \
              [list nfet_01v8_w1p0_l0p5_dummy [file join $::bm_test_root leaf]] \
              [list nfet_01v8_w1p0_l0p5_end [file join $::bm_test_root leaf]] \
              [list ptap_ring_corner [file join $::bm_test_root leaf]] \
              [list ptap_ring_edge [file join $::bm_test_root leaf]] \
              [list sa_in [file join $::bm_test_root build tests magic folders]]] \
        {} {nfet_01v8_w1p0_l0p5 nfet_01v8_w1p0_l0p5_dummy nfet_01v8_w1p0_l0p5_end ptap_ring_corner ptap_ring_edge}]

test folders-2.2 {a pair with leaves drawn on demand reopens with them found in its folder} {
    bm::pair pair_reopen -dev nfet_01v8 -w 0.5 -l 0.18 -nf 4 -pattern ABBA -dummies 1
    lassign [reopened [reopen [file join $folder pair_reopen.mag]]] read problems children
    list [lsort -unique [lmap entry $read {lindex $entry 1}]] $problems [llength $children]
} [list [list $folder] {} 4]

test folders-2.4 {leaves carry a timestamp made from their digest and reopen without a mismatch} {
    bm::pair pair_stamped -dev nfet_01v8 -w 0.6 -l 0.18 -nf 2 -pattern AB
    set output [reopen [file join $folder pair_stamped.mag]]
    set wrong {}
    foreach path [glob -directory $folder nfet_01v8_w0p6_l0p18*.mag] {
        set text [bm::draw::read_text $path]
        regexp -line {^timestamp (\d+)$} $text -> stamp
        if {$stamp != [bm::draw::stamp [bm::draw::digest_of $path]]} {
            lappend wrong [file tail $path]
        }
    }
    list [regexp -all -line {^.*[Tt]imestamp mismatch.*$} $output] $wrong
} {0 {}}

test folders-2.5 {a leaf drawn again in another folder is read beside the first without a mismatch} {
    set other [file join $::bm_work other_build]
    file delete -force $other
    file mkdir $other
    set ::env(BM_BUILD) $other
    try {
        bm::pair pair_elsewhere -dev nfet_01v8 -w 0.6 -l 0.18 -nf 2 -pattern AB
    } finally {
        set ::env(BM_BUILD) $folder
    }
    forget_all
    file delete [file join $folder nfet_01v8_w0p6_l0p18.mag]
    file copy [file join $other nfet_01v8_w0p6_l0p18.mag] [file join $folder nfet_01v8_w0p6_l0p18.mag]
    set output [reopen [file join $folder pair_stamped.mag]]
    regexp -all -line {^.*[Tt]imestamp mismatch.*$} $output
} 0

test folders-2.3 {the reader sees a missing leaf} {
    bm::pair pair_lost -dev nfet_01v8 -w 0.55 -l 0.18 -nf 2 -pattern AB
    file delete [file join $folder nfet_01v8_w0p55_l0p18_end.mag]
    lassign [reopened [reopen [file join $folder pair_lost.mag]]] read problems children
    expr {[llength $problems] > 0}
} 1

# moving a folder

test folders-3.1 {a bundled cell opens from its moved folder in a Magic without the package} -body {
    set drawn [file join $::bm_work bundle_drawn]
    set moved [file join $::bm_work bundle_moved]
    file delete -force $drawn $moved
    file mkdir $drawn
    set ::env(BM_BUILD) $drawn
    try {
        bm::pair sa_in -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBAABBA -dummies 2 -tap none
        bm::guardring -around sa_in -type ptap
        bm::bundle sa_in
    } finally {
        set ::env(BM_BUILD) $folder
    }
    file rename $drawn $moved
    lassign [reopened [reopen [file join $moved sa_in.mag] 0]] read problems children
    list [lsort -unique [lmap entry $read {lindex $entry 1}]] $problems $children
} -match glob -output "*bm::bundle: sa_in with 5 cells copied beside it in *bundle_drawn\n*" \
  -result [list [list [file join $::bm_work bundle_moved]] {} {nfet_01v8_w1p0_l0p5 nfet_01v8_w1p0_l0p5_dummy nfet_01v8_w1p0_l0p5_end ptap_ring_corner ptap_ring_edge}]

test folders-3.2 {without the bundle the moved cell misses its leaves in a Magic without the package} {
    set drawn [file join $::bm_work unbundled]
    set moved [file join $::bm_work deeper moved]
    file delete -force $drawn [file join $::bm_work deeper]
    file mkdir $drawn [file join $::bm_work deeper]
    set ::env(BM_BUILD) $drawn
    try {
        bm::pair pair_unbundled -dev nfet_01v8 -w 1.0 -l 0.5 -nf 2 -pattern AB
    } finally {
        set ::env(BM_BUILD) $folder
    }
    file rename $drawn $moved
    lassign [reopened [reopen [file join $moved pair_unbundled.mag] 0]] read problems children
    expr {[llength $problems] > 0}
} 1

# scratch

# folders of a folder, hidden ones included
proc hidden_folders {folder} {
    set names [glob -nocomplain -tails -types d -directory $folder *]
    lappend names {*}[glob -nocomplain -tails -types {d hidden} -directory $folder *]
    lsort [lmap name $names {expr {$name in {. ..} ? [continue] : $name}}]
}

test folders-4.1 {a check that ends well leaves no scratch in the build folder} {
    bm::pair scratch_pair -dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern AB/BA -tap none
    bm::guardring -around scratch_pair -type ptap
    bm::check symmetry scratch_pair
    bm::check ring scratch_pair
    hidden_folders $folder
} {}

test folders-4.2 {a check that fails keeps its scratch in the hidden folder only} {
    bm::pair scratch_unequal -dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern ABBA
    refusal {bm::check symmetry scratch_unequal}
    list [hidden_folders $folder] [lsort [glob -nocomplain -tails -directory [file join $folder .benchmatch symmetry scratch_unequal] *]]
} {.benchmatch {coupling layout plain}}
