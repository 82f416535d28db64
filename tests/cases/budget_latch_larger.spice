* ----------------------------------------------------------------------
* budget_latch_larger.spice   small nfet latch pair listed before a large input pair, and a tail
* ----------------------------------------------------------------------

.subckt budget_latch_larger X INP Y INN TAIL VSS LP LN
XNLP1 LP LN X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNLP2 LP LN X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNLP3 LP LN X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNLP4 LP LN X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNLN1 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNLN2 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNLN3 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNLN4 LN LP Y VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XA1 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XA2 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XA3 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XA4 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XA5 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XA6 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XA7 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XA8 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XA9 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XA10 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XA11 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XA12 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XA13 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XA14 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XA15 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XA16 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB1 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB2 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB3 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB4 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB5 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB6 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB7 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB8 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB9 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB10 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB11 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB12 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB13 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB14 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB15 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB16 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XT1 TAIL CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
.ends
