# ----------------------------------------------------------------------
# parent.tcl   bm::place, bm::positions and the logs of parent cells
# ----------------------------------------------------------------------

namespace eval bm::parent {
    # orientation, Magic's getcell keyword and the transform's a b d e
    # Magic turns clockwise, so R90 (counter-clockwise, as in GDS and DEF) is
    # its 270. The turned mirrors keep Magic's own names.
    variable orientations [dict create \
        R0    {0    { 1  0  0  1}} \
        MY    {h    {-1  0  0  1}} \
        MX    {v    { 1  0  0 -1}} \
        R180  {180  {-1  0  0 -1}} \
        R90   {270  { 0 -1  1  0}} \
        R270  {90   { 0  1 -1  0}} \
        90h   {90h  { 0 -1 -1  0}} \
        270h  {270h { 0  1  1  0}} \
    ]
    variable place_defaults [dict create -at "" -orient R0 -nets "" -group "" -side "" -name ""]

    # A coordinate past 1 mm is taken for a typing error.
    variable reach 1000   ;# um

    # cell property of the parent holding one instance's nets and group
    variable prefix bm_place_
}

# saved cells

# Use lines of a saved cell with their transforms, and its properties: a dict
# of unit (nm a unit of the file), uses {instance child place transform} and
# properties (name to value).
proc bm::parent::read_cell {command path} {
    set unit [expr {double([bm::rules::nm lambda])}]
    set uses {}
    set properties [dict create]
    set section ""
    set open ""
    set number 0
    foreach line [split [bm::draw::read_text $path] \n] {
        incr number
        set where "[file tail $path] line $number"
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        if {[regexp {^magscale ([1-9][0-9]*) ([1-9][0-9]*)$} $line -> m n]} {
            set unit [expr {[bm::rules::nm lambda] * double($m) / $n}]
        } elseif {[string match "use *" $line]} {
            if {$open ne ""} {
                error "$command: $where follows a use line without its transform"
            }
            if {![regexp {^use (\S+) +(\S+)( (\S+))?$} $line -> child instance - place]} {
                error "$command: $where is not a use line Magic writes: $line"
            }
            set open [dict create instance $instance child $child place $place]
        } elseif {[string match "array *" $line] && $open ne ""} {
            error "$command: instance [dict get $open instance] in $where is an array; place each copy with bm::place"
        } elseif {[string match "transform *" $line] && $open ne ""} {
            if {![regexp {^transform( -?[0-9]+){6}$} $line]} {
                error "$command: $where is not a transform of six whole numbers: $line"
            }
            dict set open transform [lmap value [lrange $line 1 end] {scan $value %d}]
            lappend uses $open
            set open ""
        } elseif {$section eq "properties" && [regexp {^string (\S+) ?(.*)$} $line -> key value]} {
            dict set properties $key $value
        }
    }
    if {$open ne ""} {
        error "$command: [file tail $path] ends with a use line without its transform"
    }
    dict create unit $unit uses $uses properties $properties
}

# Port names of a saved cell, in file order.
proc bm::parent::ports {path} {
    set ports {}
    set name ""
    foreach line [split [bm::draw::read_text $path] \n] {
        if {[regexp {^[rf]label .* (\S+)$} $line -> name]} {
            continue
        }
        if {$name ne "" && [string match "port *" $line] && $name ni $ports} {
            lappend ports $name
        }
        set name ""
    }
    return $ports
}

# Use lines of a saved cell but those of its ring pieces.
proc bm::parent::uses {command path} {
    set pieces {}
    foreach type {ptap ntap} {
        foreach kind {corner edge} {
            lappend pieces [bm::ring::leaf_name $type $kind]
        }
    }
    lmap use [dict get [read_cell $command $path] uses] {
        if {[dict get $use child] in $pieces} continue
        set use
    }
}

# Layout and log of every cell that a saved cell places, found as Magic finds
# them: a list of {instance child layout log}. The pieces of a guard ring
# hold no transistor and are judged by bm::check ring, so they are left out.
proc bm::parent::placed {command path} {
    set known [dict create]
    set result {}
    foreach use [uses $command $path] {
        dict with use {
            set layout [file normalize [bm::bundle::child_file $command $path $child $place $known]]
        }
        dict set known [dict get $use child] $layout
        lappend result [list [dict get $use instance] [dict get $use child] $layout [file rootname $layout].positions]
    }
    return $result
}

