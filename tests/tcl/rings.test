# ----------------------------------------------------------------------
# rings.test   ring geometry, record and check without Magic
# ----------------------------------------------------------------------

source [file join $::bm_test_root tests common.tcl]

proc case {name} {
    file join $::bm_test_root tests cases $name
}

# The check of a hand-written ring, which prints one line a figure.
proc judged {layout {log rings_good.positions} {record rings_good.rings}} {
    set fingers [bm::check::read_log [case $log] ring_cell]
    set rings [bm::ringcheck::read_record [case $record]]
    refusal {bm::ringcheck::judge ring_cell [bm::layout::read_mag [case $layout]] $rings $fingers}
}

# leaves

test rings-1.1 {every contact of a ring leaf keeps half the contact spacing from the leaf edges} {
    set close {}
    foreach type {ptap ntap} {
        foreach kind {corner edge} {
            set shapes [bm::ring::shapes $type $kind]
            set outline [lindex $shapes 0]
            lassign $outline layer x1 y1 x2 y2
            foreach shape $shapes {
                lassign $shape layer u1 v1 u2 v2
                if {$layer in {psc nsc mcon} && min($u1 - $x1, $x2 - $u2, $v1 - $y1, $y2 - $v2) < 95} {
                    lappend close "$type $kind $layer"
                }
            }
        }
    }
    set close
} {}

test rings-1.2 {ntap leaves carry nwell 0.84 um wide around the tap, ptap leaves none} {
    lmap type {ptap ntap} {
        set wells [lsearch -all -inline -index 0 [bm::ring::shapes $type edge] nwell]
        lmap well $wells {expr {[lindex $well 4] - [lindex $well 2]}}
    }
} {{} 840}

test rings-1.3 {the leaves' digests differ between types and pieces} {
    llength [lsort -unique [lmap {type kind} {ptap corner ptap edge ntap corner ntap edge} {
        bm::draw::digest [bm::ring::shapes $type $kind]
    }]]
} 4

# placement

test rings-2.1 {a span is whole pieces, centred, at least as long as asked} {
    list [bm::ring::span 0 100 72] [bm::ring::span -54 4126 72] [bm::ring::span 0 144 72]
} {{-22 122 2} {-88 4160 59} {0 144 2}}

test rings-2.2 {a ring plan closes the hole with four corners and pieces on every side} {
    set plan [bm::ring::plan {0 0 144 72} 5.0]
    set kinds [lmap piece [dict get $plan pieces] {lindex $piece 0}]
    list [llength [lsearch -all $kinds corner]] [llength [lsearch -all $kinds edge]] \
        [dict get $plan inner] [dict get $plan outer]
} {4 6 {0 0 144 72} {-82 -82 226 154}}

test rings-2.3 {turned pieces are placed by their top left corner} {
    set plan [bm::ring::plan {0 0 72 72} 5.0]
    lsort [lmap piece [dict get $plan pieces] {
        if {[lindex $piece 3] != 90} continue
        lrange $piece 1 2
    }]
} {{-82 72} {72 72}}

test rings-2.4 {the hole keeps the kit's spacing from each kind of paint} {
    set layout [dict create scale 5.0 rects {
        {ndiff 0 0 100 40} {metal1 -20 0 120 40} {polycont 40 -30 60 -10}
    }]
    bm::ring::hole bm::guardring sample $layout ptap
} {-54 -77 154 94}

test rings-2.5 {a cell without diffusion has nothing to guard} {
    refusal {bm::ring::hole bm::guardring bare [dict create scale 5.0 rects {{metal1 0 0 10 10}}] ptap}
} {bm::guardring: -around 'bare' holds no device or diffusion to guard}

test rings-2.6 {an ntap ring refuses nfet diffusion, which its nwell would cover} {
    refusal {bm::ring::hole bm::guardring mixed [dict create scale 5.0 rects {{ndiff 0 0 10 10}}] ntap}
} {bm::guardring: -type ntap fills its inside with nwell, so it cannot guard mixed, which holds ndiff}

