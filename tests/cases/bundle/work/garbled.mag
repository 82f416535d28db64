magic
tech sky130A
magscale 1 2
timestamp 9
use leaf_a leaf_a_0 ../proj/leaf extra
timestamp 1
transform 1 0 0 0 1 0
box 0 0 10 10
<< end >>
