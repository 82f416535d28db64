# ----------------------------------------------------------------------
# mirror.tcl   bm::mirror, a ratioed current mirror in common centroid
# ----------------------------------------------------------------------

namespace eval bm {
    variable mirror_defaults [dict create -dev "" -ratio "" -w 2.0 -l 0.5 -pattern centroid \
                                  -dummies 1 -tap ends -nets {ref out s b}]
    variable mirror_roles {ref out s b}

    # largest unit count of either side
    variable mirror_most 64
}

# A one-row pattern of reference units A and output units B whose centroids
# coincide: the odd side takes the middle, and each half holds half of the rest.
# Two odd counts have no centre in one row, so their double is drawn.
proc bm::mirror_centroid {reference output} {
    if {$reference % 2 && $output % 2} {
        set reference [expr {2 * $reference}]
        set output [expr {2 * $output}]
    }
    set half ""
    set a [expr {$reference / 2}]
    set b [expr {$output / 2}]
    while {$a > 0 || $b > 0} {
        if {$b > 0} {
            append half B
            incr b -1
        }
        if {$a > 0} {
            append half A
            incr a -1
        }
    }
    set middle ""
    if {$reference % 2} {
        set middle A
    } elseif {$output % 2} {
        set middle B
    }
    return $half$middle[string reverse $half]
}

# Checks every argument and returns the settings, drawing nothing.
proc bm::mirror_settings {name arguments} {
    variable mirror_defaults
    variable mirror_roles
    variable mirror_most
    set command bm::mirror
    bm::check_name $command NAME $name
    set options [bm::options $command $arguments $mirror_defaults {-dev -ratio}]

    lassign [bm::unit_sizes $command $options] dev w l dummies

    set ratio [dict get $options -ratio]
    if {![regexp {^([0-9]{1,2}):([0-9]{1,2})$} $ratio -> reference output]
        || [scan $reference %d] < 1 || [scan $output %d] < 1
        || [scan $reference %d] > $mirror_most || [scan $output %d] > $mirror_most} {
        bm::refuse $command -ratio "accepts reference and output units M:K, each from 1 to $mirror_most (1:2), not '$ratio'"
    }
    set reference [scan $reference %d]
    set output [scan $output %d]

    # patterns of a multiple of the ratio
    set text [dict get $options -pattern]
    if {$text eq "centroid"} {
        set text [bm::mirror_centroid $reference $output]
    }
    set rows [bm::pattern::parse $command $text]
    set a [bm::pattern::count $rows A]
    set b [bm::pattern::count $rows B]
    if {$a % $reference || $a * $output != $b * $reference} {
        bm::refuse $command -pattern "needs $reference A and $output B units for -ratio $ratio, or a multiple of both, not $a A and $b B in '$text'"
    }
    if {$a > $mirror_most || $b > $mirror_most} {
        bm::refuse $command -ratio "is drawn as $a:$b in '$text', past $mirror_most units a side"
    }

    set tap [dict get $options -tap]
    if {$tap ni {ends none}} {
        bm::refuse $command -tap "accepts ends or none, not '$tap'"
    }

    set names [dict get $options -nets]
    set tied [bm::four_nets $command $names $mirror_roles]
    lassign $names ref out source body

    # The reference is A, diode connected, and every gate is the reference.
    set nets [dict create da $ref ga $ref db $out gb $ref s $source b $body]

    set leaves [bm::own_leaves $command $name $dev $w $l]
    set settings [dict create name $name dev $dev w $w l $l dummies $dummies source common tap $tap \
                      tied $tied rows $rows nets $nets leaves $leaves ratio [list $reference $output] \
                      drawn [list $a $b] pattern $text]
    bm::check_reach $command $settings
    return $settings
}

proc bm::mirror_plan {settings} {
    set tiles [bm::pair_tiles $settings]
    dict with settings {
        set placement [bm::place::rows $tiles $source $dev $w mirror]
        return [bm::route::plan $placement $source $dev $w $tap mirror $tied]
    }
}

# A ratio drawn at a multiple carries that multiple of current, so it is said
# on one line. Every mirror keeps what was drawn in its property ratio.
proc bm::mirror {name args} {
    bm::keep_session {
        set command bm::mirror
        set settings [bm::mirror_settings $name $args]
        bm::draw::require_magic $command
        lassign [dict get $settings ratio] reference output
        lassign [dict get $settings drawn] a b
        set note "-ratio $reference:$output drawn as $a:$b in [dict get $settings pattern]"
        dict set settings properties [dict create ratio $note]
        bm::build_cell $command $settings [bm::mirror_plan $settings]
        if {$a != $reference} {
            puts "bm::mirror: $name $note"
        }
        set name
    }
}
