# ----------------------------------------------------------------------
# check.tcl   bm::check and the symmetry check
# ----------------------------------------------------------------------

# The check reads the layout with layout.tcl, joins its nets with connect.tcl
# and extracts it with extract.tcl, whose errors it names as its own.
namespace eval bm::check {
    variable checks {symmetry ring}
    variable command "bm::check symmetry"

    # limits of the figures
    variable position_tolerance 0.001     ;# um, centroids and mirror images
    variable diffusion_tolerance 1e-6     ;# um2 and um, as bm::netlist::balance

    # 0.01 fF on one net pair is 0.25 mV by the estimate of 25 mV per fF on one drain node (design
    # review table, finding O1), a quarter of the 1 mV that gradient_offset allows. The drain capacitance
    # study measured 7.0 mV per fF on sa_top's design A, so the estimate holds a margin.
    variable capacitance_tolerance 0.01   ;# fF
}

# commands

proc bm::check {name args} {
    variable check::checks
    if {$name ni $checks} {
        error "bm::check: '$name' is not a check; the checks are [join $checks {, }]"
    }
    if {[llength $args] != 1} {
        error "bm::check $name: needs exactly one cell name, not '[join $args]'"
    }
    set cell [lindex $args 0]
    bm::keep_session {
        if {$name eq "symmetry"} {
            set result [check::symmetry $cell]
        } else {
            set result [ringcheck::check $cell]
        }
        bm::extract::clean $name $cell
        set result
    }
}

proc bm::check::symmetry {cell} {
    centroid $cell
    mirror $cell
    axis $cell
    wire $cell
    devices $cell
    capacitance $cell
    return ""
}

# A group declared from two children of a parent lies on both sides of the
# axis, so its centroids differ in x by design and only y is compared.
proc bm::check::centroid {cell} {
    set inputs [inputs $cell]
    dict for {group fingers} [dict get $inputs groups] {
        set figures [centroid_figures $group $fingers]
        if {$group in [dict get $inputs declared]} {
            not_compared $group "centroid x" "a group of two children is a mirrored pair, judged by its mirror image"
            set figures [lrange $figures 1 end]
        }
        report $figures
    }
    return ""
}

proc bm::check::mirror {cell} {
    set inputs [inputs $cell]
    dict for {group fingers} [dict get $inputs groups] {
        report [mirror_figures $group $fingers]
    }
    return ""
}

# The centre line of every matched group against the centre line of all of
# them, for a cell of more than one group (a parent), so that every matched
# pair of the cell is mirrored about one vertical axis.
proc bm::check::axis {cell} {
    set inputs [inputs $cell]
    set groups [dict get $inputs groups]
    if {[dict size $groups] > 1} {
        report [axis_figures $cell $groups]
    }
    return ""
}

proc bm::check::wire {cell} {
    variable command
    set inputs [inputs $cell]
    bm::draw::require_magic $command
    set path [part {bm::extract::in_flat $cell [dict get $inputs layout] [scratch $cell layout] layout [dict get $inputs labels]}]
    set layout [read_layout $path]
    set nets [layout_nets $layout]
    dict for {group fingers} [dict get $inputs groups] {
        if {[ratioed $group $fingers]} continue
        set bridged [mirror_group $group $fingers]
        if {[llength $bridged] == 0} {
            report [wire_figures $group [net_pairs $fingers] $nets [dict get $layout scale]]
        } elseif {[disagreement [mirror_mapping $group $fingers {A A B B}]] eq ""} {
            report [image_figures $group $fingers $nets [dict get $layout scale]]
        } else {
            not_compared $group wire "the drains [join [lindex $bridged 0] { and }] of a mirror mapped A onto B carry different wire by design"
        }
    }
    return ""
}

proc bm::check::devices {cell} {
    variable command
    set inputs [inputs $cell]
    bm::draw::require_magic $command
    set netlist [part {bm::extract::in_flat $cell [dict get $inputs layout] [scratch $cell plain] plain [dict get $inputs labels]}]
    set devices [bm::netlist::read $netlist]
    dict for {group fingers} [dict get $inputs groups] {
        if {[ratioed $group $fingers]} continue
        set bridged [mirror_group $group $fingers]
        if {[llength $bridged] == 0} {
            report [device_figures $group [net_pairs $fingers] $devices]
        } else {
            report [device_figures $group $bridged $devices 0]
        }
    }
    return ""
}

