# ----------------------------------------------------------------------
# check.tcl   symmetry check of the matched groups of a cell
# ----------------------------------------------------------------------

namespace eval bm::check {
    variable checks {symmetry ring}
    variable header "# cell group device role model w l x y gate drain source"
    variable roles {finger dummy single}

    # limits of the figures
    variable position_tolerance 0.001     ;# um, centroids and mirror images
    variable diffusion_tolerance 1e-6     ;# um2 and um, as bm::netlist::balance

    # A lumped StrongARM moved about 5 mV for 0.2 fF on one drain node (benchmatch design review, finding
    # O1), so 0.01 fF on one net pair is 0.25 mV, a quarter of the 1 mV that gradient_offset allows.
    variable capacitance_tolerance 0.01   ;# fF

    # Magic types of sky130A: kind and the layers a tile of the type conducts on.
    # Two tiles connect when they overlap or share an edge and have a layer in
    # common, which follows the connect and contact sections of sky130A.tech.
    # Taps conduct on the diffusion of their own polarity and on their well. A
    # transistor conducts on poly only, so it splits the diffusion under it.
    variable types [dict create \
        nmos          {device    poly} \
        pmos          {device    poly} \
        nmoslvt       {device    poly} \
        pmoslvt       {device    poly} \
        pmoshvt       {device    poly} \
        pmosmvt       {device    poly} \
        ndiff         {conductor ndiff} \
        pdiff         {conductor pdiff} \
        nsubdiff      {conductor {ndiff nwell}} \
        psubdiff      {conductor {pdiff pwell}} \
        nwell         {conductor nwell} \
        dnwell        {conductor nwell} \
        pwell         {conductor pwell} \
        poly          {conductor poly} \
        locali        {conductor locali} \
        metal1        {conductor metal1} \
        metal2        {conductor metal2} \
        metal3        {conductor metal3} \
        metal4        {conductor metal4} \
        metal5        {conductor metal5} \
        ndiffc        {contact   {ndiff locali}} \
        pdiffc        {contact   {pdiff locali}} \
        nsubdiffcont  {contact   {ndiff nwell locali}} \
        psubdiffcont  {contact   {pdiff pwell locali}} \
        polycont      {contact   {poly locali}} \
        viali         {contact   {locali metal1}} \
        via1          {contact   {metal1 metal2}} \
        via2          {contact   {metal2 metal3}} \
        via3          {contact   {metal3 metal4}} \
        via4          {contact   {metal4 metal5}} \
        checkpaint    {passive   {}} \
        comment       {passive   {}} \
        error_p       {passive   {}} \
        error_s       {passive   {}} \
        error_ps      {passive   {}} \
        space         {passive   {}} \
    ]
    variable aliases [dict create \
        nfet nmos   pfet pmos   ndc ndiffc   pdc pdiffc   nsd nsubdiff   psd psubdiff \
        ntap nsubdiff   ptap psubdiff   nsc nsubdiffcont   psc psubdiffcont   pc polycont \
        li locali   mcon viali   m1 metal1   m2 metal2   m3 metal3   m4 metal4   m5 metal5 \
        via via1   v1 via1   v2 via2   v3 via3   v4 via4   nw nwell   pw pwell \
    ]

    # layers whose area and perimeter are compared, in print order
    variable wire_layers {locali metal1 metal2 metal3 metal4 metal5}
    variable lambda_nm 10                 ;# nm, the scalefactor of sky130A.tech
}

# commands

proc bm::check {name args} {
    variable check::checks
    switch -exact -- $name {
        symmetry {
            if {[llength $args] != 1} {
                error "bm::check symmetry: needs exactly one cell name, not '[join $args]'"
            }
            return [check::symmetry [lindex $args 0]]
        }
        ring {
            if {[llength $args] != 1} {
                error "bm::check ring: needs exactly one cell name, not '[join $args]'"
            }
            return [ring::check [lindex $args 0]]
        }
    }
    error "bm::check: '$name' is not a check; the checks are [join $checks {, }]"
}

proc bm::check::symmetry {cell} {
    centroid $cell
    mirror $cell
    wire $cell
    devices $cell
    capacitance $cell
    return ""
}

proc bm::check::centroid {cell} {
    set inputs [inputs $cell]
    dict for {group fingers} [dict get $inputs groups] {
        report [centroid_figures $group $fingers]
    }
    return ""
}

proc bm::check::mirror {cell} {
    set inputs [inputs $cell]
    dict for {group fingers} [dict get $inputs groups] {
        report [mirror_figures $group $fingers]
    }
    return ""
}

