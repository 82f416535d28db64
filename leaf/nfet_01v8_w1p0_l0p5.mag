magic
tech sky130A
magscale 1 2
timestamp 389975804
<< nmos >>
rect 0 0 100 200
rect 156 0 256 200
<< ndiff >>
rect 100 188 156 200
rect 100 12 111 188
rect 145 12 156 188
rect 100 0 156 12
rect 256 188 312 200
rect 256 12 267 188
rect 301 12 312 188
rect 256 0 312 12
<< ndiffc >>
rect 111 12 145 188
rect 267 12 301 188
<< poly >>
rect 0 276 256 286
rect 0 242 111 276
rect 145 242 256 276
rect 0 232 256 242
rect 0 200 100 232
rect 156 200 256 232
rect 0 -26 100 0
rect 156 -26 256 0
<< polycont >>
rect 111 242 145 276
<< locali >>
rect 95 242 111 276
rect 145 242 161 276
rect 111 188 145 204
rect 111 -4 145 12
rect 267 188 301 204
rect 267 -4 301 12
<< viali >>
rect 111 242 145 276
rect 111 12 145 188
rect 267 12 301 188
<< metal1 >>
rect 102 276 154 288
rect 102 242 111 276
rect 145 242 154 276
rect 102 230 154 242
rect 102 188 154 200
rect 102 12 111 188
rect 145 12 154 188
rect 102 0 154 12
rect 258 188 310 200
rect 258 12 267 188
rect 301 12 310 188
rect 258 0 310 12
<< properties >>
string digest 973e8efc
string generator leaf/draw_leaves.tcl
<< end >>
