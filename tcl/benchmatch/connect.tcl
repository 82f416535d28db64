# ----------------------------------------------------------------------
# connect.tcl   nets and wire sums of a flat layout
# ----------------------------------------------------------------------

# Errors are a shared part's (bm::layout::fail), without a command.
namespace eval bm::connect {
    variable layer_bits [dict create ndiff 1 pdiff 2 nwell 4 pwell 8 poly 16 locali 32 \
                             metal1 64 metal2 128 metal3 256 metal4 512 metal5 1024]

    # layers whose area and perimeter are summed, in print order
    variable wire_layers {locali metal1 metal2 metal3 metal4 metal5}
}

# bit mask of the layers a type conducts on
proc bm::connect::mask {type} {
    variable layer_bits
    set types $bm::layout::types
    set bits $layer_bits
    set mask 0
    foreach layer [lindex [dict get $types $type] 1] {
        set mask [expr {$mask | [dict get $bits $layer]}]
    }
    return $mask
}

# Two boxes touch when they overlap or share a stretch of edge. Boxes that
# meet at a corner only do not touch, as in Magic.
proc bm::connect::touch {one two} {
    lassign $one x1 y1 x2 y2
    lassign $two u1 v1 u2 v2
    set dx [expr {min($x2, $u2) - max($x1, $u1)}]
    set dy [expr {min($y2, $v2) - max($y1, $v1)}]
    expr {$dx >= 0 && $dy >= 0 && ($dx > 0 || $dy > 0)}
}

# Rects of every labelled net of a parsed layout: net name to its rects. A net
# is every node that carries a port label of its name. A port label that lies
# on no conductor of its layer, on two nodes, or on a node of another port
# label is refused.
proc bm::connect::nets {layout} {
    set rects [dict get $layout rects]
    set count [llength $rects]
    set masks [lmap rect $rects {mask [lindex $rect 0]}]

    # union of touching rects that share a layer, swept in x
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    set order [lsort -command [list bm::connect::by_left $rects] [lsearch -all $rects *]]
    for {set k 0} {$k < $count} {incr k} {
        set i [lindex $order $k]
        set one [lrange [lindex $rects $i] 1 4]
        set right [lindex $one 2]
        for {set m [expr {$k + 1}]} {$m < $count} {incr m} {
            set j [lindex $order $m]
            set two [lrange [lindex $rects $j] 1 4]
            if {[lindex $two 0] > $right} {
                break
            }
            if {([lindex $masks $i] & [lindex $masks $j]) != 0 && [touch $one $two]} {
                join_sets parent $i $j
            }
        }
    }
    set roots [lmap i [lsearch -all $rects *] {root $parent $i}]

    # nodes named by port labels
    set names [dict create]
    foreach label [dict get $layout labels] {
        lassign $label layer x1 y1 x2 y2 name port
        if {!$port} {
            continue
        }
        set box [list $x1 $y1 $x2 $y2]
        set mask [mask $layer]
        set on {}
        set near {}
        for {set i 0} {$i < $count} {incr i} {
            if {([lindex $masks $i] & $mask) == 0} {
                continue
            }
            set rect [lrange [lindex $rects $i] 1 4]
            if {[overlap $box $rect]} {
                lappend on [lindex $roots $i]
            } elseif {[touch $box $rect] || [inside $box $rect]} {
                lappend near [lindex $roots $i]
            }
        }
        set nodes [lsort -unique [expr {[llength $on] > 0 ? $on : $near}]]
        if {[llength $nodes] == 0} {
            bm::layout::fail "port label $name at $box lies on no $layer"
        }
        if {[llength $nodes] > 1} {
            bm::layout::fail "port label $name at $box lies on [llength $nodes] nodes"
        }
        set node [lindex $nodes 0]
        dict for {other nodes} $names {
            if {$other ne $name && $node in $nodes} {
                bm::layout::fail "port labels $other and $name lie on one node"
            }
        }
        dict lappend names $name $node
    }

    set nets [dict create]
    dict for {name nodes} $names {
        set nodes [lsort -unique $nodes]
        dict set nets $name [lmap rect $rects root $roots {
            if {$root ni $nodes} {
                continue
            }
            set rect
        }]
    }
    return $nets
}

