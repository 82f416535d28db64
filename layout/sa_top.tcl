# ----------------------------------------------------------------------
# sa_top.tcl   StrongARM sense amplifier in its ptap ring
# ----------------------------------------------------------------------

package require benchmatch

namespace eval sa_top {
    variable cell sa_top
    variable folder [bm::build_dir]

    # Metal3 wires are as wide as the via2 pad, not the 0.3 um of met3.1, so
    # that a wire ending on a pad leaves no notch.
    variable m3_width   340
    variable via2_size  280
    variable via2_m3    340
    variable via2_m2    380
    variable strap      [bm::rules::nm strap_width]

    # instances placed so far: name to child, orientation and origin in nm
    variable placed [dict create]
    variable boxes [dict create]
}

# ----------------------------------------------------------------------
# children
# ----------------------------------------------------------------------

# Model, w and l of each instance of the schematic, and the number of
# instances of each name without its digits (XINP for XINP1 to XINP4).
proc sa_top::schematic {path} {
    if {![file isfile $path]} {
        error "sa_top: no schematic at $path"
    }
    set devices [dict create]
    set counts [dict create]
    foreach line [split [bm::draw::read_text $path] \n] {
        if {![regexp -nocase {^(X\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__(\S+)\s+w=(\S+)\s+l=(\S+)\s*$} \
                  $line -> name model w l]} {
            continue
        }
        dict set devices $name [list $model $w $l]
        regsub {[0-9]+$} $name "" stem
        dict incr counts $stem
    }
    dict create devices $devices counts $counts
}

# -dev, -w and -l of an instance of the schematic.
proc sa_top::size {name} {
    variable sizes
    if {![dict exists $sizes devices $name]} {
        error "sa_top: the schematic has no instance $name"
    }
    lassign [dict get $sizes devices $name] model w l
    list -dev $model -w $w -l $l
}

# Fingers a side of a pair, the instances of one half.
proc sa_top::fingers {stem} {
    variable sizes
    if {![dict exists $sizes counts $stem]} {
        error "sa_top: the schematic has no instance $stem"
    }
    dict get $sizes counts $stem
}

proc sa_top::children {} {
    set pair {-pattern AB/BA -dummies 0}
    bm::pair   sa_top_input  {*}[size XINP1] -nf [fingers XINP] {*}$pair -tap none \
        -nets {X INP Y INN TAIL VSS}
    bm::pair   sa_top_nlatch {*}[size XNLP1] -nf [fingers XNLP] {*}$pair -tap none -source separate \
        -nets {LP LN LN LP X Y VSS}
    bm::pair   sa_top_platch {*}[size XPLP1] -nf [fingers XPLP] {*}$pair -tap ends \
        -nets {LP LN LN LP VDD VDD}
    bm::device sa_top_tail   {*}[size XTAIL1] -nets {TAIL CLKI VSS VSS} -tap none
    bm::row    sa_top_reset  {*}[size XRSTX] -gates {CLKI CLKI} -nets {X VDD LN VDD} -tap none
    bm::device sa_top_inv_p  {*}[size XSNP] -nets {SN LN VDD VDD} -tap none
    bm::device sa_top_inv_n  {*}[size XSNN] -nets {SN LN VSS VSS} -tap none
    bm::row    sa_top_nor_p  {*}[size XOPPA] -gates {SN OUTN} -nets {VDD STACKP OUTP VDD} -tap none
    bm::row    sa_top_nor_n  {*}[size XOPA] -gates {SN OUTN} -nets {VSS OUTP VSS VSS}
    bm::device sa_top_ck_bn  {*}[size XCKBN] -nets {CLKB CLK VSS VSS} -tap none
    bm::device sa_top_ck_in  {*}[size XCKIN] -nets {CLKI CLKB VSS VSS} -tap none
    bm::device sa_top_ck_bp  {*}[size XCKBP] -nets {CLKB CLK VDD_CLK VDD_CLK}
    bm::device sa_top_ck_ip  {*}[size XCKIP] -nets {CLKI CLKB VDD_CLK VDD_CLK}
}

# Box of a child in its own nm, kept from its first reading, because
# loading the child would change the cell being painted.
proc sa_top::bbox {child} {
    variable boxes
    if {![dict exists $boxes $child]} {
        load $child
        select top cell
        dict set boxes $child [lmap value [box values] {expr {$value * 5}}]
        select clear
    }
    dict get $boxes $child
}

# Port labels of a child in its own nm: net to {layer x1 y1 x2 y2}.
proc sa_top::ports {child} {
    variable folder
    set unit 10.0
    set ports [dict create]
    foreach line [split [bm::draw::read_text [file join $folder $child.mag]] \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> m n]} {
            set unit [expr {10.0 * $m / $n}]
        }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 net]} {
            dict set ports $net [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * $unit)}}]]
        }
    }
    return $ports
}

