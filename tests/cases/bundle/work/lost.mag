magic
tech sky130A
magscale 1 2
timestamp 9
use leaf_c  leaf_c_0 ../proj/leaf
timestamp 1
transform 1 0 0 0 1 0
box 0 0 10 10
<< end >>
