# ----------------------------------------------------------------------
# state.test   the caller's Magic session after each command
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set folder [use_build state]

# A session as a designer leaves it: DRC on in its full style, lambda units
# and snap, a box and a cell of its own in the window.
proc user_session {} {
    load state_user
    drc style drc(full)
    drc on
    units default
    snap lambda
    units internal
    box values 20 40 60 100
    units default
}

proc session {} {
    units internal
    set box [box values]
    units default
    list drc [drc status] style [drc list style] units [units] snap [snap] box $box \
        window [cellname list window]
}

set expected {drc 1 style drc(full) units default snap lambda box {20 40 60 100} window state_user}

test state-1.1 {bm::pair leaves the session as it was} {
    user_session
    bm::pair state_pair -dev nfet_01v8 -w 1.0 -l 0.5 -nf 2 -pattern AB
    session
} $expected

test state-1.2 {a refused bm::pair leaves the session as it was} {
    user_session
    refusal {bm::pair state_pair -dev nfet_01v8 -w 1.0 -l 0.5 -nf 2 -pattern AB -tap sides}
    session
} $expected

test state-1.3 {bm::mirror leaves the session as it was} {
    user_session
    bm::mirror state_mirror -dev nfet_01v8 -ratio 1:2 -w 1.0 -l 0.5
    session
} $expected

test state-1.4 {a bm::pair refused while drawing leaves the session as it was} {
    load state_parent
    box values 0 0 0 0
    getcell state_pair
    save [file join $folder state_parent.mag]
    user_session
    set message [refusal {bm::pair state_pair -dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern ABBA}]
    list [string match {*is placed in*state_parent;*} $message] [session]
} [list 1 $expected]

test state-1.5 {a session with DRC off, internal units and no cell keeps them} {
    load state_other
    drc off
    units internal
    snap internal
    box values 2 4 6 8
    bm::pair state_pair_two -dev nfet_01v8 -w 1.0 -l 0.5 -nf 2 -pattern AB
    list [drc status] [units] [snap] [box values] [cellname list window]
} {0 {internal noprint} internal {2 4 6 8} state_other}

test state-1.9 {bm::guardring leaves the session as it was} {
    bm::pair state_ring_pair -dev nfet_01v8 -w 1.0 -l 0.5 -nf 2 -pattern AB -tap none
    user_session
    bm::guardring -around state_ring_pair -type ptap
    session
} $expected

test state-1.10 {a refused bm::guardring leaves the session as it was} {
    user_session
    list [string match {bm::guardring: -type *} [refusal {bm::guardring -around state_ring_pair -type ptap}]] [session]
} [list 1 $expected]

test state-1.6 {bm::check symmetry leaves the session as it was} {
    bm::pair state_check -dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern AB/BA
    user_session
    list [refusal {bm::check symmetry state_check}] [session]
} [list {accepted: } $expected]

test state-1.7 {a bm::check symmetry that fails leaves the session as it was} {
    bm::pair state_unequal -dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern AABB
    user_session
    list [string match {bm::check symmetry: *} [refusal {bm::check symmetry state_unequal}]] [session]
} [list 1 $expected]

test state-1.8 {bm::check ring leaves the session as it was} {
    bm::pair state_ringed -dev nfet_01v8 -w 1.0 -l 0.5 -nf 2 -pattern AB -tap none
    bm::guardring -around state_ringed -type ptap
    user_session
    list [refusal {bm::check ring state_ringed}] [session]
} [list {accepted: } $expected]

# A fresh Magic started elsewhere prints everything Magic says during a call.
proc fresh_output {script} {
    set elsewhere [file join $::bm_work state_fresh]
    file delete -force $elsewhere
    file mkdir $elsewhere
    set path [file join $elsewhere script.tcl]
    bm::draw::write_text $path "package require benchmatch\n$script\nexit\n"
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $elsewhere
    try {
        exec env TCLLIBPATH=[file join $::bm_test_root tcl] HOME=$elsewhere BM_BUILD=$elsewhere \
            magic -dnull -noconsole -rcfile $rc $path < /dev/null 2>@1
    } finally {
        cd $here
    }
}

# Lines that Magic prints as it reads and extracts cells are expected; the
# others are warnings. Magic also notes an out-of-date timestamp when a cell
# is saved twice within one second, as bm::guardring does after bm::pair.
proc unexpected {output} {
    set lines {}
    set started 0
    foreach line [split $output \n] {
        if {$line eq "start"} {
            set started 1
            continue
        }
        if {!$started || $line eq "done"
            || [regexp {^(Cell \S+ read from path|Scaled magic input cell|Loading DRC CIF style|Extracting |Total of \d+ warnings|\S+: \d+ warnings|exttospice finished|Magic error: writing out-of-date timestamp|fresh_pair |Using technology)} $line]} {
            continue
        }
        lappend lines $line
    }
    return $lines
}

test state-2.1 {the commands run to their end and print no warning of their own making} {
    set output [fresh_output "puts start
bm::pair fresh_pair -dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern AB/BA -tap none
bm::mirror fresh_mirror -dev nfet_01v8 -ratio 1:2 -w 1.0 -l 0.5
bm::guardring -around fresh_pair -type ptap
bm::check symmetry fresh_pair
bm::check ring fresh_pair
puts done"]
    list [regexp -line {^done$} $output] [unexpected $output]
} {1 {}}
