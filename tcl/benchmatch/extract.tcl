# ----------------------------------------------------------------------
# extract.tcl   flat copies of saved cells and their extraction in Magic
# ----------------------------------------------------------------------

# Errors are a shared part's (bm::layout::fail), without a command. A command
# that extracts asks for Magic itself (bm::draw::require_magic) first.
namespace eval bm::extract {}

# Scratch lies in the hidden folder .benchmatch of the build folder, a folder
# for each kind of run of a job (symmetry, ring), so that the files of a check
# that failed can all be read. A job that ends well removes its cell's folder.
proc bm::extract::scratch {job cell kind} {
    file join [bm::build_dir] .benchmatch $job $cell $kind
}

proc bm::extract::clean {job cell} {
    set root [file join [bm::build_dir] .benchmatch]
    file delete -force [file join $root $job $cell]

    # a folder that still holds another cell's scratch stays
    foreach folder [list [file join $root $job] $root] {
        catch {file delete $folder}
    }
}

# A copy of a saved cell, named ${cell}_saved, in folder with every use path
# made absolute. The check reads it instead of the cell, because a cell of the
# same name in Magic's memory can differ from its file. A child that Magic
# holds already (a leaf the package drew or read in this session) is used as
# it is in memory: given another path, Magic would rename the caller's child
# to NAME__0, and the caller's next save would name a cell with no file.
proc bm::extract::saved_copy {cell layout folder} {
    set from [file dirname [file normalize $layout]]
    set lines {}
    foreach line [split [bm::draw::read_text $layout] \n] {
        if {[regexp {^use (\S+)( +)(\S+)( (\S+))?$} $line -> child gap instance - place]} {
            if {$place eq ""} {
                set place .
            }
            if {[bm::draw::exists $child]} {
                set held [cellname list filepath $child]
                if {[file tail $held] eq $child} {
                    set held [file dirname $held]
                } else {
                    set held [pwd]
                }
                set line "use $child$gap$instance $held"
            } else {
                set line "use $child$gap$instance [file normalize [file join $from $place]]"
            }
        }
        lappend lines $line
    }
    set copy ${cell}_saved
    bm::draw::write_text [file join $folder $copy.mag] [join $lines \n]
    return $copy
}

# Flattens the saved cell as ${cell}_flat into an emptied folder and saves it
# there. Returns the flat layout, or for kind plain or coupling the netlist
# extracted from it. Both cells are removed afterwards. Labels maps names of
# the flat cell's labels onto port labels of other names (a parent's).
proc bm::extract::in_flat {cell layout folder kind {labels {}}} {
    set flat ${cell}_flat
    set copy ${cell}_saved
    set shown [cellname list window]
    foreach name [list $flat $copy] {
        bm::draw::forget $name
    }
    file delete -force $folder
    file mkdir $folder
    saved_copy $cell $layout $folder

    try {
        load [file join $folder $copy.mag]
        if {![bm::draw::exists $copy]} {
            bm::layout::fail "Magic could not read $layout"
        }
        select top cell
        flatten $flat
        select clear
        load $flat
        set here [pwd]
        cd $folder
        try {
            save $flat
        } finally {
            cd $here
        }
        set path [file join $folder $flat.mag]
        if {![file isfile $path]} {
            bm::layout::fail "Magic did not save $flat into $folder"
        }
        if {[dict size $labels] > 0} {
            relabel $path $labels
            bm::draw::forget $flat
            load $path
        }
        if {$kind eq "layout"} {
            return $path
        }
        return [extract_netlist $flat $folder $kind]
    } finally {
        if {$shown ni [list "" "(UNNAMED)" $flat $copy] && [bm::draw::exists $shown]} {
            load $shown
        }
        foreach name [list $flat $copy] {
            bm::draw::forget $name
        }
    }
}

# Renames the labels of a saved flat cell that labels names and makes each a
# port, numbered after the cell's last port. Magic's flatten keeps a child's
# port as a plain label named INSTANCE.PORT.
proc bm::extract::relabel {path labels} {
    set text [bm::draw::read_text $path]
    set number 0
    foreach {- value} [regexp -all -inline -line {^port ([0-9]+) } $text] {
        set number [expr {max($number, $value)}]
    }
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(rlabel \S+ (s )?[-0-9]+ [-0-9]+ [-0-9]+ [-0-9]+ [0-9]+ )(\S+)$} $line -> head - name]
            && [dict exists $labels $name]} {
            lappend lines $head[dict get $labels $name] "port [incr number] nsew"
            continue
        }
        lappend lines $line
    }
    bm::draw::write_text $path [join $lines \n]
}

# Extracts the loaded flat cell into folder and writes its netlist: plain for
# device areas, coupling for every coupling capacitor. Returns the netlist.
proc bm::extract::extract_netlist {flat folder kind} {
    set netlist [file join $folder $flat.spice]
    file delete $netlist
    extract path $folder
    if {$kind eq "coupling"} {
        extract do coupling
    }
    extract all
    ext2spice lvs

    # ext2spice lvs sets the capacitance threshold to infinite, so cthresh 0
    # must follow it for the coupling netlist.
    if {$kind eq "coupling"} {
        ext2spice format ngspice
        ext2spice cthresh 0
    }
    ext2spice -p $folder -o $netlist
    if {![file isfile $netlist]} {
        bm::layout::fail "Magic wrote no netlist of $flat into $folder"
    }
    return $netlist
}
