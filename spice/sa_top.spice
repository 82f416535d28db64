* ----------------------------------------------------------------------
* sa_top.spice   StrongARM sense amplifier with NOR2 SR latch
* ----------------------------------------------------------------------

.subckt sa_top VDD VDD_CLK VSS CLK INP INN OUTP OUTN

* input pair
XINP1    X      INP    TAIL    VSS     sky130_fd_pr__nfet_01v8 w=4.6 l=0.3
XINP2    X      INP    TAIL    VSS     sky130_fd_pr__nfet_01v8 w=4.6 l=0.3
XINP3    X      INP    TAIL    VSS     sky130_fd_pr__nfet_01v8 w=4.6 l=0.3
XINP4    X      INP    TAIL    VSS     sky130_fd_pr__nfet_01v8 w=4.6 l=0.3
XINN1    Y      INN    TAIL    VSS     sky130_fd_pr__nfet_01v8 w=4.6 l=0.3
XINN2    Y      INN    TAIL    VSS     sky130_fd_pr__nfet_01v8 w=4.6 l=0.3
XINN3    Y      INN    TAIL    VSS     sky130_fd_pr__nfet_01v8 w=4.6 l=0.3
XINN4    Y      INN    TAIL    VSS     sky130_fd_pr__nfet_01v8 w=4.6 l=0.3

* nfet latch pair
XNLP1    LP     LN     X       VSS     sky130_fd_pr__nfet_01v8 w=0.8 l=0.3
XNLP2    LP     LN     X       VSS     sky130_fd_pr__nfet_01v8 w=0.8 l=0.3
XNLP3    LP     LN     X       VSS     sky130_fd_pr__nfet_01v8 w=0.8 l=0.3
XNLP4    LP     LN     X       VSS     sky130_fd_pr__nfet_01v8 w=0.8 l=0.3
XNLN1    LN     LP     Y       VSS     sky130_fd_pr__nfet_01v8 w=0.8 l=0.3
XNLN2    LN     LP     Y       VSS     sky130_fd_pr__nfet_01v8 w=0.8 l=0.3
XNLN3    LN     LP     Y       VSS     sky130_fd_pr__nfet_01v8 w=0.8 l=0.3
XNLN4    LN     LP     Y       VSS     sky130_fd_pr__nfet_01v8 w=0.8 l=0.3

* pfet latch pair
XPLP1    LP     LN     VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPLP2    LP     LN     VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPLP3    LP     LN     VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPLP4    LP     LN     VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPLN1    LN     LP     VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPLN2    LN     LP     VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPLN3    LN     LP     VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPLN4    LN     LP     VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* clocked tail
XTAIL1   TAIL   CLKI   VSS     VSS     sky130_fd_pr__nfet_01v8 w=1.0 l=0.15

* reset
XRSTX    X      CLKI   VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRSTY    Y      CLKI   VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRSTLP   LP     CLKI   VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRSTLN   LN     CLKI   VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* clock buffer
XCKBN    CLKB   CLK    VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCKBP    CLKB   CLK    VDD_CLK VDD_CLK sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XCKIN    CLKI   CLKB   VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCKIP    CLKI   CLKB   VDD_CLK VDD_CLK sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* output inverters
XSPN     SP     LP     VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSPP     SP     LP     VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSNN     SN     LN     VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSNP     SN     LN     VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* SR latch
XONA     OUTN   SP     VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XONB     OUTN   OUTP   VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XONPA    STACKN SP     VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XONPB    OUTN   OUTP   STACKN  VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XOPA     OUTP   SN     VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOPB     OUTP   OUTN   VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOPPA    STACKP SN     VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XOPPB    OUTP   OUTN   STACKP  VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

.ends
