# ----------------------------------------------------------------------
# leaf.tcl   geometry of the unit, row end and tap leaves
# ----------------------------------------------------------------------

namespace eval bm::leaf {
    # kit rules used by the leaves, nm, from the package's one table
    variable rule $bm::rules::table

    # devices that the leaves can draw, sizes in nm
    variable devices [dict create \
        nfet_01v8 [dict create diff ndiff contact ndiffc model sky130_fd_pr__nfet_01v8 \
                       wmin 420 wmax 100000 lmin 150 lmax 20000 tap ptap clearance licon.14] \
        pfet_01v8 [dict create diff pdiff contact pdiffc model sky130_fd_pr__pfet_01v8 \
                       wmin 420 wmax 100000 lmin 150 lmax 20000 tap ntap clearance licon.9+psdm.5a] \
    ]

    # derived sizes, nm
    variable contact_region [bm::rules::nm contact_region]
    variable strap_width [bm::rules::nm strap_width]
    variable bar_lowest [bm::rules::nm bar_lowest]
}

proc bm::leaf::device {command dev} {
    variable devices
    if {![dict exists $devices $dev]} {
        bm::refuse $command -dev "accepts [join [dict keys $devices] {, }], not '$dev'"
    }
    return [dict get $devices $dev]
}

# The gate contact must clear the diffusion (licon.14, or licon.9 and psdm.5a
# for pdiff) and the drain li (li.3) and sit inside the poly bar (licon.8).
# Heights in nm above the diffusion.
proc bm::leaf::gate_levels {dev} {
    variable rule
    variable bar_lowest
    set info [device bm::leaf $dev]
    set bottom [expr {max([dict get $rule [dict get $info clearance]],
                          $bar_lowest + [dict get $rule licon.8],
                          [dict get $rule li.5] - [dict get $rule licon.5c] + [dict get $rule li.3])}]
    set top [expr {$bottom + [dict get $rule licon.1]}]
    set enclosure [dict get $rule licon.8]
    dict create contact_bottom $bottom contact_top $top \
        bar_bottom [expr {$bottom - $enclosure}] bar_top [expr {$top + $enclosure}] \
        pad_bottom [expr {$bottom - [dict get $rule m1.5]}] pad_top [expr {$top + [dict get $rule m1.5]}]
}

# names

proc bm::leaf::unit_name {dev w l} {
    return ${dev}_w[bm::point_name $w]_l[bm::point_name $l]
}

proc bm::leaf::name {kind dev w l} {
    set base [unit_name $dev $w $l]
    switch -- $kind {
        unit  { return $base }
        dummy  { return ${base}_dummy }
        end    { return ${base}_end }
        finger { return ${base}_finger }
    }
    error "bm::leaf::name: unknown kind $kind"
}

proc bm::leaf::tap_name {type height} {
    return ${type}_h[bm::point_name $height]
}

# pitches

proc bm::leaf::unit_pitch {l} {
    variable contact_region
    return [expr {2 * $l + 2 * $contact_region}]
}

# shapes

# A contact strip over a source or drain column whose left edge is x.
proc bm::leaf::column {info x w} {
    variable rule
    set c1 [expr {$x + [dict get $rule licon.11]}]
    set c2 [expr {$c1 + [dict get $rule licon.1]}]
    set y1 [dict get $rule licon.5c]
    set y2 [expr {$w - $y1}]
    set overhang [expr {[dict get $rule li.5] - $y1}]
    set middle [expr {($c1 + $c2) / 2}]
    variable strap_width
    set half [expr {$strap_width / 2}]
    return [list \
        [list [dict get $info contact] $c1 $y1 $c2 $y2] \
        [list li $c1 [expr {-$overhang}] $c2 [expr {$w + $overhang}]] \
        [list mcon $c1 $y1 $c2 $y2] \
        [list m1 [expr {$middle - $half}] [expr {$y1 - [dict get $rule m1.5]}] \
                 [expr {$middle + $half}] [expr {$y2 + [dict get $rule m1.5]}]]]
}

# Two-finger unit: gate, drain, gate, then the source strip on the right.
# The source on the left belongs to the row end or to the unit before. A
# dummy has a poly bar at both ends, so it is the same either way up.
proc bm::leaf::unit_shapes {kind dev w l} {
    variable rule
    variable contact_region
    variable strap_width
    set info [device bm::leaf $dev]
    set levels [gate_levels $dev]
    set pitch [unit_pitch $l]
    set drain $l
    set source [expr {2 * $l + $contact_region}]
    set cap [dict get $rule poly.8]
    set bar [dict get $levels bar_bottom]

    set shapes [list [list [dict get $info diff] 0 0 $pitch $w]]
    set low [expr {$kind eq "dummy" ? -$bar : -$cap}]
    lappend shapes [list poly 0 $low $l [expr {$w + $bar}]]
    lappend shapes [list poly [expr {$l + $contact_region}] $low $source [expr {$w + $bar}]]
    lappend shapes {*}[column $info $drain $w]
    lappend shapes {*}[column $info $source $w]

    # gate contact over the drain
    set c1 [expr {$drain + [dict get $rule licon.11]}]
    set c2 [expr {$c1 + [dict get $rule licon.1]}]
    set spread [dict get $rule li.5]
    set middle [expr {($c1 + $c2) / 2}]
    set half [expr {$strap_width / 2}]
    set ends [list [list $w 1]]
    if {$kind eq "dummy"} {
        lappend ends [list 0 -1]
    }
    foreach end $ends {
        lassign $end edge sense
        set levels_here [dict map {key value} $levels {expr {$edge + $sense * $value}}]
        dict with levels_here {
            lappend shapes [shape poly 0 $bar_bottom $source $bar_top]
            lappend shapes [shape pc $c1 $contact_bottom $c2 $contact_top]
            lappend shapes [shape li [expr {$c1 - $spread}] $contact_bottom [expr {$c2 + $spread}] $contact_top]

            # A dummy gate is tied to its drain in li, because a metal1 pad alone would break met1.6.
            if {$kind eq "dummy"} {
                lappend shapes [shape li $c1 $edge $c2 $contact_bottom]
            } else {
                lappend shapes [shape mcon $c1 $contact_bottom $c2 $contact_top]
                lappend shapes [shape m1 [expr {$middle - $half}] $pad_bottom [expr {$middle + $half}] $pad_top]
            }
        }
    }
    return $shapes
}

