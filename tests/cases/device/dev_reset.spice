* ----------------------------------------------------------------------
* dev_reset.spice   reset pfet, one finger
* ----------------------------------------------------------------------

.subckt dev_reset X CLKI VDD

XRSTX X CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

.ends