proc bm::check::wire {cell} {
    set inputs [inputs $cell]
    set path [in_flat $cell [dict get $inputs layout] [scratch $cell layout] layout]
    set layout [read_mag $path]
    set nets [nets $layout]
    dict for {group fingers} [dict get $inputs groups] {
        if {[ratioed $group $fingers]} continue
        report [wire_figures $group [net_pairs $fingers] $nets [dict get $layout scale]]
    }
    return ""
}

proc bm::check::devices {cell} {
    set inputs [inputs $cell]
    set netlist [in_flat $cell [dict get $inputs layout] [scratch $cell plain] plain]
    set devices [bm::netlist::read $netlist]
    dict for {group fingers} [dict get $inputs groups] {
        if {[ratioed $group $fingers]} continue
        report [device_figures $group [net_pairs $fingers] $devices]
    }
    return ""
}

proc bm::check::capacitance {cell} {
    set inputs [inputs $cell]
    set netlist [in_flat $cell [dict get $inputs layout] [scratch $cell coupling] coupling]
    set capacitances [bm::netlist::capacitances $netlist]
    dict for {group fingers} [dict get $inputs groups] {
        if {[ratioed $group $fingers]} continue
        report [capacitance_figures $group [mirror_map $group $fingers] $capacitances]
    }
    return ""
}

# inputs

# Layout and position log of a cell in the build folder, checked: a dict of
# cell, layout, log, fingers and groups (group name to its fingers). A log
# whose mirror map is not one to one is refused here, before any figure.
proc bm::check::inputs {cell} {
    set command "bm::check symmetry"
    bm::check_name $command CELL $cell
    set folder [bm::build_dir]
    set layout [file join $folder $cell.mag]
    set log [file join $folder $cell.positions]
    if {![file isfile $layout]} {
        error "$command: no layout of $cell at $layout"
    }
    if {![file isfile $log]} {
        error "$command: no position log of $cell at $log"
    }

    # Equal times pass, because a log written in the same second as its layout
    # is not older on a file system that keeps whole seconds.
    if {[file mtime $log] < [file mtime $layout]} {
        error "$command: position log $log is older than its layout $layout; draw $cell again"
    }

    set fingers [read_log $log $cell]
    set groups [matched_groups $fingers]
    dict for {group members} $groups {
        if {[llength [fingers_of $members A]] == [llength [fingers_of $members B]]} {
            mirror_map $group $members
        }
    }
    return [dict create cell $cell layout $layout log $log fingers $fingers groups $groups]
}

# A ratioed group (a mirror's reference A and output B) has no net pairs to
# compare, so only its centroid and mirror image are checked. Says so once.
proc bm::check::ratioed {group fingers} {
    set a [llength [fingers_of $fingers A]]
    set b [llength [fingers_of $fingers B]]
    if {$a == $b} {
        return 0
    }
    puts [format "%-12s %-24s %s" $group ratioed "$a A fingers to $b B fingers, checked by centroid and mirror image"]
    return 1
}

proc bm::check::is_decimal {text} {
    regexp {^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$} $text
}

# Rows {number words} of a table file that begins with its header line, each
# row of count fields. Blank lines are passed over.
proc bm::check::table {command path header count} {
    set lines [split [string trimright [bm::draw::read_text $path] \n] \n]
    if {[lindex $lines 0] ne $header} {
        error "$command: $path does not begin with the header '$header'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count} {
            error "$command: $path line $number has [llength $words] fields, not $count: $line"
        }
        lappend rows [list $number $words]
    }
    return $rows
}

# Every transistor of a position log as a dict of the header's fields and its
# letter and line number. Lengths stay in um.
proc bm::check::read_log {path cell} {
    variable header
    variable roles
    set command "bm::check symmetry"
    if {![file isfile $path]} {
        error "$command: no position log at $path"
    }
    set fields [lrange [regexp -all -inline {\S+} $header] 1 end]
    set fingers {}
    set seen [dict create]
    foreach row [table $command $path $header [llength $fields]] {
        lassign $row number words
        set where "$path line $number"
        set finger [dict create line $number]
        foreach field $fields word $words {
            dict set finger $field $word
        }
        foreach field {w l x y} {
            if {![is_decimal [dict get $finger $field]]} {
                error "$command: $where has $field [dict get $finger $field], not a number of um"
            }
            dict set finger $field [scan [dict get $finger $field] %f]
        }
        foreach field {w l} {
            if {[dict get $finger $field] <= 0} {
                error "$command: $where has $field [dict get $finger $field], not a positive length"
            }
        }

        set device [dict get $finger device]
        if {![regexp {^([A-Za-z]+)([0-9]+)$} $device -> letter]} {
            error "$command: $where has device $device, not a letter and a number"
        }
        if {$letter ni {A B D}} {
            error "$command: $where has device $device, whose letter $letter is not A, B or D"
        }
        dict set finger letter $letter

        set role [dict get $finger role]
        if {$role ni $roles} {
            error "$command: $where has role $role, not one of [join $roles {, }]"
        }
        if {($letter eq "D") != ($role eq "dummy")} {
            error "$command: $where has device $device in role $role; D devices and only they are dummies"
        }
        if {[dict get $finger cell] ne $cell} {
            error "$command: $where is of cell [dict get $finger cell], not $cell"
        }
        set key [list [dict get $finger group] $device]
        if {[dict exists $seen $key]} {
            error "$command: $where repeats device $device of group [dict get $finger group] (line [dict get $seen $key])"
        }
        dict set seen $key $number
        lappend fingers $finger
    }

    foreach letter {A B} {
        if {[llength [fingers_of $fingers $letter]] == 0} {
            error "$command: $path holds no $letter finger"
        }
    }
    return $fingers
}

