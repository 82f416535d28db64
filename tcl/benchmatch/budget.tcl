# ----------------------------------------------------------------------
# budget.tcl   offset, energy and decision-time budgets of a schematic
# ----------------------------------------------------------------------

namespace eval bm::budget {
    # nets that swap between the two halves of a matched circuit
    variable mirror {INP INN X Y LP LN SP SN OUTP OUTN ONMID OPMID ga gb da db sa sb}

    variable defaults [dict create -schematic "" -corner tt -vdd 1.8 -temp 27 -cm 1.166 \
                           -period 10e-9 -bias 0 -junctions 1 -overdrive 1e-3 -quiet 0]

    # kit files read so far, by corner, and model cards found in them
    variable kits [dict create]
    variable cards [dict create]

    # the normal deviate that AGAUSS and GAUSS return while an expression is evaluated
    variable draw 0.0

    variable epsilon0 8.854e-12

    # operating points by kit section, supply, temperature, common mode and devices
    variable point_cache [dict create]
}

# random functions of the kit's expressions
namespace eval bm::budget::tcl::mathfunc {
    proc agauss {mean deviation sigmas} {
        expr {$mean + $::bm::budget::draw * $deviation / $sigmas}
    }
    proc gauss {mean deviation sigmas} {
        expr {$mean * (1.0 + $::bm::budget::draw * $deviation / $sigmas)}
    }
}

# ----------------------------------------------------------------------
# SPICE text
# ----------------------------------------------------------------------

# Statements of a SPICE file as {number text}, comments dropped and continuation
# lines joined. Comment lines may sit between a statement and its continuation.
proc bm::budget::statements {path} {
    if {![file readable $path]} {
        error "bm::budget: no file at $path"
    }
    set text [bm::draw::read_text $path]

    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s*[;$].*$} $line {} line
        if {[string index $line 0] eq "+"} {
            if {[llength $result] > 0} {
                lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
            }
            continue
        }
        lappend result [list $number $line]
    }
    return $result
}

# name = value assignments of a statement as a dict of expression texts
proc bm::budget::assignments {text} {
    set result [dict create]
    set matches [regexp -all -indices -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*} $text]
    set count [expr {[llength $matches] / 2}]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $matches [expr {2 * $index}]] start finish
        lassign [lindex $matches [expr {2 * $index + 1}]] name_start name_finish
        set name [string range $text $name_start $name_finish]
        if {$index + 1 < $count} {
            set next [lindex $matches [expr {2 * $index + 2}] 0]
        } else {
            set next [string length $text]
        }
        dict set result [string tolower $name] [string trim [string range $text [expr {$finish + 1}] [expr {$next - 1}]]]
    }
    return $result
}

# ----------------------------------------------------------------------
# kit
# ----------------------------------------------------------------------

proc bm::budget::kit_dir {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "bm::budget: PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined]
}

# The parameters of the corner's mismatch section and the files it includes,
# and the device subcircuits of models_fet.spice.
proc bm::budget::kit {corner} {
    variable kits
    if {[dict exists $kits $corner]} {
        return [dict get $kits $corner]
    }
    set folder [kit_dir]
    set library [file join $folder sky130.lib.spice]
    set section ${corner}_mm

    set globals [dict create]
    set files {}
    set inside 0
    foreach entry [statements $library] {
        set line [lindex $entry 1]
        if {[regexp -nocase "^\\.lib\\s+$section\$" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.endl} $line]} {
            break
        } elseif {$inside && [regexp -nocase {^\.param\s+(.*)$} $line -> text]} {
            set globals [dict merge $globals [assignments $text]]
        } elseif {$inside && [regexp -nocase {^\.include\s+(\S+)} $line -> name]} {
            lappend files [file join $folder $name]
        }
    }
    if {!$inside} {
        error "bm::budget: no section $section in $library"
    }

    set devices [dict create]
    foreach path $files {
        set tail [file tail $path]
        if {[string match parameters_* $tail] || $tail eq "models_global.spice"} {
            foreach entry [statements $path] {
                if {[regexp -nocase {^\.param\s+(.*)$} [lindex $entry 1] -> text]} {
                    set globals [dict merge $globals [assignments $text]]
                }
            }
        } elseif {$tail eq "models_fet.spice"} {
            set devices [subcircuits $path]
        }
    }
    if {[dict size $devices] == 0} {
        error "bm::budget: section $section of $library includes no models_fet.spice"
    }
    set result [dict create section $section globals $globals devices $devices]
    dict set kits $corner $result
    return $result
}