# A parent holds a placement of bm::place or places a cell that has a
# position log.
proc bm::parent::is_parent {command path} {
    variable prefix
    if {[regexp -line "^string $prefix" [bm::draw::read_text $path]]} {
        return 1
    }
    foreach entry [placed $command $path] {
        if {[file isfile [lindex $entry 3]]} {
            return 1
        }
    }
    return 0
}

# children

# Every instance of a saved parent, checked: a list of dicts of instance,
# child, layout, log, fingers, ports, transform (a b c d e f), unit, nets
# (the child's port to the parent's net), group and side. A child without a
# log, with a log older than its layout, with a transform that is none of
# the eight orientations, or named by a net map that no longer fits it is
# refused.
proc bm::parent::children {command path} {
    variable orientations
    variable prefix
    set cell [read_cell $command $path]
    set properties [dict get $cell properties]
    set turns [lmap {name entry} $orientations {list {*}[lindex $entry 1]}]
    set parent [file rootname [file tail $path]]
    set children {}
    set instances {}
    foreach entry [placed $command $path] use [uses $command $path] {
        lassign $entry instance child layout log
        lappend instances $instance
        set where "$child, placed as $instance in $parent,"
        if {![file isfile $log]} {
            error "$command: $where has no position log at $log"
        }
        if {[file mtime $log] < [file mtime $layout]} {
            error "$command: $where has a position log older than its layout $layout; draw $child again"
        }
        set fingers [bm::layout::under $command {bm::layout::read_log $log $child 0}]
        set ports [ports $layout]
        set transform [dict get $use transform]
        lassign $transform a b c d e f
        if {[list $a $b $d $e] ni $turns} {
            error "$command: $where has transform $transform, which is none of [join [dict keys $orientations] {, }]"
        }

        set placement [dict create nets {} group "" side ""]
        if {[dict exists $properties $prefix$instance]} {
            set placement [placement $command $where [dict get $properties $prefix$instance] $ports]
        }
        lappend children [dict merge [dict create instance $instance child $child layout $layout log $log \
            fingers $fingers ports $ports transform $transform unit [dict get $cell unit]] $placement]
    }

    foreach key [dict keys $properties $prefix*] {
        set instance [string range $key [string length $prefix] end]
        if {$instance ni $instances} {
            error "$command: $parent holds property $key of instance $instance, which it no longer places; remove the property"
        }
    }

    # declared groups stay apart from the instances' own groups
    set own {}
    foreach child $children {
        if {[dict get $child group] eq ""} {
            lappend own {*}[lmap finger [dict get $child fingers] {child_group $child $finger}]
        }
    }
    foreach child $children {
        set group [dict get $child group]
        if {$group ne "" && $group in $own} {
            error "$command: group $group of instance [dict get $child instance] is also the name of an instance's own group"
        }
    }
    return $children
}

# Net map and group of one instance from its property, checked against the
# child's ports.
proc bm::parent::placement {command where value ports} {
    if {[catch {dict size $value}] || [llength $value] % 2} {
        error "$command: $where has a placement property that is not a list of keys and values: $value"
    }
    set placement [dict create nets {} group "" side ""]
    dict for {key entry} $value {
        if {![dict exists $placement $key]} {
            error "$command: $where has a placement property with key '$key', not one of nets, group, side"
        }
        dict set placement $key $entry
    }
    set nets [dict get $placement nets]
    if {[catch {dict size $nets}] || [llength $nets] % 2} {
        error "$command: $where has a net map that is not pairs of names: $nets"
    }
    dict for {port net} $nets {
        if {$port ni $ports} {
            error "$command: $where has a net map naming port $port, which it lacks; its ports are [join $ports {, }]"
        }
        if {![bm::is_name $net]} {
            error "$command: $where maps port $port onto '$net', which is not a net name"
        }
    }
    set group [dict get $placement group]
    set side [dict get $placement side]
    if {($group eq "") != ($side eq "") || ($group ne "" && (![bm::is_name $group] || $side ni {A B}))} {
        error "$command: $where has group '$group' and side '$side'; a declared group needs a name and side A or B"
    }
    return $placement
}

# The group of a child's transistor in the parent: the instance name for the
# child's own group, named after the child as bm::pair and bm::mirror name it,
# else the instance and the group.
proc bm::parent::child_group {child finger} {
    set group [dict get $finger group]
    if {$group eq [dict get $child child]} {
        return [dict get $child instance]
    }
    return [dict get $child instance]/$group
}