# fingers of a letter in the role finger
proc bm::check::fingers_of {fingers letter} {
    lmap finger $fingers {
        if {[dict get $finger letter] ne $letter || [dict get $finger role] ne "finger"} {
            continue
        }
        set finger
    }
}

# Groups with fingers, each with its A and B fingers in log order. A group
# with fingers of one letter only cannot be compared and is refused.
proc bm::check::matched_groups {fingers} {
    set groups [dict create]
    foreach finger $fingers {
        if {[dict get $finger role] eq "finger"} {
            dict lappend groups [dict get $finger group] $finger
        }
    }
    dict for {group members} $groups {
        foreach letter {A B} {
            if {[llength [fingers_of $members $letter]] == 0} {
                error "bm::check symmetry: group $group has no $letter finger"
            }
        }
    }
    return $groups
}

# mirror map

# Nets of a group mapped onto their images: A's gate, drain and source onto
# B's and back. A net that would map onto two nets is refused.
proc bm::check::mirror_map {group fingers} {
    set map [dict create]
    foreach a [lsort -unique [lmap finger [fingers_of $fingers A] {terminals $finger}]] {
        foreach b [lsort -unique [lmap finger [fingers_of $fingers B] {terminals $finger}]] {
            foreach one $a two $b {
                foreach {net image} [list $one $two $two $one] {
                    if {[dict exists $map $net] && [dict get $map $net] ne $image} {
                        error "bm::check symmetry: group $group maps net $net onto both [dict get $map $net] and $image"
                    }
                    dict set map $net $image
                }
            }
        }
    }
    return $map
}

proc bm::check::terminals {finger} {
    list [dict get $finger gate] [dict get $finger drain] [dict get $finger source]
}

# Matched net pairs of a group, A's net first, in the order gate, drain,
# source. Nets that map onto themselves are not pairs.
proc bm::check::net_pairs {fingers} {
    set group [dict get [lindex $fingers 0] group]
    set map [mirror_map $group $fingers]
    set pairs {}
    foreach finger [fingers_of $fingers A] {
        foreach net [terminals $finger] {
            set image [dict get $map $net]
            if {$net ne $image && [list $net $image] ni $pairs && [list $image $net] ni $pairs} {
                lappend pairs [list $net $image]
            }
        }
    }
    if {[llength $pairs] == 0} {
        error "bm::check symmetry: group $group has no matched net pair; A and B share every net"
    }
    return $pairs
}

# figures

# One compared figure: group, figure name, the two things compared, their
# values as printed, the unit, whether they agree and the limit broken.
proc bm::check::figure {group name first second one two unit agree limit} {
    dict create group $group figure $name first $first second $second \
        one $one two $two unit $unit agree $agree limit $limit
}

proc bm::check::line {figure} {
    string trimright [format "%-12s %-24s %-10s %-10s %16s %16s %s" {*}[lmap key {group figure first second one two unit} {
        dict get $figure $key
    }]]
}

# message of the first figure that disagrees, or ""
proc bm::check::disagreement {figures} {
    foreach figure $figures {
        if {![dict get $figure agree]} {
            lassign [lmap key {group figure first second one two unit limit} {dict get $figure $key}] \
                group name first second one two unit limit
            if {$unit ne ""} {
                set one "$one $unit"
                set two "$two $unit"
            }
            return "bm::check symmetry: $group $name of $first and $second is $one against $two, $limit"
        }
    }
    return ""
}

