* ----------------------------------------------------------------------
* nor_n.spice   NOR2 nfets of the SR latch, sharing OUTN
* ----------------------------------------------------------------------

.subckt nor_n VSS SP OUTN OUTP

XONA OUTN SP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XONB OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends
