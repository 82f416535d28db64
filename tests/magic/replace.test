# ----------------------------------------------------------------------
# replace.test   second calls, placed cells and failed calls
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set folder [use_build replace]

proc state_of {paths} {
    lmap path $paths {
        if {[file exists $path]} {
            list [bm::draw::read_binary $path] [file mtime $path]
        } else {
            list missing
        }
    }
}

# placed in a parent

test replace-1.1 {a cell placed in another cell is refused with one line} {
    bm::pair held -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBAABBA
    bm::draw::fresh_cell holder
    box values 0 0 0 0
    getcell held
    bm::draw::save_cell holder $folder
    refusal {bm::pair held -dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern ABBA}
} {bm::pair: NAME 'held' is placed in holder; remove it there or choose another name}

test replace-1.2 {the refused call leaves both files and the placed cell as they were} {
    set paths [list [file join $folder held.mag] [file join $folder holder.mag]]
    set before [state_of $paths]
    set box [memory_bbox held]
    after 1100
    catch {bm::pair held -dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern ABBA}
    list [expr {[state_of $paths] eq $before}] [expr {[memory_bbox held] eq $box}] \
        [bm::draw::parents held] [unit_uses [file join $folder held.mag]]
} {1 1 holder 8}

# a call that fails part way

# The save of the pair itself is made to fail, after its new leaves are drawn
# and the old cell has been replaced in memory.
proc failing_save {name args} {
    rename ::bm::draw::save_cell ::bm::draw::real_save_cell
    proc ::bm::draw::save_cell {cell folder} [format {
        if {$cell eq {%s}} {
            error "planted save failure"
        }
        ::bm::draw::real_save_cell $cell $folder
    } $name]
    try {
        list [catch {bm::pair $name {*}$args} message] $message
    } finally {
        rename ::bm::draw::save_cell {}
        rename ::bm::draw::real_save_cell ::bm::draw::save_cell
    }
}

test replace-2.1 {a failed second call puts every file and the old cell back} {
    set leaves [lmap leaf {nfet_01v8_w0p6_l0p2 nfet_01v8_w0p6_l0p2_dummy nfet_01v8_w0p6_l0p2_end ptap_h0p6} {
        file join $folder $leaf.mag
    }]
    bm::pair solo -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBAABBA
    set paths [concat [list [file join $folder solo.mag]] $leaves]
    set before [state_of $paths]
    set box [memory_bbox solo]
    after 1100
    set outcome [failing_save solo -dev nfet_01v8 -w 0.6 -l 0.2 -nf 4 -pattern ABBA -dummies 1]
    list $outcome [expr {[state_of $paths] eq $before}] [expr {[memory_bbox solo] eq $box}] \
        [lmap leaf {nfet_01v8_w0p6_l0p2 ptap_h0p6} {bm::draw::exists $leaf}]
} {{1 {planted save failure}} 1 1 {0 0}}

test replace-2.2 {after the failure the same call succeeds} {
    bm::pair solo -dev nfet_01v8 -w 0.6 -l 0.2 -nf 4 -pattern ABBA -dummies 1
    list [file exists [file join $folder nfet_01v8_w0p6_l0p2.mag]] [drc_errors solo]
} {1 {}}

# names

test replace-3.1 {a pair named after its own leaf is refused and changes no file} {
    set leaf [file join $folder nfet_01v8_w0p6_l0p2.mag]
    set before [state_of [list $leaf]]
    set message [refusal {bm::pair nfet_01v8_w0p6_l0p2 -dev nfet_01v8 -w 0.6 -l 0.2 -nf 2 -pattern AB}]
    list [string match {bm::pair: NAME must differ from the names of its leaves*} $message] \
        [expr {[state_of [list $leaf]] eq $before}]
} {1 1}

# rings

test replace-4.1 {a pair drawn again loses its ring record, so it can be ringed again} {
    bm::pair ringed_again -dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern ABBA -dummies 1 -tap none
    bm::guardring -around ringed_again -type ptap
    set before [file exists [file join $folder ringed_again.rings]]
    bm::pair ringed_again -dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern ABBA -dummies 1 -tap none
    set after [file exists [file join $folder ringed_again.rings]]
    list $before $after [bm::guardring -around ringed_again -type ptap]
} {1 0 ringed_again}
