* ----------------------------------------------------------------------
* budget_garbled.spice   an instance line without its length
* ----------------------------------------------------------------------

.subckt budget_garbled X INP Y INN TAIL VSS
XA1 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XA2 X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XB1 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0
XB2 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
.ends
