# ----------------------------------------------------------------------
# layout.tcl   reader of saved Magic cells, position logs and headed tables
# ----------------------------------------------------------------------

# The readers are shared by the checks and bm::guardring. Their errors name no
# command: they are raised by bm::layout::fail and a command that calls a
# reader runs it under bm::layout::under, which puts its name in front once.
namespace eval bm::layout {
    variable log_header "# cell group device role model w l x y gate drain source run"
    variable roles {finger dummy single}

    # axis along which a finger's width runs
    variable runs {y x}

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

    variable lambda_nm [bm::rules::nm lambda]
}

# errors

# Raises message in the caller as an error of a shared part, without a command.
proc bm::layout::fail {message} {
    return -code error -errorcode {BM LAYOUT} $message
}

# Runs script in the caller. An error of a shared part is raised again with
# command in front, once; any other error passes as it is.
proc bm::layout::under {command script} {
    try {
        uplevel 1 $script
    } trap {BM LAYOUT} {message} {
        return -code error -errorcode {BM REFUSED} "$command: $message"
    }
}

# headed tables

proc bm::layout::is_decimal {text} {
    regexp {^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$} $text
}

# Rows {number words} of a table file that begins with its header line, each
# row of count fields. Blank lines are passed over.
proc bm::layout::table {path header count} {
    set lines [split [string trimright [bm::draw::read_text $path] \n] \n]
    if {[lindex $lines 0] ne $header} {
        fail "$path does not begin with the header '$header'"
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
            fail "$path line $number has [llength $words] fields, not $count: $line"
        }
        lappend rows [list $number $words]
    }
    return $rows
}

# Every transistor of a position log as a dict of the header's fields and its
# letter and line number. Lengths stay in um. A log of a child placed in a
# parent need not hold both letters (matched 0), because a single device or
# one side of a matched group is a child too.
proc bm::layout::read_log {path cell {matched 1}} {
    variable log_header
    variable roles
    variable runs
    if {![file isfile $path]} {
        fail "no position log at $path"
    }
    set fields [lrange [regexp -all -inline {\S+} $log_header] 1 end]
    set fingers {}
    set seen [dict create]
    foreach row [table $path $log_header [llength $fields]] {
        lassign $row number words
        set where "$path line $number"
        set finger [dict create line $number]
        foreach field $fields word $words {
            dict set finger $field $word
        }
        foreach field {w l x y} {
            if {![is_decimal [dict get $finger $field]]} {
                fail "$where has $field [dict get $finger $field], not a number of um"
            }
            dict set finger $field [scan [dict get $finger $field] %f]
        }
        foreach field {w l} {
            if {[dict get $finger $field] <= 0} {
                fail "$where has $field [dict get $finger $field], not a positive length"
            }
        }

        if {[dict get $finger run] ni $runs} {
            fail "$where has run [dict get $finger run], not [join $runs { or }]"
        }

        set device [dict get $finger device]
        if {![regexp {^([A-Za-z]+)([0-9]+)$} $device -> letter]} {
            fail "$where has device $device, not a letter and a number"
        }
        if {$letter ni {A B D S}} {
            fail "$where has device $device, whose letter $letter is not A, B, D or S"
        }
        dict set finger letter $letter

        set role [dict get $finger role]
        if {$role ni $roles} {
            fail "$where has role $role, not one of [join $roles {, }]"
        }
        if {($letter eq "D") != ($role eq "dummy")} {
            fail "$where has device $device in role $role; D devices and only they are dummies"
        }
        if {($letter eq "S") != ($role eq "single")} {
            fail "$where has device $device in role $role; S devices and only they are singles"
        }
        if {[dict get $finger cell] ne $cell} {
            fail "$where is of cell [dict get $finger cell], not $cell"
        }
        set key [list [dict get $finger group] $device]
        if {[dict exists $seen $key]} {
            fail "$where repeats device $device of group [dict get $finger group] (line [dict get $seen $key])"
        }
        dict set seen $key $number
        lappend fingers $finger
    }

    if {!$matched && [llength $fingers] == 0} {
        fail "$path holds no transistor"
    }
    foreach letter [expr {$matched ? {A B} : {}}] {
        if {[llength [lsearch -all -exact [lmap finger $fingers {
            expr {[dict get $finger role] eq "finger" ? [dict get $finger letter] : ""}
        }] $letter]] == 0} {
            fail "$path holds no $letter finger"
        }
    }
    return $fingers
}

# layout file

