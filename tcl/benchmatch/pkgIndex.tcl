# ----------------------------------------------------------------------
# pkgIndex.tcl   package index of benchmatch
# ----------------------------------------------------------------------
package ifneeded benchmatch 0.1 [list apply {{dir} {
    foreach part {benchmatch rules pattern leaf tile place route draw pair mirror device bundle netlist layout connect extract parent check ring ringcheck budget} {
        source [file join $dir $part.tcl]
    }
    package provide benchmatch 0.1
}} $dir]
