# ----------------------------------------------------------------------
# ring.tcl   guard ring leaves, plan, record and bm::guardring
# ----------------------------------------------------------------------

namespace eval bm::ring {
    # layers of each ring type
    variable kinds [dict create \
        ptap [dict create diff psd contact psc well ""] \
        ntap [dict create diff nsd contact nsc well nwell] \
    ]
    variable defaults [dict create -around "" -type "" -net b]

    # cross-section, nm from the inner edge of the tap diffusion, from the rule table
    variable width        [bm::rules::nm ring_width]         ;# licon.7 + licon.1 + licon.7
    variable piece        [bm::rules::nm ring_piece]         ;# edge piece length, one contact
    variable contact_from [bm::rules::nm licon.7]
    variable contact_side [bm::rules::nm licon.1]
    variable contact_end  [bm::rules::nm ring_contact_end]   ;# half of ct.2, so that abutted pieces keep 0.19 um
    variable band_from    [bm::rules::nm ring_band_from]     ;# centres the metal1 band on the tap
    variable band_side    [bm::rules::nm strap_width]        ;# via.1a + 2 via.4a, as the tap columns' strap
    variable well_margin  [bm::rules::nm ring_well_margin]   ;# nwell.5a 180, widened to the 0.84 um of nwell.1

    # Clearance of the tap's inner edge from each class of the guarded cell's
    # paint: the kit's spacing, less the inset of the ring's own layer.
    variable clearance [dict create \
        diffusion [bm::rules::nm difftap.3] \
        polycont  [bm::rules::nm licon.9+psdm.5a] \
        poly      [bm::rules::nm poly.5] \
        locali    [expr {[bm::rules::nm li.3] - $contact_from}] \
        metal1    [expr {[bm::rules::nm m1.2] - $band_from}] \
        nwell     [bm::rules::nm psd.nwell] \
    ]

    # joining bar to an existing port, and its spacing to other metal1 (m1.2)
    variable bar_side     [bm::rules::nm strap_width]
    variable metal1_space [bm::rules::nm m1.2]

    variable record_header "# type net x1 y1 x2 y2 inner_x1 inner_y1 inner_x2 inner_y2"
}

# leaves

proc bm::ring::leaf_name {type kind} {
    return ${type}_ring_$kind
}

# A corner is square and an edge piece runs along x. Both are symmetric about
# their middle lines, so every corner and every side uses them unturned or
# turned by 90 degrees.
proc bm::ring::shapes {type kind} {
    variable kinds
    variable width
    variable piece
    variable contact_from
    variable contact_side
    variable contact_end
    variable band_from
    variable band_side
    variable well_margin
    if {![dict exists $kinds $type]} {
        error "bm::ring::shapes: unknown ring type $type"
    }
    set layers [dict get $kinds $type]
    set c1 $contact_from
    set c2 [expr {$c1 + $contact_side}]
    set m1 $band_from
    set m2 [expr {$m1 + $band_side}]
    switch -- $kind {
        corner {
            set shapes [list \
                [list [dict get $layers diff] 0 0 $width $width] \
                [list [dict get $layers contact] $c1 $c1 $c2 $c2] \
                [list li 0 $c1 $width $c2] \
                [list li $c1 0 $c2 $width] \
                [list mcon $c1 $c1 $c2 $c2] \
                [list m1 0 $m1 $width $m2] \
                [list m1 $m1 0 $m2 $width]]
            set length $width
        }
        edge {
            set e1 $contact_end
            set e2 [expr {$e1 + $contact_side}]
            set shapes [list \
                [list [dict get $layers diff] 0 0 $piece $width] \
                [list [dict get $layers contact] $e1 $c1 $e2 $c2] \
                [list li 0 $c1 $piece $c2] \
                [list mcon $e1 $c1 $e2 $c2] \
                [list m1 0 $m1 $piece $m2]]
            set length $piece
        }
        default {
            error "bm::ring::shapes: unknown piece $kind"
        }
    }
    if {[dict get $layers well] ne ""} {
        lappend shapes [list nwell [expr {$kind eq "corner" ? -$well_margin : 0}] -$well_margin \
                            [expr {$kind eq "corner" ? $width + $well_margin : $length}] [expr {$width + $well_margin}]]
    }
    return $shapes
}

