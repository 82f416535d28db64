magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 0 100 20
<< via1 >>
rect 100 0 120 20
<< metal2 >>
rect 40 -50 60 100
rect 120 0 200 20
<< labels >>
rlabel metal1 0 0 20 20 0 a
port 1 nsew
rlabel metal2 180 0 200 20 0 b
port 2 nsew
rlabel metal2 150 0 160 20 0 note
<< end >>
