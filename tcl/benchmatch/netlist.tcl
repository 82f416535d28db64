# ----------------------------------------------------------------------
# netlist.tcl   extracted transistors and their diffusion per net
# ----------------------------------------------------------------------

namespace eval bm::netlist {}

# Reads the transistors of an ext2spice netlist: one dict per device with
# name, drain, gate, source, body, model and the numbers ad pd as ps w l.
proc bm::netlist::read {path} {
    if {![file readable $path]} {
        error "bm::netlist::read: no netlist at $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    # continuation lines
    regsub -all {\n\+} $text { } text

    set devices {}
    set number 0
    foreach line [split $text \n] {
        incr number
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
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z]+)=(.*)$} $word -> key value]} {
                if {![string is double -strict $value]} {
                    error "bm::netlist::read: $path line $number has $key=$value, not a number"
                }
                dict set numbers [string tolower $key] $value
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

# Differences between two nets' diffusion, as readable lines; empty when equal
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
