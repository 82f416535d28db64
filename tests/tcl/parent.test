# ----------------------------------------------------------------------
# parent.test   parent logs, placement settings and the axis figure
# ----------------------------------------------------------------------

source [file join $::bm_test_root tests common.tcl]

# Runs script with BM_BUILD set to a fresh folder that holds the child kid
# and a parent par made of lines. The child's log is dated a second after
# its layout.
proc in_parent {lines script} {
    set folder [file join $::bm_test_root build tests parent]
    file delete -force $folder
    file mkdir $folder
    foreach name {kid.mag kid.positions} {
        file copy [file join $::bm_test_root tests cases parent $name] $folder
    }
    file mtime [file join $folder kid.positions] [expr {[file mtime [file join $folder kid.mag]] + 1}]
    if {$lines ne ""} {
        bm::draw::write_text [file join $folder par.mag] "magic\ntech sky130A\ntimestamp 1\n[join $lines \n]\n<< end >>\n"
    }
    set saved [expr {[info exists ::env(BM_BUILD)] ? $::env(BM_BUILD) : ""}]
    set ::env(BM_BUILD) $folder
    try {
        uplevel 1 $script
    } finally {
        set ::env(BM_BUILD) $saved
    }
}

# lines of one use of kid with its transform
proc use {instance args} {
    list "use kid  $instance ." "timestamp 1" "transform [join $args]" "box 0 0 40 90"
}

proc properties {args} {
    concat [list "<< properties >>"] [lmap {key value} $args {string cat "string " $key " " $value}]
}

# rows of par's log written by bm::positions, without the header
proc rows {} {
    bm::positions par
    set text [bm::draw::read_text [file join $::env(BM_BUILD) par.positions]]
    lmap line [lrange [split [string trim $text] \n] 1 end] {regexp -all -inline {\S+} $line}
}

# device, x and y of each row
proc places {} {
    lmap row [rows] {lrange $row 2 2}[list " " [lindex $row 7] [lindex $row 8]]
}

# log rows

test parent-1.1 {an instance as drawn keeps the child's rows, moved by its offset, under the instance's name} {
    in_parent [use one 1 0 200 0 1 300] {
        lmap row [rows] {join [lreplace $row 4 6] " "}
    }
} {{par one D1 dummy 2.100 3.500 s s s y} {par one A1 finger 3.000 3.500 ga da s y} {par one B1 finger 4.000 3.500 gb db s y} {par one B2 finger 5.000 3.500 gb db s y} {par one A2 finger 6.000 3.500 ga da s y}}

test parent-1.2 {MY flips x about the origin before the offset} {
    in_parent [use one -1 0 500 0 1 0] {
        lmap row [rows] {lrange $row 7 8}
    }
} {{4.900 0.500} {4.000 0.500} {3.000 0.500} {2.000 0.500} {1.000 0.500}}

test parent-1.3 {MX flips y about the origin before the offset} {
    in_parent [use one 1 0 0 0 -1 300] {
        lmap row [rows] {lrange $row 7 8}
    }
} {{0.100 2.500} {1.000 2.500} {2.000 2.500} {3.000 2.500} {4.000 2.500}}

test parent-1.4 {R180 flips both} {
    in_parent [use one -1 0 500 0 -1 300] {
        lmap row [rows] {lrange $row 7 8}
    }
} {{4.900 2.500} {4.000 2.500} {3.000 2.500} {2.000 2.500} {1.000 2.500}}

# x, y and run of each row of kid placed by a transform of a b d e, offset 5 um in x
proc turned {a b d e} {
    in_parent [use one $a $b 500 $d $e 0] {
        lmap row [rows] {list {*}[lrange $row 7 8] [lindex $row 12]}
    }
}

test parent-1.10 {R90 takes x to y and y to -x, and the fingers run along x} {
    turned 0 -1 1 0
} {{4.500 0.100 x} {4.500 1.000 x} {4.500 2.000 x} {4.500 3.000 x} {4.500 4.000 x}}

test parent-1.11 {R270 takes x to -y and y to x} {
    turned 0 1 -1 0
} {{5.500 -0.100 x} {5.500 -1.000 x} {5.500 -2.000 x} {5.500 -3.000 x} {5.500 -4.000 x}}

test parent-1.12 {90h takes x to -y and y to -x} {
    turned 0 -1 -1 0
} {{4.500 -0.100 x} {4.500 -1.000 x} {4.500 -2.000 x} {4.500 -3.000 x} {4.500 -4.000 x}}

