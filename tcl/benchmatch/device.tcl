# ----------------------------------------------------------------------
# device.tcl   bm::device and bm::row, single devices and short rows
# ----------------------------------------------------------------------

namespace eval bm {
    variable device_defaults [dict create -dev "" -w "" -l "" -nf 1 -nets {d g s b} -tap ends]
    variable row_defaults [dict create -dev "" -w "" -l "" -gates "" -nets "" -tap ends]

    # largest finger count of a device and gate count of a row
    variable device_most [dict create -nf 16 -gates 8]

    # From this length up, a gate contact clears the metal1 straps of the
    # strips on both sides of its finger, so no strip is blocked by it.
    variable free_length 520
}

# Checks every argument of bm::device and returns the settings, drawing nothing.
proc bm::device_settings {name arguments} {
    variable device_defaults
    variable device_most
    set command bm::device
    bm::check_name $command NAME $name
    set options [bm::options $command $arguments $device_defaults {-dev -w -l}]
    lassign [bm::device_sizes $command $options] dev w l
    set nf [bm::to_count $command -nf [dict get $options -nf] 1 [dict get $device_most -nf]]

    set names [dict get $options -nets]
    bm::four_nets $command $names {d g s b}
    lassign $names drain gate source body

    # strips alternate from a source at the left end
    set strips {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend strips [expr {$index % 2 ? $drain : $source}]
    }
    set settings [bm::row_common $command $name $dev $w $l [lrepeat $nf $gate] $strips $body \
                      [dict get $options -tap] [list $drain $gate $source $body]]
    dict set settings source $source
    return $settings
}

# Checks every argument of bm::row and returns the settings, drawing nothing.
proc bm::row_settings {name arguments} {
    variable row_defaults
    variable device_most
    set command bm::row
    bm::check_name $command NAME $name
    set options [bm::options $command $arguments $row_defaults {-dev -w -l -gates -nets}]
    lassign [bm::device_sizes $command $options] dev w l

    set gates [dict get $options -gates]
    set most [dict get $device_most -gates]
    set accepts "accepts 1 to $most gate net names, left to right, not '$gates'"
    if {[catch {llength $gates} count] || $count < 1 || $count > $most} {
        bm::refuse $command -gates $accepts
    }
    foreach net $gates {
        if {![bm::is_name $net]} {
            bm::refuse $command -gates $accepts
        }
    }

    set names [dict get $options -nets]
    set accepts "accepts [expr {$count + 2}] net names, the [expr {$count + 1}] diffusion strips left to right and then the body, no strip the same as its neighbour and none a gate, not '$names'"
    if {[catch {llength $names}] || [llength $names] != $count + 2} {
        bm::refuse $command -nets $accepts
    }
    foreach net $names {
        if {![bm::is_name $net] || $net in $gates} {
            bm::refuse $command -nets $accepts
        }
    }
    set strips [lrange $names 0 end-1]
    set body [lindex $names end]
    foreach left [lrange $strips 0 end-1] right [lrange $strips 1 end] {
        if {$left eq $right} {
            bm::refuse $command -nets $accepts
        }
    }

    # ports in the order of the row
    set ports [concat {*}[lmap strip $strips gate [concat $gates {{}}] {list $strip {*}$gate}] $body]
    bm::row_common $command $name $dev $w $l $gates $strips $body [dict get $options -tap] $ports
}

# Device, w and l in nm of a command's options.
proc bm::device_sizes {command options} {
    set dev [dict get $options -dev]
    set info [bm::leaf::device $command $dev]
    set w [bm::to_nm $command -w [dict get $options -w] \
               [expr {[dict get $info wmin] / 1000.0}] [expr {[dict get $info wmax] / 1000.0}]]
    set l [bm::to_nm $command -l [dict get $options -l] \
               [expr {[dict get $info lmin] / 1000.0}] [expr {[dict get $info lmax] / 1000.0}]]
    list $dev $w $l
}

# Settings of a row whose nets are known: the side of each gate contact and
# the track of each net, refused when the row cannot be routed.
proc bm::row_common {command name dev w l gates strips body tap ports} {
    variable tap_reach
    if {$tap ni {ends none}} {
        bm::refuse $command -tap "accepts ends or none, not '$tap'"
    }
    set leaves [bm::own_leaves $command $name $dev $w $l {finger end}]

    # each net once, in the order given
    set distinct {}
    foreach net $ports {
        if {$net ni $distinct} {
            lappend distinct $net
        }
    }
    set ports $distinct
    set settings [dict create name $name dev $dev w $w l $l gates $gates strips $strips body $body \
                      tap $tap ports $ports leaves $leaves nets [dict create] \
                      draw_leaves bm::draw::device_leaves write_log bm::row_log]
    foreach net $ports {
        dict set settings nets $net $net
    }
    dict set settings sides [bm::row_sides $command $settings]
    dict set settings tracks [bm::row_tracks $command $settings]

    if {$tap eq "ends"} {
        set length [expr {[llength $gates] * ($l + $bm::leaf::contact_region) + $bm::leaf::contact_region}]
        set reach [expr {$length / 2 + [dict get $bm::leaf::rule difftap.3] + [dict get $bm::leaf::rule licon.7]}]
        if {$reach > $tap_reach} {
            bm::refuse $command -tap "ends would reach [format %.2f [expr {$reach / 1000.0}]] um into the row, more than the [format %.2f [expr {$tap_reach / 1000.0}]] um that LU.2 allows; use -tap none inside a guard ring"
        }
    }
    return $settings
}