# The nets of a cell of several groups (a parent) are mirrored by the maps of
# all its groups at once, because a net of one group faces the nets of the
# others. Their couplings are then compared once, under the cell's name.
proc bm::check::capacitance {cell} {
    variable command
    set inputs [inputs $cell]
    bm::draw::require_magic $command
    set netlist [part {bm::extract::in_flat $cell [dict get $inputs layout] [scratch $cell coupling] coupling [dict get $inputs labels]}]
    set capacitances [bm::netlist::capacitances $netlist]
    set maps [dict create]
    dict for {group fingers} [dict get $inputs groups] {
        if {[ratioed $group $fingers]} continue
        set bridged [mirror_group $group $fingers]
        if {[llength $bridged] > 0} {
            not_compared $group capacitance "every net of a mirror is its own image; its wire image and drains are compared"
            continue
        }
        dict set maps $group [mirror_map $group $fingers]
    }
    if {[dict size $maps] == 1} {
        dict for {group map} $maps {
            report [capacitance_figures $group $map $capacitances]
        }
    } elseif {[dict size $maps] > 1} {
        report [capacitance_figures $cell [joint_map $maps] $capacitances]
    }
    return ""
}

# One mirror map of several groups' maps. A net that two groups map onto
# different images is refused.
proc bm::check::joint_map {maps} {
    set joint [dict create]
    set owners [dict create]
    dict for {group map} $maps {
        dict for {net image} $map {
            if {[dict exists $joint $net] && [dict get $joint $net] ne $image} {
                error "bm::check symmetry: group [dict get $owners $net] maps net $net onto [dict get $joint $net] and group $group onto $image"
            }
            dict set joint $net $image
            dict set owners $net $group
        }
    }
    return $joint
}

# shared parts

# Runs script in the caller with the errors of the shared parts named as this
# check's.
proc bm::check::part {script} {
    variable command
    uplevel 1 [list bm::layout::under $command $script]
}

proc bm::check::scratch {cell kind} {
    bm::extract::scratch symmetry $cell $kind
}

# A position log, a flat layout and its nets, read for this check.
proc bm::check::read_log {path cell} {
    part {bm::layout::read_log $path $cell}
}

proc bm::check::read_layout {path} {
    part {bm::layout::read_mag $path}
}

proc bm::check::layout_nets {layout} {
    part {bm::connect::nets $layout}
}

# inputs

# Layout and position log of a cell in the build folder, checked: a dict of
# cell, layout, log, fingers, groups (group name to its fingers), and for a
# parent the labels of its children's ports in its flat copy and the groups
# declared from two children. A log whose mirror map is not one to one is
# refused here, before any figure.
proc bm::check::inputs {cell} {
    variable command
    bm::check_name $command CELL $cell
    set folder [bm::build_dir]
    set layout [file join $folder $cell.mag]
    set log [file join $folder $cell.positions]
    if {![file isfile $layout]} {
        error "$command: no layout of $cell at $layout"
    }
    if {![file isfile $log]} {
        error "$command: no position log of $cell at $log"
    }

    # a parent's children and their labels
    set parent [bm::parent::is_parent $command $layout]
    set labels {}
    set declared {}
    if {$parent} {
        set children [bm::parent::children $command $layout]
        foreach child $children {
            foreach path [list [dict get $child layout] [dict get $child log]] {
                if {[file mtime $log] < [file mtime $path]} {
                    error "$command: position log $log is older than $path; run bm::positions $cell"
                }
            }
            if {[dict get $child group] ne "" && [dict get $child group] ni $declared} {
                lappend declared [dict get $child group]
            }
        }
        set labels [bm::parent::labels $children]
        set expected [bm::parent::log_text $cell $children]
    }

    # Equal times pass, because a log written in the same second as its layout
    # is not older on a file system that keeps whole seconds.
    if {[file mtime $log] < [file mtime $layout]} {
        set remedy [expr {$parent ? "run bm::positions $cell" : "draw $cell again"}]
        error "$command: position log $log is older than its layout $layout; $remedy"
    }

    set fingers [read_log $log $cell]

    # A child moved by hand and saved in the second of the log is found by
    # the log's text, which no time can show.
    if {$parent && [bm::draw::read_text $log] ne $expected} {
        error "$command: position log $log does not follow the placements in $layout; run bm::positions $cell"
    }
    set groups [matched_groups $fingers]
    dict for {group members} $groups {
        if {[llength [fingers_of $members A]] == [llength [fingers_of $members B]]} {
            mirror_map $group $members
        }
    }
    return [dict create cell $cell layout $layout log $log fingers $fingers groups $groups \
                labels $labels declared $declared]
}

