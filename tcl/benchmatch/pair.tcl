# ----------------------------------------------------------------------
# pair.tcl   bm::pair, a matched pair from a pattern
# ----------------------------------------------------------------------

namespace eval bm {
    variable pair_defaults [dict create -dev "" -w "" -l "" -nf "" -pattern "" \
                                -dummies 0 -source common -tap ends -nets ""]
    variable pair_nets [dict create common {da ga db gb s b} separate {da ga db gb sa sb b}]

    # largest finger count a side and dummy units a row end
    variable pair_most [dict create -nf 128 -dummies 8]

    # Reach of the taps at the row ends, from the middle of a row to the edge of
    # a tap contact. Magic's LU.2 passed at 14.84 um and failed at 14.93 um.
    variable tap_reach 14850
}

# Checks every argument and returns the settings, drawing nothing.
proc bm::pair_settings {name arguments} {
    variable pair_defaults
    variable pair_nets
    variable pair_most
    set command bm::pair
    bm::check_name $command NAME $name
    set options [bm::options $command $arguments $pair_defaults {-dev -w -l -nf -pattern}]

    lassign [bm::unit_sizes $command $options] dev w l dummies
    set nf [bm::to_count $command -nf [dict get $options -nf] 2 [dict get $pair_most -nf]]

    set source [dict get $options -source]
    if {![dict exists $pair_nets $source]} {
        bm::refuse $command -source "accepts common or separate, not '$source'"
    }

    set rows [bm::pattern::parse $command [dict get $options -pattern]]
    set a [bm::pattern::count $rows A]
    set b [bm::pattern::count $rows B]
    if {$a != $b} {
        bm::refuse $command -pattern "needs as many A as B units, not $a A and $b B in '[dict get $options -pattern]'"
    }
    if {$nf != 2 * $a} {
        bm::refuse $command -nf "must be twice the units of each letter ([expr {2 * $a}] for '[dict get $options -pattern]'), not $nf"
    }

    set roles [dict get $pair_nets $source]
    set names [dict get $options -nets]
    if {$names eq ""} {
        set names $roles
    }
    set accepts "accepts [llength $roles] net names in the order $roles, distinct but for a cross-coupled pair (ga the same as db and gb the same as da) and a common source that is the body, not '$names'"
    if {[catch {llength $names}] || [llength $names] != [llength $roles]} {
        bm::refuse $command -nets $accepts
    }
    foreach net $names {
        if {![bm::is_name $net]} {
            bm::refuse $command -nets $accepts
        }
    }
    set nets [dict create]
    foreach role $roles net $names {
        dict set nets $role $net
    }
    set cross [expr {[dict get $nets ga] eq [dict get $nets db] && [dict get $nets gb] eq [dict get $nets da]}]
    set tied [expr {$source eq "common" && [dict get $nets s] eq [dict get $nets b]}]
    set expected [expr {[llength $roles] - ($cross ? 2 : 0) - $tied}]
    if {[llength [lsort -unique $names]] != $expected} {
        bm::refuse $command -nets $accepts
    }

    set tap [dict get $options -tap]
    if {$tap ni {ends none}} {
        bm::refuse $command -tap "accepts ends or none, not '$tap'"
    }

    set leaves [bm::own_leaves $command $name $dev $w $l]
    set settings [dict create name $name dev $dev w $w l $l nf $nf dummies $dummies \
                      source $source tap $tap cross $cross tied $tied rows $rows nets $nets leaves $leaves]
    bm::check_reach $command $settings
    return $settings
}

# Device, finger w and l in nm, and dummy units of a cell's options.
proc bm::unit_sizes {command options} {
    variable pair_most
    set dev [dict get $options -dev]
    set info [bm::leaf::device $command $dev]
    set w [bm::to_nm $command -w [dict get $options -w] \
               [expr {[dict get $info wmin] / 1000.0}] [expr {[dict get $info wmax] / 1000.0}]]
    set l [bm::to_nm $command -l [dict get $options -l] \
               [expr {[dict get $info lmin] / 1000.0}] [expr {[dict get $info lmax] / 1000.0}]]
    set dummies [bm::to_count $command -dummies [dict get $options -dummies] 0 [dict get $pair_most -dummies]]
    list $dev $w $l $dummies
}

# The leaves of a cell, whose name must differ from theirs, because a cell
# named after its own leaf would contain itself.
proc bm::own_leaves {command name dev w l {kinds {unit dummy end}}} {
    set leaves [bm::draw::leaf_names $dev $w $l $kinds]
    if {$name in [dict values $leaves]} {
        bm::refuse $command NAME "must differ from the names of its leaves ([join [dict values $leaves] {, }]), not '$name'"
    }
    if {[file exists [file join [bm::leaf_dir] $name.mag]]} {
        bm::refuse $command NAME "must differ from the leaves in [bm::leaf_dir], not '$name'"
    }
    return $leaves
}

