# ----------------------------------------------------------------------
# rings.test   guard rings, their check and their refusals
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set folder [use_build rings]
set input_pair {-dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBAABBA -dummies 2}
set pfet_pair {-dev pfet_01v8 -w 2.0 -l 0.15 -nf 4 -pattern ABBA -dummies 1}

# The match of a cell against its hand schematic by signoff's extraction.
proc matches {cell} {
    set status [catch {exec signoff extract [file join tests cases rings rings.toml] $cell 2>@1} output]
    if {$status || ![regexp "wrote build/extracted/$cell.spice" $output]} {
        if {[regexp -line {^FAIL.*$} $output line]} {
            return $line
        }
        return "no match: [string range $output 0 200]"
    }
    return match
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Contents and times of every file in the build folder.
proc folder_state {} {
    lmap path [lsort [glob -nocomplain -directory $::folder *]] {
        if {[file isdirectory $path]} continue
        list [file tail $path] [file mtime $path] [read_file $path]
    }
}

# The first ring of a cell's record: type, net, outer and inner boxes in nm.
proc ring_of {cell} {
    set line [lindex [split [string trim [read_file [file join $::folder $cell.rings]]] \n] 1]
    set values [lmap word [lrange $line 2 end] {expr {round($word * 1000)}}]
    list [lindex $line 0] [lindex $line 1] [lrange $values 0 3] [lrange $values 4 7]
}

# A flat copy of a ringed cell under a new name, with its log and record.
proc flat_ringed {cell name} {
    load $cell
    select top cell
    bm::draw::forget $name
    flatten $name
    select clear
    load $name
    bm::draw::save_cell $name $::folder
    foreach extension {positions rings} {
        set text [read_file [file join $::folder $cell.$extension]]
        regsub -all -line "^$cell $cell " $text "$name $name " text
        write_file [file join $::folder $name.$extension] $text
    }
    return $name
}

# Erases every layer of a flat copy inside a box in nm and saves it, then
# writes its log and record again so that they stay newer than the layout.
proc cut {name x1 y1 x2 y2} {
    load $name
    bm::draw::box_at $x1 $y1 $x2 $y2
    erase
    select clear
    bm::draw::save_cell $name $::folder
    foreach extension {positions rings} {
        set path [file join $::folder $name.$extension]
        write_file $path [read_file $path]
    }
}

# The place of a reported break, in nm.
proc break_at {message} {
    if {![regexp {at x (-?[0-9.]+) y (-?[0-9.]+) um} $message -> x y]} {
        return ""
    }
    list [expr {round($x * 1000)}] [expr {round($y * 1000)}]
}

proc within {point x1 y1 x2 y2} {
    lassign $point x y
    expr {$point ne "" && $x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2}
}

# rings as drawn

test rings-1.1 {a ptap ring around the input pair with its taps is clean and passes the ring check} {
    bm::pair ring_tap {*}$input_pair
    bm::guardring -around ring_tap -type ptap
    list [drc_errors ring_tap] [refusal {bm::check ring ring_tap}]
} {{} {accepted: }}

test rings-1.2 {a ptap ring around the pair drawn with -tap none meets every rule, latch-up included} {
    bm::pair ring_none {*}$input_pair -tap none
    bm::guardring -around ring_none -type ptap
    list [drc_errors ring_none] [refusal {bm::check ring ring_none}]
} {{} {accepted: }}

test rings-1.3 {an ntap ring around a pfet pair is clean and passes the ring check} {
    bm::pair ring_p {*}$pfet_pair
    bm::guardring -around ring_p -type ntap
    list [drc_errors ring_p] [refusal {bm::check ring ring_p}]
} {{} {accepted: }}

test rings-1.4 {an ntap ring around a pfet pair drawn with -tap none meets every rule} {
    bm::pair ring_p_none {*}$pfet_pair -tap none
    bm::guardring -around ring_p_none -type ntap
    list [drc_errors ring_p_none] [refusal {bm::check ring ring_p_none}]
} {{} {accepted: }}

test rings-1.5 {the ringed pairs match their schematics, the tapless pairs by the ring's body tie} {
    lmap cell {ring_tap ring_none ring_p ring_p_none} {matches $cell}
} {match match match match}

test rings-1.6 {the ring joins the port b of the taps and labels a port b of its own without them} {
    list [ports_of [file join $folder ring_tap.mag]] [ports_of [file join $folder ring_none.mag]]
} {{da ga db gb s b} {da ga db gb s b}}

test rings-1.7 {the log keeps every device, is not older than the layout, and the pair stays symmetric} {
    bm::pair ring_log {*}$input_pair
    set log [file join $folder ring_log.positions]
    set before [read_file $log]
    bm::guardring -around ring_log -type ptap
    list [expr {[read_file $log] eq $before}] \
        [expr {[file mtime $log] >= [file mtime [file join $folder ring_log.mag]]}] \
        [llength [split [string trim $before] \n]] \
        [bm::check::centroid ring_log] [bm::check::mirror ring_log] [bm::check::wire ring_log]
} {1 1 25 {} {} {}}

test rings-1.8 {the ring keeps the kit's spacing: tap 0.27 um from diffusion, metal1 0.14 um from metal1} {
    lassign [ring_of ring_none] type net outer inner
    set layout [bm::layout::read_mag [bm::extract::in_flat ring_none [file join $folder ring_none.mag] \
                                         [file join $folder scratch spacing] layout]]
    lassign $inner x1 y1 x2 y2
    set near [dict create diffusion {} metal1 {}]
    foreach rect [dict get $layout rects] {
        lassign [lmap value [lrange $rect 1 4] {expr {$value * 5}}] u1 v1 u2 v2
        if {$u1 < $x1 || $u2 > $x2 || $v1 < $y1 || $v2 > $y2} {
            continue
        }
        foreach class {diffusion metal1} {
            if {$class in [bm::ring::classes [lindex $rect 0]]} {
                dict lappend near $class [expr {min($u1 - $x1, $x2 - $u2, $v1 - $y1, $y2 - $v2)}]
            }
        }
    }
    list [expr {[tcl::mathfunc::min {*}[dict get $near diffusion]] >= [bm::rules::nm difftap.3]}] \
        [expr {[tcl::mathfunc::min {*}[dict get $near metal1]] + [bm::rules::nm ring_band_from] >= [bm::rules::nm m1.2]}]
} {1 1}

test rings-1.9 {a ptap ring on its own net around the ntap ring is clean and both rings pass} {
    bm::pair ring_both {*}$pfet_pair
    bm::guardring -around ring_both -type ntap
    bm::guardring -around ring_both -type ptap -net sub
    list [drc_errors ring_both] [refusal {bm::check ring ring_both}] [llength [bm::ring::read_record [file join $folder ring_both.rings]]]
} {{} {accepted: } 2}

# rings that must fail

test rings-2.1 {a gap cut into one edge of a flat copy is clean for Magic but fails the ring check} -body {
    flat_ringed ring_tap cut_edge
    lassign [ring_of cut_edge] type net outer inner
    set middle [expr {([lindex $inner 0] + [lindex $inner 2]) / 2 / 5 * 5}]
    cut cut_edge [expr {$middle - 180}] [lindex $inner 3] [expr {$middle + 180}] [lindex $outer 3]
    set message [refusal {bm::check ring cut_edge}]
    list [drc_errors cut_edge] $message \
        [within [break_at $message] [expr {$middle - 180}] [lindex $inner 3] [expr {$middle + 180}] [lindex $outer 3]]
} -match glob -result {{} {bm::check ring: cut_edge ptap ring on b has a break in its tap diffusion at x * y * um} 1}

test rings-2.2 {a gap at a corner fails the ring check at the corner} -body {
    flat_ringed ring_none cut_corner
    lassign [ring_of cut_corner] type net outer inner
    lassign $outer u1 v1 u2 v2
    set side [bm::rules::nm ring_width]
    cut cut_corner [expr {$u2 - $side}] [expr {$v2 - $side}] $u2 $v2
    set message [refusal {bm::check ring cut_corner}]
    list $message [within [break_at $message] [expr {$u2 - $side}] [expr {$v2 - $side}] $u2 $v2]
} -match glob -result {{bm::check ring: cut_corner ptap ring on b has a break in its tap diffusion at x * y * um} 1}

test rings-2.3 {a gap in the metal1 band alone fails the ring check} -body {
    flat_ringed ring_none cut_band
    lassign [ring_of cut_band] type net outer inner
    lassign $inner x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2 / 5 * 5}]
    load cut_band
    bm::draw::box_at [expr {$x2 + 60}] [expr {$middle - 100}] [expr {$x2 + 350}] [expr {$middle + 100}]
    erase metal1
    select clear
    bm::draw::save_cell cut_band $folder
    foreach extension {positions rings} {
        set path [file join $folder cut_band.$extension]
        write_file $path [read_file $path]
    }
    refusal {bm::check ring cut_band}
} -match glob -result {bm::check ring: cut_band ptap ring on b has a break in its metal1 band at x * y * um}

