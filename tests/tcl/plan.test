# ----------------------------------------------------------------------
# plan.test   placement and routing plans of bm::pair
# ----------------------------------------------------------------------

source [file join $::bm_test_root tests common.tcl]

proc plan_of {args} {
    bm::pair_plan [bm::pair_settings p $args]
}

# Sorted (layer width height) of every shape of one net, the shape of its route.
proc pieces {plan net} {
    set result {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x1 y1 x2 y2 owner
        if {$owner eq $net} {
            lappend result [list $layer [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
        }
    }
    return [lsort $result]
}

# Every metal shape mirrored about the centre line, nets left out.
proc mirrored {plan layers} {
    lassign [dict get $plan bbox] left - right -
    set straight {}
    set mirror {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer ni $layers} {
            continue
        }
        lappend straight [list $layer $x1 $y1 $x2 $y2]
        lappend mirror [list $layer [expr {$left + $right - $x2}] $y1 [expr {$left + $right - $x1}] $y2]
    }
    list [lsort $straight] [lsort $mirror]
}

proc fingers_of {plan letter} {
    lmap finger [dict get $plan fingers] {
        if {[lindex $finger 0] ne $letter} continue
        set finger
    }
}

set sa_in {-dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBAABBA -dummies 2}

# routes

test plan-1.1 {drain routes are congruent} {
    set plan [plan_of {*}$sa_in]
    expr {[pieces $plan da] eq [pieces $plan db] && [llength [pieces $plan da]] > 0}
} 1

test plan-1.2 {gate routes are congruent} {
    set plan [plan_of {*}$sa_in]
    expr {[pieces $plan ga] eq [pieces $plan gb] && [llength [pieces $plan ga]] > 0}
} 1

test plan-1.3 {equal vias on each side} {
    set plan [plan_of {*}$sa_in]
    set count {}
    foreach net {da db ga gb} {
        lappend count [llength [lsearch -all -index 0 [pieces $plan $net] via]]
    }
    set count
} {4 4 4 4}

test plan-1.4 {metal is mirror-symmetric about the centre line} {
    set plan [plan_of {*}$sa_in]
    lassign [mirrored $plan {m1 m2}] straight mirror
    expr {$straight eq $mirror}
} 1

test plan-1.5 {congruent routes for every accepted pattern} {
    set result {}
    foreach {pattern nf} {AB 2 ABAB 4 ABBA/BAAB 8 AABB 4} {
        set plan [plan_of -dev nfet_01v8 -w 1.0 -l 0.5 -nf $nf -pattern $pattern -dummies 1]
        lappend result [expr {[pieces $plan da] eq [pieces $plan db] && [pieces $plan ga] eq [pieces $plan gb]}]
    }
    set result
} {1 1 1 1}

test plan-1.6 {AB routes are congruent but AB is no common centroid} {
    set plan [plan_of -dev nfet_01v8 -w 1.0 -l 0.5 -nf 2 -pattern AB]
    set a [lindex [fingers_of $plan A] 0 2]
    set b [lindex [fingers_of $plan B] 0 2]
    expr {$a < $b && [pieces $plan da] eq [pieces $plan db]}
} 1

# fingers

test plan-2.1 {eight fingers a side and eight dummy fingers} {
    set plan [plan_of {*}$sa_in]
    list [llength [fingers_of $plan A]] [llength [fingers_of $plan B]] [llength [fingers_of $plan D]]
} {8 8 8}

test plan-2.2 {finger centroids coincide for ABBAABBA} {
    set plan [plan_of {*}$sa_in]
    set mean {}
    foreach letter {A B} {
        set sum 0
        foreach finger [fingers_of $plan $letter] {
            incr sum [lindex $finger 2]
        }
        lappend mean [expr {$sum / 8.0}]
    }
    expr {[lindex $mean 0] == [lindex $mean 1]}
} 1

test plan-2.3 {finger nets follow the letter} {
    set plan [plan_of {*}$sa_in]
    lsort -unique [lmap finger [dict get $plan fingers] {lrange $finger 0 1}]
} {{A finger} {B finger} {D dummy}}

test plan-2.4 {dummies tie every terminal to the source} {
    set plan [plan_of {*}$sa_in]
    lsort -unique [lmap finger [fingers_of $plan D] {lrange $finger 4 6}]
} {{s s s}}

test plan-2.5 {unit pitch is 1.56 um at l 0.5 um} {
    set plan [plan_of {*}$sa_in]
    set a [fingers_of $plan A]
    expr {[lindex $a 2 2] - [lindex $a 0 2]}
} 4680

test plan-2.6 {fingers and their letters are mirror-symmetric for ABBAABBA} {
    set plan [plan_of {*}$sa_in]
    lassign [dict get $plan bbox] left - right -
    set straight [lsort [lmap finger [dict get $plan fingers] {lrange $finger 0 3}]]
    set mirror [lsort [lmap finger [dict get $plan fingers] {
        lassign $finger letter role x y
        list $letter $role [expr {$left + $right - $x}] $y
    }]]
    expr {$straight eq $mirror}
} 1

# separate sources

test plan-3.1 {separate sources give A and B their own source nets} {
    set plan [plan_of {*}$sa_in -source separate]
    lsort -unique [lmap finger [dict get $plan fingers] {list [lindex $finger 0] [lindex $finger 6]}]
} {{A sa} {B sb} {D b}}

test plan-3.2 {separate source routes are congruent} {
    set plan [plan_of {*}$sa_in -source separate]
    expr {[pieces $plan sa] eq [pieces $plan sb] && [pieces $plan da] eq [pieces $plan db]}
} 1

test plan-3.3 {separate sources leave no common source net} {
    set plan [plan_of {*}$sa_in -source separate]
    llength [pieces $plan s]
} 0

test plan-3.4 {each island brings two source strips, so A and B have equal counts} {
    set plan [plan_of -dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern ABBA -dummies 1 -source separate]
    list [llength [lsearch -all -index 0 [pieces $plan sa] m1]] [llength [lsearch -all -index 0 [pieces $plan sb] m1]]
} {4 4}

test plan-3.5 {separate metal is mirror-symmetric} {
    set plan [plan_of {*}$sa_in -source separate]
    lassign [mirrored $plan {m1 m2}] straight mirror
    expr {$straight eq $mirror}
} 1

# leaves

test plan-4.1 {no contact crosses a leaf edge} {
    set outside {}
    foreach {kind width shapes} [list \
        unit 1560 [bm::leaf::unit_shapes unit nfet_01v8 1000 500] \
        dummy 1560 [bm::leaf::unit_shapes dummy nfet_01v8 1000 500] \
        end [bm::rules::nm contact_region] [bm::leaf::end_shapes nfet_01v8 1000] \
        tap [bm::rules::nm tap_width] [bm::leaf::tap_shapes ptap 1000] \
        small 860 [bm::leaf::unit_shapes unit nfet_01v8 420 150]] {
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            if {$layer in {ndiffc psc pc mcon via} && ($x1 <= 0 || $x2 >= $width)} {
                lappend outside "$kind $layer $x1 $x2"
            }
        }
    }
    set outside
} {}

