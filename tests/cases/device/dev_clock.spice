* ----------------------------------------------------------------------
* dev_clock.spice   clock buffer output pfet, one finger
* ----------------------------------------------------------------------

.subckt dev_clock CLKI CLKB VDD_CLK

XCKIP CLKI CLKB VDD_CLK VDD_CLK sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

.ends