test parent-1.13 {270h takes x to y and y to x} {
    turned 0 1 1 0
} {{5.500 0.100 x} {5.500 1.000 x} {5.500 2.000 x} {5.500 3.000 x} {5.500 4.000 x}}

test parent-1.5 {an offset is read in the file's unit, 5 nm under magscale 1 2} {
    in_parent [concat {"magscale 1 2"} [use one 1 0 200 0 1 300]] {
        lrange [lindex [rows] 1] 7 8
    }
} {2.000 2.000}

test parent-1.6 {the net map renames mapped ports and leaves the others} {
    in_parent [concat [use one 1 0 0 0 1 0] [properties bm_place_one {nets {ga INP da X}}]] {
        lmap row [rows] {lrange $row 9 11}
    }
} {{s s s} {INP X s} {gb db s} {gb db s} {INP X s}}

test parent-1.7 {two instances keep their groups apart} {
    in_parent [concat [use left 1 0 0 0 1 0] [use right 1 0 1000 0 1 0]] {
        lsort -unique [lmap row [rows] {lindex $row 1}]
    }
} {left right}

test parent-1.8 {a group declared from two instances renumbers its transistors by side} {
    in_parent [concat [use left 1 0 -600 0 1 0] [use right -1 0 600 0 1 0] \
                   [properties bm_place_left {nets {ga GL da DL} group pair side A} \
                               bm_place_right {nets {ga GR da DR} group pair side B}]] {
        lmap row [rows] {join [list [lindex $row 1] [lindex $row 2] [lindex $row 3] [lindex $row 7] [lindex $row 9]]}
    }
} {{pair D1 dummy -5.900 s} {pair A1 finger -5.000 GL} {pair A2 finger -4.000 gb} {pair A3 finger -3.000 gb} {pair A4 finger -2.000 GL} {pair D2 dummy 5.900 s} {pair B1 finger 5.000 GR} {pair B2 finger 4.000 gb} {pair B3 finger 3.000 gb} {pair B4 finger 2.000 GR}}

test parent-1.9 {a log written by bm::positions is read back by the check's reader} {
    in_parent [concat [use left 1 0 -600 0 1 0] [use right -1 0 600 0 1 0] \
                   [properties bm_place_left {group pair side A} bm_place_right {group pair side B}]] {
        rows
        llength [bm::check::read_log [file join $::env(BM_BUILD) par.positions] par]
    }
} 10

# refused parents

proc refused {lines} {
    in_parent $lines {
        refusal {bm::positions par}
    }
}

test parent-2.1 {a transform of none of the eight orientations is refused} {
    refused [use one 1 1 0 0 1 0]
} {bm::positions: kid, placed as one in par, has transform 1 1 0 0 1 0, which is none of R0, MY, MX, R180, R90, R270, 90h, 270h}

test parent-2.2 {an array is refused} {
    refused [list "use kid  one ." "array 0 1 50 0 0 0" "timestamp 1" "transform 1 0 0 0 1 0" "box 0 0 40 90"]
} {bm::positions: instance one in par.mag line 5 is an array; place each copy with bm::place}

test parent-2.3 {a transform of five numbers is refused} {
    refused [list "use kid  one ." "transform 1 0 0 0 1"]
} {bm::positions: par.mag line 5 is not a transform of six whole numbers: transform 1 0 0 0 1}

test parent-2.4 {a use line without its transform is refused} {
    refused [list "use kid  one ."]
} {bm::positions: par.mag ends with a use line without its transform}

test parent-2.5 {a child without a log is refused} {
    in_parent [use one 1 0 0 0 1 0] {
        file delete [file join $::env(BM_BUILD) kid.positions]
        string match {bm::positions: kid, placed as one in par, has no position log at */kid.positions} \
            [refusal {bm::positions par}]
    }
} 1

test parent-2.6 {a child whose log is older than its layout is refused} {
    in_parent [use one 1 0 0 0 1 0] {
        set log [file join $::env(BM_BUILD) kid.positions]
        file mtime $log [expr {[file mtime $log] - 2}]
        string match {bm::positions: kid, placed as one in par, has a position log older than its layout *; draw kid again} \
            [refusal {bm::positions par}]
    }
} 1

test parent-2.7 {a child with a garbled log is refused in one line} {
    in_parent [use one 1 0 0 0 1 0] {
        set log [file join $::env(BM_BUILD) kid.positions]
        bm::draw::write_text $log "[bm::draw::read_text $log]kid kid A3 finger m 1.0 0.5 wide 0.5 ga da s y\n"
        string match {bm::positions: *kid.positions line 7 has x wide, not a number of um} [refusal {bm::positions par}]
    }
} 1