# Side of each finger's gate contact, top or bottom. The first gate is
# contacted above the row, every later gate net on the side opposite its
# left neighbour, and a gate net keeps the side it was given first.
proc bm::row_sides {command settings} {
    set gates [dict get $settings gates]
    set l [dict get $settings l]
    set given [dict create]
    set sides {}
    foreach gate $gates {
        if {![dict exists $given $gate]} {
            set side top
            if {[llength $sides] > 0 && [lindex $sides end] eq "top"} {
                set side bottom
            }
            dict set given $gate $side
        }
        lappend sides [dict get $given $gate]
    }

    # Neighbouring fingers of two gate nets on one side need their contacts apart.
    set pad [bm::leaf::finger_pad [dict get $settings dev] $l]
    set pitch [expr {$l + $bm::leaf::contact_region}]
    lassign [dict get $pad poly] p1 - p2 -
    lassign [dict get $pad li] i1 - i2 -
    set rule $bm::leaf::rule
    set fits [expr {$pitch - ($p2 - $p1) >= [dict get $rule poly.2] && $pitch - ($i2 - $i1) >= [dict get $rule li.3]}]
    foreach left [lrange $gates 0 end-1] right [lrange $gates 1 end] \
            left_side [lrange $sides 0 end-1] right_side [lrange $sides 1 end] {
        if {$left ne $right && $left_side eq $right_side && !$fits} {
            bm::refuse $command -gates "puts the contacts of $left and $right side by side at -l [format %g [expr {$l / 1000.0}]], closer than poly.2 and li.3 allow; order the gates so that no net is left between two others, or use a longer -l"
        }
    }
    return $sides
}

# Track of every net: {place level} with place top, bottom or inner. Gate
# nets lie on the side of their contacts. A strip reaches a track over the
# diffusion, or one beyond a side whose contacts do not block it.
proc bm::row_tracks {command settings} {
    variable free_length
    set gates [dict get $settings gates]
    set strips [dict get $settings strips]
    set sides [dict get $settings sides]
    set w [dict get $settings w]
    set l [dict get $settings l]

    set free [dict create]
    foreach strip $strips index [bm::range [llength $strips]] {
        if {[bm::row_tied $settings $index]} {
            continue
        }
        set open {top bottom}
        if {$l < $free_length} {
            foreach finger [list [expr {$index - 1}] $index] {
                if {$finger >= 0 && $finger < [llength $gates]} {
                    set open [lsearch -all -inline -not -exact $open [lindex $sides $finger]]
                }
            }
        }
        if {[dict exists $free $strip]} {
            set open [lmap side $open {expr {$side in [dict get $free $strip] ? $side : [continue]}}]
        }
        dict set free $strip $open
    }

    # every strip net on a track over the diffusion while they fit
    set width [bm::rules::nm strap_width]
    set space [bm::rules::nm m1.2]
    set end [bm::rules::nm line_end]
    set room [expr {($w - 2 * $end + $space) / ($width + $space)}]
    set forced [dict keys [dict filter $free value {}]]
    if {[llength $forced] > $room} {
        bm::refuse $command -w "[format %g [expr {$w / 1000.0}]] holds [bm::plural $room track] over the diffusion, and the strips [join $forced {, }] need one each there; use a wider -w or fewer gate changes"
    }
    set tracks [dict create]
    set inner 0
    foreach net $forced {
        dict set tracks $net [list inner $inner]
        incr inner
    }
    set count [dict create top 0 bottom 0]
    foreach gate $gates side $sides {
        if {![dict exists $tracks $gate]} {
            dict set tracks $gate [list $side [dict get $count $side]]
            dict incr count $side
        }
    }
    dict for {net open} $free {
        if {[dict exists $tracks $net]} {
            continue
        }
        if {$inner < $room} {
            dict set tracks $net [list inner $inner]
            incr inner
            continue
        }
        set side [lindex $open 0]
        if {[llength $open] == 2 && [dict get $count bottom] < [dict get $count top]} {
            set side bottom
        }
        dict set tracks $net [list $side [dict get $count $side]]
        dict incr count $side
    }

    # a body reached only by the taps takes a track where it is cheapest
    set body [dict get $settings body]
    if {$body in $strips && ![dict exists $tracks $body]} {
        if {$inner < $room} {
            dict set tracks $body [list inner $inner]
        } else {
            set side [expr {[dict get $count bottom] < [dict get $count top] ? "bottom" : "top"}]
            dict set tracks $body [list $side [dict get $count $side]]
        }
    }
    return $tracks
}

