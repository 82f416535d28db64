magic
tech sky130A
magscale 1 2
timestamp 1791789681
<< pmos >>
rect 0 0 30 400
rect 86 0 116 400
<< pdiff >>
rect 30 388 86 400
rect 30 12 41 388
rect 75 12 86 388
rect 30 0 86 12
rect 116 388 172 400
rect 116 12 127 388
rect 161 12 172 388
rect 116 0 172 12
<< pdiffc >>
rect 41 12 75 388
rect 127 12 161 388
<< poly >>
rect 0 481 116 491
rect 0 447 41 481
rect 75 447 116 481
rect 0 437 116 447
rect 0 400 30 437
rect 86 400 116 437
rect 0 -26 30 0
rect 86 -26 116 0
<< polycont >>
rect 41 447 75 481
<< locali >>
rect 25 447 41 481
rect 75 447 91 481
rect 41 388 75 404
rect 41 -4 75 12
rect 127 388 161 404
rect 127 -4 161 12
<< viali >>
rect 41 447 75 481
rect 41 12 75 388
rect 127 12 161 388
<< metal1 >>
rect 32 481 84 493
rect 32 447 41 481
rect 75 447 84 481
rect 32 435 84 447
rect 32 388 84 400
rect 32 12 41 388
rect 75 12 84 388
rect 32 0 84 12
rect 118 388 170 400
rect 118 12 127 388
rect 161 12 170 388
rect 118 0 170 12
<< properties >>
string digest eacc8a71
string generator leaf/draw_leaves.tcl
<< end >>
