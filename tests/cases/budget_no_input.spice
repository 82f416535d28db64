* ----------------------------------------------------------------------
* budget_no_input.spice   a latch pair and no input pair
* ----------------------------------------------------------------------

.subckt budget_no_input LP LN X Y VSS
XNLP1 LP LN X VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3
XNLP2 LP LN X VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3
XNLP3 LP LN X VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3
XNLP4 LP LN X VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3
XNLN1 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3
XNLN2 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3
XNLN3 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3
XNLN4 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3
.ends
