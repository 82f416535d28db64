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