test rings-2.4 {a ring whose port label is removed is untied} {
    flat_ringed ring_none untied
    set path [file join $folder untied.mag]
    set text [read_file $path]
    regsub -line {^rlabel metal1 [-0-9 ]+ b\nport [0-9]+.*\n} $text {} text
    write_file $path $text
    foreach extension {positions rings} {
        set log [file join $folder untied.$extension]
        write_file $log [read_file $log]
    }
    refusal {bm::check ring untied}
} {bm::check ring: untied ptap ring on b is not tied: the layout has no port label b}

test rings-2.5 {a device moved outside the ring in the log fails} -body {
    foreach extension {mag positions rings} {
        file copy -force [file join $folder ring_tap.$extension] [file join $folder moved.$extension]
    }
    set log [file join $folder moved.positions]
    set lines [split [string trim [read_file $log]] \n]
    set first [lindex $lines 1]
    lset first 0 moved
    lset first 1 moved
    lset first 7 30.000
    set rest [lmap line [lrange $lines 2 end] {string map {ring_tap moved} $line}]
    write_file $log [join [concat [lrange $lines 0 0] [list $first] $rest] \n]\n
    refusal {bm::check ring moved}
} -match glob -result {bm::check ring: moved ptap ring on b does not enclose device * of group moved at x 30.000 y * um (inner box *)}