# A ratioed group (a mirror's reference A and output B) has no net pairs to
# compare, so only its centroid and mirror image are checked. Says so once.
proc bm::check::ratioed {group fingers} {
    set a [llength [fingers_of $fingers A]]
    set b [llength [fingers_of $fingers B]]
    if {$a == $b} {
        return 0
    }
    puts [format "%-12s %-24s %s" $group ratioed "$a A fingers to $b B fingers, checked by centroid and mirror image"]
    return 1
}

# fingers of a letter in the role finger
proc bm::check::fingers_of {fingers letter} {
    lmap finger $fingers {
        if {[dict get $finger letter] ne $letter || [dict get $finger role] ne "finger"} {
            continue
        }
        set finger
    }
}

# Groups with fingers, each with its A and B fingers in log order. A group
# with fingers of one letter only cannot be compared and is refused, and so
# is a group whose fingers do not all run along one axis, because a turned
# finger is no image of an upright one.
proc bm::check::matched_groups {fingers} {
    set groups [dict create]
    foreach finger $fingers {
        if {[dict get $finger role] eq "finger"} {
            dict lappend groups [dict get $finger group] $finger
        }
    }
    dict for {group members} $groups {
        foreach letter {A B} {
            if {[llength [fingers_of $members $letter]] == 0} {
                error "bm::check symmetry: group $group has no $letter finger"
            }
        }
        set runs [dict create]
        foreach letter {A B} {
            dict set runs $letter [lsort -unique [lmap finger [fingers_of $members $letter] {dict get $finger run}]]
        }
        if {[llength [lsort -unique [concat {*}[dict values $runs]]]] > 1} {
            error "bm::check symmetry: group $group has A fingers along [join [dict get $runs A] { and }] and\
                   B fingers along [join [dict get $runs B] { and }]; its matched fingers must share one orientation"
        }
    }
    return $groups
}

# mirror map

# Nets of a group mapped onto their images: A's gate, drain and source onto
# B's and back. A net that is the same terminal of an A and a B finger (the
# source of a pair, the gate and the source of a mirror) is common and its own
# image. A terminal whose net is common on one side only, as a mirror's drains
# ref and out are, where ref is also the common gate, is a bridged pair and
# stays out of the map. A net that would map onto two nets is refused.
proc bm::check::mirror_map {group fingers} {
    dict get [mapping $group $fingers] map
}

# Bridged pairs {A's net, B's net} of a group, as mirror_map finds them.
proc bm::check::bridged_pairs {group fingers} {
    dict get [mapping $group $fingers] bridged
}

