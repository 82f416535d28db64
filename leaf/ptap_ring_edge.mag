magic
tech sky130A
magscale 1 2
timestamp 1884402031
<< psubdiff >>
rect 0 58 72 82
rect 0 24 19 58
rect 53 24 72 58
rect 0 0 72 24
<< psubdiffcont >>
rect 19 24 53 58
<< locali >>
rect 0 24 19 58
rect 53 24 72 58
<< viali >>
rect 19 24 53 58
<< metal1 >>
rect 0 58 72 67
rect 0 24 19 58
rect 53 24 72 58
rect 0 15 72 24
<< properties >>
string digest f051b16f
string generator leaf/draw_leaves.tcl
<< end >>
