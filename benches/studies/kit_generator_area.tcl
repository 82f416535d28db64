# ----------------------------------------------------------------------
# kit_generator_area.tcl   area of the kit generator's nfet, for comparison
# ----------------------------------------------------------------------

# The kit's cells are made in memory only and never saved, because no layout
# of the project may use a kit device generator.

snap internal
foreach {name nf guard} {kit_nf24 24 0 kit_nf24_ring 24 1 kit_nf16_ring 16 1} {
    cellname create holder_$name
    load holder_$name
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 1.0 l 0.5 nf $nf m 1 guard $guard full_metal 1
    load holder_$name
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "%-14s nf %2d guard %d  %6.2f x %4.2f um  %6.2f um2" $name $nf $guard \
              [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}] [expr {($x2 - $x1) * ($y2 - $y1) * 25e-6}]]
}
exit
