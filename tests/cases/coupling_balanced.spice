* a mirrored pair written by hand, in the units ext2spice and people write
.subckt pair da ga db gb s b
X0 da ga s b sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X1 db gb s b sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
C0 ga b 4.474f
C1 gb b 4.474f
C2 da s 1.2e-15
C3 s db 0.0012p
C4 da gb 0.5fF
C5 db ga 0.3fF
C6 ga db
+ 0.2f
C7 da db 2.62617f
C8 da b 0.57437f $ **FLOATING
C9 b db 0.57437F
.ends