# When every finger's mirror image is a finger of the other letter, only the
# fingers at each other's image are compared, as a group of two mirrored
# children needs. Otherwise every A finger is compared with every B finger.
proc bm::check::mapping {group fingers} {
    set couples [image_couples $fingers]
    if {[llength $couples] == 0} {
        set as [lsort -unique [lmap finger [fingers_of $fingers A] {terminals $finger}]]
        set bs [lsort -unique [lmap finger [fingers_of $fingers B] {terminals $finger}]]
        foreach a $as {
            foreach b $bs {
                lappend couples [list $a $b]
            }
        }
    }
    set common {}
    foreach couple $couples {
        foreach one [lindex $couple 0] two [lindex $couple 1] {
            if {$one eq $two && $one ni $common} {
                lappend common $one
            }
        }
    }
    set map [dict create]
    foreach net $common {
        dict set map $net $net
    }
    set bridged {}
    foreach couple $couples {
        foreach one [lindex $couple 0] two [lindex $couple 1] {
            if {$one eq $two} {
                continue
            }
            if {$one in $common || $two in $common} {
                if {[list $one $two] ni $bridged} {
                    lappend bridged [list $one $two]
                }
                continue
            }
            foreach {net image} [list $one $two $two $one] {
                if {[dict exists $map $net] && [dict get $map $net] ne $image} {
                    error "bm::check symmetry: group $group maps net $net onto both [dict get $map $net] and $image"
                }
                dict set map $net $image
            }
        }
    }
    dict create map $map bridged $bridged
}

# Terminals {A's B's} of each A finger and the B finger at its mirror image,
# when every A and B finger lands on one of the other letter; else nothing.
proc bm::check::image_couples {fingers} {
    variable position_tolerance
    set a [fingers_of $fingers A]
    set b [fingers_of $fingers B]
    if {[llength $a] != [llength $b]} {
        return {}
    }
    set centre [mean [lmap finger [concat $a $b] {dict get $finger x}]]
    set couples {}
    foreach one $a {
        set x [expr {2 * $centre - [dict get $one x]}]
        set y [dict get $one y]
        set image ""
        foreach two $b {
            if {[within $x [dict get $two x] $position_tolerance] && [within $y [dict get $two y] $position_tolerance]} {
                set image $two
                break
            }
        }
        if {$image eq ""} {
            return {}
        }
        lappend couples [list [terminals $one] [terminals $image]]
    }
    lsort -unique $couples
}

# A group without a matched net pair whose halves differ only in bridged
# pairs: a mirror of equal counts. Returns its bridged pairs, or nothing for
# any other group.
proc bm::check::mirror_group {group fingers} {
    set mapping [mapping $group $fingers]
    dict for {net image} [dict get $mapping map] {
        if {$net ne $image} {
            return {}
        }
    }
    return [dict get $mapping bridged]
}

# Says once a figure that a mirror group is not compared by it, and why.
proc bm::check::not_compared {group figure reason} {
    puts [format "%-12s %-24s %s" $group $figure "not compared: $reason"]
}

proc bm::check::terminals {finger} {
    list [dict get $finger gate] [dict get $finger drain] [dict get $finger source]
}

# Matched net pairs of a group, A's net first, in the order gate, drain,
# source. Nets that map onto themselves are not pairs.
proc bm::check::net_pairs {fingers} {
    set group [dict get [lindex $fingers 0] group]
    set map [mirror_map $group $fingers]
    set pairs {}
    foreach finger [fingers_of $fingers A] {
        foreach net [terminals $finger] {
            set image [dict get $map $net]
            if {$net ne $image && [list $net $image] ni $pairs && [list $image $net] ni $pairs} {
                lappend pairs [list $net $image]
            }
        }
    }
    if {[llength $pairs] == 0} {
        error "bm::check symmetry: group $group has no matched net pair; A and B share every net"
    }
    return $pairs
}

# figures

# One compared figure: group, figure name, the two things compared, their
# values as printed, the unit, whether they agree and the limit broken.
proc bm::check::figure {group name first second one two unit agree limit} {
    dict create group $group figure $name first $first second $second \
        one $one two $two unit $unit agree $agree limit $limit
}

proc bm::check::line {figure} {
    string trimright [format "%-12s %-24s %-10s %-10s %16s %16s %s" {*}[lmap key {group figure first second one two unit} {
        dict get $figure $key
    }]]
}

# message of the first figure that disagrees, or ""
proc bm::check::disagreement {figures} {
    foreach figure $figures {
        if {![dict get $figure agree]} {
            lassign [lmap key {group figure first second one two unit limit} {dict get $figure $key}] \
                group name first second one two unit limit
            if {$unit ne ""} {
                set one "$one $unit"
                set two "$two $unit"
            }
            return "bm::check symmetry: $group $name of $first and $second is $one against $two, $limit"
        }
    }
    return ""
}