# Prints each figure and stops at the first that disagrees.
proc bm::check::report {figures} {
    if {[llength $figures] == 0} {
        error "bm::check symmetry: no figure to compare"
    }
    foreach figure $figures {
        puts [line $figure]
        set message [disagreement [list $figure]]
        if {$message ne ""} {
            error $message
        }
    }
}

proc bm::check::within {one two tolerance} {
    # a hair of slack, so that a difference of exactly the tolerance passes
    expr {abs($one - $two) <= $tolerance * (1 + 1e-9)}
}

proc bm::check::mean {values} {
    expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}
}

proc bm::check::centroid_figures {group fingers} {
    variable position_tolerance
    set limit "more than $position_tolerance um apart"
    set a [fingers_of $fingers A]
    set b [fingers_of $fingers B]
    set figures {}
    foreach axis {x y} {
        set one [mean [lmap finger $a {dict get $finger $axis}]]
        set two [mean [lmap finger $b {dict get $finger $axis}]]
        lappend figures [figure $group "centroid $axis" A B [format %.4f $one] [format %.4f $two] um \
                             [within $one $two $position_tolerance] $limit]
    }
    return $figures
}

# Each finger against the finger nearest its mirror image about the group's
# centre line. Every A must land on an A and every B on a B (ABBA), or every A
# on a B and every B on an A (ABBABAAB). The figures of the first mapping that
# holds are returned, or those of the first when neither holds.
proc bm::check::mirror_figures {group fingers} {
    set same [mirror_mapping $group $fingers {A A B B}]
    if {[disagreement $same] eq ""} {
        return $same
    }
    set crossed [mirror_mapping $group $fingers {A B B A}]
    if {[disagreement $crossed] eq ""} {
        return $crossed
    }
    return $same
}

proc bm::check::mirror_mapping {group fingers images} {
    variable position_tolerance
    set limit "more than $position_tolerance um apart"
    set matched [concat [fingers_of $fingers A] [fingers_of $fingers B]]
    set centre [mean [lmap finger $matched {dict get $finger x}]]
    set figures {}
    foreach finger $matched {
        set x [expr {2 * $centre - [dict get $finger x]}]
        set y [dict get $finger y]
        set nearest ""
        foreach other [fingers_of $matched [dict get $images [dict get $finger letter]]] {
            set distance [expr {hypot([dict get $other x] - $x, [dict get $other y] - $y)}]
            if {$nearest eq "" || $distance < $best} {
                set nearest $other
                set best $distance
            }
        }
        set agree [expr {[within $x [dict get $nearest x] $position_tolerance]
                         && [within $y [dict get $nearest y] $position_tolerance]}]
        lappend figures [figure $group "mirror image" [dict get $finger device] [dict get $nearest device] \
                             [format %.4f,%.4f $x $y] [format %.4f,%.4f [dict get $nearest x] [dict get $nearest y]] \
                             um $agree $limit]
    }
    return $figures
}

# Wire of each matched net pair, from the nets of a parsed layout and its unit
# in nm: area and perimeter a layer, and the count of each contact type.
proc bm::check::wire_figures {group pairs nets scale} {
    variable wire_layers
    variable types
    set contacts [dict keys [dict filter $types script {type entry} {expr {[lindex $entry 0] eq "contact"}}]]
    set square [expr {$scale * $scale / 1e6}]
    set figures {}
    foreach pair $pairs {
        lassign $pair first second
        set sums {}
        foreach net $pair {
            if {![dict exists $nets $net]} {
                error "bm::check symmetry: no port label of net $net in the flat layout"
            }
            lappend sums [wire_sums [dict get $nets $net]]
        }
        set count [llength $figures]
        foreach layer $wire_layers {
            set shapes [lmap sum $sums {expr {[dict exists $sum $layer] ? [dict get $sum $layer] : {0 0}}}]
            if {[lindex $shapes 0] eq {0 0} && [lindex $shapes 1] eq {0 0}} {
                continue
            }
            foreach measure {area perimeter} index {0 1} format {%.6f %.3f} unit {um2 um} {
                set values [lmap shape $shapes {lindex $shape $index}]
                set factor [expr {$index == 0 ? $square : $scale / 1e3}]
                lappend figures [figure $group "wire $layer $measure" $first $second \
                                     [format $format [expr {[lindex $values 0] * $factor}]] \
                                     [format $format [expr {[lindex $values 1] * $factor}]] \
                                     $unit [expr {[lindex $values 0] == [lindex $values 1]}] "not equal"]
            }
        }
        foreach contact $contacts {
            set counts [lmap sum $sums {expr {[dict exists $sum $contact] ? [dict get $sum $contact] : 0}}]
            if {[lindex $counts 0] == 0 && [lindex $counts 1] == 0} {
                continue
            }
            lappend figures [figure $group "wire $contact count" $first $second {*}$counts "" \
                                 [expr {[lindex $counts 0] == [lindex $counts 1]}] "not equal"]
        }
        if {[llength $figures] == $count} {
            error "bm::check symmetry: $group nets $first and $second have no metal, li or contact"
        }
    }
    return $figures
}