# Mean x in nm of the matched fingers of a pair, its centre line.
proc sa_top::centre {child} {
    variable folder
    set fingers [bm::layout::read_log [file join $folder $child.positions] $child]
    set xs [lmap finger $fingers {
        if {[dict get $finger role] ne "finger"} continue
        dict get $finger x
    }]
    expr {round([tcl::mathop::+ {*}$xs] / [llength $xs] * 1000)}
}

# Places child with its centre at x and its box bottom at y, in nm.
proc sa_top::put {instance child centre x y {orient R0} args} {
    variable cell
    variable placed
    lassign [bbox $child] x1 y1 x2 y2
    set origin_x [expr {$orient eq "MY" ? $x + $centre : $x - $centre}]
    set origin_y [expr {$y - $y1}]
    bm::place $cell $child -at [list [um $origin_x] [um $origin_y]] -orient $orient -name $instance {*}$args
    dict set placed $instance [list $child $orient $origin_x $origin_y]
}

proc sa_top::um {nm} {
    format %.3f [expr {$nm / 1000.0}]
}

# A point or box of a child in the parent's nm.
proc sa_top::to_parent {instance x y} {
    variable placed
    lassign [dict get $placed $instance] child orient origin_x origin_y
    set sign [expr {$orient eq "MY" ? -1 : 1}]
    list [expr {$origin_x + $sign * $x}] [expr {$origin_y + $y}]
}

proc sa_top::box_in {instance} {
    variable placed
    lassign [bbox [lindex [dict get $placed $instance] 0]] x1 y1 x2 y2
    lassign [to_parent $instance $x1 $y1] a b
    lassign [to_parent $instance $x2 $y2] c d
    list [expr {min($a, $c)}] $b [expr {max($a, $c)}] $d
}

# Port label of an instance's net in the parent's nm, as {x1 y1 x2 y2}.
proc sa_top::label_box {instance net} {
    variable placed
    set child [lindex [dict get $placed $instance] 0]
    lassign [dict get [ports $child] $net] layer x1 y1 x2 y2
    lassign [to_parent $instance $x1 $y1] a b
    lassign [to_parent $instance $x2 $y2] c d
    list [expr {min($a, $c)}] $b [expr {max($a, $c)}] $d
}

# ----------------------------------------------------------------------
# painting, nm
# ----------------------------------------------------------------------