test rings-2.6 {a missing cell fails} {
    string match {bm::check ring: no layout of absent at *} [refusal {bm::check ring absent}]
} 1

test rings-2.7 {a garbled ring record fails} -body {
    foreach extension {mag positions rings} {
        file copy -force [file join $folder ring_tap.$extension] [file join $folder garbled.$extension]
    }
    set log [file join $folder garbled.positions]
    write_file $log [string map {ring_tap garbled} [read_file $log]]
    set record [file join $folder garbled.rings]
    write_file $record "[read_file $record]ptap b -0.850 wide\n"
    refusal {bm::check ring garbled}
} -match glob -result {bm::check ring: * line 3 has 4 fields, not 10: ptap b -0.850 wide}

test rings-2.8 {a garbled layout fails before Magic reads it} -body {
    set path [file join $folder garbled.mag]
    write_file [file join $folder garbled.rings] [read_file [file join $folder ring_tap.rings]]
    set text [read_file $path]
    regsub {<< metal1 >>\n} $text "<< metal1 >>\nrect 0 0 ten 10\n" text
    write_file $path $text
    foreach extension {positions rings} {
        set log [file join $folder garbled.$extension]
        write_file $log [read_file $log]
    }
    refusal {bm::check ring garbled}
} -match glob -result {bm::check ring: *garbled.mag line * is not a rect of four whole numbers: rect 0 0 ten 10}

