magic
tech sky130A
magscale 1 2
timestamp 5
use leaf_b  leaf_b_0 leaf
timestamp 1
transform 1 0 0 0 1 0
box 0 0 20 20
<< end >>
