magic
tech sky130A
magscale 1 2
timestamp 9
use leaf_a  leaf_a_0 ../proj/leaf
timestamp 1
transform 1 0 0 0 1 0
box 0 0 10 10
use leaf_a  leaf_a_1
timestamp 1
transform 1 0 20 0 1 0
box 0 0 10 10
use mid  mid_0 ../proj
timestamp 5
transform 1 0 40 0 1 0
box 0 0 20 20
<< end >>
