* transistors without a capacitor
.subckt pair da ga db gb s b
X0 da ga s b sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X1 db gb s b sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
.ends