# Diffusion area, perimeter and terminals of each matched net pair from an
# extracted netlist, judged by bm::netlist::balance, and the gates on each.
proc bm::check::device_figures {group pairs devices} {
    variable diffusion_tolerance
    set figures {}
    foreach pair $pairs {
        lassign $pair first second
        set one [bm::netlist::diffusion $devices $first]
        set two [bm::netlist::diffusion $devices $second]
        set gates {0 0}
        foreach device $devices {
            foreach net $pair index {0 1} {
                if {[dict get $device gate] eq $net} {
                    lset gates $index [expr {[lindex $gates $index] + 1}]
                }
            }
        }
        if {[dict get $one terminals] + [dict get $two terminals] + [tcl::mathop::+ {*}$gates] == 0} {
            error "bm::check symmetry: $group nets $first and $second have no transistor in the extracted netlist"
        }

        # balance refuses a net without terminals, so a gate-only pair is compared directly
        set differences {}
        if {[dict get $one terminals] > 0 && [dict get $two terminals] > 0} {
            set differences [bm::netlist::balance $devices $first $second $diffusion_tolerance]
        }
        foreach key {area perimeter terminals} format {%.6f %.6f %d} unit {um2 um ""} {
            set a [dict get $one $key]
            set b [dict get $two $key]
            if {[dict get $one terminals] > 0 && [dict get $two terminals] > 0} {
                set agree [expr {[lsearch -glob $differences "$key of *"] < 0}]
            } else {
                set agree [expr {$a == $b}]
            }
            lappend figures [figure $group "devices $key" $first $second [format $format $a] [format $format $b] \
                                 $unit $agree "more than $diffusion_tolerance apart"]
        }
        lassign $gates a b
        lappend figures [figure $group "devices gates" $first $second $a $b "" [expr {$a == $b}] "not equal"]
    }
    return $figures
}

# Coupling of every net pair of the group against its mirror image, judged by
# bm::netlist::coupling_balance. Nets outside the group's map are their own image.
proc bm::check::capacitance_figures {group map capacitances} {
    variable capacitance_tolerance
    set coupled [lsort -unique [concat {*}[dict keys $capacitances]]]
    dict for {net image} $map {
        if {$net ne $image && $net ni $coupled} {
            error "bm::check symmetry: $group net $net has no capacitor in the extracted netlist"
        }
    }
    set mirror $map
    foreach net $coupled {
        if {![dict exists $mirror $net]} {
            dict set mirror $net $net
        }
    }
    set differences [bm::netlist::coupling_balance $capacitances $mirror $capacitance_tolerance]
    set failing [lmap difference $differences {lindex $difference 0}]

    # the couples that coupling_balance compares, each from its lower pair
    set couples [dict create]
    foreach pair [dict keys $capacitances] {
        set image [lsort [lmap net $pair {dict get $mirror $net}]]
        lassign [lsort [list $pair $image]] low high
        if {$low ne $high} {
            dict set couples $low $high
        }
    }
    set figures {}
    foreach low [lsort [dict keys $couples]] {
        set high [dict get $couples $low]
        set values [lmap key [list $low $high] {
            expr {[dict exists $capacitances $key] ? [dict get $capacitances $key] : 0.0}
        }]
        lappend figures [figure $group capacitance [join $low -] [join $high -] \
                             {*}[lmap value $values {format %.5f $value}] fF \
                             [expr {[join $low -] ni $failing}] "more than $capacitance_tolerance fF apart"]
    }
    if {[llength $figures] == 0} {
        error "bm::check symmetry: $group has no capacitance of a matched net"
    }
    return $figures
}

# layout file

