magic
tech sky130A
magscale 1 2
timestamp 708604535
<< nsubdiff >>
rect 0 388 82 400
rect 0 12 24 388
rect 58 12 82 388
rect 0 0 82 12
<< nsubdiffcont >>
rect 24 12 58 388
<< locali >>
rect 24 388 58 404
rect 24 -4 58 12
<< viali >>
rect 24 12 58 388
<< metal1 >>
rect 15 388 67 400
rect 15 12 24 388
rect 58 12 67 388
rect 15 0 67 12
<< properties >>
string digest 2a3c7277
string generator leaf/draw_leaves.tcl
<< end >>