# parent's log

proc bm::parent::um {value} {
    format %.3f [expr {$value + 0.0}]
}

# A child's gate centre in the parent's um.
proc bm::parent::position {child x y} {
    lassign [dict get $child transform] a b c d e f
    set unit [expr {[dict get $child unit] / 1000.0}]
    list [expr {$a * $x + $b * $y + $c * $unit}] [expr {$d * $x + $e * $y + $f * $unit}]
}

# A child's finger runs along the other axis when the child is turned.
proc bm::parent::run {child finger} {
    set run [dict get $finger run]
    if {[lindex [dict get $child transform] 0] == 0} {
        set run [dict get {x y y x} $run]
    }
    return $run
}

proc bm::parent::net {child name} {
    set nets [dict get $child nets]
    expr {[dict exists $nets $name] ? [dict get $nets $name] : $name}
}

# Rows of the parent's position log. Transistors of a declared group are
# renumbered by letter: every finger or single device of side A becomes an A
# finger, those of side B a B finger, and dummies stay D.
proc bm::parent::log_text {parent children} {
    set lines [list $bm::layout::log_header]
    set counts [dict create]
    foreach child $children {
        set group [dict get $child group]
        foreach finger [dict get $child fingers] {
            lassign [position $child [dict get $finger x] [dict get $finger y]] x y
            set nets [lmap terminal {gate drain source} {net $child [dict get $finger $terminal]}]
            if {$group eq ""} {
                set name [child_group $child $finger]
                set device [dict get $finger device]
                set role [dict get $finger role]
            } else {
                set name $group
                set role [expr {[dict get $finger role] eq "dummy" ? "dummy" : "finger"}]
                set letter [expr {$role eq "dummy" ? "D" : [dict get $child side]}]
                dict incr counts $group,$letter
                set device $letter[dict get $counts $group,$letter]
            }
            lappend lines [join [list $parent $name $device $role [dict get $finger model] \
                [um [dict get $finger w]] [um [dict get $finger l]] [um $x] [um $y] {*}$nets \
                [run $child $finger]] " "]
        }
    }
    return [join $lines \n]\n
}

# Labels of the children's ports in the parent flattened by Magic, which
# names them INSTANCE.PORT, mapped onto the parent's nets.
proc bm::parent::labels {children} {
    set labels [dict create]
    foreach child $children {
        foreach port [dict get $child ports] {
            dict set labels [dict get $child instance].$port [net $child $port]
        }
    }
    return $labels
}

# Writes the position log of a saved parent and returns its path.
proc bm::parent::write_log {command name layout} {
    set children [children $command $layout]
    if {[llength $children] == 0} {
        error "$command: $name places no cell; place its children with bm::place"
    }
    set log [file rootname $layout].positions
    bm::draw::write_text $log [log_text $name $children]
    return $log
}

# commands

proc bm::positions {name args} {
    set command bm::positions
    bm::check_name $command NAME $name
    if {[llength $args] > 0} {
        bm::refuse $command [lindex $args 0] "is not an option; bm::positions takes a cell name only"
    }
    set layout [file join [bm::build_dir] $name.mag]
    if {![file isfile $layout]} {
        error "$command: no layout of $name at $layout"
    }
    bm::parent::write_log $command $name $layout
    return $name
}

