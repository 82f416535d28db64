* ----------------------------------------------------------------------
* ring_none.spice   input pair without taps, tied by its ptap ring
* ----------------------------------------------------------------------
* Dummies are shorted to the source and left out; LVS drops them.

.subckt ring_none da ga db gb s b

* side A
XA1 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA2 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA3 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA4 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA5 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA6 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA7 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA8 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=0.5

* side B
XB1 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB2 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB3 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB4 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB5 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB6 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB7 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB8 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=0.5

.ends