# Paint and labels of a saved Magic cell: a dict of scale (nm a unit), rects
# {type x1 y1 x2 y2} and labels {layer x1 y1 x2 y2 name port}. A cell that
# places other cells is refused, so only a flattened cell can be read.
proc bm::check::read_mag {path} {
    variable types
    variable aliases
    variable lambda_nm
    set command "bm::check symmetry"
    if {![file isfile $path]} {
        error "$command: no layout at $path"
    }
    set text [bm::draw::read_text $path]

    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$command: $path is not a Magic cell; its first line is not 'magic'"
    }
    set scale [expr {double($lambda_nm)}]
    set rects {}
    set labels {}
    set section ""
    set ended 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set where "$path line $number"
        if {$ended} {
            error "$command: $where follows << end >>: $line"
        }
        if {[regexp {^<< (\S+) >>$} [string trim $line] -> name]} {
            if {[dict exists $aliases $name]} {
                set name [dict get $aliases $name]
            }
            if {$name eq "end"} {
                set ended 1
            } elseif {$name ni {labels properties} && ![dict exists $types $name]} {
                error "$command: $where has layer $name, which is not known"
            }
            set section $name
            continue
        }

        set keyword [lindex $words 0]
        switch -exact -- $keyword {
            tech {
                if {$section ne "" || [lindex $words 1] ne "sky130A"} {
                    error "$command: $where must be 'tech sky130A' before the first layer: $line"
                }
            }
            magscale {
                if {$section ne "" || [llength $words] != 3
                    || ![regexp {^[1-9][0-9]*$} [lindex $words 1]] || ![regexp {^[1-9][0-9]*$} [lindex $words 2]]} {
                    error "$command: $where is not a magscale of two whole numbers: $line"
                }
                set scale [expr {double($lambda_nm) * [lindex $words 1] / [lindex $words 2]}]
            }
            timestamp {
                if {$section ne ""} {
                    error "$command: $where has a timestamp inside << $section >>: $line"
                }
            }
            rect {
                if {$section eq "" || $section in {labels properties}} {
                    error "$command: $where has a rect outside a layer: $line"
                }
                if {[llength $words] != 5} {
                    error "$command: $where is not a rect of four whole numbers: $line"
                }
                foreach value [lrange $words 1 end] {
                    if {![regexp {^-?[0-9]+$} $value]} {
                        error "$command: $where is not a rect of four whole numbers: $line"
                    }
                }
                lassign [lmap value [lrange $words 1 end] {scan $value %d}] x1 y1 x2 y2
                if {$x1 >= $x2 || $y1 >= $y2} {
                    error "$command: $where is a rect without area: $line"
                }
                if {[lindex [dict get $types $section] 0] ne "passive"} {
                    lappend rects [list $section $x1 $y1 $x2 $y2]
                }
            }
            rlabel -
            flabel {
                if {$section ne "labels"} {
                    error "$command: $where has a label outside << labels >>: $line"
                }
                lappend labels [label_of $where $words]
            }
            port {
                if {$section ne "labels" || [llength $labels] == 0} {
                    error "$command: $where has a port without a label: $line"
                }
                lset labels end 6 1
            }
            string {
                if {$section ne "properties"} {
                    error "$command: $where has a property outside << properties >>: $line"
                }
            }
            use {
                error "$command: $where places cell [lindex $words 1]; the layout must be flat"
            }
            default {
                error "$command: $where is not understood: $line"
            }
        }
    }
    if {!$ended} {
        error "$command: $path ends without << end >>"
    }
    return [dict create scale $scale rects $rects labels $labels]
}

# A label line as {layer x1 y1 x2 y2 name port}. Magic writes
# rlabel LAYER ?s? x1 y1 x2 y2 POSITION NAME and flabel with six font fields
# before the name.
proc bm::check::label_of {where words} {
    variable types
    variable aliases
    set command "bm::check symmetry"
    set fields [lrange $words 1 end]
    if {[lindex $fields 1] eq "s"} {
        set fields [lreplace $fields 1 1]
    }
    set count [expr {[lindex $words 0] eq "rlabel" ? 7 : 12}]
    if {[llength $fields] != $count} {
        error "$command: $where is not a [lindex $words 0] line: [join $words]"
    }
    set layer [lindex $fields 0]
    if {[dict exists $aliases $layer]} {
        set layer [dict get $aliases $layer]
    }
    if {![dict exists $types $layer]} {
        error "$command: $where has a label on layer $layer, which is not known"
    }
    set box [lrange $fields 1 4]
    foreach value $box {
        if {![regexp {^-?[0-9]+$} $value]} {
            error "$command: $where is not a [lindex $words 0] line: [join $words]"
        }
    }
    return [list $layer {*}[lmap value $box {scan $value %d}] [lindex $fields end] 0]
}

# connectivity

# bit mask of the layers a type conducts on
proc bm::check::mask {type} {
    variable types
    set bits [dict create ndiff 1 pdiff 2 nwell 4 pwell 8 poly 16 locali 32 \
                  metal1 64 metal2 128 metal3 256 metal4 512 metal5 1024]
    set mask 0
    foreach layer [lindex [dict get $types $type] 1] {
        set mask [expr {$mask | [dict get $bits $layer]}]
    }
    return $mask
}