# Checks every argument and returns the settings, placing nothing.
proc bm::parent::place_settings {parent child arguments} {
    variable place_defaults
    variable orientations
    variable reach
    set command bm::place
    bm::check_name $command PARENT $parent
    bm::check_name $command CHILD $child
    if {$child eq $parent} {
        bm::refuse $command CHILD "must differ from PARENT, not '$child'"
    }
    set options [bm::options $command $arguments $place_defaults {-at}]

    set at [dict get $options -at]
    if {[catch {llength $at} count] || $count != 2} {
        bm::refuse $command -at "accepts x and y in um, each from -$reach to $reach on the 0.005 um grid, not '$at'"
    }
    set origin [lmap value $at {bm::to_nm $command -at $value -$reach $reach}]

    set orient [dict get $options -orient]
    if {![dict exists $orientations $orient]} {
        bm::refuse $command -orient "accepts [join [dict keys $orientations] {, }], not '$orient'"
    }

    # the child and its log
    set folder [bm::build_dir]
    set layout [file join $folder $child.mag]
    set log [file join $folder $child.positions]
    if {![file isfile $layout]} {
        bm::refuse $command CHILD "'$child' has no layout at $layout"
    }
    if {![file isfile $log]} {
        bm::refuse $command CHILD "'$child' has no position log at $log"
    }
    if {[file mtime $log] < [file mtime $layout]} {
        bm::refuse $command CHILD "'$child' has a position log older than its layout; draw $child again"
    }
    bm::layout::under $command {bm::layout::read_log $log $child 0}
    set ports [bm::parent::ports $layout]

    set nets [dict get $options -nets]
    if {[catch {llength $nets} count] || $count % 2} {
        bm::refuse $command -nets "accepts pairs of a port of '$child' and a net of '$parent', not '$nets'"
    }
    set seen {}
    foreach {port net} $nets {
        if {$port ni $ports} {
            bm::refuse $command -nets "names port '$port', which '$child' lacks; its ports are [join $ports {, }]"
        }
        if {$port in $seen} {
            bm::refuse $command -nets "names port '$port' twice"
        }
        if {![bm::is_name $net]} {
            bm::refuse $command -nets "maps port '$port' onto '$net', which is not a net name"
        }
        lappend seen $port
    }

    set group [dict get $options -group]
    set side [dict get $options -side]
    if {$group ne "" && ![bm::is_name $group]} {
        bm::refuse $command -group "accepts a name of letters, digits and underscores that starts with a letter, not '$group'"
    }
    if {$side ni {"" A B}} {
        bm::refuse $command -side "accepts A or B, not '$side'"
    }
    if {($group eq "") != ($side eq "")} {
        bm::refuse $command [expr {$group eq "" ? "-side" : "-group"}] "needs [expr {$group eq "" ? "-group" : "-side"}] as well"
    }

    # the parent: a new cell, or one placed by this command before
    set name [dict get $options -name]
    if {$name ne ""} {
        bm::check_name $command -name $name
    }
    if {[file exists [file join [bm::leaf_dir] $parent.mag]]} {
        bm::refuse $command PARENT "must differ from the leaves in [bm::leaf_dir], not '$parent'"
    }
    set target [file join $folder $parent.mag]
    if {[file isfile $target]} {
        if {[file isfile [file join $folder $parent.positions]] && ![is_parent $command $target]} {
            bm::refuse $command PARENT "'$parent' is drawn by bm::pair or bm::mirror, not a parent; choose another name"
        }
        if {$name ne "" && $name in [lmap use [dict get [read_cell $command $target] uses] {dict get $use instance}]} {
            bm::refuse $command -name "'$name' is an instance of '$parent' already"
        }
    }

    set placement [dict create nets $nets]
    if {$group ne ""} {
        dict set placement group $group
        dict set placement side $side
    }
    dict create parent $parent child $child layout $layout origin $origin \
        orient [lindex [dict get $orientations $orient] 0] name $name placement $placement
}

proc bm::place {parent child args} {
    bm::keep_session {
        set command bm::place
        set settings [bm::parent::place_settings $parent $child $args]
        bm::draw::require_magic $command
        bm::parent::place_child $command $settings
    }
}

# Places the child, saves the parent and writes its log as one transaction.
proc bm::parent::place_child {command settings} {
    variable prefix
    dict with settings {}
    set folder [bm::build_dir]
    set path [file join $folder $parent.mag]
    bm::draw::transaction $parent [list $path [file join $folder $parent.positions]] {
        bm::draw::read_leaf $child $layout
        if {[bm::draw::exists $parent]} {
            load $parent
        } elseif {[file isfile $path]} {
            load $path
        } else {
            cellname create $parent
            load $parent
        }
        drc off
        units internal
        snap internal
        box values 0 0 0 0
        lassign $origin x y
        getcell $child $orient child 0 0 parent [bm::draw::internal $x] [bm::draw::internal $y]
        if {$name ne ""} {
            identify $name
        }
        set instance [instance list self]
        if {$name ne "" && $instance ne $name} {
            error "$command: Magic did not name the instance of $child $name"
        }
        select clear
        property $prefix$instance $placement
        bm::draw::save_cell $parent $folder
        write_log $command $parent $path
    }
    return $parent
}