proc sa_top::paint_box {layer x1 y1 x2 y2} {
    bm::draw::box_at [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# metal1 via to metal2, a strap wide, centred on x y, its metal1 grown along
# y and its metal2 along x to meet the end enclosure
proc sa_top::via1 {x y} {
    variable strap
    set half [expr {$strap / 2}]
    set end [expr {$half + [bm::rules::nm line_end]}]
    paint_box metal1 [expr {$x - $half}] [expr {$y - $end}] [expr {$x + $half}] [expr {$y + $end}]
    paint_box metal2 [expr {$x - $end}] [expr {$y - $half}] [expr {$x + $end}] [expr {$y + $half}]
    paint_box via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal2 via to metal3 with its metal2 lengthened along direction (x or y)
proc sa_top::via2 {x y {along x}} {
    variable via2_size
    variable via2_m3
    variable via2_m2
    set h [expr {$via2_size / 2}]
    set h3 [expr {$via2_m3 / 2}]
    set h2 [expr {$via2_m2 / 2}]
    if {$along eq "x"} {
        paint_box metal2 [expr {$x - $h2}] [expr {$y - $h}] [expr {$x + $h2}] [expr {$y + $h}]
    } else {
        paint_box metal2 [expr {$x - $h}] [expr {$y - $h2}] [expr {$x + $h}] [expr {$y + $h2}]
    }
    paint_box metal3 [expr {$x - $h3}] [expr {$y - $h3}] [expr {$x + $h3}] [expr {$y + $h3}]
    paint_box via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# A wire of layer and width along the points, each segment horizontal or
# vertical, with square ends half a width past each point.
proc sa_top::wire {layer width args} {
    set h [expr {$width / 2}]
    set points $args
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x1 y1 x2 y2
        paint_box $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

proc sa_top::m3 {args} {
    variable m3_width
    wire metal3 $m3_width {*}$args
}

proc sa_top::m2 {args} {
    variable strap
    wire metal2 $strap {*}$args
}

proc sa_top::m1 {args} {
    variable strap
    wire metal1 $strap {*}$args
}

# Middle y of the track of an instance's net, and its ends in x.
proc sa_top::track {instance net} {
    lassign [label_box $instance $net] x1 y1 x2 y2
    lassign [box_in $instance] b1 - b2 -
    list [expr {($y1 + $y2) / 2}] $b1 $b2
}

# Middle x of the spine of a pair's net, and its ends in y.
proc sa_top::spine {instance net} {
    lassign [label_box $instance $net] x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2}] $y1 $y2
}

# ----------------------------------------------------------------------
# placement
# ----------------------------------------------------------------------

proc sa_top::device_centre {child} {
    lassign [bbox $child] x1 - x2 -
    expr {($x1 + $x2) / 2}
}

proc sa_top::height {child} {
    lassign [bbox $child] - y1 - y2
    expr {$y2 - $y1}
}

proc sa_top::width {child} {
    lassign [bbox $child] x1 - x2 -
    expr {$x2 - $x1}
}

# A group of two copies of child, side A with its right edge at edge (nm,
# left of the axis) and side B its mirror image, the B copy's ports renamed.
proc sa_top::pair_at {group child edge y nets} {
    lassign [bbox $child] x1 - x2 -
    set centre [expr {($x1 + $x2) / 2}]
    set x [expr {$edge - ($x2 - $x1) / 2}]
    put ${group}_a $child $centre $x $y R0 -group $group -side A
    put ${group}_b $child $centre [expr {-$x}] $y MY -group $group -side B -nets $nets
}

proc sa_top::placement {} {
    # tail, input pair and nfet latch on the axis
    set y 0
    put tail sa_top_tail [device_centre sa_top_tail] 0 $y
    set y [expr {$y + [height sa_top_tail] + 700}]
    put input sa_top_input [centre sa_top_input] 0 $y
    set y [expr {$y + [height sa_top_input] + 700}]
    put nlatch sa_top_nlatch [centre sa_top_nlatch] 0 $y
    set y [expr {$y + [height sa_top_nlatch] + 1000}]

    # pfet latch with a reset row each side
    put platch sa_top_platch [centre sa_top_platch] 0 $y
    lassign [box_in platch] x1 - x2 y2
    set side [expr {$x2 + 600 + [width sa_top_reset] / 2}]
    put reset_a sa_top_reset [device_centre sa_top_reset] -$side $y R0 -group reset -side A
    put reset_b sa_top_reset [device_centre sa_top_reset] $side $y MY -group reset -side B \
        -nets {X Y LN LP}
    set y $y2

    # output inverters and NOR2 pfets, right edges of the A side given
    set y [expr {$y + 1050}]
    pair_at inv_p sa_top_inv_p -500 $y {SN SP LN LP}
    pair_at nor_p sa_top_nor_p -2020 $y {SN SP OUTN OUTP STACKP STACKN OUTP OUTN}
    set y [expr {$y + [height sa_top_nor_p] + 1000}]

    # output inverters and NOR2 nfets
    pair_at inv_n sa_top_inv_n -500 $y {SN SP LN LP}
    pair_at nor_n sa_top_nor_n -1740 $y {SN SP OUTN OUTP OUTP OUTN}
    set y [expr {$y + [height sa_top_nor_n] + 600}]

    # clock buffer
    set gap 600
    set x [expr {$gap / 2 + [width sa_top_ck_bn] / 2}]
    put ck_bn sa_top_ck_bn [device_centre sa_top_ck_bn] -$x $y
    put ck_in sa_top_ck_in [device_centre sa_top_ck_in] $x $y
    set y [expr {$y + [height sa_top_ck_in] + 1000}]
    set x [expr {$gap / 2 + [width sa_top_ck_bp] / 2}]
    put ck_bp sa_top_ck_bp [device_centre sa_top_ck_bp] -$x $y
    put ck_ip sa_top_ck_ip [device_centre sa_top_ck_ip] $x $y
}

# ----------------------------------------------------------------------
# wells
# ----------------------------------------------------------------------

# One nwell over a set of instances, the bounding box of their boxes.
proc sa_top::well {instances} {
    set boxes [lmap instance $instances {box_in $instance}]
    paint_box nwell [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]] \
        [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]] \
        [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]] \
        [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]
}

