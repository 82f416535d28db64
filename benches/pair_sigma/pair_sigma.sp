pair_sigma: Vth mismatch of an extracted nfet pair over 200 tt_mm seeds
* ----------------------------------------------------------------------
* pair_sigma.sp   Vth mismatch of an extracted pair over seeds
* ----------------------------------------------------------------------
* pair.spice holds the extracted cell and a wrapper .subckt pair da ga db gb s b.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include pair.spice

* both gates on one source, drains held at 0.9 V through current sensors
Vgate    g  0  0.9
Vdrain   vd 0  0.9
Vsense_a vd da 0
Vsense_b vd db 0
Xpair    da g  db g 0 0 pair

* setseed before reset gives every sample its own draw and repeats it for a seed
.control
set num_threads=1
let seed = 1
while seed <= 200
    setseed $&seed
    reset
    dc Vgate 0.895 0.905 0.005
    let current_a = i(vsense_a)
    let current_b = i(vsense_b)
    let gm = (current_a[2] - current_a[0] + current_b[2] - current_b[0]) / 0.02
    let dvth = (current_a[1] - current_b[1]) / gm
    echo sample $&seed $&dvth $&gm
    let seed = seed + 1
end
.endc
.end