test rings-2.7 {a bar joins the ring to the port's metal1 and keeps m1.2 from other metal1} {
    set port {{metal1 0 0 20 100}}
    set others {{metal1 -60 130 -30 200}}
    list [bm::ring::bars $port [concat $port $others] {-100 -50 200 150} 5.0] \
        [bm::ring::bars $port [concat $port {{metal1 -60 40 -30 60}}] {-100 -50 200 150} 5.0]
} {{{-141 24 0 76}} {{20 24 241 76}}}

test rings-2.8 {a ring joins every tap of its own type, so a symmetric cell gets bars on both sides} {
    set rects {}
    foreach x {0 300} {
        lappend rects [list psubdiff $x 0 [expr {$x + 20}] 100] [list psubdiffcont [expr {$x + 5}] 10 [expr {$x + 15}] 90] \
            [list viali [expr {$x + 5}] 10 [expr {$x + 15}] 90] [list metal1 $x 0 [expr {$x + 20}] 100]
    }
    set layout [dict create scale 5.0 rects $rects labels {{metal1 10 50 10 50 b 1}}]
    set nets [bm::connect::nets $layout]
    set inner {-100 -50 420 150}
    list [llength [bm::ring::bars [dict get $nets b] $rects $inner 5.0]] \
        [bm::ring::bars [dict get [bm::ring::with_taps $layout ptap b $nets] b] $rects $inner 5.0]
} {1 {{-141 24 0 76} {320 24 461 76}}}

# record

test rings-3.1 {a good record gives its ring in um} {
    set ring [lindex [bm::ringcheck::read_record [case rings_good.rings]] 0]
    lmap key {type net outer inner} {dict get $ring $key}
} {ptap b {-0.41 -0.41 2.41 1.41} {0.0 0.0 2.0 1.0}}

test rings-3.2 {a record may hold a ptap and an ntap ring} {
    llength [bm::ringcheck::read_record [case rings_two.rings]]
} 2

set garbled {
    fields {* line 2 has 9 fields, not 10: *}
    type   {* line 2 has ring type pwell, not ptap or ntap}
    number {* line 2 has 'two', not a number of um}
    net    {* line 2 has net '1b', not a name}
    boxes  {* line 2 has an inner box that does not lie inside its outer box: *}
    repeat {* line 3 repeats the ptap ring of line 2}
    header {* does not begin with the header '# type net *'}
    empty  {* holds no ring}
}
set index 0
foreach {name result} $garbled {
    incr index
    test rings-3.[expr {$index + 2}] "a record with a bad $name is refused with one line" -body {
        refusal {bm::ringcheck::read_record [case rings_$name.rings]}
    } -match glob -result "bm::check ring: $result"
}

test rings-3.11 {a missing record is refused} -body {
    refusal {bm::ringcheck::read_record [case rings_absent.rings]}
} -match glob -result {bm::check ring: no ring record at *rings_absent.rings}

# coverage

test rings-4.1 {coverage finds the first point of an annulus that no box covers} {
    list [bm::ringcheck::uncovered {0 0 10 10} {2 2 8 8} {{0 0 10 2} {0 8 10 10} {0 2 2 8} {8 2 10 8}}] \
        [bm::ringcheck::uncovered {0 0 10 10} {2 2 8 8} {{0 0 10 2} {0 8 4 10} {5 8 10 10} {0 2 2 8} {8 2 10 8}}] \
        [bm::ringcheck::uncovered {0 0 10 10} {2 2 8 8} {{0 0 10 2} {0 8 10 10} {0 2 2 8} {8 2 10 7}}]
} {{} {4.5 9.0} {9.0 7.5}}

# the check on hand-written rings

test rings-5.1 {a closed and tied ring around its devices passes} {
    judged rings_good.mag
} {accepted: }

test rings-5.2 {a gap in one edge fails with its place} {
    judged rings_gap_edge.mag
} {bm::check ring: ring_cell ptap ring on b has a break in its tap diffusion at x 1.000 y 1.205 um}

test rings-5.3 {a gap at a corner fails with its place} {
    judged rings_gap_corner.mag
} {bm::check ring: ring_cell ptap ring on b has a break in its tap diffusion at x 2.205 y 1.205 um}

