# ----------------------------------------------------------------------
# rules.tcl   rule values of the kit and the package
# ----------------------------------------------------------------------

# Every length is in integer nanometres, so that rule arithmetic is exact.
# Names with a dot are the kit's rules (sky130A periphery rules); the other
# names are sizes of this package, each derived from the kit's rules.
namespace eval bm::rules {
    variable table [dict create]

    # grid and units
    dict set table grid              5      ;# manufacturing grid, and Magic's internal unit at magscale 1 2
    dict set table lambda           10      ;# scalefactor of sky130A.tech, the unit of a saved cell

    # the kit's rules
    dict set table poly.2          210      ;# poly to poly
    dict set table poly.5           55      ;# poly to a tap, as the ring keeps it
    dict set table poly.8          130      ;# poly past the diffusion
    dict set table licon.1         170      ;# contact size
    dict set table licon.5c         60      ;# diffusion around a contact, along the finger
    dict set table licon.7         120      ;# tap around a contact
    dict set table licon.8          50      ;# poly around a poly contact
    dict set table licon.8a         80      ;# poly around a poly contact, in one direction
    dict set table licon.11         55      ;# contact to gate
    dict set table licon.14        190      ;# poly contact to ndiff
    dict set table licon.9+psdm.5a 235      ;# poly contact to pdiff, with the implant
    dict set table li.3            170      ;# li to li
    dict set table li.5             80      ;# li around a contact, at its ends
    dict set table ct.2            190      ;# contact to contact as Magic cuts them
    dict set table m1.2            140      ;# metal1 to metal1
    dict set table m1.5             60      ;# metal1 around mcon, at its ends
    dict set table m2.2            140      ;# metal2 to metal2
    dict set table via.1a          150      ;# via size
    dict set table via.4a           55      ;# metal1 around a via
    dict set table via.5a           85      ;# metal1 around a via, at its ends
    dict set table difftap.3       270      ;# diffusion to tap
    dict set table nwell.1         840      ;# nwell width
    dict set table nwell.5a        180      ;# nwell around a pfet's diffusion
    dict set table psd.nwell       130      ;# psd tap to nwell

    # sizes of the package
    dict set table strap_width    [expr {[dict get $table via.1a] + 2 * [dict get $table via.4a]}]
    dict set table track_pitch    [expr {[dict get $table strap_width] + [dict get $table m2.2]}]
    dict set table line_end       [expr {[dict get $table via.5a] - [dict get $table via.4a]}]
    dict set table contact_region [expr {2 * [dict get $table licon.11] + [dict get $table licon.1]}]
    dict set table tap_width      [expr {2 * [dict get $table licon.7] + [dict get $table licon.1]}]
    dict set table bar_lowest     160   ;# poly bar of the gate contacts above the diffusion

    # guard ring: a tap as wide as a tap column, one contact an edge piece,
    # the metal1 band a strap wide in its middle, nwell widened to nwell.1
    dict set table ring_width      [dict get $table tap_width]
    dict set table ring_contact_end [expr {[dict get $table ct.2] / 2}]
    dict set table ring_piece      [expr {2 * [dict get $table ring_contact_end] + [dict get $table licon.1]}]
    dict set table ring_band_from  [expr {([dict get $table tap_width] - [dict get $table strap_width]) / 2}]
    dict set table ring_well_margin [expr {([dict get $table nwell.1] - [dict get $table tap_width]) / 2}]
}

# A value of the table, in nm.
proc bm::rules::nm {name} {
    variable table
    if {![dict exists $table $name]} {
        error "bm::rules: no rule $name"
    }
    return [dict get $table $name]
}

# A value of the table in um, for estimates kept in um.
proc bm::rules::um {name} {
    expr {[nm $name] / 1000.0}
}
