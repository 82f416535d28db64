* ----------------------------------------------------------------------
* latch_p_l0p3.spice   cross-coupled pfet pair at VDD
* ----------------------------------------------------------------------

.subckt latch_p_l0p3 OUTN OUTP VDD

* side A
XA1 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3
XA2 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3
XA3 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3
XA4 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3

* side B
XB1 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3
XB2 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3
XB3 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3
XB4 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3

.ends
