magic
tech sky130A
magscale 1 2
timestamp 1
<< nmos >>
rect 150 50 250 150
<< ndiff >>
rect 100 50 150 150
rect 250 50 300 150
<< psubdiff >>
rect -82 -82 482 0
rect -82 200 400 282
rect -82 0 0 200
rect 400 0 482 200
<< psubdiffcont >>
rect -58 83 -24 117
<< viali >>
rect -58 83 -24 117
<< metal1 >>
rect -67 -67 467 -15
rect -67 215 467 267
rect -67 -15 -15 215
rect 415 -15 467 215
<< labels >>
rlabel metal1 -41 100 -41 100 0 b
port 1 nsew
<< end >>