test plan-4.2 {leaf names carry the point as p} {
    list [bm::leaf::name unit nfet_01v8 1000 500] [bm::leaf::name dummy nfet_01v8 420 150] \
        [bm::leaf::name end nfet_01v8 2005 1000] [bm::leaf::tap_name ptap 1560]
} {nfet_01v8_w1p0_l0p5 nfet_01v8_w0p42_l0p15_dummy nfet_01v8_w2p005_l1p0_end ptap_h1p56}

# Shapes with a corner off the 5 nm grid.
proc off_grid {shapes} {
    set result {}
    foreach shape $shapes {
        foreach value [lrange $shape 1 4] {
            if {$value % 5 != 0} {
                lappend result $shape
                break
            }
        }
    }
    return $result
}

test plan-4.3 {every shape lies on the 5 nm grid for odd sizes} {
    set off {}
    foreach {w l} {0.425 0.155 1.005 0.505} {
        set plan [plan_of -dev nfet_01v8 -w $w -l $l -nf 4 -pattern ABBA -dummies 1]
        set w [expr {round($w * 1000)}]
        set l [expr {round($l * 1000)}]
        lappend off {*}[off_grid [concat [dict get $plan shapes] [bm::leaf::unit_shapes unit nfet_01v8 $w $l] \
                                        [bm::leaf::tap_shapes ptap $w]]]
    }
    set off
} {}

# the row's own symmetry

set partners {da db db da ga gb gb ga sa sb sb sa s s b b}

# Metal and via shapes with their nets, turned about the cell's middle: upside
# down, and mirrored as well when mirror is 1, with A and B exchanged.
proc turned {plan mirror} {
    global partners
    lassign [dict get $plan bbox] left bottom right top
    set straight {}
    set turned {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x1 y1 x2 y2 net
        if {$layer ni {m1 m2 via}} {
            continue
        }
        lappend straight [list $layer $x1 $y1 $x2 $y2 $net]
        if {$mirror} {
            lassign [list [expr {$left + $right - $x2}] [expr {$left + $right - $x1}]] x1 x2
        }
        lappend turned [list $layer $x1 [expr {$bottom + $top - $y2}] $x2 [expr {$bottom + $top - $y1}] \
                            [dict get $partners $net]]
    }
    list [lsort $straight] [lsort $turned]
}

test plan-5.1 {ABBA/BAAB maps onto itself mirrored and upside down with A and B exchanged} {
    lassign [turned [plan_of -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBA/BAAB -dummies 1] 1] straight turned
    expr {$straight eq $turned}
} 1

test plan-5.2 {ABBABAAB maps onto itself mirrored and upside down with A and B exchanged} {
    lassign [turned [plan_of -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBABAAB -dummies 2] 1] straight turned
    expr {$straight eq $turned}
} 1

test plan-5.3 {separate sources and a cross-coupled pair keep that symmetry} {
    set result {}
    foreach options {
        {-source separate -nets {da ga db gb sa sb b}}
        {-source separate -nets {OUTN OUTP OUTP OUTN X Y VSS}}
    } {
        lassign [turned [plan_of -dev nfet_01v8 -w 2.0 -l 0.3 -nf 8 -pattern ABBABAAB -dummies 2 {*}$options] 1] straight turned
        lappend result [expr {$straight eq $turned}]
    }
    set result
} {1 1}

test plan-5.4 {ABBAABBA does not map onto itself either way} {
    set plan [plan_of -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBAABBA -dummies 2]
    lmap mirror {0 1} {
        lassign [turned $plan $mirror] straight turned
        expr {$straight eq $turned}
    }
} {0 0}