test rings-5.4 {a gap in the metal1 band alone fails} {
    judged rings_gap_band.mag
} {bm::check ring: ring_cell ptap ring on b has a break in its metal1 band at x 2.205 y 0.500 um}

test rings-5.5 {a ring without its port label is untied} {
    judged rings_untied.mag
} {bm::check ring: ring_cell ptap ring on b is not tied: the layout has no port label b}

test rings-5.6 {a port label on metal1 inside the ring does not tie it} {
    judged rings_label_inside.mag
} {bm::check ring: ring_cell ptap ring on b is not tied: its metal1 does not carry the port label b}

test rings-5.7 {a device outside the inner box fails} {
    judged rings_good.mag rings_outside.positions
} {bm::check ring: ring_cell ptap ring on b does not enclose device B1 of group ring_cell at x 1.900 y 0.500 um (inner box 0.000 0.000 2.000 1.000 um)}

test rings-5.8 {a ring the record names but the layout lacks fails} {
    judged rings_good.mag rings_good.positions rings_two.rings
} {bm::check ring: ring_cell ntap ring on w has a break in its tap diffusion at x -1.205 y 0.500 um}

test rings-5.9 {a transistor of the layout outside the inner box fails, though the log has every device inside} {
    set path [file join $::bm_test_root build tests rings_transistor_outside.mag]
    file mkdir [file dirname $path]
    set text [bm::draw::read_text [case rings_good.mag]]
    bm::draw::write_text $path [string map {"rect 150 50 250 150\n" "rect 150 50 250 150\nrect 500 50 600 150\n"} $text]
    set fingers [bm::check::read_log [case rings_good.positions] ring_cell]
    set rings [bm::ringcheck::read_record [case rings_good.rings]]
    refusal {bm::ringcheck::judge ring_cell [bm::layout::read_mag $path] $rings $fingers}
} {bm::check ring: ring_cell ptap ring on b does not enclose the nmos of the layout at x 2.750 y 0.500 um (inner box 0.000 0.000 2.000 1.000 um)}

# One finger of w 1.2 or 0.8 and l 0.3 um in the log of ring_cell, whose
# inner box is 0 0 2 1 um.
proc one_finger {w x run} {
    set path [file join $::bm_test_root build tests rings_run.positions]
    file mkdir [file dirname $path]
    bm::draw::write_text $path "$bm::layout::log_header\nring_cell ring_cell S1 single m $w 0.3 $x 0.5 g d s $run\n"
    return $path
}

proc judged_finger {w x run} {
    set fingers [bm::layout::read_log [one_finger $w $x $run] ring_cell 0]
    set rings [bm::ringcheck::read_record [case rings_good.rings]]
    refusal {bm::ringcheck::judge ring_cell [bm::layout::read_mag [case rings_good.mag]] $rings $fingers}
}

test rings-5.10 {a finger 0.1 um past the inner box along its width fails only when it runs that way} -body {
    list [judged_finger 1.2 1.0 y] [judged_finger 1.2 1.0 x] [judged_finger 0.8 1.65 x] [judged_finger 0.8 1.65 y]
} -match glob -result {{bm::check ring: * does not enclose device S1 of group ring_cell at x 1.000 y 0.500 um *} {accepted: } {bm::check ring: * does not enclose device S1 of group ring_cell at x 1.650 y 0.500 um *} {accepted: }}

# commands

test rings-6.1 {bm::check ring needs one cell name} {
    refusal {bm::check ring}
} {bm::check ring: needs exactly one cell name, not ''}

test rings-6.2 {bm::guardring refuses bad options before it needs Magic} {
    list [refusal {bm::guardring -type ptap}] [refusal {bm::guardring -around sa_in -type pwell}] \
        [refusal {bm::guardring -around sa_in -type ptap -net {a b}}] [refusal {bm::guardring -around sa_in -type ptap -net}]
} {{bm::guardring: -around is required} {bm::guardring: -type accepts ptap or ntap, not 'pwell'} {bm::guardring: -net accepts a name of letters, digits and underscores that starts with a letter, not 'a b'} {bm::guardring: -net needs a value; the options are -around, -type, -net}}
