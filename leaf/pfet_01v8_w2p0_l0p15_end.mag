magic
tech sky130A
magscale 1 2
timestamp 1369272402
<< pdiff >>
rect 0 388 56 400
rect 0 12 11 388
rect 45 12 56 388
rect 0 0 56 12
<< pdiffc >>
rect 11 12 45 388
<< locali >>
rect 11 388 45 404
rect 11 -4 45 12
<< viali >>
rect 11 12 45 388
<< metal1 >>
rect 2 388 54 400
rect 2 12 11 388
rect 45 12 54 388
rect 2 0 54 12
<< properties >>
string digest d19d7052
string generator leaf/draw_leaves.tcl
<< end >>