test rings-2.9 {a ring record older than its layout is read, and the layout is judged as it stands} {
    bm::pair ring_again {*}$input_pair
    bm::guardring -around ring_again -type ptap
    set layout [file join [bm::build_dir] ring_again.mag]
    file mtime $layout [expr {[file mtime [file join [bm::build_dir] ring_again.rings]] + 2}]
    refusal {bm::check ring ring_again}
} {accepted: }

test rings-2.11 {a pair drawn again has no ring record, and the check says so} -body {
    bm::pair ring_redrawn {*}$input_pair
    bm::guardring -around ring_redrawn -type ptap
    bm::pair ring_redrawn {*}$input_pair
    refusal {bm::check ring ring_redrawn}
} -match glob -result {bm::check ring: no ring record of ring_redrawn at *}

# Edge pieces of a ringed cell's saved layout: instance name and box in nm,
# unturned pieces only (the bottom and top sides).
proc edge_pieces {cell} {
    set result {}
    foreach {all leaf name c f} [regexp -all -inline -line \
            {^use (\S+_ring_edge) +(\S+).*\n(?:timestamp.*\n)?transform 1 0 (-?[0-9]+) 0 1 (-?[0-9]+)$} \
            [read_file [file join $::folder $cell.mag]]] {
        set x [expr {$c * 5}]
        set y [expr {$f * 5}]
        lappend result [list $name $x $y [expr {$x + [bm::rules::nm ring_piece]}] [expr {$y + [bm::rules::nm ring_width]}]]
    }
    return $result
}

# Cells that a saved cell places but neither the build folder nor the leaf
# folder holds, as a fresh Magic would miss them.
proc unfound_uses {cell} {
    set missing {}
    foreach {all child} [regexp -all -inline -line {^use (\S+) } [read_file [file join $::folder $cell.mag]]] {
        if {![file exists [file join $::folder $child.mag]] && ![file exists [file join [bm::leaf_dir] $child.mag]]} {
            lappend missing $child
        }
    }
    lsort -unique $missing
}

test rings-2.12 {one ring edge deleted by hand (select, delete, save) is found at its place} -body {
    bm::mirror hand_tail -dev nfet_01v8 -ratio 1:2 -pattern centroid
    bm::guardring -around hand_tail -type ptap
    set pieces [lsort -integer -index 2 [edge_pieces hand_tail]]
    set top [lsearch -all -inline -index 2 $pieces [lindex $pieces end 2]]
    set piece [lindex [lsort -integer -index 1 $top] [expr {[llength $top] / 2}]]
    after 1100

    # as in a session started in the build folder, where Magic's save writes
    set here [pwd]
    cd $folder
    try {
        load hand_tail
        select cell [lindex $piece 0]
        delete
        select clear
        save
    } finally {
        cd $here
    }
    set message [refusal {bm::check ring hand_tail}]
    list [llength $pieces] $message [within [break_at $message] {*}[lrange $piece 1 4]] \
        [expr {[file mtime [file join $folder hand_tail.mag]] > [file mtime [file join $folder hand_tail.rings]]}] \
        [unfound_uses hand_tail]
} -match glob -result {* {bm::check ring: hand_tail ptap ring on b has a break in its tap diffusion at x * y * um} 1 1 {}}

test rings-2.14 {the ring of a cell edited by hand is still its ring for bm::guardring} {
    refusal {bm::guardring -around hand_tail -type ptap}
} {bm::guardring: -type 'hand_tail' already has a ptap ring; draw the cell again to change it}

test rings-2.13 {a ringed cell drawn again under its name says in one line that it drops its ring} -body {
    bm::mirror redrawn_tail -dev nfet_01v8 -ratio 1:2 -pattern centroid
    bm::guardring -around redrawn_tail -type ptap
    bm::mirror redrawn_tail -dev nfet_01v8 -ratio 1:2 -pattern centroid
    list [file exists [file join $folder redrawn_tail.rings]] [refusal {bm::check ring redrawn_tail}]
} -match glob -output "*bm::mirror: redrawn_tail is drawn again without its ptap ring on b;\
    bm::guardring -around redrawn_tail -type ptap draws it again\n*" -result {0 {bm::check ring: no ring record of redrawn_tail at *}}

