magic
tech sky130A
magscale 1 2
timestamp 1
<< metal2 >>
rect 0 0 20 20
<< end >>
