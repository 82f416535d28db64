# ----------------------------------------------------------------------
# leaf.tcl   geometry of the unit, row end and tap leaves
# ----------------------------------------------------------------------

namespace eval bm::leaf {
    # kit rules used by the leaves, nm
    variable rule [dict create \
        poly.8      130 \
        licon.1     170 \
        licon.5c     60 \
        licon.7     120 \
        licon.8      50 \
        licon.11     55 \
        licon.14    190 \
        li.3        170 \
        li.5         80 \
        m1.5         60 \
        difftap.3   270 \
    ]

    # devices that the leaves can draw, sizes in nm
    variable devices [dict create \
        nfet_01v8 [dict create diff ndiff contact ndiffc model sky130_fd_pr__nfet_01v8 \
                       wmin 420 wmax 13000 lmin 150 lmax 20000 tap ptap] \
    ]

    # derived sizes, nm
    variable contact_region 280    ;# licon.11 + licon.1 + licon.11
    variable strap_width 260       ;# via.1a + 2 via.4a
    variable bar_bottom 160        ;# poly bar above the diffusion
    variable bar_top 430
    variable gate_contact_top 380
    variable gate_pad_bottom 150   ;# metal1 pad on the gate contact
    variable gate_pad_top 440
    variable tap_height 410
    variable tap_contact_top 290
    variable tap_metal_bottom 75
    variable tap_metal_top 335

    # The gate contact must clear the diffusion (licon.14) and the drain li
    # (li.3) and sit inside the poly bar (licon.8). The bar binds, at 210 nm.
    variable gate_contact_bottom [expr {max([dict get $rule licon.14],
        $bar_bottom + [dict get $rule licon.8],
        [dict get $rule li.5] - [dict get $rule licon.5c] + [dict get $rule li.3])}]
    variable tap_contact_bottom [dict get $rule licon.7]
}

proc bm::leaf::device {command dev} {
    variable devices
    if {![dict exists $devices $dev]} {
        bm::refuse $command -dev "accepts [join [dict keys $devices] {, }], not '$dev'"
    }
    return [dict get $devices $dev]
}

# names

proc bm::leaf::unit_name {dev w l} {
    return ${dev}_w[bm::point_name $w]_l[bm::point_name $l]
}

proc bm::leaf::name {kind dev w l} {
    set base [unit_name $dev $w $l]
    switch -- $kind {
        unit  { return $base }
        dummy { return ${base}_dummy }
        end   { return ${base}_end }
    }
    error "bm::leaf::name: unknown kind $kind"
}

proc bm::leaf::tap_name {type pitch} {
    return ${type}_[bm::point_name $pitch]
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
# The source on the left belongs to the row end or to the unit before.
proc bm::leaf::unit_shapes {kind dev w l} {
    variable rule
    variable contact_region
    variable bar_bottom
    variable bar_top
    variable gate_contact_bottom
    variable gate_contact_top
    variable gate_pad_bottom
    variable gate_pad_top
    variable strap_width
    set info [device bm::leaf $dev]
    set pitch [unit_pitch $l]
    set drain $l
    set source [expr {2 * $l + $contact_region}]
    set cap [dict get $rule poly.8]

    set shapes [list [list [dict get $info diff] 0 0 $pitch $w]]
    lappend shapes [list poly 0 [expr {-$cap}] $l [expr {$w + $bar_bottom}]]
    lappend shapes [list poly [expr {$l + $contact_region}] [expr {-$cap}] $source [expr {$w + $bar_bottom}]]
    lappend shapes [list poly 0 [expr {$w + $bar_bottom}] $source [expr {$w + $bar_top}]]
    lappend shapes {*}[column $info $drain $w]
    lappend shapes {*}[column $info $source $w]

    # gate contact over the drain
    set c1 [expr {$drain + [dict get $rule licon.11]}]
    set c2 [expr {$c1 + [dict get $rule licon.1]}]
    set g1 [expr {$w + $gate_contact_bottom}]
    set g2 [expr {$w + $gate_contact_top}]
    set spread [dict get $rule li.5]
    set middle [expr {($c1 + $c2) / 2}]
    set half [expr {$strap_width / 2}]
    lappend shapes [list pc $c1 $g1 $c2 $g2]
    lappend shapes [list li [expr {$c1 - $spread}] $g1 [expr {$c2 + $spread}] $g2]

    # A dummy gate is tied to its drain in li, because a metal1 pad alone would break met1.6.
    if {$kind eq "dummy"} {
        lappend shapes [list li $c1 $w $c2 $g1]
    } else {
        lappend shapes [list mcon $c1 $g1 $c2 $g2]
        lappend shapes [list m1 [expr {$middle - $half}] [expr {$w + $gate_pad_bottom}] \
                                [expr {$middle + $half}] [expr {$w + $gate_pad_top}]]
    }
    return $shapes
}

proc bm::leaf::end_shapes {dev w} {
    variable contact_region
    set info [device bm::leaf $dev]
    set shapes [list [list [dict get $info diff] 0 0 $contact_region $w]]
    lappend shapes {*}[column $info 0 $w]
    return $shapes
}

# Substrate tap strip of one pitch, contacts clear of both edges.
proc bm::leaf::tap_shapes {type pitch} {
    variable tap_height
    variable tap_contact_bottom
    variable tap_contact_top
    variable tap_metal_bottom
    variable tap_metal_top
    switch -- $type {
        ptap { set diff psd; set contact psc }
        default { error "bm::leaf::tap_shapes: unknown tap $type" }
    }
    set margin 100
    return [list \
        [list $diff 0 0 $pitch $tap_height] \
        [list $contact $margin $tap_contact_bottom [expr {$pitch - $margin}] $tap_contact_top] \
        [list li 0 $tap_contact_bottom $pitch $tap_contact_top] \
        [list mcon $margin $tap_contact_bottom [expr {$pitch - $margin}] $tap_contact_top] \
        [list m1 0 $tap_metal_bottom $pitch $tap_metal_top] \
        [list via [expr {$pitch / 2 - 130}] $tap_metal_bottom [expr {$pitch / 2 + 130}] $tap_metal_top] \
        [list m2 0 $tap_metal_bottom $pitch $tap_metal_top]]
}