# both leaves of a ring type, drawn or read
proc bm::ring::leaves {command type folder {force 0}} {
    set names [dict create]
    foreach kind {corner edge} {
        set name [leaf_name $type $kind]
        bm::draw::leaf $command $name [shapes $type $kind] $folder $force
        dict set names $kind $name
    }
    return $names
}

# geometry

# Class of clearance that each kind of paint needs from the ring, from the
# layers the layout reader's type table gives it.
proc bm::ring::classes {type} {
    set entry [dict get $bm::layout::types $type]
    lassign $entry kind layers
    set result {}
    if {$kind eq "device" || "ndiff" in $layers || "pdiff" in $layers} {
        lappend result diffusion
    }
    if {$type eq "polycont"} {
        lappend result polycont
    }
    if {$kind ne "device" && "poly" in $layers} {
        lappend result poly
    }
    if {"locali" in $layers} {
        lappend result locali
    }
    if {"metal1" in $layers} {
        lappend result metal1
    }
    if {$type in {nwell dnwell}} {
        lappend result nwell
    }
    return $result
}

# The smallest hole, in layout units, that a ring of type can have around the
# rects of a parsed flat layout, as {x1 y1 x2 y2}. An ntap ring fills its hole
# with nwell, so it refuses nfet diffusion and ignores the cell's own nwell.
proc bm::ring::hole {command cell layout type} {
    variable clearance
    set scale [dict get $layout scale]
    set hole {}
    set guarded 0
    foreach rect [dict get $layout rects] {
        lassign $rect name x1 y1 x2 y2
        set classes [classes $name]
        if {"diffusion" in $classes} {
            set guarded 1
            if {$type eq "ntap" && ($name in {nmos nmoslvt ndiff ndiffc psubdiff psubdiffcont})} {
                bm::refuse $command -type "ntap fills its inside with nwell, so it cannot guard $cell, which holds $name"
            }
        }
        if {$type eq "ntap"} {
            set classes [lsearch -all -inline -not -exact $classes nwell]
        }
        foreach class $classes {
            set margin [expr {int(ceil([dict get $clearance $class] / $scale))}]
            set grown [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
            if {$hole eq ""} {
                set hole $grown
            } else {
                set hole [list [expr {min([lindex $hole 0], [lindex $grown 0])}] [expr {min([lindex $hole 1], [lindex $grown 1])}] \
                              [expr {max([lindex $hole 2], [lindex $grown 2])}] [expr {max([lindex $hole 3], [lindex $grown 3])}]]
            }
        }
    }
    if {!$guarded} {
        bm::refuse $command -around "'$cell' holds no device or diffusion to guard"
    }
    return $hole
}

# A span of whole pieces at least as long as low..high and centred on it, in
# layout units; the centre is moved onto the grid and a piece added if the
# span then misses an end.
proc bm::ring::span {low high unit} {
    set count [expr {max(1, int(ceil(double($high - $low) / $unit)))}]
    while 1 {
        set length [expr {$count * $unit}]
        set start [expr {int(floor(($low + $high - $length) / 2.0))}]
        if {$start <= $low && $start + $length >= $high} {
            return [list $start [expr {$start + $length}] $count]
        }
        incr count
    }
}

# Ring around a hole: pieces {kind x y orientation} and the outer and inner
# boxes, all in layout units of scale nm.
proc bm::ring::plan {hole scale} {
    variable width
    variable piece
    foreach value [list $width $piece] {
        if {fmod($value, $scale) != 0} {
            error "bm::ring::plan: $value nm is off the layout grid of $scale nm"
        }
    }
    set w [expr {int($width / $scale)}]
    set p [expr {int($piece / $scale)}]
    lassign $hole hx1 hy1 hx2 hy2
    lassign [span $hx1 $hx2 $p] x1 x2 across
    lassign [span $hy1 $hy2 $p] y1 y2 up
    set pieces {}
    foreach x [list [expr {$x1 - $w}] $x2] {
        foreach y [list [expr {$y1 - $w}] $y2] {
            lappend pieces [list corner $x $y 0]
        }
    }
    for {set i 0} {$i < $across} {incr i} {
        set x [expr {$x1 + $i * $p}]
        lappend pieces [list edge $x [expr {$y1 - $w}] 0] [list edge $x $y2 0]
    }

    # Magic turns a cell by 90 degrees clockwise about its origin, so a turned
    # piece is placed by its top left corner.
    for {set j 0} {$j < $up} {incr j} {
        set y [expr {$y1 + ($j + 1) * $p}]
        lappend pieces [list edge [expr {$x1 - $w}] $y 90] [list edge $x2 $y 90]
    }
    dict create pieces $pieces inner [list $x1 $y1 $x2 $y2] \
        outer [list [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] [expr {$y2 + $w}]]
}

# the metal1 band of a ring, from its inner and outer boxes
proc bm::ring::band {inner outer scale} {
    variable band_from
    set inset [expr {round($band_from / $scale)}]
    lassign $inner x1 y1 x2 y2
    lassign $outer u1 v1 u2 v2
    list [list [expr {$x1 - $inset}] [expr {$y1 - $inset}] [expr {$x2 + $inset}] [expr {$y2 + $inset}]] \
         [list [expr {$u1 + $inset}] [expr {$v1 + $inset}] [expr {$u2 - $inset}] [expr {$v2 - $inset}]]
}

# metal1 rects of a parsed layout
proc bm::ring::metal1 {rects} {
    lmap rect $rects {
        if {"metal1" ni [lindex [dict get $bm::layout::types [lindex $rect 0]] 1]} {
            continue
        }
        lrange $rect 1 4
    }
}

proc bm::ring::gap {one two} {
    lassign $one x1 y1 x2 y2
    lassign $two u1 v1 u2 v2
    set dx [expr {max(0, max($u1 - $x2, $x1 - $u2))}]
    set dy [expr {max(0, max($v1 - $y2, $y1 - $v2))}]
    expr {hypot($dx, $dy)}
}

# Metal1 bars that join a ring's band to the net's own metal1, in layout
# units: in each direction the shortest bar that keeps m1.2 from every
# metal1 rect it does not join, and of those the directions with the
# shortest length, so that a symmetric cell gets symmetric bars. Empty when
# none fits.
proc bm::ring::bars {net_rects all_rects inner scale} {
    variable bar_side
    variable band_from
    variable band_side
    variable metal1_space
    set side [expr {int($bar_side / $scale)}]
    set least [expr {int(ceil($metal1_space / $scale))}]
    set reach [expr {int(($band_from + $band_side / 2) / $scale)}]
    lassign $inner x1 y1 x2 y2
    set mine [metal1 $net_rects]
    set others [lmap rect [metal1 $all_rects] {
        if {$rect in $mine} continue
        set rect
    }]
    set found [dict create]
    foreach rect $mine {
        lassign $rect rx1 ry1 rx2 ry2
        foreach direction {left right bottom top} {
            if {$direction in {left right}} {
                if {$ry2 - $ry1 < $least} continue
                set half [expr {min($side, $ry2 - $ry1) / 2}]
                set middle [expr {($ry1 + $ry2) / 2}]
                if {$direction eq "left"} {
                    set bar [list [expr {$x1 - $reach}] [expr {$middle - $half}] $rx1 [expr {$middle + $half}]]
                } else {
                    set bar [list $rx2 [expr {$middle - $half}] [expr {$x2 + $reach}] [expr {$middle + $half}]]
                }
                set length [expr {[lindex $bar 2] - [lindex $bar 0]}]
            } else {
                if {$rx2 - $rx1 < $least} continue
                set half [expr {min($side, $rx2 - $rx1) / 2}]
                set middle [expr {($rx1 + $rx2) / 2}]
                if {$direction eq "bottom"} {
                    set bar [list [expr {$middle - $half}] [expr {$y1 - $reach}] [expr {$middle + $half}] $ry1]
                } else {
                    set bar [list [expr {$middle - $half}] $ry2 [expr {$middle + $half}] [expr {$y2 + $reach}]]
                }
                set length [expr {[lindex $bar 3] - [lindex $bar 1]}]
            }
            if {$length <= 0} continue
            set clear 1
            foreach other $others {
                if {[gap $bar $other] < $least} {
                    set clear 0
                    break
                }
            }
            foreach own $mine {
                if {!$clear} break
                if {![bm::connect::touch $bar $own] && ![bm::connect::touch $rect $own] && [gap $bar $own] < $least} {
                    set clear 0
                }
            }
            if {!$clear} continue
            if {![dict exists $found $direction] || $length < [lindex [dict get $found $direction] 0]} {
                dict set found $direction [list $length $bar]
            }
        }
    }
    if {[dict size $found] == 0} {
        return {}
    }
    set shortest [tcl::mathfunc::min {*}[lmap {direction entry} $found {lindex $entry 0}]]
    set result {}
    dict for {direction entry} $found {
        if {[lindex $entry 0] == $shortest} {
            lappend result [lindex $entry 1]
        }
    }
    return $result
}

# The net's rects with those of every tap of the ring's type added. Taps
# of one type are joined through the substrate or the well, so the ring may
# join all of them and keep a symmetric cell symmetric. When a tap carries
# another port the net is kept as it is.
proc bm::ring::with_taps {layout type net nets} {
    set labels [dict get $layout labels]
    set diffusion [expr {$type eq "ptap" ? "psubdiff" : "nsubdiff"}]
    foreach rect [dict get $layout rects] {
        if {[lindex $rect 0] eq $diffusion} {
            lappend labels [concat $rect [list $net 1]]
        }
    }
    if {[catch {bm::connect::nets [dict replace $layout labels $labels]} joined]} {
        return $nets
    }
    return $joined
}

# ring record

proc bm::ring::um {value scale} {
    format %.3f [expr {$value * $scale / 1000.0}]
}

proc bm::ring::record_line {type net outer inner scale} {
    join [concat [list $type $net] [lmap value [concat $outer $inner] {um $value $scale}]] " "
}

# Rings of a record as dicts of type, net, outer and inner (um), and line.
# Errors are a shared part's (bm::layout::fail), without a command.
proc bm::ring::read_record {path} {
    variable record_header
    variable kinds
    if {![file isfile $path]} {
        bm::layout::fail "no ring record at $path"
    }
    set rings {}
    foreach row [bm::layout::table $path $record_header 10] {
        lassign $row number words
        set where "$path line $number"
        lassign $words type net
        if {![dict exists $kinds $type]} {
            bm::layout::fail "$where has ring type $type, not ptap or ntap"
        }
        if {![bm::is_name $net]} {
            bm::layout::fail "$where has net '$net', not a name"
        }
        set values {}
        foreach word [lrange $words 2 end] {
            if {![bm::layout::is_decimal $word]} {
                bm::layout::fail "$where has '$word', not a number of um"
            }
            lappend values [scan $word %f]
        }
        set outer [lrange $values 0 3]
        set inner [lrange $values 4 7]
        lassign $outer u1 v1 u2 v2
        lassign $inner x1 y1 x2 y2
        if {!($u1 < $x1 && $x1 < $x2 && $x2 < $u2 && $v1 < $y1 && $y1 < $y2 && $y2 < $v2)} {
            bm::layout::fail "$where has an inner box that does not lie inside its outer box: [join $words]"
        }
        foreach ring $rings {
            if {[dict get $ring type] eq $type} {
                bm::layout::fail "$where repeats the $type ring of line [dict get $ring line]"
            }
        }
        lappend rings [dict create type $type net $net outer $outer inner $inner line $number]
    }
    if {[llength $rings] == 0} {
        bm::layout::fail "$path holds no ring"
    }
    return $rings
}

# A cell drawn again under its name by bm::pair or bm::mirror is drawn
# without its rings. Its ring record is removed, and command says so in one
# line that names the rings and the calls that draw them again.
proc bm::ring::drop {command cell path} {
    if {![file exists $path]} {
        return
    }
    if {[catch {read_record $path} rings]} {
        set rings {}
    }
    file delete $path
    if {[llength $rings] == 0} {
        puts "$command: $cell is drawn again without the rings of its record; bm::guardring -around $cell draws a ring again"
        return
    }
    set names [lmap ring $rings {string cat [dict get $ring type] " ring on " [dict get $ring net]}]
    set calls [lmap ring $rings {
        set call "bm::guardring -around $cell -type [dict get $ring type]"
        if {[dict get $ring net] ne "b"} {
            append call " -net [dict get $ring net]"
        }
        set call
    }]
    puts "$command: $cell is drawn again without its [join $names { and its }];\
          [join $calls {, then }] [expr {[llength $rings] == 1 ? "draws it" : "draw them"}] again"
}

# bm::guardring

proc bm::ring::settings {arguments} {
    variable defaults
    variable kinds
    set command bm::guardring
    set options [bm::options $command $arguments $defaults {-around -type}]
    set cell [bm::check_name $command -around [dict get $options -around]]
    set type [dict get $options -type]
    if {![dict exists $kinds $type]} {
        bm::refuse $command -type "accepts ptap or ntap, not '$type'"
    }
    set net [dict get $options -net]
    if {![bm::is_name $net]} {
        bm::refuse $command -net "accepts a name of letters, digits and underscores that starts with a letter, not '$net'"
    }
    if {[file exists [file join [bm::leaf_dir] $cell.mag]]} {
        bm::refuse $command -around "names a leaf in [bm::leaf_dir], not a cell to guard: '$cell'"
    }
    dict create cell $cell type $type net $net
}

# layout units of scale nm in Magic's internal units
proc bm::ring::internal {value scale} {
    bm::draw::internal [expr {int(round($value * $scale))}]
}

# highest port number of a saved cell's own labels
proc bm::ring::last_port {path} {
    set last 0
    foreach {all number} [regexp -all -inline -line {^port ([0-9]+)} [bm::draw::read_text $path]] {
        set last [expr {max($last, $number)}]
    }
    return $last
}

proc bm::guardring {args} {
    bm::keep_session {
        set cell [bm::ring::guard {*}$args]
        bm::extract::clean ring $cell
        set cell
    }
}

proc bm::ring::guard {args} {
    set command bm::guardring
    set settings [bm::ring::settings $args]
    bm::draw::require_magic $command
    dict with settings {}
    set folder [bm::build_dir]
    set layout [file join $folder $cell.mag]
    set log [file join $folder $cell.positions]
    set record [file join $folder $cell.rings]
    if {![file isfile $layout]} {
        bm::refuse $command -around "names no cell in the build folder $folder: '$cell'"
    }
    set users [bm::draw::parents $cell]
    if {[llength $users] > 0} {
        bm::refuse $command -around "'$cell' is placed in [join $users {, }]; a ring would change that cell"
    }

    # Rings already drawn. A cell drawn again has no record (bm::ring::drop),
    # and a record older than a layout edited by hand still names its rings.
    set earlier {}
    if {[file isfile $record]} {
        if {[catch {bm::ring::read_record $record} earlier]} {
            bm::refuse $command -around "has a ring record that cannot be read: $earlier"
        }
    }
    foreach ring $earlier {
        if {[dict get $ring type] eq $type} {
            bm::refuse $command -type "'$cell' already has a $type ring; draw the cell again to change it"
        }
        if {[dict get $ring net] eq $net} {
            bm::refuse $command -net "'$net' is the net of the [dict get $ring type] ring of $cell; a $type ring needs another"
        }
    }

    set names [dict create corner [bm::ring::leaf_name $type corner] edge [bm::ring::leaf_name $type edge]]
    set paths [list $layout $log $record]
    foreach name [dict values $names] {
        lappend paths [file join $folder $name.mag]
    }
    set scratch [bm::extract::scratch ring $cell guard]
    bm::draw::transaction $cell $paths {
        if {[catch {
            bm::layout::readable $layout [file join $scratch read]
            set flat [bm::extract::in_flat $cell $layout $scratch layout]
            set parsed [bm::layout::read_mag $flat]
            set nets [bm::connect::nets $parsed]
        } message]} {
            bm::refuse $command -around "'$cell' cannot be read: $message"
        }
        set scale [dict get $parsed scale]
        set plan [bm::ring::plan [bm::ring::hole $command $cell $parsed $type] $scale]
        set bars {}
        if {[dict exists $nets $net]} {
            set joined [bm::ring::with_taps $parsed $type $net $nets]
            set bars [bm::ring::bars [dict get $joined $net] [dict get $parsed rects] [dict get $plan inner] $scale]
            if {[llength $bars] == 0} {
                bm::refuse $command -net "'$net' is a port of $cell that no metal1 bar can reach from the ring"
            }
        }
        set leaves [bm::ring::leaves $command $type $folder]

        if {![bm::draw::exists $cell]} {
            load $layout
        }
        drc off
        load $cell
        units internal
        snap internal
        foreach entry [dict get $plan pieces] {
            lassign $entry kind x y orientation
            box values 0 0 0 0
            getcell [dict get $leaves $kind] $orientation child 0 0 parent \
                [bm::ring::internal $x $scale] [bm::ring::internal $y $scale]
        }
        select clear
        if {$type eq "ntap"} {
            lassign [dict get $plan inner] x1 y1 x2 y2
            box values {*}[lmap value [list $x1 $y1 $x2 $y2] {bm::ring::internal $value $scale}]
            paint nwell
        }
        foreach bar $bars {
            box values {*}[lmap value $bar {bm::ring::internal $value $scale}]
            paint metal1
        }

        # A new port is labelled on the middle of the ring's left side.
        if {![dict exists $nets $net]} {
            lassign [bm::ring::band [dict get $plan inner] [dict get $plan outer] $scale] band_inner band_outer
            set x1 [lindex $band_outer 0]
            set x2 [lindex $band_inner 0]
            set y [expr {([lindex $band_inner 1] + [lindex $band_inner 3]) / 2}]
            set half [expr {($x2 - $x1) / 2}]

            # Magic moves a label off metal1 that lies only in a child, so the
            # label gets a pad of the band's own width in the cell.
            box values {*}[lmap value [list $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]] {bm::ring::internal $value $scale}]
            paint metal1
            box values {*}[lmap value [list $x1 $y $x2 $y] {bm::ring::internal $value $scale}]
            label $net c metal1
            port make [expr {[bm::ring::last_port $layout] + 1}]
        }
        select clear
        bm::draw::save_cell $cell $folder

        # The log is written again so that it is not older than the layout.
        if {[file isfile $log]} {
            bm::draw::write_text $log [bm::draw::read_text $log]
        }
        set lines [list $bm::ring::record_header]
        foreach ring $earlier {
            lappend lines [join [concat [list [dict get $ring type] [dict get $ring net]] \
                [lmap value [concat [dict get $ring outer] [dict get $ring inner]] {format %.3f $value}]] " "]
        }
        lappend lines [bm::ring::record_line $type $net [dict get $plan outer] [dict get $plan inner] $scale]
        bm::draw::write_text $record [join $lines \n]\n
    }
    return $cell
}