# Paint and labels of a saved Magic cell: a dict of scale (nm a unit), rects
# {type x1 y1 x2 y2} and labels {layer x1 y1 x2 y2 name port}. A cell that
# places other cells is refused, so only a flattened cell can be read.
proc bm::layout::read_mag {path} {
    variable types
    variable aliases
    variable lambda_nm
    if {![file isfile $path]} {
        fail "no layout at $path"
    }
    set text [bm::draw::read_text $path]

    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        fail "$path is not a Magic cell; its first line is not 'magic'"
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
            fail "$where follows << end >>: $line"
        }
        if {[regexp {^<< (\S+) >>$} [string trim $line] -> name]} {
            if {[dict exists $aliases $name]} {
                set name [dict get $aliases $name]
            }
            if {$name eq "end"} {
                set ended 1
            } elseif {$name ni {labels properties} && ![dict exists $types $name]} {
                fail "$where has layer $name, which is not known"
            }
            set section $name
            continue
        }

        set keyword [lindex $words 0]
        switch -exact -- $keyword {
            tech {
                if {$section ne "" || [lindex $words 1] ne "sky130A"} {
                    fail "$where must be 'tech sky130A' before the first layer: $line"
                }
            }
            magscale {
                if {$section ne "" || [llength $words] != 3
                    || ![regexp {^[1-9][0-9]*$} [lindex $words 1]] || ![regexp {^[1-9][0-9]*$} [lindex $words 2]]} {
                    fail "$where is not a magscale of two whole numbers: $line"
                }
                set scale [expr {double($lambda_nm) * [lindex $words 1] / [lindex $words 2]}]
            }
            timestamp {
                if {$section ne ""} {
                    fail "$where has a timestamp inside << $section >>: $line"
                }
            }
            rect {
                if {$section eq "" || $section in {labels properties}} {
                    fail "$where has a rect outside a layer: $line"
                }
                if {[llength $words] != 5} {
                    fail "$where is not a rect of four whole numbers: $line"
                }
                foreach value [lrange $words 1 end] {
                    if {![regexp {^-?[0-9]+$} $value]} {
                        fail "$where is not a rect of four whole numbers: $line"
                    }
                }
                lassign [lmap value [lrange $words 1 end] {scan $value %d}] x1 y1 x2 y2
                if {$x1 >= $x2 || $y1 >= $y2} {
                    fail "$where is a rect without area: $line"
                }
                if {[lindex [dict get $types $section] 0] ne "passive"} {
                    lappend rects [list $section $x1 $y1 $x2 $y2]
                }
            }
            rlabel -
            flabel {
                if {$section ne "labels"} {
                    fail "$where has a label outside << labels >>: $line"
                }
                lappend labels [label_of $where $words]
            }
            port {
                if {$section ne "labels" || [llength $labels] == 0} {
                    fail "$where has a port without a label: $line"
                }
                lset labels end 6 1
            }
            string {
                if {$section ne "properties"} {
                    fail "$where has a property outside << properties >>: $line"
                }
            }
            use {
                fail "$where places cell [lindex $words 1]; the layout must be flat"
            }
            default {
                fail "$where is not understood: $line"
            }
        }
    }
    if {!$ended} {
        fail "$path ends without << end >>"
    }
    return [dict create scale $scale rects $rects labels $labels]
}

# A label line as {layer x1 y1 x2 y2 name port}. Magic writes
# rlabel LAYER ?s? x1 y1 x2 y2 POSITION NAME and flabel with six font fields
# before the name.
proc bm::layout::label_of {where words} {
    variable types
    variable aliases
    set fields [lrange $words 1 end]
    if {[lindex $fields 1] eq "s"} {
        set fields [lreplace $fields 1 1]
    }
    set count [expr {[lindex $words 0] eq "rlabel" ? 7 : 12}]
    if {[llength $fields] != $count} {
        fail "$where is not a [lindex $words 0] line: [join $words]"
    }
    set layer [lindex $fields 0]
    if {[dict exists $aliases $layer]} {
        set layer [dict get $aliases $layer]
    }
    if {![dict exists $types $layer]} {
        fail "$where has a label on layer $layer, which is not known"
    }
    set box [lrange $fields 1 4]
    foreach value $box {
        if {![regexp {^-?[0-9]+$} $value]} {
            fail "$where is not a [lindex $words 0] line: [join $words]"
        }
    }
    return [list $layer {*}[lmap value $box {scan $value %d}] [lindex $fields end] 0]
}

# A saved cell that places others is read as far as read_mag can judge it,
# with its use, transform and box lines left out, so that a garbled line is
# refused before Magic reads the cell. The copy is written into folder, and
# an error names the cell's own file.
proc bm::layout::readable {path folder} {
    set lines {}
    set placing 0
    foreach line [split [bm::draw::read_text $path] \n] {
        if {[regexp {^use \S+ +\S+( \S+)?$} $line]} {
            set placing 1
            set line ""
        } elseif {$placing && ([regexp {^timestamp [0-9]+$} $line]
                               || [regexp {^transform( -?[0-9]+){6}$} $line]
                               || [regexp {^box( -?[0-9]+){4}$} $line]
                               || [regexp {^array( -?[0-9]+){6}$} $line])} {
            set line ""
        } else {
            set placing 0
        }
        lappend lines $line
    }
    file mkdir $folder
    set copy [file join $folder [file tail $path]]
    bm::draw::write_text $copy [join $lines \n]
    try {
        read_mag $copy
    } trap {BM LAYOUT} {message} {
        fail [string map [list $copy $path] $message]
    }
    return $path
}
