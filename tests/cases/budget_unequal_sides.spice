* ----------------------------------------------------------------------
* budget_unequal_sides.spice   input pair with 8 fingers on INP and 7 on INN
* ----------------------------------------------------------------------

.subckt budget_unequal_sides X INP Y INN TAIL VSS
XA1 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XA2 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XA3 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XA4 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XA5 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XA6 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XA7 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XA8 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XB1 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XB2 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XB3 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XB4 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XB5 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XB6 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XB7 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
.ends