# ----------------------------------------------------------------------
# routing
# ----------------------------------------------------------------------

# Via2 on the track of an instance's net at x, its metal2 grown towards the
# side away from the nearer neighbour track (up or down).
proc sa_top::track_via2 {instance net x grow} {
    lassign [track $instance $net] y
    set y [expr {$grow eq "up" ? $y + 10 : $y - 10}]
    via2 $x $y
    return $y
}

proc sa_top::route_clock {} {
    # tail to its input pair spine
    lassign [spine input TAIL] x - -
    lassign [track tail TAIL] y x1 x2
    m1 $x [lindex [box_in input] 1] $x $y
    via1 $x $y
    m2 $x $y $x1 $y

    # trunk up the axis from the tail to the clock buffer, branches to the resets
    lassign [track tail CLKI] tail_y - tail_x2
    set pad [expr {$tail_x2 + 375}]
    m2 $tail_x2 $tail_y $pad $tail_y
    via2 $pad $tail_y
    set reset_y [track_via2 reset_a CLKI -4260 up]
    track_via2 reset_b CLKI 4260 up
    lassign [box_in ck_in] - - in_x2 -
    lassign [track ck_in CLKI] in_y
    set in_y [expr {$in_y - 10}]
    set in_pad [expr {$in_x2 + 100}]
    m2 $in_x2 [expr {$in_y + 10}] $in_pad [expr {$in_y + 10}]
    via2 $in_pad $in_y
    set ip_y [track_via2 ck_ip CLKI 2100 up]
    m3 $pad $tail_y 0 $tail_y 0 $in_y $in_pad $in_y 2100 $in_y 2100 $ip_y
    m3 -4260 $reset_y 4260 $reset_y

    # clock buffer's middle node, across the axis in metal2
    set cross [expr {[lindex [box_in ck_in] 3] + 500}]
    lassign [box_in ck_bn] bn_x1 - - -
    lassign [track ck_bn CLKB] bn_y
    set left -1700
    m2 $bn_x1 $bn_y $left $bn_y
    via2 $left [expr {$bn_y - 10}]
    set bp_y [track_via2 ck_bp CLKB $left up]
    m3 $left [expr {$bn_y - 10}] $left $bp_y
    via2 $left $cross
    m2 $left $cross 1400 $cross
    set ci_y [track_via2 ck_in CLKB 675 down]
    via2 675 $cross
    m3 675 $ci_y 675 $cross
    set cp_y [track_via2 ck_ip CLKB 1400 down]
    via2 1400 $cross
    m3 1400 $cross 1400 $cp_y

    # clock input and clock supply, to pins at the top edge
    set bn_clk [track_via2 ck_bn CLK -780 down]
    set bp_clk [track_via2 ck_bp CLK -780 down]
    m3 -780 $bn_clk -780 $bp_clk
    lassign [track ck_bp VDD_CLK] left_y
    lassign [track ck_ip VDD_CLK] right_y
    lassign [label_box ck_ip VDD_CLK] right_x
    m2 -700 $left_y -30 $left_y -30 $right_y [expr {$right_x + 130}] $right_y
    via2 -30 [expr {($left_y + $right_y) / 2}] y
    variable pins
    dict set pins CLK [list metal3 -780 $bp_clk]
    dict set pins VDD_CLK [list metal3 -30 [expr {($left_y + $right_y) / 2}]]
}

