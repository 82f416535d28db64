* ----------------------------------------------------------------------
* budget_input_larger.spice   large nfet latch pair listed before a small input pair, and a tail
* ----------------------------------------------------------------------

.subckt budget_input_larger X INP Y INN TAIL VSS LP LN
XNLP1 LP LN X VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLP2 LP LN X VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLP3 LP LN X VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLP4 LP LN X VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLP5 LP LN X VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLP6 LP LN X VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLP7 LP LN X VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLP8 LP LN X VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLP9 LP LN X VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLP10 LP LN X VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLP11 LP LN X VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLP12 LP LN X VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLP13 LP LN X VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLP14 LP LN X VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLP15 LP LN X VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLP16 LP LN X VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLN1 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLN2 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLN3 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLN4 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLN5 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLN6 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLN7 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLN8 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLN9 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLN10 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLN11 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLN12 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLN13 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLN14 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLN15 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XNLN16 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XA1 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XA2 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XA3 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XA4 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XB1 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XB2 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XB3 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XB4 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XT1 TAIL CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
.ends
