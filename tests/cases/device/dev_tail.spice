* ----------------------------------------------------------------------
* dev_tail.spice   clocked tail, one nfet finger
* ----------------------------------------------------------------------

.subckt dev_tail TAIL CLKI VSS

XTAIL1 TAIL CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15

.ends