# X and Y from the input pair to the nfet latch's sources and the resets,
# LN and LP from the nfet latch to the pfet latch and the resets.
proc sa_top::route_latch {} {
    foreach a {X Y} sign {-1 1} {
        lassign [spine input $a] low - high
        lassign [spine nlatch $a] up bottom top
        set y [expr {$high + 350}]
        m1 $low $high $low $y $up $y $up $bottom
        lassign [box_in [expr {$sign < 0 ? "reset_a" : "reset_b"}]] r1 - r2 -
        set edge [expr {$sign < 0 ? $r2 : $r1}]
        set column [expr {$edge - $sign * 240}]
        lassign [track [expr {$sign < 0 ? "reset_a" : "reset_b"}] X] reset_y
        set jog [expr {$top + 500}]
        m1 $up $top $up $jog $column $jog $column $reset_y
        via1 $column $reset_y
        m2 [expr {$edge + $sign * 400}] $reset_y $column $reset_y
    }
    foreach net {LN LP} sign {-1 1} reset {reset_a reset_b} {
        lassign [spine nlatch $net] lower - lower_top
        lassign [spine platch $net] upper upper_bottom -
        m1 $lower $lower_top $lower [expr {$lower_top + 630}]
        m1 $upper $upper_bottom $upper [expr {$upper_bottom - 630}]
        set y [expr {$lower_top + 240}]
        via1 $lower $y
        set pad_y [expr {$lower_top + 700}]
        m2 $lower $y $lower $pad_y
        via2 $lower $pad_y y
        set reset_y [track_via2 $reset LN [expr {$sign * 4260}] down]
        m3 $lower $pad_y $lower $reset_y [expr {$sign * 4260}] $reset_y
    }
}

# LN and LP to the inverters, SN and SP to the NOR2 gates, and the NOR2
# outputs across the axis in metal2 on their way to the pins.
proc sa_top::route_outputs {} {
    variable via2_m2
    foreach sign {-1 1} side {a b} net {LN LP} {
        set x [expr {$sign * 770}]
        lassign [spine platch $net] spine - spine_top
        set gap_y [expr {$spine_top + 250}]
        m1 $spine $spine_top $spine [expr {$gap_y + 130}]
        via1 $spine $gap_y
        m2 $spine $gap_y $x $gap_y
        via2 $x $gap_y
        track_via2 inv_p_$side LN $x down
        set n_y [track_via2 inv_n_$side LN $x down]
        m3 $x $gap_y $x $n_y

        set x [expr {$sign * 1410}]
        set nor [expr {$sign * 2400}]
        set p_y [track_via2 inv_p_$side SN $x down]
        lassign [track inv_n_$side SN] stub_y
        m2 [expr {$sign * 1100}] $stub_y $x $stub_y
        set n_y [track_via2 inv_n_$side SN $x down]
        set nor_p_y [track_via2 nor_p_$side SN $nor down]
        set nor_n_y [track_via2 nor_n_$side SN $nor down]
        m3 $x $p_y $x $nor_n_y $nor $nor_n_y
        m3 $x $nor_p_y $nor $nor_p_y
    }

    # OUTP leaves on the A side and OUTN on the B side
    set low [expr {[lindex [box_in nor_p_a] 3] + 260}]
    set high [expr {$low + 480}]
    set drain 3040
    set gate 3740
    foreach sign {-1 1} side {a b} {
        set d [expr {$sign * $drain}]
        set g [expr {$sign * $gate}]
        set top_y [track_via2 nor_p_$side OUTP $d up]
        set n_y [track_via2 nor_n_$side OUTP $d up]
        m3 $d $top_y $d $n_y
        lassign [track nor_p_$side OUTN] stub_y
        lassign [label_box nor_p_$side OUTN] x1 - x2 -
        set inner [expr {$sign < 0 ? $x1 : $x2}]
        m2 [expr {$inner - $sign * 130}] $stub_y $g $stub_y
        via2 $g $stub_y
        set gate_y [track_via2 nor_n_$side OUTN $g down]
        m3 $g $stub_y $g $gate_y
    }
    via2 -$drain $low
    via2 $gate $low
    m2 -$drain $low $gate $low
    via2 $drain $high
    via2 -$gate $high
    m2 -$gate $high $drain $high

    # The crossing's via and the NOR2 via of each A side net lie closer than
    # the metal2 space, so metal2 joins them.
    set half [expr {$via2_m2 / 2}]
    paint_box metal2 [expr {-$gate - $half}] $high [expr {-$gate + $half}] [expr {$high + 400}]
    paint_box metal2 [expr {-$drain - $half}] [expr {$low - 400}] [expr {-$drain + $half}] $low
    variable pins
    dict set pins OUTP [list metal2 -$drain $low]
    dict set pins OUTN [list metal2 $drain $high]
}

