* ----------------------------------------------------------------------
* latch_n_l0p15.spice   cross-coupled nfet pair, sources X and Y
* ----------------------------------------------------------------------

.subckt latch_n_l0p15 OUTN OUTP X Y VSS

* side A
XA1 OUTN OUTP X VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XA2 OUTN OUTP X VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XA3 OUTN OUTP X VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XA4 OUTN OUTP X VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15

* side B
XB1 OUTP OUTN Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XB2 OUTP OUTN Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XB3 OUTP OUTN Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XB4 OUTP OUTN Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15

.ends