# Each subcircuit as its parameters, its transistor's assignments and its
# binned model cards.
proc bm::budget::subcircuits {path} {
    set result [dict create]
    set name ""
    foreach entry [statements $path] {
        set line [lindex $entry 1]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set device [dict create params [dict create] transistor "" cards {}]
            continue
        }
        if {$name eq ""} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            dict set result $name $device
            set name ""
        } elseif {[regexp -nocase {^\.param\s+(.*)$} $line -> text]} {
            dict set device params [dict merge [dict get $device params] [assignments $text]]
        } elseif {[regexp -nocase {^\.model\s+(\S+)\s+[np]mos\s*(.*)$} $line -> card text]} {
            dict lappend device cards [assignments $text]
        } elseif {[regexp -nocase {^m\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(.*)$} $line -> text]} {
            dict set device transistor [assignments $text]
        }
    }
    return $result
}

# Value of an expression of the kit. Names are looked up in locals, then in
# the kit's parameters. Every number is made a double so that 7/2 is 3.5.
proc bm::budget::evaluate {kit locals text {depth 0}} {
    if {$depth > 40} {
        error "bm::budget: parameters nest too deep in '$text'"
    }
    set text [string map {\{ " " \} " " ' " "} $text]
    set tokens [regexp -all -inline {[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?[A-Za-z]*|[A-Za-z_][A-Za-z0-9_]*|\S} $text]
    set result {}
    set count [llength $tokens]
    for {set index 0} {$index < $count} {incr index} {
        set token [lindex $tokens $index]
        set next [lindex $tokens [expr {$index + 1}]]
        if {[regexp {^[0-9.]} $token]} {
            set value [bm::netlist::number $token]
            if {$value eq ""} {
                error "bm::budget: '$token' is not a number in '$text'"
            }
            lappend result [format %.17g [expr {double($value)}]]
        } elseif {[regexp {^[A-Za-z_]} $token] && $next eq "("} {
            set function [string tolower $token]
            if {$function ni {sqrt exp log abs min max pow agauss gauss}} {
                error "bm::budget: function $token is not known in '$text'"
            }
            lappend result $function
        } elseif {[regexp {^[A-Za-z_]} $token]} {
            lappend result [format %.17g [lookup $kit $locals [string tolower $token] [expr {$depth + 1}]]]
        } elseif {$token in {+ - * / ( ) ,}} {
            lappend result $token
        } else {
            error "bm::budget: '$token' cannot be read in '$text'"
        }
    }
    if {[llength $result] == 0} {
        error "bm::budget: empty expression"
    }
    namespace eval ::bm::budget [list expr [join $result " "]]
}

proc bm::budget::lookup {kit locals name depth} {
    if {[dict exists $locals $name]} {
        set value [dict get $locals $name]
        if {[string is double -strict $value]} {
            return $value
        }
        return [evaluate $kit [dict remove $locals $name] $value $depth]
    }
    set globals [dict get $kit globals]
    if {[dict exists $globals $name]} {
        return [evaluate $kit {} [dict get $globals $name] $depth]
    }
    error "bm::budget: no value for $name in the kit's files"
}

proc bm::budget::device {kit model} {
    set devices [dict get $kit devices]
    if {![dict exists $devices $model]} {
        error "bm::budget: model $model is not in the kit's models_fet.spice"
    }
    return [dict get $devices $model]
}

# A device's own parameters at w and l in um, one finger.
proc bm::budget::locals {kit model w l} {
    set params [dict get [device $kit $model] params]
    dict merge $params [dict create w $w l $l mult 1.0 nf 1.0]
}

# Mismatch of one finger. The delvto expression is evaluated with the normal
# deviate at 1 and at 0, so its mismatch term is found wherever the kit puts it.
# The factor is the ratio of that term to A / sqrt(w l).
proc bm::budget::mismatch {kit model w l} {
    variable draw
    set short [string map {sky130_fd_pr__ ""} $model]
    set globals [dict get $kit globals]
    set constant sw_mm_vth0_[string tolower $model]
    if {![dict exists $globals $constant]} {
        error "bm::budget: model $model has no sw_mm_vth0 constant in the kit's files"
    }
    set area [expr {$w * $l}]
    set a [evaluate $kit {} [dict get $globals $constant]]
    set assignments [dict get [device $kit $model] transistor]
    if {![dict exists $assignments delvto]} {
        error "bm::budget: model $model has no delvto in models_fet.spice"
    }
    set locals [locals $kit $model $w $l]
    set draw 1.0
    set high [evaluate $kit $locals [dict get $assignments delvto]]
    set draw 0.0
    set low [evaluate $kit $locals [dict get $assignments delvto]]
    set sigma [expr {$high - $low}]
    if {$sigma <= 0} {
        error "bm::budget: model $model has no Vth mismatch term in its delvto"
    }

    set factor [expr {$sigma * sqrt($area) / $a}]
    return [dict create a $a factor $factor sigma $sigma inside [expr {abs($factor - 1.0) > 1e-9}]]
}

# The model card whose bin holds w and l (um), with the figures the budgets use.
proc bm::budget::card {kit model w l} {
    variable cards
    set key [list [dict get $kit section] $model $w $l]
    if {![dict exists $cards $key]} {
        dict set cards $key [find_card $kit $model $w $l]
    }
    return [dict get $cards $key]
}

proc bm::budget::find_card {kit model w l} {
    set width [expr {$w * 1e-6}]
    set length [expr {$l * 1e-6}]
    set locals [locals $kit $model $w $l]
    foreach card [dict get [device $kit $model] cards] {
        set bounds {}
        foreach key {lmin lmax wmin wmax} {
            lappend bounds [evaluate $kit $locals [dict get $card $key]]
        }
        lassign $bounds lmin lmax wmin wmax
        if {$length >= $lmin * (1 - 1e-9) && $length < $lmax * (1 - 1e-9)
            && $width >= $wmin * (1 - 1e-9) && $width < $wmax * (1 - 1e-9)} {
            set result [dict create]
            foreach key {toxe epsrox u0 vth0 vsat cgso cgdo cjs cjsws cjswgs kt1 ute tnom} {
                if {![dict exists $card $key]} {
                    error "bm::budget: model $model has no $key in its bin for w $w l $l"
                }
                dict set result $key [evaluate $kit $locals [dict get $card $key]]
            }
            variable epsilon0
            dict set result cox [expr {[dict get $result epsrox] * $epsilon0 / [dict get $result toxe]}]
            return $result
        }
    }
    error "bm::budget: model $model has no bin for w $w l $l"
}

# ----------------------------------------------------------------------
# schematic
# ----------------------------------------------------------------------

# Transistors of a schematic as dicts of name, d g s b, model, w and l.
proc bm::budget::schematic {kit path} {
    if {![file readable $path]} {
        error "bm::budget: no schematic at $path"
    }
    set ports {}
    set devices {}
    foreach entry [statements $path] {
        lassign $entry number line
        if {[regexp -nocase {^\.subckt\s+\S+\s*(.*)$} $line -> ports]} {
            continue
        }
        if {[regexp -nocase {^\.(ends|end)\M} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set unparsed "bm::budget: $path line $number is not a kit transistor with w and l: $line"
        if {[llength $words] != 8 || ![string match -nocase x* [lindex $words 0]]} {
            error $unparsed
        }
        lassign $words name d g s b model first second
        if {![string match sky130_fd_pr__* $model]} {
            error $unparsed
        }
        set sizes [dict create]
        foreach word [list $first $second] {
            if {![regexp {^([wl])=(.+)$} $word -> key text] || [dict exists $sizes $key]} {
                error $unparsed
            }
            set value [bm::netlist::number $text]
            if {$value eq "" || $value <= 0} {
                error $unparsed
            }
            dict set sizes $key $value
        }
        device $kit $model
        lappend devices [dict create name $name d $d g $g s $s b $b model $model \
                             w [dict get $sizes w] l [dict get $sizes l]]
    }
    return [dict create ports $ports devices $devices]
}

proc bm::budget::image {net} {
    variable mirror
    set index [lsearch -exact $mirror $net]
    if {$index < 0} {
        return $net
    }
    return [lindex $mirror [expr {$index ^ 1}]]
}

# Devices of equal model, size and nets as groups with a finger count, and the
# matched pairs among them: two groups that are each other's mirror image.
proc bm::budget::groups {devices} {
    set groups [dict create]
    foreach device $devices {
        set key [lmap field {model w l d g s b} {dict get $device $field}]
        dict lappend groups $key [dict get $device name]
    }

    set pairs [dict create]
    dict for {key names} $groups {
        lassign $key model w l d g s b
        set other [list $model $w $l [image $d] [image $g] [image $s] $b]
        if {$other eq $key || ![dict exists $groups $other]} {
            continue
        }
        if {[string compare $key $other] > 0} {
            continue
        }
        set count [llength $names]
        if {[llength [dict get $groups $other]] != $count} {
            error "bm::budget: the sides of the pair on $d and [image $d] have [llength $names] and [llength [dict get $groups $other]] fingers"
        }
        set kind [string match *pfet* $model]
        if {[lsort [list $g [image $g]]] in {{INN INP} {ga gb}}} {
            set role input_pair
        } elseif {[lsort [list $d $g]] eq {LN LP}} {
            set role [expr {$kind ? "pfet_latch" : "nfet_latch"}]
        } else {
            set role pair_[lindex $names 0]
        }
        if {[dict exists $pairs $role]} {
            error "bm::budget: two groups are each the $role ($names and [dict get $pairs $role names])"
        }
        dict set pairs $role [dict create model $model w $w l $l nf $count d $d g $g s $s names $names \
                                  partners [dict get $groups $other]]
    }
    return $pairs
}

# ----------------------------------------------------------------------
# device estimates
# ----------------------------------------------------------------------

# The kit's own model of every device the budgets need, at the bias of the
# phase where it acts, from one ngspice run of single fingers. Trip points are
# found by iteration: a threshold depends on the bias it sets.
proc bm::budget::points {kit devices pairs settings} {
    variable point_cache
    set vdd [dict get $settings -vdd]
    set key [list [dict get $kit section] $vdd [dict get $settings -temp] [dict get $settings -cm] $devices]
    if {[info exists point_cache] && [dict exists $point_cache $key]} {
        return [dict get $point_cache $key]
    }
    set corner [string range [dict get $kit section] 0 end-3]
    set input [dict get $pairs input_pair]
    set nlatch [dict get $pairs nfet_latch]
    set tails [lsearch -all -inline -exact -index 1 [lmap device $devices {list $device [dict get $device d]}] TAIL]
    if {[llength $tails] == 0} {
        error "bm::budget: no tail device (drain TAIL), which the latch pairs' gains need"
    }
    set half [expr {$vdd / 2.0}]

    set lines [list "* bm::budget operating points" \
        ".lib [file join [kit_dir] sky130.lib.spice] $corner" \
        "Vdd vdd 0 dc $vdd" "Vhalf half 0 dc $half" "Vcm cm 0 dc [dict get $settings -cm]"]

    # nfet latch trip, gate and drain at VDD and the source its threshold below
    lappend lines [finger ntrip vdd vdd ntrip 0 $nlatch] "Vntrip ntrip 0 dc [expr {$vdd - 0.7}]"

    # integration, the tail on and both input sides at the common mode
    foreach tail $tails {
        lappend lines [finger tail[llength $lines] tail vdd 0 0 [lindex $tail 0]]
    }
    for {set index 1} {$index <= 2 * [dict get $input nf]} {incr index} {
        lappend lines [finger in$index xin cm tail 0 $input]
    }
    lappend lines "Vx xin 0 dc [expr {$vdd - 0.35}]"

    # regeneration, both latch pairs at the node voltage where the pfets trip
    set platch {}
    if {[dict exists $pairs pfet_latch]} {
        set platch [dict get $pairs pfet_latch]
        lappend lines [finger ptrip ptrip ptrip vdd vdd $platch] "Vptrip ptrip 0 dc [expr {$vdd - 0.7}]" \
            [finger regp lreg lreg vdd vdd $platch] [finger regn lreg lreg nsrc 0 $nlatch] \
            "Vlreg lreg 0 dc [expr {$vdd - 0.7}]" "Vnsrc nsrc 0 dc 0.1"
    }

    # drivers of the clock and output path at full gate drive into VDD/2
    set drivers {}
    foreach {net gate kind stack} {CLKB CLK nfet 1 CLKI CLKB pfet 1 SP LP pfet 1 OUTN SP nfet 1 OUTP OUTN pfet 2} {
        set found {}
        foreach device $devices {
            if {[dict get $device g] eq $gate && [string match *${kind}* [dict get $device model]]
                && $net in [list [dict get $device d] [dict get $device s]]} {
                set found $device
            }
        }
        if {$found eq ""} {
            continue
        }
        set name drive_$net
        if {$kind eq "nfet"} {
            lappend lines [finger $name half vdd 0 0 $found]
        } elseif {$stack == 1} {
            lappend lines [finger $name half 0 vdd vdd $found]
        } else {
            lappend lines [finger stack_$net mid_$net 0 vdd vdd $found] [finger $name half 0 mid_$net vdd $found]
        }
        dict set drivers $net [dict create name $name gate $gate model [dict get $found model]]
    }

    set nmodel [dict get $nlatch model]
    set lines [concat $lines [list ".control" "set num_threads=1" "option temp=[dict get $settings -temp]" \
        "let k = 0" "while k < 8" "op" \
        "let vn = [vector ntrip $nmodel vth]" "let vs = $vdd - vn" "alter vntrip dc=\$&vs"]]
    if {$platch ne ""} {
        set pmodel [dict get $platch model]
        lappend lines "let vp = abs([vector ptrip $pmodel vth])" "let vl = $vdd - vp" \
            "alter vptrip dc=\$&vl" "alter vlreg dc=\$&vl"
    }
    lappend lines "let vxm = $vdd - vn / 2" "alter vx dc=\$&vxm" "let k = k + 1" "end"
    if {$platch ne ""} {

        # X ends the integration as far down as LP, but not below TAIL
        lappend lines "let vtail = v(tail)" "let vend = $vdd - vn - vp" "if vend < vtail" "let vend = vtail" "end" \
            "alter vnsrc dc=\$&vend" "echo point x_end \$&vend"
    }

    # every op starts a plot of its own, so the trips are read again
    lappend lines "op" "let vn = [vector ntrip $nmodel vth]"
    if {$platch ne ""} {
        lappend lines "let vp = abs([vector ptrip $pmodel vth])" "echo point vp \$&vp" \
            "echo point gm_pfet_latch \$&[vector regp $pmodel gm]" "echo point gm_nfet_latch \$&[vector regn $nmodel gm]"
    }
    set imodel [dict get $input model]
    lappend lines "let vtail = v(tail)" "echo point vn \$&vn" "echo point tail \$&vtail" \
        "echo point id_input \$&[vector in1 $imodel id]" "echo point gm_input \$&[vector in1 $imodel gm]" \
        "echo point vth_input \$&[vector in1 $imodel vth]"
    dict for {net driver} $drivers {
        lappend lines "echo point drive_$net \$&[vector [dict get $driver name] [dict get $driver model] id]"
    }
    lappend lines ".endc" ".end"

    set values [run_points [join $lines \n]]
    set result [dict create drivers [dict keys $drivers]]
    foreach {name value} $values {
        dict set result $name [expr {abs($value)}]
    }
    foreach name [concat {vn tail id_input gm_input vth_input} [expr {$platch ne "" ? {vp gm_pfet_latch gm_nfet_latch} : {}}]] {
        if {![dict exists $result $name] || [dict get $result $name] <= 0} {
            error "bm::budget: ngspice gave no $name at [dict get $kit section], $vdd V, [dict get $settings -temp] C"
        }
    }
    dict set point_cache $key $result
    return $result
}

proc bm::budget::finger {name d g s b pair} {
    format "X%s %s %s %s %s %s w=%s l=%s" $name $d $g $s $b [dict get $pair model] [dict get $pair w] [dict get $pair l]
}

proc bm::budget::vector {name model quantity} {
    return "@m.x$name.m$model\[$quantity\]"
}

# Runs a deck in a scratch folder of its own, because ngspice drops files where
# it runs, and returns the name and value of every point line.
proc bm::budget::run_points {deck} {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    set folder [file join $base bm_budget_[pid]_[clock clicks]]
    file mkdir $folder
    set handle [open [file join $folder points.sp] w]
    puts $handle $deck
    close $handle
    set failed [catch {exec sh -c {cd "$1" && ngspice -b points.sp 2>&1} sh $folder} text]
    set values {}
    foreach {line name value} [regexp -all -inline -line {^point\s+(\S+)\s+(\S+)\s*$} $text] {
        if {![string is double -strict $value]} {
            set failed 1
            break
        }
        lappend values $name $value
    }
    if {$failed || [llength $values] == 0} {
        error "bm::budget: ngspice gave no operating points, its deck and log are in $folder"
    }
    file delete -force $folder
    return $values
}

# Capacitance of a net from the gates, overlaps and diffusion on it. Each
# terminal's junction is taken as half of a shared contacted strip, the way
# bm::pair draws fingers, unless junctions are left out.
proc bm::budget::node_capacitance {kit devices net {junctions 1}} {
    set strip [expr {$bm::leaf::contact_region * 1e-9}]
    set total 0.0
    foreach device $devices {
        set w [dict get $device w]
        set l [dict get $device l]
        set card [card $kit [dict get $device model] $w $l]
        set width [expr {$w * 1e-6}]
        if {[dict get $device g] eq $net} {
            set total [expr {$total + [dict get $card cox] * $width * $l * 1e-6
                             + ([dict get $card cgso] + [dict get $card cgdo]) * $width}]
        }
        foreach terminal {d s} overlap {cgdo cgso} {
            if {[dict get $device $terminal] ne $net} {
                continue
            }
            set total [expr {$total + [dict get $card $overlap] * $width}]
            if {$junctions} {
                set total [expr {$total + [dict get $card cjs] * $width * $strip / 2.0
                                 + [dict get $card cjsws] * $strip + [dict get $card cjswgs] * $width}]
            }
        }
    }
    return $total
}

# Gate capacitance of the flip-flop's D input, from the standard cells' netlist.
proc bm::budget::flop_input {kit} {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set devices {}
    set inside 0
    foreach entry [statements $path] {
        set line [lindex $entry 1]
        if {[regexp -nocase {^\.subckt\s+sky130_fd_sc_hd__dfxtp_1\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        } elseif {$inside} {
            set words [regexp -all -inline {\S+} $line]
            if {[lindex $words 2] ne "D"} {
                continue
            }
            set sizes [assignments [join [lrange $words 6 end] " "]]
            lappend devices [dict create name [lindex $words 0] d [lindex $words 1] g D \
                                 s [lindex $words 3] b [lindex $words 4] model [lindex $words 5] \
                                 w [bm::netlist::number [dict get $sizes w]] \
                                 l [bm::netlist::number [dict get $sizes l]]]
        }
    }
    if {[llength $devices] == 0} {
        error "bm::budget: no D input of sky130_fd_sc_hd__dfxtp_1 in $path"
    }
    node_capacitance $kit $devices D
}

# ----------------------------------------------------------------------
# budgets
# ----------------------------------------------------------------------

# Currents and gains of the phases of an evaluation. The input pair discharges
# X and Y at the side current until X has fallen by the nfet latch's threshold,
# and then X with LP until LP has fallen by the pfet latch's, where both latch
# pairs regenerate. The nfet latch pair conducts as a cascode from its trip on,
# so its threshold difference counts against the X difference at the trip,
# gm_in Vthn / I times the input's. The pfet latch pair's counts against the LP
# difference at its own trip, gm_in (Vthn + |Vthp|) / I times the input's, in
# proportion to its share of the latch's gm.
proc bm::budget::operating {kit devices pairs settings} {
    set points [points $kit $devices $pairs $settings]
    set nf [dict get $pairs input_pair nf]
    set side [expr {$nf * [dict get $points id_input]}]
    set gm [expr {$nf * [dict get $points gm_input]}]
    set trip [dict get $points vn]
    set result [dict create points $points side $side tail_current [expr {2.0 * $side}] \
        tail_voltage [dict get $points tail] gm_input_pair $gm vth_input_pair [dict get $points vth_input] \
        trip_nfet_latch $trip integration_gain [expr {$gm * $trip / $side}]]
    dict set result gain_nfet_latch [dict get $result integration_gain]
    if {![dict exists $pairs pfet_latch]} {
        return $result
    }

    set trip_p [dict get $points vp]
    set gm_n [expr {[dict get $pairs nfet_latch nf] * [dict get $points gm_nfet_latch]}]
    set gm_p [expr {[dict get $pairs pfet_latch nf] * [dict get $points gm_pfet_latch]}]
    set gain [expr {$gm * ($trip + $trip_p) / $side}]
    dict set result vth_pfet_latch $trip_p
    dict set result gm_nfet_latch $gm_n
    dict set result gm_pfet_latch $gm_p
    dict set result latch_gain $gain
    dict set result gain_pfet_latch [expr {$gain * ($gm_n + $gm_p) / $gm_p}]
    return $result
}

proc bm::budget::offset {kit pairs operating} {
    set result [dict create]
    set squares 0.0
    set largest ""
    foreach role {input_pair nfet_latch pfet_latch} {
        if {![dict exists $pairs $role]} {
            continue
        }
        dict with pairs $role {
            set terms [mismatch $kit $model $w $l]
            set sigma [expr {sqrt(2.0) * [dict get $terms a] * [dict get $terms factor] / sqrt($w * $l * $nf)}]
        }
        set gain 1.0
        if {$role ne "input_pair"} {
            set gain [dict get $operating gain_$role]
        }
        set referred [expr {$sigma / $gain}]
        set squares [expr {$squares + $referred ** 2}]
        dict set result $role [dict create model [dict get $pairs $role model] w [dict get $pairs $role w] \
            l [dict get $pairs $role l] nf [dict get $pairs $role nf] a [dict get $terms a] \
            factor [dict get $terms factor] inside [dict get $terms inside] \
            sigma $sigma gain $gain referred $referred]
        if {$largest eq "" || $referred > [dict get $result $largest referred]} {
            set largest $role
        }
    }
    dict set result total [expr {sqrt($squares)}]
    dict set result largest $largest
    return $result
}

proc bm::budget::energy {kit devices operating settings} {
    set vdd [dict get $settings -vdd]
    set c [dict create]
    foreach net {X Y LP LN TAIL SP SN OUTP OUTN ONMID OPMID CLKB CLKI} {
        dict set c $net [node_capacitance $kit $devices $net [dict get $settings -junctions]]
    }
    dict set c OUTP [expr {[dict get $c OUTP] + [flop_input $kit]}]

    # The tail node is charged through the input pair to the common mode less
    # a threshold in every reset. The latch output that stays high first falls
    # by the pfet latch's threshold with the other.
    set tail_swing [expr {max(0.0, [dict get $settings -cm] - [dict get $operating vth_input_pair])}]
    set dip [dict get $operating vth_pfet_latch]

    dict with c {
        set result [dict create \
            x_y        [expr {($X + $Y) * $vdd ** 2}] \
            latch      [expr {($LP + $LN) / 2.0 * $vdd * ($vdd + $dip)}] \
            tail       [expr {$TAIL * $vdd * $tail_swing}] \
            inverters  [expr {($SP + $SN) / 2.0 * $vdd ** 2}] \
            sr_latch   [expr {($OUTP + $OUTN + $ONMID + $OPMID) / 2.0 * $vdd ** 2}] \
            clock      [expr {($CLKB + $CLKI) * $vdd ** 2}] \
            bias       [expr {[dict get $settings -bias] * $vdd * [dict get $settings -period]}]]
    }
    set total 0.0
    foreach value [dict values $result] {
        set total [expr {$total + $value}]
    }
    dict set result total $total
    dict set result clock_input [node_capacitance $kit $devices CLK]
    dict set result capacitance $c
    return $result
}

proc bm::budget::decision {kit devices operating capacitance settings} {
    set vdd [dict get $settings -vdd]
    set side [dict get $operating side]
    set points [dict get $operating points]
    dict with capacitance {}

    # clock buffer, then X by Vthn and X with LP by |Vthp| at the side current
    set clock 0.0
    foreach net {CLKB CLKI} {
        set clock [expr {$clock + [stage $points $capacitance $net $vdd]}]
    }
    set integration [expr {$X * [dict get $operating trip_nfet_latch] / $side}]
    set latch_integration [expr {($X + $LP) * [dict get $operating vth_pfet_latch] / $side}]

    set gain [dict get $operating latch_gain]
    set tau [expr {$LP / ([dict get $operating gm_nfet_latch] + [dict get $operating gm_pfet_latch])}]
    set regeneration [expr {$tau * max(0.0, log($vdd / 2.0 / ($gain * [dict get $settings -overdrive])))}]

    # SP rises, OUTN falls and OUTP rises through its two series pfets
    set stages 0.0
    foreach net {SP OUTN OUTP} {
        set stages [expr {$stages + [stage $points $capacitance $net $vdd]}]
    }

    dict create clock $clock integration $integration latch_integration $latch_integration gain $gain \
        tau $tau regeneration $regeneration sr_latch $stages \
        total [expr {$clock + $integration + $latch_integration + $regeneration + $stages}]
}

# Time for a driver at full gate drive to swing its net by half the supply
proc bm::budget::stage {points capacitance net vdd} {
    if {![dict exists $points drive_$net] || [dict get $points drive_$net] <= 0} {
        error "bm::budget: no device drives $net in the decision path"
    }
    expr {[dict get $capacitance $net] * $vdd / 2.0 / [dict get $points drive_$net]}
}

# ----------------------------------------------------------------------
# report
# ----------------------------------------------------------------------

proc bm::budget::show {settings name value} {
    if {![dict get $settings -quiet]} {
        puts [format "%-36s = %.4g" $name $value]
    }
}

# Passes when measured lies within a fraction of the budget, else raises one line.
proc bm::budget::compare {name measured budget tolerance} {
    foreach value [list $measured $budget $tolerance] {
        if {![string is double -strict $value] || $value <= 0} {
            error "bm::budget::compare: $name needs positive numbers, not '$value'"
        }
    }
    set ratio [expr {$measured / $budget}]
    if {abs($ratio - 1.0) > $tolerance} {
        error [format "%s: measured %.4g against a budget of %.4g, %.1f %% off, more than %.1f %%" \
                   $name $measured $budget [expr {100.0 * ($ratio - 1.0)}] [expr {100.0 * $tolerance}]]
    }
    return $ratio
}

# Passes when a budget lies within a fraction of the run it models, else
# raises one line.
proc bm::budget::against {name budget run tolerance} {
    foreach value [list $budget $run $tolerance] {
        if {![string is double -strict $value] || $value <= 0} {
            error "bm::budget::against: $name needs positive numbers, not '$value'"
        }
    }
    set ratio [expr {$budget / $run}]
    if {abs($ratio - 1.0) > $tolerance} {
        error [format "%s: budget %.4g against a run of %.4g, %+.1f %% off, more than %.1f %%" \
                   $name $budget $run [expr {100.0 * ($ratio - 1.0)}] [expr {100.0 * $tolerance}]]
    }
    return $ratio
}

proc bm::budget {cell args} {
    variable budget::defaults
    set command bm::budget
    bm::check_name $command CELL $cell
    set settings [bm::options $command $args $defaults {}]
    set path [dict get $settings -schematic]
    if {$path eq ""} {
        set path [file join $bm::root spice $cell.spice]
    }
    set kit [budget::kit [dict get $settings -corner]]
    set circuit [budget::schematic $kit $path]
    set devices [dict get $circuit devices]
    set pairs [budget::groups $devices]
    if {![dict exists $pairs input_pair]} {
        error "bm::budget: $path has no input pair (matched groups gated by INP and INN, or ga and gb)"
    }

    # A bare pair has no amplifier around it, so only its own term is budgeted.
    set latches [expr {[dict exists $pairs nfet_latch] || [dict exists $pairs pfet_latch]}]
    set operating {}
    if {$latches} {
        set operating [budget::operating $kit $devices $pairs $settings]
    }

    # offset
    set offset [budget::offset $kit $pairs $operating]
    foreach role {input_pair nfet_latch pfet_latch} {
        if {![dict exists $offset $role]} {
            continue
        }
        dict with offset $role {
            budget::show $settings offset.$role.size_factor $factor
            budget::show $settings offset.$role.sigma_dvth_mv [expr {$sigma * 1e3}]
            budget::show $settings offset.$role.gain $gain
            budget::show $settings offset.$role.referred_mv [expr {$referred * 1e3}]
        }
    }
    budget::show $settings offset.total_mv [expr {[dict get $offset total] * 1e3}]
    set result [dict create offset $offset]
    if {!$latches} {
        return $result
    }
    budget::show $settings operating.tail_current_ua [expr {[dict get $operating tail_current] * 1e6}]
    budget::show $settings operating.tail_voltage_v [dict get $operating tail_voltage]
    budget::show $settings operating.integration_gain [dict get $operating integration_gain]
    if {[dict exists $operating latch_gain]} {
        budget::show $settings operating.latch_gain [dict get $operating latch_gain]
    }
    dict set result operating $operating
    if {![dict exists $pairs nfet_latch] || ![dict exists $pairs pfet_latch]} {
        return $result
    }

    # energy
    set energy [budget::energy $kit $devices $operating $settings]
    foreach key {x_y latch tail inverters sr_latch clock bias total} {
        budget::show $settings energy.${key}_fj [expr {[dict get $energy $key] * 1e15}]
    }
    budget::show $settings energy.clock_input_ff [expr {[dict get $energy clock_input] * 1e15}]
    dict set result energy $energy

    # decision time
    set decision [budget::decision $kit $devices $operating [dict get $energy capacitance] $settings]
    foreach key {clock integration latch_integration regeneration sr_latch total} {
        budget::show $settings decision.${key}_ps [expr {[dict get $decision $key] * 1e12}]
    }
    budget::show $settings decision.tau_ps [expr {[dict get $decision tau] * 1e12}]
    dict set result decision $decision
    return $result
}