# A row is reached by the taps at its two ends only.
proc bm::check_reach {command settings} {
    variable tap_reach
    if {[dict get $settings tap] ne "ends"} {
        return
    }
    set tile [lindex [bm::pair_tiles $settings] 0]
    lassign [dict get $tile diffusion] first last
    set reach [expr {($last - $first) / 2 + [dict get $bm::leaf::rule difftap.3] + [dict get $bm::leaf::rule licon.7]}]
    if {$reach > $tap_reach} {
        bm::refuse $command -tap "ends would reach [format %.2f [expr {$reach / 1000.0}]] um into a row of '[lindex [dict get $settings rows] 0]', more than the [format %.2f [expr {$tap_reach / 1000.0}]] um that LU.2 allows; use more rows or -tap none inside a guard ring"
    }
}

proc bm::pair_tiles {settings} {
    dict with settings {
        return [lmap row $rows {bm::tile::row $row $dummies $source $l $tap}]
    }
}

# Plans the layout of valid settings without Magic.
proc bm::pair_plan {settings} {
    set tiles [bm::pair_tiles $settings]
    dict with settings {
        set mode [expr {$cross ? "cross" : "pair"}]
        set placement [bm::place::rows $tiles $source $dev $w $mode]
        return [bm::route::plan $placement $source $dev $w $tap $mode $tied]
    }
}

# One line of a position log, the lengths from nm to um. Every cell drawn
# here has vertical gates, so its fingers run along y.
proc bm::log_line {settings model device role x y nets} {
    set um {value {format %.3f [expr {$value / 1000.0}]}}
    join [list [dict get $settings name] [dict get $settings name] $device $role $model \
        [apply $um [dict get $settings w]] [apply $um [dict get $settings l]] \
        [apply $um $x] [apply $um $y] {*}$nets y] " "
}

# Position log: one line a transistor, dummies included, in the cell's nets.
proc bm::pair_log {settings plan} {
    set lines [list $bm::layout::log_header]
    set model [dict get [bm::leaf::device bm::pair [dict get $settings dev]] model]
    set nets [dict get $settings nets]
    set counts [dict create A 0 B 0 D 0]
    foreach finger [dict get $plan fingers] {
        lassign $finger letter role x y gate drain source
        dict incr counts $letter
        set names [lmap net [list $gate $drain $source] {dict get $nets $net}]
        lappend lines [bm::log_line $settings $model $letter[dict get $counts $letter] $role $x $y $names]
    }
    return [join $lines \n]\n
}

proc bm::pair {name args} {
    bm::keep_session {
        set command bm::pair
        set settings [bm::pair_settings $name $args]
        bm::draw::require_magic $command
        bm::build_cell $command $settings [bm::pair_plan $settings]
    }
}

# Draws a planned cell and its log into the build folder as one transaction.
# The settings may name the procedures that draw the leaves and write the log.
proc bm::build_cell {command settings plan} {
    set draw_leaves [expr {[dict exists $settings draw_leaves] ? [dict get $settings draw_leaves] : "bm::draw::pair_leaves"}]
    set write_log [expr {[dict exists $settings write_log] ? [dict get $settings write_log] : "bm::pair_log"}]
    set name [dict get $settings name]

    # A cell placed in another cannot be replaced without changing that cell.
    set users [bm::draw::parents $name]
    if {[llength $users] > 0} {
        bm::refuse $command NAME "'$name' is placed in [join $users {, }]; remove it there or choose another name"
    }

    # A redrawn cell has lost the rings of its record.
    set folder [bm::build_dir]
    set log [file join $folder $name.positions]
    set rings [file join $folder $name.rings]
    set paths [list [file join $folder $name.mag] $log $rings]
    foreach leaf [dict values [dict get $settings leaves]] {
        lappend paths [file join $folder $leaf.mag]
    }
    bm::draw::transaction $name $paths {
        set leaves [$draw_leaves $command [dict get $settings dev] [dict get $settings w] \
                        [dict get $settings l] $folder]
        set properties [expr {[dict exists $settings properties] ? [dict get $settings properties] : {}}]
        bm::draw::planned_cell $name $plan $leaves [dict get $settings nets] $folder $properties
        bm::draw::write_text $log [$write_log $settings $plan]
        bm::ring::drop $command $name $rings
    }
    return $name
}
