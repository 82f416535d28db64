magic
tech sky130A
magscale 1 2
timestamp 150495867
<< psubdiff >>
rect 0 188 82 200
rect 0 12 24 188
rect 58 12 82 188
rect 0 0 82 12
<< psubdiffcont >>
rect 24 12 58 188
<< locali >>
rect 24 188 58 204
rect 24 -4 58 12
<< viali >>
rect 24 12 58 188
<< metal1 >>
rect 15 188 67 200
rect 15 12 24 188
rect 58 12 67 188
rect 15 0 67 12
<< properties >>
string digest 08f8627b
string generator leaf/draw_leaves.tcl
<< end >>