# Prints each figure and stops at the first that disagrees.
proc bm::check::report {figures} {
    if {[llength $figures] == 0} {
        error "bm::check symmetry: no figure to compare"
    }
    foreach figure $figures {
        puts [line $figure]
        set message [disagreement [list $figure]]
        if {$message ne ""} {
            error $message
        }
    }
}

proc bm::check::within {one two tolerance} {
    # a hair of slack, so that a difference of exactly the tolerance passes
    expr {abs($one - $two) <= $tolerance * (1 + 1e-9)}
}

proc bm::check::mean {values} {
    expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}
}

proc bm::check::centroid_figures {group fingers} {
    variable position_tolerance
    set limit "more than $position_tolerance um apart"
    set a [fingers_of $fingers A]
    set b [fingers_of $fingers B]
    set figures {}
    foreach axis {x y} {
        set one [mean [lmap finger $a {dict get $finger $axis}]]
        set two [mean [lmap finger $b {dict get $finger $axis}]]
        lappend figures [figure $group "centroid $axis" A B [format %.4f $one] [format %.4f $two] um \
                             [within $one $two $position_tolerance] $limit]
    }
    return $figures
}

# Centre line of each group, the mean x of its A and B fingers, against the
# cell's, the mean x of every group's A and B fingers.
proc bm::check::axis_figures {cell groups} {
    variable position_tolerance
    set all {}
    set centres [dict create]
    dict for {group fingers} $groups {
        set xs [lmap finger [concat [fingers_of $fingers A] [fingers_of $fingers B]] {dict get $finger x}]
        lappend all {*}$xs
        dict set centres $group [mean $xs]
    }
    set axis [mean $all]
    set figures {}
    dict for {group centre} $centres {
        lappend figures [figure $group axis $group $cell [format %.4f $centre] [format %.4f $axis] um \
                             [within $centre $axis $position_tolerance] "more than $position_tolerance um apart"]
    }
    return $figures
}

# Each finger against the finger nearest its mirror image about the group's
# centre line. Every A must land on an A and every B on a B (ABBA), or every A
# on a B and every B on an A (ABBABAAB). The figures of the first mapping that
# holds are returned, or those of the first when neither holds.
proc bm::check::mirror_figures {group fingers} {
    set same [mirror_mapping $group $fingers {A A B B}]
    if {[disagreement $same] eq ""} {
        return $same
    }
    set crossed [mirror_mapping $group $fingers {A B B A}]
    if {[disagreement $crossed] eq ""} {
        return $crossed
    }
    return $same
}

proc bm::check::mirror_mapping {group fingers images} {
    variable position_tolerance
    set limit "more than $position_tolerance um apart"
    set matched [concat [fingers_of $fingers A] [fingers_of $fingers B]]
    set centre [mean [lmap finger $matched {dict get $finger x}]]
    set figures {}
    foreach finger $matched {
        set x [expr {2 * $centre - [dict get $finger x]}]
        set y [dict get $finger y]
        set nearest ""
        foreach other [fingers_of $matched [dict get $images [dict get $finger letter]]] {
            set distance [expr {hypot([dict get $other x] - $x, [dict get $other y] - $y)}]
            if {$nearest eq "" || $distance < $best} {
                set nearest $other
                set best $distance
            }
        }
        set agree [expr {[within $x [dict get $nearest x] $position_tolerance]
                         && [within $y [dict get $nearest y] $position_tolerance]}]
        lappend figures [figure $group "mirror image" [dict get $finger device] [dict get $nearest device] \
                             [format %.4f,%.4f $x $y] [format %.4f,%.4f [dict get $nearest x] [dict get $nearest y]] \
                             um $agree $limit]
    }
    return $figures
}

