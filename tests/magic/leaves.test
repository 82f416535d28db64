# ----------------------------------------------------------------------
# leaves.test   committed leaves, their redraw and stale leaves
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

set committed [file join $::bm_test_root leaf]
set redrawn [file join $::bm_work leaves]
file delete -force $redrawn
file mkdir $redrawn

test leaves-1.1 {make leaves redraws every committed leaf exactly} {
    forget_all
    set saved [bm::leaf_dir]
    set ::env(BM_LEAVES) $redrawn
    set generator $bm::draw::generator
    source [file join $committed draw_leaves.tcl]
    set bm::draw::generator $generator
    set ::env(BM_LEAVES) $saved
    set differ {}
    foreach path [glob -directory $committed *.mag] {
        set twin [file join $redrawn [file tail $path]]
        if {![file exists $twin] || [read_file $twin] ne [read_file $path]} {
            lappend differ [file tail $path]
        }
    }
    set differ
} {}

test leaves-1.2 {the script draws no leaf that is not committed} {
    set extra {}
    foreach path [glob -directory $redrawn *.mag] {
        if {![file exists [file join $committed [file tail $path]]]} {
            lappend extra [file tail $path]
        }
    }
    set extra
} {}

test leaves-1.3 {every leaf names the script that drew it} {
    set unnamed {}
    foreach path [glob -directory $committed *.mag] {
        if {![regexp -line {^string generator leaf/draw_leaves.tcl$} [read_file $path]]} {
            lappend unnamed [file tail $path]
        }
    }
    set unnamed
} {}

test leaves-1.4 {the leaves of the input pair and of the pfet latch pair are committed} {
    lsort [lmap path [glob -directory $committed *.mag] {file tail $path}]
} {nfet_01v8_w1p0_l0p5.mag nfet_01v8_w1p0_l0p5_dummy.mag nfet_01v8_w1p0_l0p5_end.mag ntap_h2p0.mag ntap_ring_corner.mag ntap_ring_edge.mag pfet_01v8_w2p0_l0p15.mag pfet_01v8_w2p0_l0p15_dummy.mag pfet_01v8_w2p0_l0p15_end.mag ptap_h1p0.mag ptap_ring_corner.mag ptap_ring_edge.mag}

test leaves-1.5 {no leaf instances a kit cell or another cell} {
    set users {}
    foreach path [glob -directory $committed *.mag] {
        if {[regexp -line {^use } [read_file $path]]} {
            lappend users [file tail $path]
        }
    }
    set users
} {}

# leaves older than their drawing code

test leaves-2.1 {a leaf in the build folder drawn by older code is redrawn} {
    set stale [use_build stale]
    forget_all
    bm::pair pair_stale -dev nfet_01v8 -w 0.7 -l 0.25 -nf 2 -pattern AB
    set path [file join $stale nfet_01v8_w0p7_l0p25.mag]
    set fresh [read_file $path]
    forget_all
    set text $fresh
    regsub -line {^string digest \S+$} $text {string digest 00000000} text
    regsub -line {^rect .*$} $text {rect 0 0 1 1} text
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    bm::pair pair_stale -dev nfet_01v8 -w 0.7 -l 0.25 -nf 2 -pattern AB
    list [expr {[read_file $path] eq $fresh}] [drc_errors pair_stale]
} {1 {}}

test leaves-2.2 {a committed leaf drawn by older code is refused with one line} {
    set copy [file join $::bm_work old_leaves]
    file delete -force $copy
    file copy [file join $::bm_test_root leaf] $copy
    set path [file join $copy nfet_01v8_w1p0_l0p5_end.mag]
    set text [read_file $path]
    regsub -line {^string digest \S+$} $text {string digest 00000000} text
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    forget_all
    set saved [bm::leaf_dir]
    set ::env(BM_LEAVES) $copy
    try {
        set message [refusal {bm::pair pair_old -dev nfet_01v8 -w 1.0 -l 0.5 -nf 2 -pattern AB}]
    } finally {
        set ::env(BM_LEAVES) $saved
    }
    forget_all
    list $message [bm::draw::exists pair_old]
} [list "bm::pair: leaf nfet_01v8_w1p0_l0p5_end in [file join $::bm_work old_leaves] is older than its drawing code; run make leaves" 0]
