magic
tech sky130A
magscale 1 2
timestamp 1390269378
<< psubdiff >>
rect 0 58 82 82
rect 0 24 24 58
rect 58 24 82 58
rect 0 0 82 24
<< psubdiffcont >>
rect 24 24 58 58
<< locali >>
rect 24 58 58 82
rect 0 24 24 58
rect 58 24 82 58
rect 24 0 58 24
<< viali >>
rect 24 24 58 58
<< metal1 >>
rect 15 67 67 82
rect 0 58 82 67
rect 0 24 24 58
rect 58 24 82 58
rect 0 15 82 24
rect 15 0 67 15
<< properties >>
string digest d2ddd3c2
string generator leaf/draw_leaves.tcl
<< end >>