test parent-2.8 {a net map naming a port the child lacks is refused} {
    refused [concat [use one 1 0 0 0 1 0] [properties bm_place_one {nets {dc X}}]]
} {bm::positions: kid, placed as one in par, has a net map naming port dc, which it lacks; its ports are ga, da, s, db, gb}

test parent-2.9 {a property of an instance no longer placed is refused} {
    refused [concat [use one 1 0 0 0 1 0] [properties bm_place_two {nets {da X}}]]
} {bm::positions: par holds property bm_place_two of instance two, which it no longer places; remove the property}

test parent-2.10 {a garbled property is refused} {
    refused [concat [use one 1 0 0 0 1 0] [properties bm_place_one {nets {da X} group}]]
} {bm::positions: kid, placed as one in par, has a placement property that is not a list of keys and values: nets {da X} group}

test parent-2.11 {a group without its side is refused} {
    refused [concat [use one 1 0 0 0 1 0] [properties bm_place_one {group pair}]]
} {bm::positions: kid, placed as one in par, has group 'pair' and side ''; a declared group needs a name and side A or B}

test parent-2.12 {a declared group named like an instance's own group is refused} {
    refused [concat [use one 1 0 0 0 1 0] [use two 1 0 900 0 1 0] [properties bm_place_two {group one side B}]]
} {bm::positions: group one of instance two is also the name of an instance's own group}

test parent-2.13 {a parent that places nothing is refused} {
    refused [list "<< metal1 >>" "rect 0 0 10 10"]
} {bm::positions: par places no cell; place its children with bm::place}

test parent-2.14 {a missing parent and a stray option are refused} {
    in_parent "" {
        list [string match {bm::positions: no layout of par at *par.mag} [refusal {bm::positions par}]] \
            [refusal {bm::positions par -at 0}]
    }
} {1 {bm::positions: -at is not an option; bm::positions takes a cell name only}}

test parent-2.15 {a refused log leaves the log that was there} {
    in_parent [use one 1 0 0 0 1 0] {
        rows
        set log [file join $::env(BM_BUILD) par.positions]
        set before [bm::draw::read_text $log]
        file delete [file join $::env(BM_BUILD) kid.positions]
        refusal {bm::positions par}
        expr {[bm::draw::read_text $log] eq $before}
    }
} 1

# placement settings

proc settings {args} {
    in_parent "" {
        refusal {bm::parent::place_settings par kid $args}
    }
}

test parent-3.1 {good settings give the origin in nm and Magic's orientation} {
    in_parent "" {
        set settings [bm::parent::place_settings par kid {-at {-3.26 6.0} -orient MY -nets {da X} -group pair -side A}]
        lmap key {origin orient placement} {dict get $settings $key}
    }
} {{-3260 6000} h {nets {da X} group pair side A}}

test parent-3.2 {-at at 1000 um is taken, just past it refused} {
    list [string match {accepted: *} [settings -at {1000 -1000}]] [settings -at {1000.005 0}]
} {1 {bm::place: -at accepts a length in um from -1000 to 1000 on the 0.005 um grid, not '1000.005'}}

test parent-3.3 {-at off the grid or of one number is refused} {
    list [settings -at {0.002 0}] [settings -at 5]
} {{bm::place: -at accepts a length in um from -1000 to 1000 on the 0.005 um grid, not '0.002'} {bm::place: -at accepts x and y in um, each from -1000 to 1000 on the 0.005 um grid, not '5'}}

test parent-3.4 {-at is required} {
    settings -orient MX
} {bm::place: -at is required}

test parent-3.5 {an unknown orientation, or Magic's own keyword for a quarter turn, is refused} {
    list [settings -at {0 0} -orient R45] [settings -at {0 0} -orient 90]
} {{bm::place: -orient accepts R0, MY, MX, R180, R90, R270, 90h, 270h, not 'R45'} {bm::place: -orient accepts R0, MY, MX, R180, R90, R270, 90h, 270h, not '90'}}

test parent-3.13 {the quarter turns are given to Magic by its keywords, which turn clockwise} {
    in_parent "" {
        lmap orient {R90 R270 90h 270h} {
            dict get [bm::parent::place_settings par kid [list -at {0 0} -orient $orient]] orient
        }
    }
} {270 90 90h 270h}

test parent-3.6 {a net map naming a port the child lacks is refused} {
    settings -at {0 0} -nets {dc X}
} {bm::place: -nets names port 'dc', which 'kid' lacks; its ports are ga, da, s, db, gb}

test parent-3.7 {a net map of an odd count, a port named twice or a bad net is refused} {
    list [settings -at {0 0} -nets {da}] [settings -at {0 0} -nets {da X da Y}] [settings -at {0 0} -nets {da 1X}]
} {{bm::place: -nets accepts pairs of a port of 'kid' and a net of 'par', not 'da'} {bm::place: -nets names port 'da' twice} {bm::place: -nets maps port 'da' onto '1X', which is not a net name}}

test parent-3.8 {-group and -side go together, and a side is A or B} {
    list [settings -at {0 0} -group pair] [settings -at {0 0} -side A] [settings -at {0 0} -group pair -side C]
} {{bm::place: -group needs -side as well} {bm::place: -side needs -group as well} {bm::place: -side accepts A or B, not 'C'}}

test parent-3.9 {a child without a layout or a log is refused} {
    in_parent "" {
        set one [refusal {bm::parent::place_settings par nokid {-at {0 0}}}]
        file delete [file join $::env(BM_BUILD) kid.positions]
        set two [refusal {bm::parent::place_settings par kid {-at {0 0}}}]
        list [string match {bm::place: CHILD 'nokid' has no layout at *nokid.mag} $one] \
            [string match {bm::place: CHILD 'kid' has no position log at *kid.positions} $two]
    }
} {1 1}

test parent-3.10 {a parent that is its own child, or a cell with a log of its own, is refused} {
    in_parent "" {
        file copy [file join $::env(BM_BUILD) kid.mag] [file join $::env(BM_BUILD) pair.mag]
        file copy [file join $::env(BM_BUILD) kid.positions] [file join $::env(BM_BUILD) pair.positions]
        list [refusal {bm::parent::place_settings kid kid {-at {0 0}}}] \
            [refusal {bm::parent::place_settings pair kid {-at {0 0}}}]
    }
} {{bm::place: CHILD must differ from PARENT, not 'kid'} {bm::place: PARENT 'pair' is drawn by bm::pair or bm::mirror, not a parent; choose another name}}

test parent-3.11 {an instance name in use is refused} {
    in_parent [use one 1 0 0 0 1 0] {
        refusal {bm::parent::place_settings par kid {-at {0 0} -name one}}
    }
} {bm::place: -name 'one' is an instance of 'par' already}

test parent-3.12 {bm::place needs Magic after its settings} {
    in_parent "" {
        refusal {bm::place par kid -at {0 0}}
    }
} {bm::place: (drawing) needs Magic with the sky130A technology; run it in magic -dnull}

# axis, joint map and mirrored couples

proc finger {group device x {nets {}}} {
    set letter [string index $device 0]
    if {$nets eq ""} {
        set nets [dict get {A {ga da s} B {gb db s}} $letter]
    }
    lassign $nets gate drain source
    dict create line 0 cell par group $group device $device letter $letter role finger \
        model sky130_fd_pr__nfet_01v8 w 1.0 l 0.5 x $x y 0.5 gate $gate drain $drain source $source run y
}

# two groups of ABBA, the second moved right by shift um
proc axis_of {shift} {
    set groups [dict create]
    foreach group {one two} offset [list 0 $shift] {
        dict set groups $group [lmap {device x} {A1 -1.5 B1 -0.5 B2 0.5 A2 1.5} {
            finger $group $device [expr {$x + $offset}]
        }]
    }
    bm::check::disagreement [bm::check::axis_figures par $groups]
}

test parent-4.1 {groups on one axis agree} {
    axis_of 0
} {}

test parent-4.2 {a group 0.0018 um right leaves each 0.0009 um from the axis and passes} {
    axis_of 0.0018
} {}

test parent-4.3 {a group 0.0022 um right leaves each 0.0011 um from the axis and fails} {
    axis_of 0.0022
} {bm::check symmetry: one axis of one and par is 0.0000 um against 0.0011 um, more than 0.001 um apart}

test parent-4.4 {a group 0.0022 um left fails as well} {
    axis_of -0.0022
} {bm::check symmetry: one axis of one and par is 0.0000 um against -0.0011 um, more than 0.001 um apart}

test parent-4.5 {the maps of two groups are joined, and a net mapped two ways is refused} {
    list [lsort -stride 2 [bm::check::joint_map {one {X Y Y X s s} two {LP LN LN LP X Y Y X}}]] \
        [refusal {bm::check::joint_map {one {X Y Y X} two {X Z Z X}}}]
} {{LN LP LP LN X Y Y X s s} {bm::check symmetry: group one maps net X onto Y and group two onto Z}}

test parent-4.6 {two mirrored children of one group pair each finger with the one at its image} {
    set fingers [list [finger pair A1 -2 {GL DL s}] [finger pair A2 -1 {HL EL s}] \
                     [finger pair B2 1 {HR ER s}] [finger pair B1 2 {GR DR s}]]
    list [lsort -stride 2 [bm::check::mirror_map pair $fingers]] [bm::check::net_pairs $fingers]
} {{DL DR DR DL EL ER ER EL GL GR GR GL HL HR HR HL s s} {{GL GR} {DL DR} {HL HR} {EL ER}}}

test parent-4.7 {the same fingers off their images are compared all with all, and refused} {
    set fingers [list [finger pair A1 -2 {GL DL s}] [finger pair A2 -1 {HL EL s}] \
                     [finger pair B2 1.5 {HR ER s}] [finger pair B1 2 {GR DR s}]]
    refusal {bm::check::mirror_map pair $fingers}
} {bm::check symmetry: group pair maps net GL onto both GR and HR}

# labels of a flat parent

test parent-5.1 {a child's port labels in a flat copy become the parent's ports} {
    set path [file join $::bm_test_root build tests parent_flat.mag]
    bm::draw::write_text $path "magic\ntech sky130A\n<< labels >>\nrlabel metal2 0 0 4 10 0 one.da\nrlabel metal2 0 20 4 30 0 OUT\nport 3 nsew\nrlabel metal2 0 40 4 50 0 one.note\n<< end >>\n"
    bm::extract::relabel $path {one.da X}
    bm::draw::read_text $path
} "magic\ntech sky130A\n<< labels >>\nrlabel metal2 0 0 4 10 0 X\nport 4 nsew\nrlabel metal2 0 20 4 30 0 OUT\nport 3 nsew\nrlabel metal2 0 40 4 50 0 one.note\n<< end >>\n"

test parent-5.2 {the labels of a parent map every port of every instance} {
    in_parent [concat [use one 1 0 0 0 1 0] [properties bm_place_one {nets {ga INP}}]] {
        set children [bm::parent::children bm::positions [file join $::env(BM_BUILD) par.mag]]
        bm::parent::labels $children
    }
} {one.ga INP one.da da one.s s one.db db one.gb gb}

# the check's inputs of a parent

set mirrored [concat [use left 1 0 -600 0 1 0] [use right -1 0 600 0 1 0] \
                  [properties bm_place_left {nets {ga GL da DL} group pair side A} \
                              bm_place_right {nets {ga GR da DR} group pair side B}]]

test parent-6.1 {the inputs of a parent hold its children's labels and its declared groups} {
    in_parent $mirrored {
        bm::positions par
        set inputs [bm::check::inputs par]
        list [dict get $inputs declared] [dict get [dict get $inputs labels] right.ga] [dict size [dict get $inputs groups]]
    }
} {pair GR 1}

test parent-6.2 {a group declared from two children is compared by its centroid y only} -body {
    in_parent $mirrored {
        bm::positions par
        list [bm::check::centroid par] [bm::check::mirror par]
    }
} -match glob -output {pair *centroid x *not compared: a group of two children is a mirrored pair*pair *centroid y *A *B *0.5000 *0.5000 um*} \
    -result {{} {}}

test parent-6.3 {a log that does not follow the placements is refused, whatever its time} {
    in_parent $mirrored {
        bm::positions par
        set layout [file join $::env(BM_BUILD) par.mag]
        set text [string map {"transform -1 0 600 0 1 0" "transform -1 0 610 0 1 0"} [bm::draw::read_text $layout]]
        bm::draw::write_text $layout $text
        file mtime $layout [file mtime [file join $::env(BM_BUILD) par.positions]]
        string match {bm::check symmetry: position log * does not follow the placements in *par.mag; run bm::positions par} \
            [refusal {bm::check::inputs par}]
    }
} 1

test parent-6.4 {a log older than a child's log is refused} {
    in_parent $mirrored {
        bm::positions par
        set log [file join $::env(BM_BUILD) par.positions]
        file mtime $log [expr {[file mtime [file join $::env(BM_BUILD) kid.positions]] - 1}]
        string match {bm::check symmetry: position log * is older than *kid.positions; run bm::positions par} \
            [refusal {bm::check::inputs par}]
    }
} 1

test parent-6.5 {a parent whose placed child lost its log is still a parent, and is refused} {
    in_parent $mirrored {
        bm::positions par
        file delete [file join $::env(BM_BUILD) kid.positions]
        refusal {bm::check::inputs par}
    }
} [string map [list ROOT $::bm_test_root] {bm::check symmetry: kid, placed as left in par, has no position log at ROOT/build/tests/parent/kid.positions}]
