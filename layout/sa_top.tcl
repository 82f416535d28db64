# ----------------------------------------------------------------------
# sa_top.tcl   StrongARM sense amplifier in its ptap ring
# ----------------------------------------------------------------------

package require benchmatch

namespace eval sa_top {
    variable cell sa_top
    variable folder [bm::build_dir]

    # metal3 and via2 of the kit, nm
    variable m3_width   340
    variable m3_space   300
    variable via2_size  280
    variable via2_m3    340
    variable via2_m2    380
    variable strap      [bm::rules::nm strap_width]
    variable m1_space   [bm::rules::nm m1.2]
    variable m2_space   [bm::rules::nm m2.2]

    # instances placed so far: name to child, orientation and origin in nm
    variable placed [dict create]
    variable boxes [dict create]
}

# ----------------------------------------------------------------------
# children
# ----------------------------------------------------------------------

proc sa_top::children {} {
    set in  {-dev nfet_01v8 -w 4.6  -l 0.3  -nf 4 -pattern AB/BA -dummies 0 -tap none}
    set nl  {-dev nfet_01v8 -w 0.8  -l 0.3  -nf 4 -pattern AB/BA -dummies 0 -tap none -source separate}
    set pl  {-dev pfet_01v8 -w 0.42 -l 0.15 -nf 4 -pattern AB/BA -dummies 0 -tap ends}
    set min {-w 0.42 -l 0.15}

    bm::pair   sa_top_input  {*}$in -nets {X INP Y INN TAIL VSS}
    bm::pair   sa_top_nlatch {*}$nl -nets {LP LN LN LP X Y VSS}
    bm::pair   sa_top_platch {*}$pl -nets {LP LN LN LP VDD VDD}
    bm::device sa_top_tail   -dev nfet_01v8 -w 1.0 -l 0.15 -nets {TAIL CLKI VSS VSS} -tap none
    bm::row    sa_top_reset  -dev pfet_01v8 {*}$min -gates {CLKI CLKI} -nets {X VDD LN VDD} -tap none
    bm::device sa_top_inv_p  -dev pfet_01v8 {*}$min -nets {SN LN VDD VDD} -tap none
    bm::device sa_top_inv_n  -dev nfet_01v8 {*}$min -nets {SN LN VSS VSS} -tap none
    bm::row    sa_top_nor_p  -dev pfet_01v8 {*}$min -gates {SN OUTN} -nets {VDD STACKP OUTP VDD} -tap none
    bm::row    sa_top_nor_n  -dev nfet_01v8 {*}$min -gates {SN OUTN} -nets {VSS OUTP VSS VSS}
    bm::device sa_top_ck_bn  -dev nfet_01v8 {*}$min -nets {CLKB CLK VSS VSS} -tap none
    bm::device sa_top_ck_in  -dev nfet_01v8 {*}$min -nets {CLKI CLKB VSS VSS} -tap none
    bm::device sa_top_ck_bp  -dev pfet_01v8 {*}$min -nets {CLKB CLK VDD_CLK VDD_CLK}
    bm::device sa_top_ck_ip  -dev pfet_01v8 -w 0.84 -l 0.15 -nets {CLKI CLKB VDD_CLK VDD_CLK}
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
proc sa_top::port {instance net} {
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
    lassign [port $instance $net] x1 y1 x2 y2
    lassign [box_in $instance] b1 - b2 -
    list [expr {($y1 + $y2) / 2}] $b1 $b2
}

# Middle x of the spine of a pair's net, and its ends in y.
proc sa_top::spine {instance net} {
    lassign [port $instance $net] x1 y1 x2 y2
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

proc sa_top::placement {} {
    variable rows [dict create]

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
    lassign [box_in platch] x1 - x2 -
    set side [expr {$x2 + 600 + [width sa_top_reset] / 2}]
    put reset_a sa_top_reset [device_centre sa_top_reset] -$side $y R0 -group reset -side A
    put reset_b sa_top_reset [device_centre sa_top_reset] $side $y MY -group reset -side B \
        -nets {X Y LN LP}
    set y [expr {$y + [height sa_top_platch] + 600}]

    # output inverters and NOR2 pfets
    set gap 600
    set x [expr {$gap / 2 + [width sa_top_inv_p] / 2}]
    put inv_p_a sa_top_inv_p [device_centre sa_top_inv_p] -$x $y R0 -group inv_p -side A
    put inv_p_b sa_top_inv_p [device_centre sa_top_inv_p] $x $y MY -group inv_p -side B \
        -nets {SN SP LN LP}
    set x [expr {$x + [width sa_top_inv_p] / 2 + $gap + [width sa_top_nor_p] / 2}]
    put nor_p_a sa_top_nor_p [device_centre sa_top_nor_p] -$x $y R0 -group nor_p -side A
    put nor_p_b sa_top_nor_p [device_centre sa_top_nor_p] $x $y MY -group nor_p -side B \
        -nets {SN SP OUTN OUTP STACKP STACKN OUTP OUTN}
    set y [expr {$y + [height sa_top_nor_p] + 1000}]

    # output inverters and NOR2 nfets
    set x [expr {$gap / 2 + [width sa_top_inv_n] / 2}]
    put inv_n_a sa_top_inv_n [device_centre sa_top_inv_n] -$x $y R0 -group inv_n -side A
    put inv_n_b sa_top_inv_n [device_centre sa_top_inv_n] $x $y MY -group inv_n -side B \
        -nets {SN SP LN LP}
    set x [expr {$x + [width sa_top_inv_n] / 2 + $gap + [width sa_top_nor_n] / 2}]
    put nor_n_a sa_top_nor_n [device_centre sa_top_nor_n] -$x $y R0 -group nor_n -side A
    put nor_n_b sa_top_nor_n [device_centre sa_top_nor_n] $x $y MY -group nor_n -side B \
        -nets {SN SP OUTN OUTP OUTP OUTN}
    set y [expr {$y + [height sa_top_nor_n] + 600}]

    # clock buffer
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

# Mirrored pair of x: the A side's x and the B side's.
proc sa_top::sides {x} {
    list [expr {-abs($x)}] [expr {abs($x)}]
}

# Via2 on the track of an instance's net at x, its metal2 grown towards the
# side away from the nearer neighbour track (up or down).
proc sa_top::track_via2 {instance net x grow} {
    variable via2_size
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
    set cross 29560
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
    variable top
    m3 -780 $bn_clk -780 $top
    lassign [track ck_bp VDD_CLK] left_y
    lassign [track ck_ip VDD_CLK] right_y
    lassign [port ck_ip VDD_CLK] right_x
    m2 -700 $left_y -30 $left_y -30 $right_y [expr {$right_x + 130}] $right_y
    via2 -30 [expr {($left_y + $right_y) / 2}] y
    m3 -30 [expr {($left_y + $right_y) / 2}] -30 $top
}

# X and Y from the input pair to the nfet latch's sources and the resets,
# LN and LP from the nfet latch to the pfet latch and the resets.
proc sa_top::route_latch {} {
    foreach a {X Y} sign {-1 1} {
        lassign [spine input $a] low - high
        lassign [spine nlatch $a] up bottom top
        set y [expr {$high + 350}]
        m1 $low $high $low $y $up $y $up $bottom
        lassign [box_in [expr {$sign < 0 ? "reset_a" : "reset_b"}]] r1 ry1 r2 -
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

# ----------------------------------------------------------------------
# build
# ----------------------------------------------------------------------

proc sa_top::build {} {
    variable cell
    variable folder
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
    variable top [expr {[lindex [box_in ck_ip] 3] + 700}]
    well {platch reset_a reset_b inv_p_a inv_p_b nor_p_a nor_p_b}
    well {ck_bp ck_ip}
    route_clock
    route_latch
    select clear
    bm::draw::save_cell $cell $folder
    bm::positions $cell
}

sa_top::build
