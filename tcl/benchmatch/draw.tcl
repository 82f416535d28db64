# ----------------------------------------------------------------------
# draw.tcl   painting plans into Magic cells
# ----------------------------------------------------------------------

namespace eval bm::draw {
    # Magic layer of each plan layer
    variable layers [dict create ndiff ndiff ndiffc ndiffc pdiff pdiff pdiffc pdiffc \
                         psd psd psc psc nsd nsd nsc nsc nwell nwell poly poly pc pc \
                         li li mcon mcon m1 metal1 via via m2 metal2 via2 via2 m3 metal3]
    variable generator "tcl/benchmatch/leaf.tcl through bm::pair"

    # leaves drawn by the command now running, undone if it fails
    variable drawn {}
}

proc bm::draw::require_magic {command} {
    if {[info commands ::magic::paint] eq "" && [info commands ::paint] eq ""} {
        bm::refuse $command "(drawing)" "needs Magic with the sky130A technology; run it in magic -dnull"
    }
    if {[tech name] ne "sky130A"} {
        bm::refuse $command "(drawing)" "needs the sky130A technology, not '[tech name]'"
    }
}

proc bm::draw::search {args} {
    foreach folder $args {
        if {$folder ni [path search]} {
            addpath $folder
        }
    }
}

proc bm::draw::internal {nm} {
    if {$nm % 5 != 0} {
        error "bm::draw: $nm nm is off the 5 nm grid"
    }
    return [expr {$nm / 5}]i
}

proc bm::draw::box_at {x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
}

proc bm::draw::paint_shapes {shapes} {
    variable layers
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        box_at $x1 $y1 $x2 $y2
        paint [dict get $layers $layer]
    }
}

# cells in memory

# Magic answers the name of an existing cell, or 0.
proc bm::draw::exists {name} {
    expr {[cellname list exists $name] ne "0"}
}

proc bm::draw::parents {name} {
    if {![exists $name]} {
        return {}
    }
    lsearch -all -inline -not -exact [cellname list parents $name] $name
}

# Pending DRC work is finished before a cell is deleted, because Magic can keep
# a deleted cell on its pending list and crash in the next drc catchup.
proc bm::draw::forget {name} {
    if {[exists $name]} {
        drc catchup
        cellname delete $name
    }
    if {[exists $name]} {
        error "bm::draw: cell $name is in use by another cell and cannot be redrawn"
    }
}

# empty cell, replacing any of the name
proc bm::draw::fresh_cell {name} {
    forget $name
    cellname create $name
    load $name
    units internal
    snap internal
}

# files

proc bm::draw::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc bm::draw::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# target relative to folder
proc bm::draw::relative {target folder} {
    set to [file split [file normalize $target]]
    set from [file split [file normalize $folder]]
    set common 0
    while {$common < [llength $to] && $common < [llength $from]
           && [lindex $to $common] eq [lindex $from $common]} {
        incr common
    }
    set parts [concat [lrepeat [expr {[llength $from] - $common}] ..] [lrange $to $common end]]
    if {[llength $parts] == 0} {
        return .
    }
    return [file join {*}$parts]
}

# Magic writes a child's folder relative to where it was started but reads it
# relative to the parent's file, so every child folder is rewritten relative to
# the saved file. The cell then reopens from any working folder.
proc bm::draw::anchor_uses {path written_from} {
    set folder [file dirname $path]
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^use (\S+)( +)(\S+) (\S+)$} $line -> cell gap instance place]} {
            set place [file normalize [file join $written_from $place]]
            set line "use $cell$gap$instance [relative $place $folder]"
        }
        lappend lines $line
    }
    write_text $path [join $lines \n]
}

# Saves from inside folder, because Magic renames a cell saved under a path.
# The cell is then told its folder, so that a plain save by the user writes
# it there and not into Magic's working folder.
proc bm::draw::save_cell {name folder} {
    file mkdir $folder
    set path [file join $folder $name.mag]
    file delete $path
    set here [pwd]
    cd $folder
    try {
        save $name
    } finally {
        cd $here
    }
    if {![file exists $path]} {
        error "bm::draw: Magic did not save $name into $folder"
    }
    cellname filepath $name [file normalize $folder]
    anchor_uses $path $folder
    return $path
}

# contents and times of files
proc bm::draw::snapshot {paths} {
    set result {}
    foreach path $paths {
        if {[file exists $path]} {
            lappend result [list $path 1 [read_binary $path] [file mtime $path]]
        } else {
            lappend result [list $path 0 {} 0]
        }
    }
    return $result
}

proc bm::draw::read_binary {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    return $data
}

proc bm::draw::restore {snapshot} {
    foreach entry $snapshot {
        lassign $entry path existed data mtime
        if {!$existed} {
            file delete $path
            continue
        }
        set handle [open $path wb]
        puts -nonewline $handle $data
        close $handle
        file mtime $path $mtime
    }
}

# leaves

# Digest of a leaf's drawing, kept in the leaf as a property. A leaf whose
# digest differs was drawn by older code.
proc bm::draw::digest {shapes} {
    variable layers
    format %08x [zlib crc32 [list $shapes $layers]]
}

proc bm::draw::digest_of {path} {
    if {[regexp -line {^string digest (\S+)$} [read_text $path] -> value]} {
        return $value
    }
    return ""
}

# A leaf's timestamp is made from its digest and set in memory before the
# save, so the file, the cell in memory and every parent's record agree, and a
# leaf drawn again in another folder reads the same. Magic then reports a
# mismatch only for a drawing that has changed. A leaf is saved without
# checkpaint, so that make leaves redraws the same file.
proc bm::draw::stamp {digest} {
    set value [expr {"0x$digest" & 0x7fffffff}]
    expr {$value == 0 ? 1 : $value}
}

