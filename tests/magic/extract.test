# ----------------------------------------------------------------------
# extract.test   drain balance of extracted pairs
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set folder [use_build extract]

proc counts {devices} {
    set result [dict create]
    foreach device $devices {
        set key [list [dict get $device drain] [dict get $device gate] [dict get $device source]]
        if {[dict get $device drain] ne [dict get $device source] && [string compare [dict get $device drain] [dict get $device source]] > 0} {
            set key [list [dict get $device source] [dict get $device gate] [dict get $device drain]]
        }
        dict incr result $key
    }
    return [lsort -stride 2 $result]
}

# sa_in as drawn

source [file join $::bm_test_root layout sa_in.tcl]
set sa_in [bm::netlist::read [extract_flat sa_in [file join $folder sa_in]]]

test extract-1.1 {A and B drains have equal AD, PD and terminal counts} {
    bm::netlist::balance $sa_in da db
} {}

test extract-1.2 {eight fingers a side and eight shorted dummy fingers} {
    counts $sa_in
} {{da ga s} 8 {db gb s} 8 {s s s} 8}

test extract-1.3 {every finger is w 1 um and l 0.5 um} {
    lsort -unique [lmap device $sa_in {format "%.3f %.3f" [dict get $device w] [dict get $device l]}]
} {{1.000 0.500}}

test extract-1.4 {da's drain area totals its four strips of 1.0 by 0.28 um} {
    format %.4f [dict get [bm::netlist::diffusion $sa_in da] area]
} 1.1200

# other patterns

test extract-2.1 {ABAB drains balance} {
    bm::pair pair_abab -dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern ABAB -dummies 1
    bm::netlist::balance [bm::netlist::read [extract_flat pair_abab [file join $folder abab]]] da db
} {}

test extract-2.2 {ABBA/BAAB drains balance} {
    bm::pair pair_rows -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBA/BAAB -dummies 1
    bm::netlist::balance [bm::netlist::read [extract_flat pair_rows [file join $folder rows]]] da db
} {}

proc separate_pair {} {
    bm::pair pair_separate -dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern ABBA -dummies 1 -source separate
    bm::netlist::read [extract_flat pair_separate [file join $::folder separate]]
}

test extract-2.3 {separate sources balance on drains and sources} {
    set devices [separate_pair]
    concat [bm::netlist::balance $devices da db] [bm::netlist::balance $devices sa sb]
} {}

test extract-2.4 {separate sources keep X and Y apart and tie dummies to b} {
    counts [separate_pair]
} {{b b b} 4 {da ga sa} 4 {db gb sb} 4}
