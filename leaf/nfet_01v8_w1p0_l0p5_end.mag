magic
tech sky130A
magscale 1 2
timestamp 751023227
<< ndiff >>
rect 0 188 56 200
rect 0 12 11 188
rect 45 12 56 188
rect 0 0 56 12
<< ndiffc >>
rect 11 12 45 188
<< locali >>
rect 11 188 45 204
rect 11 -4 45 12
<< viali >>
rect 11 12 45 188
<< metal1 >>
rect 2 188 54 200
rect 2 12 11 188
rect 45 12 54 188
rect 2 0 54 12
<< properties >>
string digest 2cc3b47b
string generator leaf/draw_leaves.tcl
<< end >>
