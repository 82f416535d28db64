# ----------------------------------------------------------------------
# pair.tcl   bm::pair, a matched pair from a pattern
# ----------------------------------------------------------------------

namespace eval bm {
    variable pair_defaults [dict create -dev "" -w "" -l "" -nf "" -pattern "" \
                                -dummies 0 -source common -nets ""]
    variable pair_nets [dict create common {da ga db gb s b} separate {da ga db gb sa sb b}]
}

# Checks every argument and returns the settings, drawing nothing.
proc bm::pair_settings {name arguments} {
    variable pair_defaults
    variable pair_nets
    set command bm::pair
    bm::check_name $command NAME $name
    set options [bm::options $command $arguments $pair_defaults {-dev -w -l -nf -pattern}]

    set dev [dict get $options -dev]
    set info [bm::leaf::device $command $dev]
    set w [bm::to_nm $command -w [dict get $options -w] [expr {[dict get $info wmin] / 1000.0}]]
    set l [bm::to_nm $command -l [dict get $options -l] [expr {[dict get $info lmin] / 1000.0}]]
    set nf [bm::to_count $command -nf [dict get $options -nf] 2]
    set dummies [bm::to_count $command -dummies [dict get $options -dummies] 0]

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
    set accepts "accepts [llength $roles] distinct net names in the order $roles, not '$names'"
    if {[catch {llength $names}] || [llength $names] != [llength $roles]
        || [llength [lsort -unique $names]] != [llength $names]} {
        bm::refuse $command -nets $accepts
    }
    foreach net $names {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
            bm::refuse $command -nets $accepts
        }
    }
    set nets [dict create]
    foreach role $roles net $names {
        dict set nets $role $net
    }

    return [dict create name $name dev $dev w $w l $l nf $nf dummies $dummies \
                source $source rows $rows nets $nets]
}

# Plans the layout of valid settings without Magic.
proc bm::pair_plan {settings} {
    dict with settings {
        set tiles [lmap row $rows {bm::tile::row $row $dummies $source $dev $w $l}]
        return [bm::route::plan $rows $tiles $source $dev $w $l]
    }
}

proc bm::pair {name args} {
    set settings [bm::pair_settings $name $args]
    bm::draw::require_magic bm::pair
    set plan [bm::pair_plan $settings]

    set folder [bm::build_dir]
    set path [file join $folder $name.mag]
    if {[catch {
        bm::draw::search [bm::leaf_dir] $folder
        set leaves [bm::draw::pair_leaves [dict get $settings dev] [dict get $settings w] \
                        [dict get $settings l] [dict get $plan tap_pitch]]
        bm::draw::planned_cell $name $plan $leaves [dict get $settings nets]
    } message options]} {
        catch {bm::draw::forget $name}
        file delete -force $path
        return -options $options $message
    }
    return $name
}
