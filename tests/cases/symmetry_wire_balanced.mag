magic
tech sky130A
magscale 1 2
timestamp 1
<< locali >>
rect 0 0 20 100
rect 380 0 400 100
<< viali >>
rect 0 100 20 120
rect 380 100 400 120
<< metal1 >>
rect 0 120 20 300
rect 380 120 400 300
<< via1 >>
rect 0 300 20 320
rect 380 300 400 320
<< metal2 >>
rect 0 320 100 340
rect 300 320 400 340
<< labels >>
rlabel metal1 0 120 20 300 0 da
port 1 nsew
rlabel metal1 380 120 400 300 0 db
port 2 nsew
<< end >>
