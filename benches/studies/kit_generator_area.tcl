# ----------------------------------------------------------------------
# kit_generator_area.tcl   area of the kit generator's devices, for comparison
# ----------------------------------------------------------------------

# The kit's cells are made in memory only and never saved, because no layout
# of the project may use a kit device generator.

snap internal
foreach {name dev w l nf guard} {
    kit_nf24       nfet_01v8 1.0  0.5  24 0
    kit_nf24_ring  nfet_01v8 1.0  0.5  24 1
    kit_nf16_ring  nfet_01v8 1.0  0.5  16 1
    kit_n042       nfet_01v8 0.42 0.15 1  0
    kit_n042_ring  nfet_01v8 0.42 0.15 1  1
    kit_n100       nfet_01v8 1.0  0.15 1  0
    kit_n100_ring  nfet_01v8 1.0  0.15 1  1
    kit_p042       pfet_01v8 0.42 0.15 1  0
    kit_p042_ring  pfet_01v8 0.42 0.15 1  1
    kit_p084       pfet_01v8 0.84 0.15 1  0
    kit_p084_ring  pfet_01v8 0.84 0.15 1  1
    kit_p042_nf2   pfet_01v8 0.42 0.15 2  0
    kit_n042_nf2   nfet_01v8 0.42 0.15 2  0
    kit_n460_nf8   nfet_01v8 4.6  0.3  8  0
    kit_n080_nf8   nfet_01v8 0.8  0.3  8  0
    kit_p042_nf8   pfet_01v8 0.42 0.15 8  0
} {
    cellname create holder_$name
    load holder_$name
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$dev $name w $w l $l nf $nf m 1 guard $guard full_metal 1
    load holder_$name
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "%-14s %s w %4.2f l %4.2f nf %2d guard %d  %6.2f x %4.2f um  %6.2f um2" $name $dev $w $l \
              $nf $guard [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}] \
              [expr {($x2 - $x1) * ($y2 - $y1) * 25e-6}]]
}
exit
