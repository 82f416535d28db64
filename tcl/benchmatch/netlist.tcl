# ----------------------------------------------------------------------
# netlist.tcl   extracted transistors, diffusion and coupling per net
# ----------------------------------------------------------------------

namespace eval bm::netlist {}

# A SPICE number with an optional scale factor (7.0196k), or "" when it is none.
proc bm::netlist::number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+[.]?[0-9]*|[.][0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f|a)?$} \
              $text -> mantissa scale]} {
        return ""
    }
    set factors {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    expr {[scan $mantissa %f] * [dict get $factors [string tolower $scale]]}
}

# continuation lines joined, numbered by their first line
proc bm::netlist::lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

# Reads the transistors of an ext2spice netlist: one dict per device with
# name, drain, gate, source, body, model and the numbers ad pd as ps w l.
proc bm::netlist::read {path} {
    if {![file readable $path]} {
        error "bm::netlist::read: no netlist at $path"
    }
    set text [bm::draw::read_text $path]

    set devices {}
    foreach entry [lines $text] {
        lassign $entry number line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.(subckt|ends|end|include|lib|option|options|param)\M} $line]} {
            continue
        }
        if {![regexp -nocase {^[xm]} $line]} {
            if {[regexp -nocase {^[rc]} $line]} {
                continue
            }
            error "bm::netlist::read: $path line $number is not a device: $line"
        }
        set words [regexp -all -inline {\S+} $line]
        set nodes {}
        set numbers [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z]+)=(.*)$} $word -> key value]} {
                set amount [number $value]
                if {$amount eq ""} {
                    error "bm::netlist::read: $path line $number has $key=$value, not a number"
                }
                dict set numbers [string tolower $key] $amount
            } elseif {[dict size $numbers] == 0} {
                lappend nodes $word
            } else {
                error "bm::netlist::read: $path line $number has a node after its parameters: $line"
            }
        }
        if {[llength $nodes] != 5} {
            # a subcircuit call of other than four terminals is no transistor
            if {[string match -nocase x* [lindex $words 0]] && [dict size $numbers] == 0} {
                continue
            }
            error "bm::netlist::read: $path line $number needs four nodes and a model: $line"
        }
        set model [lindex $nodes 4]
        if {![string match *fet* $model]} {
            continue
        }
        foreach key {ad pd as ps w l} {
            if {![dict exists $numbers $key]} {
                error "bm::netlist::read: $path line $number has no $key: $line"
            }
        }
        lassign $nodes drain gate source body
        lappend devices [dict merge [dict create name [lindex $words 0] drain $drain gate $gate \
                                         source $source body $body model $model] $numbers]
    }
    if {[llength $devices] == 0} {
        error "bm::netlist::read: $path holds no transistor"
    }
    return $devices
}

# Diffusion area, perimeter and terminal count that the devices give one net.
# Source and drain are interchangeable in an extracted netlist, so both count.
proc bm::netlist::diffusion {devices net} {
    set area 0.0
    set perimeter 0.0
    set terminals 0
    foreach device $devices {
        if {[dict get $device drain] eq $net} {
            set area [expr {$area + [dict get $device ad]}]
            set perimeter [expr {$perimeter + [dict get $device pd]}]
            incr terminals
        }
        if {[dict get $device source] eq $net} {
            set area [expr {$area + [dict get $device as]}]
            set perimeter [expr {$perimeter + [dict get $device ps]}]
            incr terminals
        }
    }
    return [dict create area $area perimeter $perimeter terminals $terminals]
}

# Differences between two nets' diffusion as readable lines, empty when equal
# to the tolerance in um2 and um.
proc bm::netlist::balance {devices first second {tolerance 1e-6}} {
    set one [diffusion $devices $first]
    set two [diffusion $devices $second]
    if {[dict get $one terminals] == 0 || [dict get $two terminals] == 0} {
        error "bm::netlist::balance: no terminal on $first or $second"
    }
    set differences {}
    foreach key {area perimeter terminals} {
        set a [dict get $one $key]
        set b [dict get $two $key]
        if {abs($a - $b) > $tolerance} {
            lappend differences "$key of $first is [format %.6g $a], of $second [format %.6g $b]"
        }
    }
    return $differences
}

