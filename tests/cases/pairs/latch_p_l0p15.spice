* ----------------------------------------------------------------------
* latch_p_l0p15.spice   cross-coupled pfet pair at VDD
* ----------------------------------------------------------------------

.subckt latch_p_l0p15 OUTN OUTP VDD

* side A
XA1 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XA2 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XA3 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XA4 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15

* side B
XB1 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XB2 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XB3 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XB4 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15

.ends
