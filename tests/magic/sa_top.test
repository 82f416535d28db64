# ----------------------------------------------------------------------
# sa_top.test   the sense amplifier drawn by layout/sa_top.tcl
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set folder [use_build sa_top]
set script [file join $::bm_test_root layout sa_top.tcl]
set schematic [file join $::bm_test_root spice sa_top.spice]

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

# The match of the test build against the schematic by signoff's extraction.
proc matches {} {
    set status [catch {exec signoff extract [file join tests cases sa_top sa_top.toml] sa_top 2>@1} output]
    if {$status || ![regexp {wrote build/extracted/sa_top.spice} $output]} {
        if {[regexp -line {^FAIL.*$} $output line]} {
            return $line
        }
        return "no match: [string range $output 0 200]"
    }
    return match
}

# The script run on another schematic; its error and whether sa_top is left.
proc drawn_from {path} {
    set ::env(BM_SA_TOP_SCHEMATIC) $path
    try {
        set message [refusal {uplevel #0 [list source $::script]}]
    } finally {
        unset ::env(BM_SA_TOP_SCHEMATIC)
    }
    list $message [file exists [file join $::folder sa_top.mag]] [bm::draw::exists sa_top]
}

# the drawn cell

test sa_top-1.1 {sa_top is clean in Magic's full rules} {
    uplevel #0 [list source $script]
    drc_errors sa_top
} {}

test sa_top-1.2 {sa_top matches design C of the schematic} {
    matches
} match

test sa_top-1.3 {every port has a pin on metal2 or metal3 at the ring's outer edge} {
    set text [read_file [file join $folder sa_top.mag]]
    set line [lindex [split [string trim [read_file [file join $folder sa_top.rings]]] \n] 1]
    lassign [lmap word [lrange $line 2 5] {expr {round($word * 1000)}}] left - right top
    set pins {}
    foreach {all layer x1 y1 x2 y2 net} [regexp -all -inline -line \
            {^rlabel (metal2|metal3) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        lassign [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * 5}}] x1 y1 x2 y2
        if {$x1 == $left || $x2 == $right || $y2 == $top} {
            lappend pins $net
        }
    }
    list [ports_of [file join $folder sa_top.mag]] [lsort $pins]
} {{VSS VDD VDD_CLK CLK INP INN OUTP OUTN} {CLK INN INP OUTN OUTP VDD VDD_CLK VSS}}

# the user's checks

test sa_top-2.1 {bm::check ring passes on sa_top} -body {
    refusal {bm::check ring sa_top}
} -result {accepted: }

test sa_top-2.2 {the centroid, mirror image, axis, wire and device figures of sa_top agree} -body {
    bm::keep_session {
        set result [list [bm::check::centroid sa_top] [bm::check::mirror sa_top] [bm::check::axis sa_top] \
                        [bm::check::wire sa_top] [bm::check::devices sa_top]]
        bm::extract::clean symmetry sa_top
    }
    set result
} -result {{} {} {} {} {}}

test sa_top-2.3 {bm::check symmetry passes on sa_top} -body {
    refusal {bm::check symmetry sa_top}
} -result {accepted: }

# refused inputs

test sa_top-3.1 {an input pair wider than bm::pair accepts stops the script in one line and leaves no sa_top} {
    set path [file join $folder wide.spice]
    write_file $path [regsub -all {(XINP\d\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+)w=4.6} [read_file $schematic] {\1w=200}]
    drawn_from $path
} {{bm::pair: -w accepts a length in um from 0.42 to 100 on the 0.005 um grid, not '200'} 0 0}

test sa_top-3.2 {a schematic without the tail stops the script in one line and leaves no sa_top} {
    set path [file join $folder tailless.spice]
    write_file $path [regsub -line {^XTAIL1 .*$} [read_file $schematic] {}]
    drawn_from $path
} {{sa_top: the schematic has no instance XTAIL1} 0 0}

test sa_top-3.3 {a committed ring leaf older than its drawing code stops the script in one line and leaves no sa_top} {
    set leaves [file join $folder leaves]
    file mkdir $leaves
    foreach path [glob [file join $::bm_test_root leaf *.mag]] {
        file copy -force $path $leaves
    }
    set corner [file join $leaves ptap_ring_corner.mag]
    write_file $corner [regsub -line {^string digest \S+$} [read_file $corner] {string digest 00000000}]
    set ::env(BM_LEAVES) $leaves
    try {
        set result [drawn_from $schematic]
    } finally {
        unset ::env(BM_LEAVES)
    }
    set result
} [list "bm::guardring: leaf ptap_ring_corner in [file join $folder leaves] is older than its drawing code; run make leaves" 0 0]

test sa_top-3.4 {a missing schematic stops the script in one line} {
    drawn_from [file join $folder none.spice]
} [list "sa_top: no schematic at [file join $folder none.spice]" 0 0]