# Capacitors of an ext2spice netlist, summed in fF for each sorted pair of
# net names.
proc bm::netlist::capacitances {path} {
    if {![file readable $path]} {
        error "bm::netlist::capacitances: no netlist at $path"
    }
    set text [bm::draw::read_text $path]

    # SPICE scale factors up to micro, with or without the farad. Milli, meg and
    # larger are refused because no extracted capacitor has them and m is milli
    # to SPICE but mega to many readers.
    set scales {
        ""  1e15    f   1.0     ff  1.0
        a   1e-3    af  1e-3    p   1e3
        pf  1e3     n   1e6     nf  1e6
        u   1e9     uf  1e9
    }

    set capacitances [dict create]
    foreach entry [lines $text] {
        lassign $entry number line
        regsub {\s\$.*$} $line {} line
        set line [string trim $line]
        if {![string match -nocase c* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            error "bm::netlist::capacitances: $path line $number needs two nodes and a value: $line"
        }
        lassign $words name first second value

        # Nodes split by extresist (da.n0, s.t3) are refused. Their pieces would
        # be compared one by one, so read a netlist without resistance instead.
        foreach node [list $first $second] {
            if {[regexp {\.[nt][0-9]+$} $node]} {
                error "bm::netlist::capacitances: $path line $number has $node, a piece of a split net: $line"
            }
        }

        if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([A-Za-z]*)$} $value -> amount unit]} {
            error "bm::netlist::capacitances: $path line $number has $value, not a number: $line"
        }
        if {![dict exists $scales [string tolower $unit]]} {
            error "bm::netlist::capacitances: $path line $number has $value, whose unit $unit is not known: $line"
        }
        set scale [dict get $scales [string tolower $unit]]
        set key [lsort [list $first $second]]
        set sum [expr {[dict exists $capacitances $key] ? [dict get $capacitances $key] : 0.0}]
        dict set capacitances $key [expr {$sum + $amount * $scale}]
    }
    if {[dict size $capacitances] == 0} {
        error "bm::netlist::capacitances: $path holds no capacitor"
    }
    return $capacitances
}

# Net pairs whose capacitance differs from their mirror image's by more than
# the tolerance in fF, as sorted readable lines. A pair missing from the
# netlist counts as 0 fF.
proc bm::netlist::coupling_balance {capacitances mirror tolerance} {
    if {[dict size $capacitances] == 0} {
        error "bm::netlist::coupling_balance: no capacitance to compare"
    }
    if {![string is double -strict $tolerance] || $tolerance < 0} {
        error "bm::netlist::coupling_balance: tolerance $tolerance is not a number of fF"
    }
    dict for {net image} $mirror {
        if {![dict exists $mirror $image] || [dict get $mirror $image] ne $net} {
            error "bm::netlist::coupling_balance: $net mirrors to $image, which does not mirror back"
        }
    }

    # every pair and its image
    set images [dict create]
    foreach pair [dict keys $capacitances] {
        set image {}
        foreach net $pair {
            if {![dict exists $mirror $net]} {
                error "bm::netlist::coupling_balance: net $net has no mirror"
            }
            lappend image [dict get $mirror $net]
        }
        set image [lsort $image]
        dict set images $pair $image
        dict set images $image $pair
    }

    # Each unequal couple is reported from its lower pair only, and a pair
    # that is its own image (da db) has nothing to be compared with.
    set differences {}
    foreach pair [lsort [dict keys $images]] {
        set image [dict get $images $pair]
        if {[string compare $pair $image] >= 0} {
            continue
        }
        set values {}
        foreach key [list $pair $image] {
            lappend values [expr {[dict exists $capacitances $key] ? [dict get $capacitances $key] : 0.0}]
        }
        lassign $values one two
        if {abs($one - $two) > $tolerance} {
            lappend differences "[join $pair -] is [format %.6g $one] fF, [join $image -] [format %.6g $two] fF"
        }
    }
    return $differences
}
