# ----------------------------------------------------------------------
# bundle.tcl   bm::bundle, a cell and its leaves in one folder
# ----------------------------------------------------------------------

namespace eval bm::bundle {}

# use lines of a saved cell as {number cell instance place}, place "" when the
# line names no folder
proc bm::bundle::uses {command path} {
    set result {}
    set number 0
    foreach line [split [bm::draw::read_text $path] \n] {
        incr number
        if {![string match "use *" $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] ni {3 4}} {
            error "$command: $path line $number is not a use line Magic writes: $line"
        }
        lassign $words -> cell instance place
        lappend result [list $number $cell $instance $place]
    }
    return $result
}

# Magic keeps one cell of a name, read from the folder of the first use line
# that names it, taken relative to the parent's file. A later line names no
# folder, and a cell named by none is read from beside the parent.
proc bm::bundle::child_file {command parent cell place known} {
    if {$place eq "" && [dict exists $known $cell]} {
        return [dict get $known $cell]
    }
    set folder [file dirname $parent]
    if {$place ne ""} {
        set folder [file normalize [file join $folder $place]]
    }
    set path [file join $folder $cell.mag]
    if {![file exists $path]} {
        error "$command: $cell, placed in [file tail $parent], is not at $path"
    }
    return $path
}

# Every file the bundle writes, as a dict of target path to its source, and
# each parent's use lines to drop the folder from. Refuses a target that holds
# another file of the same name.
proc bm::bundle::plan {command top folder} {
    set copies [dict create]
    set rewrites [dict create]
    set queue [list $top]
    set seen [list [file normalize $top]]
    set known [dict create]
    while {[llength $queue] > 0} {
        set queue [lassign $queue source]
        set target [file join $folder [file tail $source]]
        foreach use [uses $command $source] {
            lassign $use number cell instance place
            set child [file normalize [child_file $command $source $cell $place $known]]
            dict set known $cell $child
            if {$place ne ""} {
                dict lappend rewrites $target $number
            }
            if {$child in $seen} {
                continue
            }
            lappend seen $child
            set copy [file join $folder $cell.mag]
            if {$child ne [file normalize $copy]} {
                if {[file exists $copy] && [bm::draw::read_binary $copy] ne [bm::draw::read_binary $child]} {
                    error "$command: $copy differs from $child, which [file tail $source] places"
                }
                dict set copies $copy $child
            }
            lappend queue $child
        }
    }
    list $copies $rewrites
}

# use lines of a file without their folders
proc bm::bundle::drop_folders {path numbers} {
    set lines [split [bm::draw::read_text $path] \n]
    foreach number $numbers {
        set index [expr {$number - 1}]
        lassign [regexp -all -inline {\S+} [lindex $lines $index]] -> cell instance
        lset lines $index "use $cell $instance"
    }
    bm::draw::write_text $path [join $lines \n]
}

# Copies every cell that NAME places, at any depth, beside NAME in the build
# folder and drops the folders from the use lines, so the folder can be moved
# or copied as one. Only files change; a cell open in Magic keeps the folders
# it was read from until it is read again.
proc bm::bundle {name args} {
    set command bm::bundle
    bm::check_name $command NAME $name
    if {[llength $args] > 0} {
        bm::refuse $command [lindex $args 0] "is not an option; bm::bundle takes a cell name only"
    }
    set folder [bm::build_dir]
    set top [file join $folder $name.mag]
    if {![file exists $top]} {
        error "$command: no layout of $name at $top"
    }
    lassign [bundle::plan $command $top $folder] copies rewrites

    set paths [concat [dict keys $copies] [dict keys $rewrites]]
    set snapshot [bm::draw::snapshot $paths]
    try {
        dict for {copy source} $copies {
            file copy -force $source $copy
        }
        dict for {path numbers} $rewrites {
            bundle::drop_folders $path $numbers
        }
    } on error {message options} {
        bm::draw::restore $snapshot
        return -options $options $message
    }
    puts "$command: $name with [dict size $copies] cells copied beside it in $folder"
    return [lsort [lmap path [dict keys $copies] {file tail $path}]]
}
