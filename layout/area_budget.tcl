# ----------------------------------------------------------------------
# area_budget.tcl   area budget of sa_top from its schematic
# ----------------------------------------------------------------------

package require benchmatch

namespace eval area_budget {
    variable cell sa_top

    # one-row or two-row patterns that are common centroids ending in A and B
    variable patterns [dict create 4 AB/BA 8 ABBABAAB 16 ABBABAABBAABABBA]
    variable dummies [dict create input_pair 2 nfet_latch 1 pfet_latch 1]
    variable schematic [file join $bm::root spice sa_top.spice]

    # other dummies and another schematic, for the attempts of the sizing record
    if {[info exists ::env(BM_AREA_DUMMIES)]} {
        set dummies $::env(BM_AREA_DUMMIES)
    }
    if {[info exists ::env(BM_AREA_SCHEMATIC)]} {
        set schematic [file normalize $::env(BM_AREA_SCHEMATIC)]
    }

    # ring and well estimates, um
    variable ring_x 1.0
    variable ring_y 1.1
    variable contact_region [bm::rules::um contact_region]
    variable pad_height 0.92
    variable diffusion_space [bm::rules::um difftap.3]
    variable ntap_height 0.68
    variable nwell_space 0.34
}

proc area_budget::cell_box {name} {
    load $name
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    list [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]
}

proc area_budget::line {name value} {
    puts [format "%-34s = %.2f" $name $value]
}

proc area_budget::run {} {
    variable cell
    variable patterns
    variable dummies
    variable ring_x
    variable ring_y
    variable contact_region
    variable pad_height
    variable diffusion_space
    variable ntap_height
    variable nwell_space

    set ::env(BM_BUILD) [file join $bm::root build area_budget]
    file mkdir $::env(BM_BUILD)
    set kit [bm::budget::kit tt]
    variable schematic
    set devices [dict get [bm::budget::schematic $kit $schematic] devices]
    set pairs [bm::budget::groups $devices]

    # matched pairs, drawn
    set nets [dict create \
        input_pair {-source common   -nets {X INP Y INN TAIL VSS}} \
        nfet_latch {-source separate -nets {LP LN LN LP X Y VSS}} \
        pfet_latch {-source common   -nets {LP LN LN LP VDD VDD}}]
    set width 0.0
    set pairs_area 0.0
    set pfet_area 0.0
    set drawn {}
    foreach role {input_pair nfet_latch pfet_latch} {
        if {![dict exists $pairs $role]} {
            error "area_budget: $cell has no $role"
        }
        set pair [dict get $pairs $role]
        set nf [dict get $pair nf]
        if {![dict exists $patterns $nf]} {
            error "area_budget: the $role has $nf fingers a side, which no drawable pattern holds"
        }
        set dev [string map {sky130_fd_pr__ ""} [dict get $pair model]]
        set name area_$role
        bm::pair $name -dev $dev -w [dict get $pair w] -l [dict get $pair l] -nf $nf \
            -pattern [dict get $patterns $nf] -dummies [dict get $dummies $role] -tap none \
            {*}[dict get $nets $role]
        lassign [cell_box $name] x y
        puts [format "%-12s %-9s w %-5s l %-5s nf %-3d %-18s %6.2f x %5.2f um, %7.2f um2" $role $dev \
                  [dict get $pair w] [dict get $pair l] $nf [dict get $patterns $nf] $x $y [expr {$x * $y}]]
        line area.$role [expr {$x * $y}]
        set width [expr {max($width, $x)}]
        set pairs_area [expr {$pairs_area + $x * $y}]
        if {$dev eq "pfet_01v8"} {
            set pfet_area [expr {$pfet_area + $x * $y}]
            set pfet_height $y
        }
        lappend drawn {*}[dict get $pair names] {*}[dict get $pair partners]
    }

    # Single devices are boxes of their fingers at the pair rows' pitch and
    # height, half a diffusion space around each.
    set singles [dict create]
    foreach device $devices {
        if {[dict get $device name] in $drawn} {
            continue
        }
        set key [lmap field {model w l d g s} {dict get $device $field}]
        dict lappend singles $key [dict get $device name]
    }
    set single_area 0.0
    dict for {key names} $singles {
        lassign $key model w l
        set nf [llength $names]
        set x [expr {$nf * ($l + $contact_region) + $contact_region + $diffusion_space}]
        set y [expr {$w + $pad_height + $diffusion_space}]
        set single_area [expr {$single_area + $x * $y}]
        if {[string match *pfet* $model]} {
            set pfet_area [expr {$pfet_area + $x * $y}]
        }
    }
    line area.single_devices $single_area
    puts [format "single devices: %d groups, %d fingers" [dict size $singles] \
              [tcl::mathop::+ {*}[lmap names [dict values $singles] {llength $names}]]]

    # The pfets share one nwell, taken as a row as tall as the pfet latch with
    # an ntap strip and its space to ndiff along it. The ring's length is
    # estimated from the summed boxes laid out as wide as the widest pair.
    set well_length [expr {min($width, $pfet_area / $pfet_height)}]
    set well [expr {$well_length * ($ntap_height + $nwell_space)}]
    line area.ntap_and_well $well
    set core [expr {$pairs_area + $single_area + $well}]
    set height [expr {$core / $width}]
    set total [expr {($width + $ring_x) * ($height + $ring_y)}]
    line area.core $core
    line area.ring [expr {$total - $core}]
    line area.width_um [expr {$width + $ring_x}]
    line area.height_um [expr {$height + $ring_y}]
    line area.total_um2 $total
    return $total
}

set total [area_budget::run]
if {$total > 160.0} {
    puts [format "area_budget: %.2f um2 is over the budget of 160 um2" $total]
}
