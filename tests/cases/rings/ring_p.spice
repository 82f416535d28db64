* ----------------------------------------------------------------------
* ring_p.spice   pfet pair with its taps in an ntap ring
* ----------------------------------------------------------------------
* Dummies are shorted to the source and left out; LVS drops them.

.subckt ring_p da ga db gb s b

* side A
XA1 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XA2 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XA3 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XA4 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=0.15

* side B
XB1 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XB2 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XB3 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XB4 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=0.15

.ends