# Two boxes touch when they overlap or share a stretch of edge. Boxes that
# meet at a corner only do not touch, as in Magic.
proc bm::check::touch {one two} {
    lassign $one x1 y1 x2 y2
    lassign $two u1 v1 u2 v2
    set dx [expr {min($x2, $u2) - max($x1, $u1)}]
    set dy [expr {min($y2, $v2) - max($y1, $v1)}]
    expr {$dx >= 0 && $dy >= 0 && ($dx > 0 || $dy > 0)}
}

# Rects of every labelled net of a parsed layout: net name to its rects. A net
# is every node that carries a port label of its name. A port label that lies
# on no conductor of its layer, on two nodes, or on a node of another port
# label is refused.
proc bm::check::nets {layout} {
    set command "bm::check symmetry"
    set rects [dict get $layout rects]
    set count [llength $rects]
    set masks [lmap rect $rects {mask [lindex $rect 0]}]

    # union of touching rects that share a layer, swept in x
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    set order [lsort -command [list bm::check::by_left $rects] [lsearch -all $rects *]]
    for {set k 0} {$k < $count} {incr k} {
        set i [lindex $order $k]
        set one [lrange [lindex $rects $i] 1 4]
        set right [lindex $one 2]
        for {set m [expr {$k + 1}]} {$m < $count} {incr m} {
            set j [lindex $order $m]
            set two [lrange [lindex $rects $j] 1 4]
            if {[lindex $two 0] > $right} {
                break
            }
            if {([lindex $masks $i] & [lindex $masks $j]) != 0 && [touch $one $two]} {
                join_sets parent $i $j
            }
        }
    }
    set roots [lmap i [lsearch -all $rects *] {root $parent $i}]

    # nodes named by port labels
    set names [dict create]
    foreach label [dict get $layout labels] {
        lassign $label layer x1 y1 x2 y2 name port
        if {!$port} {
            continue
        }
        set box [list $x1 $y1 $x2 $y2]
        set mask [mask $layer]
        set on {}
        set near {}
        for {set i 0} {$i < $count} {incr i} {
            if {([lindex $masks $i] & $mask) == 0} {
                continue
            }
            set rect [lrange [lindex $rects $i] 1 4]
            if {[overlap $box $rect]} {
                lappend on [lindex $roots $i]
            } elseif {[touch $box $rect] || [inside $box $rect]} {
                lappend near [lindex $roots $i]
            }
        }
        set nodes [lsort -unique [expr {[llength $on] > 0 ? $on : $near}]]
        if {[llength $nodes] == 0} {
            error "$command: port label $name at $box lies on no $layer"
        }
        if {[llength $nodes] > 1} {
            error "$command: port label $name at $box lies on [llength $nodes] nodes"
        }
        set node [lindex $nodes 0]
        dict for {other nodes} $names {
            if {$other ne $name && $node in $nodes} {
                error "$command: port labels $other and $name lie on one node"
            }
        }
        dict lappend names $name $node
    }

    set nets [dict create]
    dict for {name nodes} $names {
        set nodes [lsort -unique $nodes]
        dict set nets $name [lmap rect $rects root $roots {
            if {$root ni $nodes} {
                continue
            }
            set rect
        }]
    }
    return $nets
}

proc bm::check::by_left {rects i j} {
    expr {[lindex $rects $i 1] - [lindex $rects $j 1]}
}

