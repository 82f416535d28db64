* ----------------------------------------------------------------------
* nor_p.spice   NOR2 series pfets of the SR latch
* ----------------------------------------------------------------------

.subckt nor_p VDD SP STACKN OUTP OUTN

XONPA STACKN SP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XONPB OUTN OUTP STACKN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

.ends
