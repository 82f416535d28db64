* ----------------------------------------------------------------------
* sa_tail.spice   1:2 nfet current mirror, reference diode connected
* ----------------------------------------------------------------------
* Dummies are shorted to the source and left out; LVS drops them.

.subckt sa_tail ref out s b

* reference
XR1 ref ref s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XR2 ref ref s b sky130_fd_pr__nfet_01v8 w=2 l=0.5

* output
XO1 out ref s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XO2 out ref s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XO3 out ref s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XO4 out ref s b sky130_fd_pr__nfet_01v8 w=2 l=0.5

.ends