# Wire of each matched net pair, from the nets of a parsed layout and its unit
# in nm: area and perimeter a layer, and the count of each contact type.
proc bm::check::wire_figures {group pairs nets scale} {
    set wire_layers $bm::connect::wire_layers
    set types $bm::layout::types
    set contacts [dict keys [dict filter $types script {type entry} {expr {[lindex $entry 0] eq "contact"}}]]
    set square [expr {$scale * $scale / 1e6}]
    set figures {}
    foreach pair $pairs {
        lassign $pair first second
        set sums {}
        foreach net $pair {
            if {![dict exists $nets $net]} {
                error "bm::check symmetry: no port label of net $net in the flat layout"
            }
            lappend sums [bm::connect::wire_sums [dict get $nets $net]]
        }
        set count [llength $figures]
        foreach layer $wire_layers {
            set shapes [lmap sum $sums {expr {[dict exists $sum $layer] ? [dict get $sum $layer] : {0 0}}}]
            if {[lindex $shapes 0] eq {0 0} && [lindex $shapes 1] eq {0 0}} {
                continue
            }
            foreach measure {area perimeter} index {0 1} format {%.6f %.3f} unit {um2 um} {
                set values [lmap shape $shapes {lindex $shape $index}]
                set factor [expr {$index == 0 ? $square : $scale / 1e3}]
                lappend figures [figure $group "wire $layer $measure" $first $second \
                                     [format $format [expr {[lindex $values 0] * $factor}]] \
                                     [format $format [expr {[lindex $values 1] * $factor}]] \
                                     $unit [expr {[lindex $values 0] == [lindex $values 1]}] "not equal"]
            }
        }
        foreach contact $contacts {
            set counts [lmap sum $sums {expr {[dict exists $sum $contact] ? [dict get $sum $contact] : 0}}]
            if {[lindex $counts 0] == 0 && [lindex $counts 1] == 0} {
                continue
            }
            lappend figures [figure $group "wire $contact count" $first $second {*}$counts "" \
                                 [expr {[lindex $counts 0] == [lindex $counts 1]}] "not equal"]
        }
        if {[llength $figures] == $count} {
            error "bm::check symmetry: $group nets $first and $second have no metal, li or contact"
        }
    }
    return $figures
}

# The wire of each net of a group against its own mirror image about the
# group's centre line, for a group whose every finger mirrors onto one of its
# own letter (a mirror of equal counts in one row, BAAB): on li, each metal and
# each contact type, the area of the net against the part of it that its
# mirror image covers. A strap moved, added or cut on one side fails.
proc bm::check::image_figures {group fingers nets scale} {
    set matched [concat [fingers_of $fingers A] [fingers_of $fingers B]]
    set centre [mean [lmap finger $matched {dict get $finger x}]]
    set axis [expr {2000.0 * $centre / $scale}]
    set twice [expr {round($axis)}]
    if {abs($axis - $twice) > 1e-6} {
        error "bm::check symmetry: group $group has its centre line at x [format %.4f $centre] um, off the layout grid"
    }
    set types $bm::layout::types
    set contacts [dict keys [dict filter $types script {type entry} {expr {[lindex $entry 0] eq "contact"}}]]
    set square [expr {$scale * $scale / 1e6}]
    set figures {}
    foreach net [lsort -unique [concat {*}[lmap finger $matched {terminals $finger}]]] {
        if {![dict exists $nets $net]} {
            error "bm::check symmetry: no port label of net $net in the flat layout"
        }
        set rects [dict get $nets $net]
        foreach layer [concat $bm::connect::wire_layers $contacts] {
            set boxes [lmap rect $rects {
                set type [lindex $rect 0]
                if {$layer in $contacts ? $type ne $layer : $layer ni [lindex [dict get $types $type] 1]} continue
                lrange $rect 1 4
            }]
            if {[llength $boxes] == 0} {
                continue
            }
            set images [lmap box $boxes {
                lassign $box x1 y1 x2 y2
                list [expr {$twice - $x2}] $y1 [expr {$twice - $x1}] $y2
            }]
            set own [lindex [bm::connect::outline $boxes] 0]
            set both [lindex [bm::connect::outline [concat $boxes $images]] 0]
            set covered [expr {2 * $own - $both}]
            lappend figures [figure $group "image $layer" $net $net [format %.6f [expr {$own * $square}]] \
                                 [format %.6f [expr {$covered * $square}]] um2 [expr {$covered == $own}] "not equal"]
        }
    }
    return $figures
}