# The package is copied and patched, and the copy draws in a Magic of its own.
test rings-2.10 {a copy of the package patched with ring_gap draws a ring that is clean but fails the check} -body {
    set copy [file join $::bm_work ring_patched]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $::bm_test_root tcl] [file join $::bm_test_root leaf] [file join $::bm_test_root tests] $copy
    exec patch -s -p1 -d $copy < [file join $::bm_test_root tests faults ring_gap.patch]
    set script [file join $copy gap.tcl]
    set handle [open $script w]
    puts $handle "set ::bm_test_root [list $copy]"
    puts $handle "source [list [file join $copy tests magic common.tcl]]"
    puts $handle "bm::pair gapped $input_pair"
    puts $handle "bm::guardring -around gapped -type ptap"
    puts $handle {puts "DRC: [drc_errors gapped]"}
    puts $handle {catch {bm::check ring gapped} message}
    puts $handle {puts "RESULT: $message"}
    puts $handle exit
    close $handle
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set output [exec env TCLLIBPATH=[file join $copy tcl] BM_BUILD=[file join $copy build] \
                    magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1]
    regexp -line {^DRC: (.*)$} $output -> errors
    regexp -line {^RESULT: (.*)$} $output -> message
    list $errors $message
} -match glob -result {{} {bm::check ring: gapped ptap ring on b has a break in its tap diffusion at x * y * um}}

# refused calls

set refused {
    1 {bm::guardring -around absent -type ptap}           {bm::guardring: -around names no cell in the build folder * 'absent'}
    2 {bm::guardring -around ring_log -type pwell}        {bm::guardring: -type accepts ptap or ntap, not 'pwell'}
    3 {bm::guardring -around ring_log -type ptap -net 9b} {bm::guardring: -net accepts a name *, not '9b'}
    4 {bm::guardring -around hollow -type ptap}           {bm::guardring: -around 'hollow' holds no device or diffusion to guard}
    5 {bm::guardring -around ring_log -type ptap}         {bm::guardring: -type 'ring_log' already has a ptap ring; draw the cell again to change it}
    6 {bm::guardring -around plain_n -type ntap}          {bm::guardring: -type ntap fills its inside with nwell, so it cannot guard plain_n, which holds *}
    7 {bm::guardring -around ring_log}                    {bm::guardring: -type is required}
    8 {bm::guardring -around ring_log -type ptap -size 2} {bm::guardring: -size is not an option; *}
    9 {bm::guardring -around "a b" -type ptap}            {bm::guardring: -around accepts a name *}
}
bm::draw::fresh_cell hollow
bm::draw::box_at 0 0 1000 1000
paint metal1
bm::draw::save_cell hollow $folder
bm::pair plain_n -dev nfet_01v8 -w 1.0 -l 0.5 -nf 2 -pattern AB
foreach {number call result} $refused {
    test rings-4.$number "refused: $call" -body {
        set before [folder_state]
        after 1100
        set message [refusal $call]
        list $message [expr {[folder_state] eq $before}]
    } -match glob -result [list $result 1]
}

test rings-4.10 {a refused ring leaves the cell in memory as it was} {
    set box [memory_bbox plain_n]
    catch {bm::guardring -around plain_n -type ntap}
    expr {[memory_bbox plain_n] eq $box}
} 1

# the input pair of the layout build

test rings-3.1 {sa_in as built is closed in its ring, tied to b, with every device inside} {
    set saved $::env(BM_BUILD)
    set ::env(BM_BUILD) [file join $::bm_test_root build mag]
    try {
        refusal {bm::check ring sa_in}
    } finally {
        set ::env(BM_BUILD) $saved
    }
} {accepted: }