# A rectangle with its corners in order.
proc bm::leaf::shape {layer x1 y1 x2 y2} {
    list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# Gate contact of a single finger, centred on it above the diffusion: the pc
# box in x, and heights in nm above the diffusion. The poly pad keeps licon.8
# across the finger and licon.8a along it, so that it widens a 0.15 um finger
# by no more than 0.06 um a side and clears the next finger by poly.2.
proc bm::leaf::finger_pad {dev l} {
    variable rule
    set levels [gate_levels $dev]
    set size [dict get $rule licon.1]
    set c1 [expr {int(floor(($l - $size) / 10.0)) * 5}]
    set c2 [expr {$c1 + $size}]
    set bottom [dict get $levels contact_bottom]
    set top [dict get $levels contact_top]
    set across [dict get $rule licon.8]
    set along [dict get $rule licon.8a]
    set spread [dict get $rule li.5]
    dict create c1 $c1 c2 $c2 middle [expr {($c1 + $c2) / 2}] \
        contact_bottom $bottom contact_top $top \
        poly [list [expr {min(0, $c1 - $across)}] [expr {$bottom - $along}] \
                   [expr {max($l, $c2 + $across)}] [expr {$top + $along}]] \
        li [list [expr {$c1 - $spread}] $bottom [expr {$c2 + $spread}] $top] \
        m1 [list [expr {($c1 + $c2) / 2 - $bm::leaf::strap_width / 2}] [dict get $levels pad_bottom] \
                 [expr {($c1 + $c2) / 2 + $bm::leaf::strap_width / 2}] [dict get $levels pad_top]]
}

# Single finger: the gate with its own contact above the diffusion, then the
# contact strip on its right. The strip on its left belongs to the row end or
# to the finger before. Flipped, the contact lies below the row.
proc bm::leaf::finger_shapes {dev w l} {
    variable rule
    variable contact_region
    set info [device bm::leaf $dev]
    set pad [finger_pad $dev $l]
    set shapes [list [list [dict get $info diff] 0 0 [expr {$l + $contact_region}] $w]]
    lassign [dict get $pad poly] x1 y1 x2 y2
    lappend shapes [list poly 0 [expr {-[dict get $rule poly.8]}] $l [expr {$w + $y1}]]
    lappend shapes [list poly $x1 [expr {$w + $y1}] $x2 [expr {$w + $y2}]]
    lappend shapes {*}[column $info $l $w]
    set c1 [dict get $pad c1]
    set c2 [dict get $pad c2]
    set bottom [expr {$w + [dict get $pad contact_bottom]}]
    set top [expr {$w + [dict get $pad contact_top]}]
    lappend shapes [list pc $c1 $bottom $c2 $top]
    lassign [dict get $pad li] x1 y1 x2 y2
    lappend shapes [list li $x1 [expr {$w + $y1}] $x2 [expr {$w + $y2}]]
    lappend shapes [list mcon $c1 $bottom $c2 $top]
    lassign [dict get $pad m1] x1 y1 x2 y2
    lappend shapes [list m1 $x1 [expr {$w + $y1}] $x2 [expr {$w + $y2}]]
    return $shapes
}

proc bm::leaf::end_shapes {dev w} {
    variable contact_region
    set info [device bm::leaf $dev]
    set shapes [list [list [dict get $info diff] 0 0 $contact_region $w]]
    lappend shapes {*}[column $info 0 $w]
    return $shapes
}

# Tap column at a row end, as tall as the diffusion.
proc bm::leaf::tap_shapes {type height} {
    variable rule
    variable strap_width
    switch -- $type {
        ptap    { set diff psd; set contact psc }
        ntap    { set diff nsd; set contact nsc }
        default { error "bm::leaf::tap_shapes: unknown tap $type" }
    }
    set c1 [dict get $rule licon.7]
    set c2 [expr {$c1 + [dict get $rule licon.1]}]
    set y1 [dict get $rule licon.5c]
    set y2 [expr {$height - $y1}]
    set overhang [expr {[dict get $rule li.5] - $y1}]
    set middle [expr {($c1 + $c2) / 2}]
    set half [expr {$strap_width / 2}]
    return [list \
        [list $diff 0 0 [expr {$c2 + $c1}] $height] \
        [list $contact $c1 $y1 $c2 $y2] \
        [list li $c1 [expr {-$overhang}] $c2 [expr {$height + $overhang}]] \
        [list mcon $c1 $y1 $c2 $y2] \
        [list m1 [expr {$middle - $half}] 0 [expr {$middle + $half}] $height]]
}
