* ----------------------------------------------------------------------
* budget_unknown_model.spice   an input pair on a model the kit does not have
* ----------------------------------------------------------------------

.subckt budget_unknown_model X INP Y INN TAIL VSS
XA1 X INP TAIL VSS sky130_fd_pr__nfet_09v9 w=1.0 l=0.5
XA2 X INP TAIL VSS sky130_fd_pr__nfet_09v9 w=1.0 l=0.5
XB1 Y INN TAIL VSS sky130_fd_pr__nfet_09v9 w=1.0 l=0.5
XB2 Y INN TAIL VSS sky130_fd_pr__nfet_09v9 w=1.0 l=0.5
.ends
