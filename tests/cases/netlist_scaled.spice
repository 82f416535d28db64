* scale factors as ext2spice writes them for a w 100 um row end, written by hand
.subckt wide da ga s b
X0 da ga s b sky130_fd_pr__nfet_01v8 ad=14 pd=100.28
+ as=980 ps=7.0196k w=100 l=20
X1 s ga da b sky130_fd_pr__nfet_01v8 ad=14 pd=100.28 as=0 ps=0 w=100 l=20
.ends
M2 s ga
