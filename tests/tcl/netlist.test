# ----------------------------------------------------------------------
# netlist.test   extracted netlist reader and drain balance
# ----------------------------------------------------------------------

source [file join $::bm_test_root tests common.tcl]

proc case {name} {
    file join $::bm_test_root tests cases $name
}

# reading

test netlist-1.1 {four transistors, continuation joined, capacitor passed over} {
    set devices [bm::netlist::read [case netlist_balanced.spice]]
    list [llength $devices] [dict get [lindex $devices 3] ad] [dict get [lindex $devices 1] drain]
} {4 0.14 s}

test netlist-1.2 {missing file} {
    string match {bm::netlist::read: no netlist at *} [refusal {bm::netlist::read [case netlist_missing.spice]}]
} 1

test netlist-1.3 {device line cut short} {
    string match {*line 4 needs four nodes and a model*} [refusal {bm::netlist::read [case netlist_garbled.spice]}]
} 1

test netlist-1.4 {parameter that is no number} {
    string match {*line 4 has ad=0.1x, not a number} [refusal {bm::netlist::read [case netlist_bad_number.spice]}]
} 1

test netlist-1.5 {transistor without drain area} {
    string match {*line 3 has no ad:*} [refusal {bm::netlist::read [case netlist_no_area.spice]}]
} 1

test netlist-1.6 {netlist without transistors} {
    string match {*holds no transistor} [refusal {bm::netlist::read [case netlist_empty.spice]}]
} 1

test netlist-1.7 {scale factors on parameters, and an error after a continuation names its line} {
    refusal {bm::netlist::read [case netlist_scaled.spice]}
} "bm::netlist::read: [case netlist_scaled.spice] line 7 needs four nodes and a model: M2 s ga"

test netlist-1.8 {numbers with and without scale factors} {
    lmap text {1 0.5 7.0196k 2meg 3m 1e-3u .5 -2 1x k} {
        set value [bm::netlist::number $text]
        if {$value eq ""} {
            set value none
        } else {
            format %.6g $value
        }
    }
} {1 0.5 7019.6 2e+06 0.003 1e-09 0.5 -2 none none}

# balance

test netlist-2.1 {balanced drains} {
    bm::netlist::balance [bm::netlist::read [case netlist_balanced.spice]] da db
} {}

test netlist-2.2 {drain and source both count} {
    bm::netlist::diffusion [bm::netlist::read [case netlist_balanced.spice]] da
} {area 0.28 perimeter 2.56 terminals 2}

test netlist-2.3 {A larger than B} {
    bm::netlist::balance [bm::netlist::read [case netlist_a_larger.spice]] da db
} {{area of da is 0.42, of db 0.28} {perimeter of da is 3.84, of db 2.56}}

test netlist-2.4 {B larger than A} {
    bm::netlist::balance [bm::netlist::read [case netlist_b_larger.spice]] da db
} {{area of da is 0.28, of db 0.42} {perimeter of da is 2.56, of db 3.84}}

test netlist-2.5 {equal area but one more terminal} {
    bm::netlist::balance [bm::netlist::read [case netlist_extra_terminal.spice]] da db
} {{terminals of da is 2, of db 1}}

test netlist-2.6 {difference just past the tolerance} {
    set devices [bm::netlist::read [case netlist_balanced.spice]]
    lset devices 0 [dict replace [lindex $devices 0] ad 0.140002]
    llength [bm::netlist::balance $devices da db]
} 1

test netlist-2.7 {difference inside the tolerance} {
    set devices [bm::netlist::read [case netlist_balanced.spice]]
    lset devices 0 [dict replace [lindex $devices 0] ad 0.1400005]
    llength [bm::netlist::balance $devices da db]
} 0

test netlist-2.8 {a net with no terminal is an error, not a balance} {
    string match {*no terminal on da or dx} [refusal {bm::netlist::balance [bm::netlist::read [case netlist_balanced.spice]] da dx}]
} 1

# capacitors

test netlist-3.1 {capacitors summed per net pair in fF, continuation joined} {
    set capacitances [bm::netlist::capacitances [case coupling_balanced.spice]]
    list [dict size $capacitances] [lmap key {{b ga} {da s} {db s} {db ga} {b db}} {format %.6g [dict get $capacitances $key]}]
} {9 {4.474 1.2 1.2 0.5 0.57437}}

test netlist-3.2 {missing file} {
    string match {bm::netlist::capacitances: no netlist at *} [refusal {bm::netlist::capacitances [case coupling_missing.spice]}]
} 1

test netlist-3.3 {capacitor line without its second node} {
    string match {*line 4 needs two nodes and a value: C1 gb 4.474f} [refusal {bm::netlist::capacitances [case coupling_garbled.spice]}]
} 1

test netlist-3.4 {value that is no number} {
    string match {*line 4 has 4.4x74f, not a number:*} [refusal {bm::netlist::capacitances [case coupling_bad_number.spice]}]
} 1

test netlist-3.5 {value of an unknown unit} {
    string match {*line 4 has 4.474mF, whose unit mF is not known:*} [refusal {bm::netlist::capacitances [case coupling_unit.spice]}]
} 1

test netlist-3.6 {netlist without capacitors} {
    string match {*holds no capacitor} [refusal {bm::netlist::capacitances [case coupling_empty.spice]}]
} 1

test netlist-3.7 {net split by resistance extraction} {
    string match {*line 4 has da.n0, a piece of a split net:*} [refusal {bm::netlist::capacitances [case coupling_split.spice]}]
} 1

# coupling balance

set mirror {da db db da ga gb gb ga s s b b}

test netlist-4.1 {mirrored pairs agree} {
    bm::netlist::coupling_balance [bm::netlist::capacitances [case coupling_balanced.spice]] $mirror 0.01
} {}

test netlist-4.2 {difference just past the tolerance} {
    bm::netlist::coupling_balance [bm::netlist::capacitances [case coupling_past.spice]] $mirror 0.01
} {{b-da is 0.5 fF, b-db 0.5101 fF}}

test netlist-4.3 {difference inside the tolerance} {
    bm::netlist::coupling_balance [bm::netlist::capacitances [case coupling_inside.spice]] $mirror 0.01
} {}

test netlist-4.4 {A larger, and a capacitor on the A side only} {
    bm::netlist::coupling_balance [bm::netlist::capacitances [case coupling_a_larger.spice]] $mirror 0.01
} {{b-ga is 4.586 fF, b-gb 4.474 fF} {da-gb is 0.066 fF, db-ga 0 fF}}

test netlist-4.5 {B larger, and a capacitor on the B side only} {
    bm::netlist::coupling_balance [bm::netlist::capacitances [case coupling_b_larger.spice]] $mirror 0.01
} {{b-ga is 4.474 fF, b-gb 4.586 fF} {da-gb is 0 fF, db-ga 0.066 fF}}

test netlist-4.6 {a net without a mirror is an error} {
    string match {*net b has no mirror} [refusal {bm::netlist::coupling_balance [bm::netlist::capacitances [case coupling_balanced.spice]] {da db db da ga gb gb ga s s} 0.01}]
} 1

test netlist-4.7 {a mirror that does not map back is an error} {
    string match {*ga mirrors to gb, which does not mirror back} [refusal {bm::netlist::coupling_balance [bm::netlist::capacitances [case coupling_balanced.spice]] {da db db da ga gb gb gb s s b b} 0.01}]
} 1