proc bm::draw::save_leaf {name folder digest} {
    cellname timestamp $name [stamp $digest]
    set path [save_cell $name $folder]
    set text [read_text $path]
    regsub {<< checkpaint >>\n(rect [-0-9 ]+\n)*} $text {} text
    write_text $path $text
    return $path
}

# Reads a leaf from its file, so that placing it never depends on the search path.
proc bm::draw::read_leaf {name path} {
    if {![exists $name]} {
        load $path
        if {![exists $name]} {
            error "bm::draw: Magic could not read $path"
        }
    }
    return $name
}

proc bm::draw::memory_digest {name} {
    load $name
    property digest
}

# Uses a leaf drawn by the current code, from the leaf folder, from memory or
# from folder, and draws it into folder when it is missing or older than its
# drawing code. A leaf kept in memory is saved into folder as well, so that
# every build folder holds the leaves its cells use.
proc bm::draw::leaf {command name shapes folder {force 0}} {
    variable generator
    variable drawn
    set digest [digest $shapes]
    set committed [file join [bm::leaf_dir] $name.mag]
    set built [file join $folder $name.mag]
    if {!$force} {
        if {[file exists $committed]} {
            if {[digest_of $committed] ne $digest} {
                bm::refuse $command "leaf $name" "in [bm::leaf_dir] is older than its drawing code; run make leaves"
            }
            return [read_leaf $name $committed]
        }
        if {[exists $name]} {
            if {[memory_digest $name] eq $digest} {
                if {![file exists $built] || [digest_of $built] ne $digest} {
                    save_leaf $name $folder $digest
                }
                return $name
            }
        } elseif {[file exists $built] && [digest_of $built] eq $digest} {
            return [read_leaf $name $built]
        }
    }
    set users [parents $name]
    if {[llength $users] > 0} {
        bm::refuse $command "leaf $name" "must be redrawn but is placed in [join $users {, }]"
    }
    drc off
    fresh_cell $name
    paint_shapes $shapes
    property generator $generator
    property digest $digest
    save_leaf $name $folder $digest
    lappend drawn $name
    return $name
}

proc bm::draw::leaf_names {dev w l {kinds {unit dummy end}}} {
    set names [dict create]
    foreach kind $kinds {
        dict set names $kind [bm::leaf::name $kind $dev $w $l]
    }
    set tap [dict get [bm::leaf::device bm::draw $dev] tap]
    dict set names tap [bm::leaf::tap_name $tap $w]
    return $names
}

# leaves of a pair
proc bm::draw::pair_leaves {command dev w l folder {force 0}} {
    set names [leaf_names $dev $w $l]
    foreach kind {unit dummy} {
        leaf $command [dict get $names $kind] [bm::leaf::unit_shapes $kind $dev $w $l] $folder $force
    }
    leaf $command [dict get $names end] [bm::leaf::end_shapes $dev $w] $folder $force
    set tap [dict get [bm::leaf::device bm::draw $dev] tap]
    leaf $command [dict get $names tap] [bm::leaf::tap_shapes $tap $w] $folder $force
    return $names
}

# leaves of a single device or a short row
proc bm::draw::device_leaves {command dev w l folder {force 0}} {
    set names [leaf_names $dev $w $l {finger end}]
    leaf $command [dict get $names finger] [bm::leaf::finger_shapes $dev $w $l] $folder $force
    leaf $command [dict get $names end] [bm::leaf::end_shapes $dev $w] $folder $force
    set tap [dict get [bm::leaf::device bm::draw $dev] tap]
    leaf $command [dict get $names tap] [bm::leaf::tap_shapes $tap $w] $folder $force
    return $names
}

# leaf instances, routing, ports and properties
proc bm::draw::planned_cell {name plan leaves nets folder {properties {}}} {
    drc off
    fresh_cell $name
    foreach instance [dict get $plan instances] {
        lassign $instance kind x y orientation
        box values 0 0 0 0
        getcell [dict get $leaves $kind] {*}$orientation child 0 0 parent [internal $x] [internal $y]
    }
    select clear
    paint_shapes [dict get $plan shapes]

    # one port a net, in the order of the roles
    set number 1
    set labelled {}
    dict for {role net} $nets {
        if {$net in $labelled || ![dict exists $plan labels $role]} {
            continue
        }
        lassign [dict get $plan labels $role] layer x1 y1 x2 y2
        box_at $x1 $y1 $x2 $y2
        label $net c [dict get $bm::draw::layers $layer]
        port make $number
        lappend labelled $net
        incr number
    }
    select clear
    dict for {key value} $properties {
        property $key $value
    }
    return [save_cell $name $folder]
}

# Runs body as one command: when it fails, every file it names is put back as
# it was, the cells it drew are removed, and a cell it replaced is read again
# from the first of the files.
proc bm::draw::transaction {name paths body} {
    variable drawn
    set drawn {}
    set before [snapshot $paths]
    set had [exists $name]
    if {[catch {uplevel 1 $body} message options]} {
        catch {forget $name}
        foreach leaf [lreverse $drawn] {
            catch {forget $leaf}
        }
        restore $before
        if {$had && [file exists [lindex $paths 0]]} {
            catch {load [lindex $paths 0]}
        }
        set drawn {}
        return -options $options $message
    }
    set drawn {}
    return $message
}

# leaves found from any working folder
if {[info commands ::addpath] ne "" && [info commands ::path] ne ""} {
    bm::draw::search [bm::leaf_dir]
}