# VDD in metal2 across the gap above the pfet latch, joining the pfet latch's
# spine, the resets, the inverters and the NOR2 pfets.
proc sa_top::route_supply {} {
    variable pins
    lassign [spine platch VDD] spine - spine_top
    set y [expr {$spine_top + 700}]
    m1 $spine $spine_top $spine [expr {$y + 160}]
    via1 $spine $y
    set edge [expr {-[lindex [box_in reset_a] 0] + 290}]
    m2 -$edge $y $edge $y
    dict set pins VDD [list metal2 -$edge $y]
    foreach sign {-1 1} side {a b} {
        set x [expr {$sign * $edge}]
        lassign [track reset_$side VDD] reset_y
        lassign [label_box reset_$side VDD] x1 - x2 -
        set outer [expr {$sign < 0 ? $x1 : $x2}]
        m2 [expr {$outer + $sign * 130}] $reset_y $x $reset_y
        via1 $x $reset_y
        m1 $x $reset_y $x $y
        via1 $x $y

        set bar [expr {$sign * 1910}]
        lassign [track nor_p_$side VDD] nor_y
        lassign [label_box nor_p_$side VDD] x1 - x2 -
        set nor_end [expr {[lindex [box_in nor_p_$side] [expr {$sign < 0 ? 2 : 0}]] + $sign * 400}]
        lassign [track inv_p_$side VDD] inv_y
        lassign [label_box inv_p_$side VDD] x1 - x2 -
        set inv_start [expr {$sign < 0 ? $x1 : $x2}]
        m2 $nor_end $nor_y $bar $nor_y
        m2 [expr {$inv_start - $sign * 130}] $inv_y $bar $inv_y
        m2 $bar $y $bar $inv_y
    }
}

# Middle y of each track that a pair's spine of net reaches, in the parent's
# nm, found at the vias on the spine in the pair's flat copy.
proc sa_top::spine_tracks {instance net} {
    variable placed
    variable folder
    set child [lindex [dict get $placed $instance] 0]
    set scratch [file join $folder .benchmatch sa_top $child]
    set flat [bm::extract::in_flat $child [file join $folder $child.mag] $scratch layout]
    set layout [bm::layout::read_mag $flat]
    file delete -force [file join $folder .benchmatch sa_top]
    catch {file delete [file join $folder .benchmatch]}
    set scale [dict get $layout scale]
    lassign [dict get [ports $child] $net] - x1 - x2 -
    set ys {}
    foreach rect [dict get $layout rects] {
        lassign $rect type a b c d
        if {$type eq "via1" && round($a * $scale) == $x1 && round($c * $scale) == $x2} {
            lappend ys [lindex [to_parent $instance 0 [expr {round(($b + $d) * $scale / 2)}]] 1]
        }
    }
    lsort -integer -unique $ys
}

# The inputs leave at the pair's sides on their tracks nearest its middle.
proc sa_top::route_inputs {} {
    variable pins
    lassign [box_in input] x1 - x2 -
    lassign [box_in input] - y1 - y2
    set middle [expr {($y1 + $y2) / 2}]
    foreach net {INP INN} edge [list $x1 $x2] {
        set nearest [lindex [lsort -integer [lmap y [spine_tracks input $net] {
            expr {abs($y - $middle)}
        }]] 0]
        foreach y [spine_tracks input $net] {
            if {abs($y - $middle) == $nearest} break
        }
        dict set pins $net [list metal2 $edge $y]
    }
}

# ----------------------------------------------------------------------
# ring, VSS and pins
# ----------------------------------------------------------------------

# Outer and inner boxes of the ring in nm, from its record.
proc sa_top::ring {} {
    variable folder
    variable cell
    set lines [split [string trim [bm::draw::read_text [file join $folder $cell.rings]]] \n]
    set values [lrange [regexp -all -inline {\S+} [lindex $lines end]] 2 end]
    lmap value $values {expr {round($value * 1000)}}
}