proc bm::connect::by_left {rects i j} {
    expr {[lindex $rects $i 1] - [lindex $rects $j 1]}
}

proc bm::connect::root {parent i} {
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

# joins the sets of i and j in the caller's list of parents, in place
proc bm::connect::join_sets {name i j} {
    upvar 1 $name parent
    set a [root $parent $i]
    set b [root $parent $j]
    if {$a != $b} {
        lset parent [expr {max($a, $b)}] [expr {min($a, $b)}]
    }
}

proc bm::connect::overlap {one two} {
    lassign $one x1 y1 x2 y2
    lassign $two u1 v1 u2 v2
    expr {min($x2, $u2) > max($x1, $u1) && min($y2, $v2) > max($y1, $v1)}
}

# a box, or a point or line label, within a rect, edges included
proc bm::connect::inside {box rect} {
    lassign $box x1 y1 x2 y2
    lassign $rect u1 v1 u2 v2
    expr {$x1 >= $u1 && $x2 <= $u2 && $y1 >= $v1 && $y2 <= $v2}
}

# Wire sums of a net's rects in layout units: layer to {area perimeter} of the
# union of every rect that conducts on it, and contact type to the count of
# its separate regions.
proc bm::connect::wire_sums {rects} {
    variable wire_layers
    set types $bm::layout::types
    set sums [dict create]
    foreach layer $wire_layers {
        set boxes {}
        foreach rect $rects {
            if {$layer in [lindex [dict get $types [lindex $rect 0]] 1]} {
                lappend boxes [lrange $rect 1 4]
            }
        }
        if {[llength $boxes] > 0} {
            dict set sums $layer [outline $boxes]
        }
    }
    set contacts [dict create]
    foreach rect $rects {
        set type [lindex $rect 0]
        if {[lindex [dict get $types $type] 0] eq "contact"} {
            dict lappend contacts $type [lrange $rect 1 4]
        }
    }
    dict for {type boxes} $contacts {
        dict set sums $type [regions $boxes]
    }
    return $sums
}

# Area and perimeter of the union of boxes, swept column by column between
# the distinct x edges.
proc bm::connect::outline {boxes} {
    set xs [lsort -integer -unique [concat {*}[lmap box $boxes {list [lindex $box 0] [lindex $box 2]}]]]
    set area 0
    set perimeter 0
    set previous {}
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        set spans {}
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            if {$x1 <= $left && $x2 >= $right} {
                lappend spans [list $y1 $y2]
            }
        }
        set spans [merge $spans]
        set width [expr {$right - $left}]
        incr area [expr {$width * [covered $spans]}]
        incr perimeter [expr {2 * $width * [llength $spans]}]
        incr perimeter [expr {[covered $previous] + [covered $spans] - 2 * [common $previous $spans]}]
        set previous $spans
    }
    incr perimeter [covered $previous]
    return [list $area $perimeter]
}

# sorted spans with overlapping or abutting ones joined
proc bm::connect::merge {spans} {
    set result {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span low high
        if {[llength $result] > 0 && $low <= [lindex $result end 1]} {
            lset result end 1 [expr {max($high, [lindex $result end 1])}]
        } else {
            lappend result $span
        }
    }
    return $result
}

proc bm::connect::covered {spans} {
    set length 0
    foreach span $spans {
        incr length [expr {[lindex $span 1] - [lindex $span 0]}]
    }
    return $length
}

# length two sets of merged spans have in common
proc bm::connect::common {one two} {
    set length 0
    set i 0
    set j 0
    while {$i < [llength $one] && $j < [llength $two]} {
        lassign [lindex $one $i] a1 a2
        lassign [lindex $two $j] b1 b2
        set overlap [expr {min($a2, $b2) - max($a1, $b1)}]
        if {$overlap > 0} {
            incr length $overlap
        }
        if {$a2 < $b2} {
            incr i
        } else {
            incr j
        }
    }
    return $length
}

# count of separate regions among boxes of one type
proc bm::connect::regions {boxes} {
    set count [llength $boxes]
    set parent [lsearch -all $boxes *]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[touch [lindex $boxes $i] [lindex $boxes $j]]} {
                join_sets parent $i $j
            }
        }
    }
    llength [lsort -unique [lmap i [lsearch -all $boxes *] {root $parent $i}]]
}