# Diffusion area, perimeter and terminals of each matched net pair from an
# extracted netlist, judged by bm::netlist::balance, and the gates on each
# unless gates is 0 (a mirror's drains, whose reference is also every gate).
proc bm::check::device_figures {group pairs devices {gates_compared 1}} {
    variable diffusion_tolerance
    set figures {}
    foreach pair $pairs {
        lassign $pair first second
        set one [bm::netlist::diffusion $devices $first]
        set two [bm::netlist::diffusion $devices $second]
        set gates {0 0}
        foreach device $devices {
            foreach net $pair index {0 1} {
                if {[dict get $device gate] eq $net} {
                    lset gates $index [expr {[lindex $gates $index] + 1}]
                }
            }
        }
        if {[dict get $one terminals] + [dict get $two terminals] + [tcl::mathop::+ {*}$gates] == 0} {
            error "bm::check symmetry: $group nets $first and $second have no transistor in the extracted netlist"
        }

        # balance refuses a net without terminals, so a gate-only pair is compared directly
        set differences {}
        if {[dict get $one terminals] > 0 && [dict get $two terminals] > 0} {
            set differences [bm::netlist::balance $devices $first $second $diffusion_tolerance]
        }
        foreach key {area perimeter terminals} format {%.6f %.6f %d} unit {um2 um ""} {
            set a [dict get $one $key]
            set b [dict get $two $key]
            if {[dict get $one terminals] > 0 && [dict get $two terminals] > 0} {
                set agree [expr {[lsearch -glob $differences "$key of *"] < 0}]
            } else {
                set agree [expr {$a == $b}]
            }
            lappend figures [figure $group "devices $key" $first $second [format $format $a] [format $format $b] \
                                 $unit $agree "more than $diffusion_tolerance apart"]
        }
        if {$gates_compared} {
            lassign $gates a b
            lappend figures [figure $group "devices gates" $first $second $a $b "" [expr {$a == $b}] "not equal"]
        }
    }
    return $figures
}

# Coupling of every net pair of the group against its mirror image, judged by
# bm::netlist::coupling_balance. Nets outside the group's map are their own image.
proc bm::check::capacitance_figures {group map capacitances} {
    variable capacitance_tolerance
    set coupled [lsort -unique [concat {*}[dict keys $capacitances]]]
    dict for {net image} $map {
        if {$net ne $image && $net ni $coupled} {
            error "bm::check symmetry: $group net $net has no capacitor in the extracted netlist"
        }
    }
    set mirror $map
    foreach net $coupled {
        if {![dict exists $mirror $net]} {
            dict set mirror $net $net
        }
    }
    set differences [bm::netlist::coupling_balance $capacitances $mirror $capacitance_tolerance]
    set failing [lmap difference $differences {lindex $difference 0}]

    # the couples that coupling_balance compares, each from its lower pair
    set couples [dict create]
    foreach pair [dict keys $capacitances] {
        set image [lsort [lmap net $pair {dict get $mirror $net}]]
        lassign [lsort [list $pair $image]] low high
        if {$low ne $high} {
            dict set couples $low $high
        }
    }
    set figures {}
    foreach low [lsort [dict keys $couples]] {
        set high [dict get $couples $low]
        set values [lmap key [list $low $high] {
            expr {[dict exists $capacitances $key] ? [dict get $capacitances $key] : 0.0}
        }]
        lappend figures [figure $group capacitance [join $low -] [join $high -] \
                             {*}[lmap value $values {format %.5f $value}] fF \
                             [expr {[join $low -] ni $failing}] "more than $capacitance_tolerance fF apart"]
    }
    if {[llength $figures] == 0} {
        error "bm::check symmetry: $group has no capacitance of a matched net"
    }
    return $figures
}