# VSS tracks joined to the ring's metal1 band by metal2 and a via.
proc sa_top::route_ground {outer inner} {
    lassign $outer o1 - o2 -
    lassign $inner i1 - i2 -
    set band_left [expr {($o1 + $i1) / 2}]
    set band_right [expr {($o2 + $i2) / 2}]
    foreach {instance to} {tail both ck_bn left ck_in right nor_n_a left nor_n_b right} {
        lassign [track $instance VSS] y
        lassign [box_in $instance] x1 - x2 -
        if {$to in {left both}} {
            m2 $band_left $y [expr {$x1 + 130}] $y
            via1 $band_left $y
        }
        if {$to in {right both}} {
            m2 [expr {$x2 - 130}] $y $band_right $y
            via1 $band_right $y
        }
    }

    # inverters and clock buffer nfets joined on the axis
    lassign [track inv_n_a VSS] low
    lassign [track ck_bn VSS] high
    lassign [box_in inv_n_b] inv -
    lassign [box_in ck_in] ck -
    m2 -[expr {$inv + 130}] $low [expr {$inv + 130}] $low
    m2 -[expr {$ck + 130}] $high [expr {$ck + 130}] $high
    m2 0 $low 0 $high
}

# Each pin runs from its point to the ring's outer edge on its side, labelled
# there as a port. The ring's own port VSS is the first, and the others
# follow in the schematic's order.
proc sa_top::draw_pins {outer} {
    variable pins
    variable strap
    variable m3_width
    lassign $outer o1 - o2 o4
    set order {VSS VDD VDD_CLK CLK INP INN OUTP OUTN}
    dict for {net pin} $pins {
        lassign $pin layer x y
        set width [expr {$layer eq "metal3" ? $m3_width : $strap}]
        set half [expr {$width / 2}]
        if {$layer eq "metal3"} {
            m3 $x $y $x [expr {$o4 - $half}]
            paint_box metal3 [expr {$x - $half}] [expr {$o4 - $width}] [expr {$x + $half}] $o4
            bm::draw::box_at [expr {$x - $half}] [expr {$o4 - $width}] [expr {$x + $half}] $o4
        } else {
            set edge [expr {$x < 0 ? $o1 : $o2}]
            set end [expr {$x < 0 ? $edge + $half : $edge - $half}]
            m2 $x $y $end $y
            set x1 [expr {min($edge, $end - $half)}]
            set x2 [expr {max($edge, $end + $half)}]
            bm::draw::box_at [expr {$x < 0 ? $o1 : $o2 - $width}] [expr {$y - $half}] \
                [expr {$x < 0 ? $o1 + $width : $o2}] [expr {$y + $half}]
        }
        label $net c $layer
        port make [expr {[lsearch $order $net] + 1}]
    }
}

# ----------------------------------------------------------------------
# build
# ----------------------------------------------------------------------

# Draws sa_top. A step that fails leaves no sa_top and raises its first line.
proc sa_top::run {schematic} {
    variable cell
    variable folder
    set paths [lmap extension {mag positions rings} {file join $folder $cell.$extension}]
    if {[catch {build $schematic} message]} {
        catch {bm::draw::forget $cell}
        file delete {*}$paths
        error [lindex [split $message \n] 0]
    }
    return $cell
}

proc sa_top::build {schematic} {
    variable cell
    variable folder
    variable sizes [schematic $schematic]
    variable boxes [dict create]
    variable placed [dict create]
    bm::draw::forget $cell
    file delete [file join $folder $cell.mag] [file join $folder $cell.positions] [file join $folder $cell.rings]
    children
    placement
    load $cell
    units internal
    snap internal
    drc off
    variable pins [dict create]
    well {platch reset_a reset_b inv_p_a inv_p_b nor_p_a nor_p_b}
    well {ck_bp ck_ip}
    route_clock
    route_latch
    route_outputs
    route_supply
    route_inputs
    select clear
    bm::draw::save_cell $cell $folder
    bm::positions $cell

    bm::guardring -around $cell -type ptap -net VSS
    lassign [ring] o1 o2 o3 o4 i1 i2 i3 i4
    load $cell
    units internal
    snap internal
    drc off
    route_ground [list $o1 $o2 $o3 $o4] [list $i1 $i2 $i3 $i4]
    draw_pins [list $o1 $o2 $o3 $o4]
    select clear
    bm::draw::save_cell $cell $folder
    bm::positions $cell
}

# The schematic can be another for the tests of refused sizes.
namespace eval sa_top {
    variable source [file join $bm::root spice sa_top.spice]
    if {[info exists ::env(BM_SA_TOP_SCHEMATIC)]} {
        set source [file normalize $::env(BM_SA_TOP_SCHEMATIC)]
    }
    run $source
}
