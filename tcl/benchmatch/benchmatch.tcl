# ----------------------------------------------------------------------
# benchmatch.tcl   namespace, folders and argument checks
# ----------------------------------------------------------------------

namespace eval bm {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    namespace export pair
}

# folders

# An interactive session writes where it was started, so it never replaces the
# cells that make builds in build/mag and signoff judges.
proc bm::build_dir {} {
    if {[info exists ::env(BM_BUILD)] && $::env(BM_BUILD) ne ""} {
        return [file normalize $::env(BM_BUILD)]
    }
    return [file normalize [pwd]]
}

proc bm::leaf_dir {} {
    variable root
    if {[info exists ::env(BM_LEAVES)] && $::env(BM_LEAVES) ne ""} {
        return [file normalize $::env(BM_LEAVES)]
    }
    return [file join $root leaf]
}

# errors

proc bm::refuse {command argument accepts} {
    return -code error -errorcode [list BM ARGUMENT $argument] \
        "$command: $argument $accepts"
}

# numbers

# Lengths are kept as integer nanometres so that rule arithmetic is exact. A
# number is read as a plain decimal, because Tcl also reads nan, inf, 0x10 and
# 010 (octal) as numbers.
proc bm::to_nm {command argument value least most} {
    set accepts "accepts a length in um from [format %g $least] to [format %g $most] on the 0.005 um grid, not '$value'"
    if {![regexp {^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        bm::refuse $command $argument $accepts
    }
    set scaled [expr {[scan $value %f] * 1000.0}]
    if {abs($scaled) > 1e12} {
        bm::refuse $command $argument $accepts
    }
    set nm [expr {round($scaled)}]
    if {abs($scaled - $nm) > 1e-6 || $nm % 5 != 0} {
        bm::refuse $command $argument $accepts
    }
    if {$nm < round($least * 1000.0) || $nm > round($most * 1000.0)} {
        bm::refuse $command $argument $accepts
    }
    return $nm
}

proc bm::to_count {command argument value least most} {
    set accepts "accepts a whole number from $least to $most, not '$value'"
    if {![regexp {^[0-9]{1,9}$} $value]} {
        bm::refuse $command $argument $accepts
    }
    set count [scan $value %d]
    if {$count < $least || $count > $most} {
        bm::refuse $command $argument $accepts
    }
    return $count
}

# A length in um as it appears in a cell name: 1.0 gives 1p0, 0.42 gives 0p42.
proc bm::point_name {nm} {
    set whole [expr {$nm / 1000}]
    set fraction [string trimright [format %03d [expr {$nm % 1000}]] 0]
    if {$fraction eq ""} {
        set fraction 0
    }
    return ${whole}p$fraction
}

proc bm::is_name {value} {
    regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value
}

proc bm::check_name {command argument value} {
    if {![bm::is_name $value]} {
        bm::refuse $command $argument "accepts a name of letters, digits and underscores that starts with a letter, not '$value'"
    }
    return $value
}

# options

# -key value pairs against a dict of defaults
proc bm::options {command arguments defaults required} {
    if {[llength $arguments] % 2 != 0} {
        bm::refuse $command "[lindex $arguments end]" "needs a value; the options are [join [dict keys $defaults] {, }]"
    }
    set result $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            bm::refuse $command $key "is not an option; the options are [join [dict keys $defaults] {, }]"
        }
        dict set result $key $value
    }
    foreach key $required {
        if {[dict get $result $key] eq ""} {
            bm::refuse $command $key "is required"
        }
    }
    return $result
}

# Four net names in the order of roles, distinct but for a source that is
# the body. Returns whether the source is the body.
proc bm::four_nets {command names roles} {
    set accepts "accepts 4 net names in the order $roles, distinct but for a source that is the body, not '$names'"
    if {[catch {llength $names}] || [llength $names] != 4} {
        bm::refuse $command -nets $accepts
    }
    foreach net $names {
        if {![bm::is_name $net]} {
            bm::refuse $command -nets $accepts
        }
    }
    set tied [expr {[lindex $names 2] eq [lindex $names 3]}]
    if {[llength [lsort -unique $names]] != 4 - $tied} {
        bm::refuse $command -nets $accepts
    }
    return $tied
}

# the caller's session

# DRC state and style, units, snap, box and the window's cell of a Magic
# session. Empty outside Magic.
proc bm::session_state {} {
    if {[info commands ::drc] eq "" || [info commands ::snap] eq ""} {
        return {}
    }
    set state [dict create drc [drc status] style [drc list style] units [units] snap [snap] \
                   window [cellname list window]]
    units internal
    dict set state box [expr {[box exists] ? [box values] : ""}]
    units {*}[dict get $state units]
    return $state
}

# Puts a session back as session_state found it. The units are set before the
# snap, because a snap that changes the units prints a deprecation warning.
proc bm::restore_session {state} {
    if {$state eq ""} {
        return
    }
    set window [dict get $state window]
    if {[cellname list window] ne $window && [cellname list exists $window] ne "0"} {
        load $window
    }
    if {[drc list style] ne [dict get $state style]} {
        drc style [dict get $state style]
    }
    if {[dict get $state drc]} {
        drc on
    } else {
        drc off
    }
    units internal
    if {[dict get $state box] ne ""} {
        box values {*}[dict get $state box]
    }
    units {*}[dict get $state units]
    snap [dict get $state snap]
}

# Runs body in the caller's frame and puts the session back, on success and
# on refusal alike.
proc bm::keep_session {body} {
    set state [session_state]
    set code [catch {uplevel 1 $body} result options]
    restore_session $state
    return -options $options $result
}