# A strip at a row end whose net is the body is tied to its tap column by a
# metal1 bar, so it needs no track of its own.
proc bm::row_tied {settings index} {
    set strips [dict get $settings strips]
    expr {[dict get $settings tap] eq "ends" && ($index == 0 || $index == [llength $strips] - 1)
          && [lindex $strips $index] eq [dict get $settings body]}
}

proc bm::range {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result $index
    }
    return $result
}

proc bm::plural {count noun} {
    expr {$count == 1 ? "1 $noun" : "$count ${noun}s"}
}

# Plans the layout of valid settings without Magic: leaf instances, shapes,
# labels and fingers, in nm from the left end of the row and the bottom of
# the diffusion.
proc bm::row_plan {settings} {
    variable free_length
    dict with settings {}
    set contact $bm::leaf::contact_region
    set gap [bm::rules::nm difftap.3]
    set tap_width [bm::rules::nm tap_width]
    set width [bm::rules::nm strap_width]
    set pitch [bm::rules::nm track_pitch]
    set space [bm::rules::nm m1.2]
    set end [bm::rules::nm line_end]
    set half [expr {$width / 2}]
    set pad [bm::leaf::finger_pad $dev $l]

    # leaves along the row
    set instances {}
    set columns {}
    set centres {}
    set x 0
    set taps {}
    if {$tap eq "ends"} {
        lappend instances [list tap 0 0 {}]
        lappend taps [expr {$tap_width / 2}]
        set x [expr {$tap_width + $gap}]
    }
    lappend instances [list end $x 0 {}]
    lappend columns [expr {$x + $contact / 2}]
    incr x $contact
    foreach side $sides {
        if {$side eq "top"} {
            lappend instances [list finger $x 0 {}]
        } else {
            lappend instances [list finger $x $w v]
        }
        lappend centres [expr {$x + [dict get $pad middle]}]
        lappend columns [expr {$x + $l + $contact / 2}]
        incr x [expr {$l + $contact}]
    }
    if {$tap eq "ends"} {
        incr x $gap
        lappend instances [list tap $x 0 {}]
        lappend taps [expr {$x + $tap_width / 2}]
        incr x $tap_width
    }
    set row_width $x

    # track heights: gate sides from the gate contacts outward, tracks over
    # the diffusion centred, and a side without contacts beyond those
    set inner [llength [lsearch -all -index 0 [dict values $tracks] inner]]
    set span [expr {$inner * $pitch - $space}]
    set first [expr {(($w - $span) / 2) / 5 * 5}]
    set base [expr {$w + [dict get $pad contact_bottom] - 40}]
    set outward [dict create \
        top    [expr {"top" in $sides ? $base : $first + $span + $space}] \
        bottom [expr {"bottom" in $sides ? $base : $w - $first + $space}]]
    set heights [dict create]
    dict for {net track} $tracks {
        lassign $track place level
        switch -- $place {
            inner  { set y1 [expr {$first + ($inner - 1 - $level) * $pitch}] }
            top    { set y1 [expr {[dict get $outward top] + $level * $pitch}] }
            bottom { set y1 [expr {$w - [dict get $outward bottom] - $level * $pitch - $width}] }
        }
        dict set heights $net [list $y1 [expr {$y1 + $width}]]
    }

    set shapes {}

    # strips: metal1 from the diffusion to the net's track, or to the tap
    set bar [expr {$w % 10 ? $width + 5 : $width}]
    set bar_low [expr {($w - $bar) / 2}]
    foreach x $columns net $strips index [bm::range [llength $strips]] {
        if {[bm::row_tied $settings $index]} {
            set tap_x [lindex $taps [expr {$index == 0 ? 0 : 1}]]
            lappend shapes [list m1 [expr {min($x, $tap_x) - $half}] $bar_low \
                                [expr {max($x, $tap_x) + $half}] [expr {$bar_low + $bar}] $net]
            continue
        }
        lassign [dict get $heights $net] t1 t2
        lappend shapes [list m1 [expr {$x - $half}] [expr {min(0, $t1 - $end)}] \
                            [expr {$x + $half}] [expr {max($w, $t2 + $end)}] $net]
        lappend shapes [bm::route::via_on $x $t1 $t2 $net]
    }

    # gates: metal1 from each contact to the track, and within a run of one
    # net, poly, li and metal1 bars between the contacts
    set lowest [expr {$base - $end}]
    lassign [dict get $pad poly] - poly_low - poly_high
    lassign [dict get $pad li] - li_low - li_high
    lassign [dict get $pad m1] - - - m1_high
    set previous ""
    foreach x $centres net $gates side $sides {
        lassign [dict get $heights $net] t1 t2
        set u2 [expr {$side eq "top" ? $t2 : $w - $t1}]
        set reach [list [list m1 [expr {$x - $half}] $lowest [expr {$x + $half}] [expr {$u2 + $end}]]]
        if {$previous ne "" && [lindex $previous 1] eq $net && $l < $free_length} {
            set from [lindex $previous 0]
            lappend reach [list poly $from [expr {$w + $poly_low}] $x [expr {$w + $poly_high}]] \
                [list li $from [expr {$w + $li_low}] $x [expr {$w + $li_high}]] \
                [list m1 $from $lowest $x [expr {$w + $m1_high}]]
        }
        foreach shape $reach {
            lassign $shape layer x1 y1 x2 y2
            if {$side eq "bottom"} {
                lassign [list [expr {$w - $y2}] [expr {$w - $y1}]] y1 y2
            }
            lappend shapes [list $layer $x1 $y1 $x2 $y2 $net]
        }
        lappend shapes [bm::route::via_on $x $t1 $t2 $net]
        set previous [list $x $net]
    }

    # taps, and their tie to a strip net that is the body
    foreach x $taps {
        set tie [list [expr {$x - $half}] 0 [expr {$x + $half}] $w]
        if {[dict exists $heights $body]} {
            lassign [dict get $heights $body] t1 t2
            lset tie 1 [expr {min(0, $t1 - $end)}]
            lset tie 3 [expr {max($w, $t2 + $end)}]
            lappend shapes [bm::route::via_on $x $t1 $t2 $body]
        }
        lappend shapes [list m1 {*}$tie $body]
    }

    # tracks from one end of the cell to the other
    set vias [lsearch -all -inline -index 0 $shapes via]
    set left [expr {min(0, [tcl::mathfunc::min {*}[lmap via $vias {lindex $via 1}]] - $end)}]
    set right [expr {max($row_width, [tcl::mathfunc::max {*}[lmap via $vias {lindex $via 3}]] + $end)}]
    set labels [dict create]
    dict for {net span} $heights {
        lassign $span t1 t2
        lappend shapes [list m2 $left $t1 $right $t2 $net]
        dict set labels $net [list m2 $left $t1 [expr {$left + $width}] $t2]
    }
    if {![dict exists $labels $body] && [llength $taps] > 0} {
        set x [lindex $taps 0]
        dict set labels $body [list m1 [expr {$x - $half}] 0 [expr {$x + $half}] $w]
    }

    # nwell of a pfet, at least nwell.1 tall
    if {[dict get [bm::leaf::device bm::row $dev] diff] eq "pdiff"} {
        set margin [bm::rules::nm nwell.5a]
        set reach [expr {max($margin, ([bm::rules::nm nwell.1] - $w + 9) / 10 * 5)}]
        lappend shapes [list nwell [expr {-$margin}] [expr {-$reach}] [expr {$row_width + $margin}] \
                            [expr {$w + $reach}] {}]
    }

    # fingers: the left strip is the source unless the right one is the
    # device's source or the body
    set fingers {}
    set source [expr {[dict exists $settings source] ? [dict get $settings source] : $body}]
    foreach x $centres net $gates left [lrange $strips 0 end-1] right [lrange $strips 1 end] {
        if {$right eq $source && $left ne $source} {
            lassign [list $left $right] right left
        }
        lappend fingers [list $x [expr {$w / 2}] $net $right $left]
    }
    dict create instances $instances shapes $shapes labels $labels fingers $fingers
}

# Position log: one line a finger, role single, in the cell's nets.
proc bm::row_log {settings plan} {
    set lines [list $bm::layout::log_header]
    set model [dict get [bm::leaf::device bm::row [dict get $settings dev]] model]
    set index 0
    foreach finger [dict get $plan fingers] {
        lassign $finger x y gate drain source
        incr index
        lappend lines [bm::log_line $settings $model S$index single $x $y [list $gate $drain $source]]
    }
    return [join $lines \n]\n
}

proc bm::device {name args} {
    bm::keep_session {
        set command bm::device
        set settings [bm::device_settings $name $args]
        bm::draw::require_magic $command
        bm::build_cell $command $settings [bm::row_plan $settings]
    }
}

proc bm::row {name args} {
    bm::keep_session {
        set command bm::row
        set settings [bm::row_settings $name $args]
        bm::draw::require_magic $command
        bm::build_cell $command $settings [bm::row_plan $settings]
    }
}
