magic
tech sky130A
magscale 1 2
timestamp 1
<< psubdiff >>
rect 0 58 312 82
rect 0 24 20 58
rect 292 24 312 58
rect 0 0 312 24
<< psubdiffcont >>
rect 20 24 292 58
<< locali >>
rect 0 24 20 58
rect 292 24 312 58
<< viali >>
rect 20 24 292 58
<< metal1 >>
rect 0 58 130 67
rect 182 58 312 67
rect 0 24 20 58
rect 292 24 312 58
rect 0 15 130 24
rect 182 15 312 24
<< via1 >>
rect 130 58 182 67
rect 130 24 182 58
rect 130 15 182 24
<< metal2 >>
rect 0 15 130 67
rect 182 15 312 67
<< properties >>
string digest 71ec1866
string generator leaf/draw_leaves.tcl
<< end >>