proc bm::check::root {parent i} {
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

# joins the sets of i and j in the caller's list of parents, in place
proc bm::check::join_sets {name i j} {
    upvar 1 $name parent
    set a [root $parent $i]
    set b [root $parent $j]
    if {$a != $b} {
        lset parent [expr {max($a, $b)}] [expr {min($a, $b)}]
    }
}

proc bm::check::overlap {one two} {
    lassign $one x1 y1 x2 y2
    lassign $two u1 v1 u2 v2
    expr {min($x2, $u2) > max($x1, $u1) && min($y2, $v2) > max($y1, $v1)}
}

# a point or line label within a rect, edges included
proc bm::check::inside {box rect} {
    lassign $box x1 y1 x2 y2
    lassign $rect u1 v1 u2 v2
    expr {$x1 >= $u1 && $x2 <= $u2 && $y1 >= $v1 && $y2 <= $v2}
}

# Wire sums of a net's rects in layout units: layer to {area perimeter} of the
# union of every rect that conducts on it, and contact type to the count of
# its separate regions.
proc bm::check::wire_sums {rects} {
    variable types
    variable wire_layers
    set sums [dict create]
    foreach layer $wire_layers {
        set boxes {}
        foreach rect $rects {
            if {$layer in [lindex [dict get $types [lindex $rect 0]] 1]} {
                lappend boxes [lrange $rect 1 4]
            }
        }
        if {[llength $boxes] > 0} {
            dict set sums $layer [outline $boxes]
        }
    }
    set contacts [dict create]
    foreach rect $rects {
        set type [lindex $rect 0]
        if {[lindex [dict get $types $type] 0] eq "contact"} {
            dict lappend contacts $type [lrange $rect 1 4]
        }
    }
    dict for {type boxes} $contacts {
        dict set sums $type [regions $boxes]
    }
    return $sums
}

# Area and perimeter of the union of boxes, swept column by column between
# the distinct x edges.
proc bm::check::outline {boxes} {
    set xs [lsort -integer -unique [concat {*}[lmap box $boxes {list [lindex $box 0] [lindex $box 2]}]]]
    set area 0
    set perimeter 0
    set previous {}
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        set spans {}
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            if {$x1 <= $left && $x2 >= $right} {
                lappend spans [list $y1 $y2]
            }
        }
        set spans [merge $spans]
        set width [expr {$right - $left}]
        incr area [expr {$width * [covered $spans]}]
        incr perimeter [expr {2 * $width * [llength $spans]}]
        incr perimeter [expr {[covered $previous] + [covered $spans] - 2 * [common $previous $spans]}]
        set previous $spans
    }
    incr perimeter [covered $previous]
    return [list $area $perimeter]
}

# sorted spans with overlapping or abutting ones joined
proc bm::check::merge {spans} {
    set result {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span low high
        if {[llength $result] > 0 && $low <= [lindex $result end 1]} {
            lset result end 1 [expr {max($high, [lindex $result end 1])}]
        } else {
            lappend result $span
        }
    }
    return $result
}

proc bm::check::covered {spans} {
    set length 0
    foreach span $spans {
        incr length [expr {[lindex $span 1] - [lindex $span 0]}]
    }
    return $length
}

# length two sets of merged spans have in common
proc bm::check::common {one two} {
    set length 0
    set i 0
    set j 0
    while {$i < [llength $one] && $j < [llength $two]} {
        lassign [lindex $one $i] a1 a2
        lassign [lindex $two $j] b1 b2
        set overlap [expr {min($a2, $b2) - max($a1, $b1)}]
        if {$overlap > 0} {
            incr length $overlap
        }
        if {$a2 < $b2} {
            incr i
        } else {
            incr j
        }
    }
    return $length
}

# count of separate regions among boxes of one type
proc bm::check::regions {boxes} {
    set count [llength $boxes]
    set parent [lsearch -all $boxes *]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[touch [lindex $boxes $i] [lindex $boxes $j]]} {
                join_sets parent $i $j
            }
        }
    }
    llength [lsort -unique [lmap i [lsearch -all $boxes *] {root $parent $i}]]
}

# Magic

# Each kind of run has a folder of its own, so the files of a full check can
# all be read afterwards.
proc bm::check::scratch {cell kind} {
    file join [bm::build_dir] symmetry $cell $kind
}

# A copy of a saved cell, named ${cell}_saved, in folder with every use path
# made absolute. The check reads it instead of the cell, because a cell of the
# same name in Magic's memory can differ from its file.
proc bm::check::saved_copy {cell layout folder} {
    set from [file dirname [file normalize $layout]]
    set lines {}
    foreach line [split [bm::draw::read_text $layout] \n] {
        if {[regexp {^use (\S+)( +)(\S+)( (\S+))?$} $line -> child gap instance - place]} {
            if {$place eq ""} {
                set place .
            }
            set line "use $child$gap$instance [file normalize [file join $from $place]]"
        }
        lappend lines $line
    }
    set copy ${cell}_saved
    bm::draw::write_text [file join $folder $copy.mag] [join $lines \n]
    return $copy
}

# Flattens the saved cell as ${cell}_flat into an emptied folder and saves it
# there. Returns the flat layout, or for kind plain or coupling the netlist
# extracted from it. Both cells are removed afterwards.
proc bm::check::in_flat {cell layout folder kind} {
    bm::draw::require_magic "bm::check symmetry"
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
            error "bm::check symmetry: Magic could not read $layout"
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
            error "bm::check symmetry: Magic did not save $flat into $folder"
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

# Extracts the loaded flat cell into folder and writes its netlist: plain for
# device areas, coupling for every coupling capacitor. Returns the netlist.
proc bm::check::extract_netlist {flat folder kind} {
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
        error "bm::check symmetry: Magic wrote no netlist of $flat into $folder"
    }
    return $netlist
}
