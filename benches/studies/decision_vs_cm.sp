StrongARM decision time against input common mode
* ----------------------------------------------------------------------
* decision_vs_cm.sp   StrongARM decision time against input common mode
* ----------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param supply = 1.62

* ----------------------------------------------------------------------
* cells
* ----------------------------------------------------------------------

.subckt study_inv a y vdd vss wn=1 wp=2
XN y a vss vss sky130_fd_pr__nfet_01v8 w=wn l=0.15
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=wp l=0.15
.ends

.subckt study_nand2 a b y vdd vss
XNA y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNB mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends

.subckt study_sa clk inp inn outa outb vdd vss

* input pair
XA1 xa inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA2 xa inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA3 xa inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA4 xa inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA5 xa inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA6 xa inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA7 xa inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA8 xa inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB1 xb inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB2 xb inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB3 xb inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB4 xb inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB5 xb inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB6 xb inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB7 xb inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB8 xb inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5

* tail
XT tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15

* cross-coupled pairs
XNA outa outb xa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XNB outb outa xb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XPA outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPB outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15

* reset
XRA  outa clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XRB  outb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XRXA xa   clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XRXB xb   clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15

.ends

* ----------------------------------------------------------------------
* testbench
* ----------------------------------------------------------------------

Vdd vdd 0 dc {supply}

* clock and buffer
Vclk  clkin 0 pulse(0 {supply} 2n 100p 100p 29.9n 40n)
Xbuf1 clkin clkb vdd 0 study_inv wn=1 wp=2
Xbuf2 clkb  clk  vdd 0 study_inv wn=4 wp=8

* inputs
* The first decision is made at -20 mV times the sign, so the latch holds the
* opposite state and the measured decision at +1 mV times the sign must toggle D.
Vcm   cm   0 dc 0.86
Vsign sign 0 dc 1
Vstep step 0 pwl(0 -20 35n -20 35.2n 1)
Binp  inp  0 v = v(cm) + 0.5e-3*v(sign)*v(step)
Binn  inn  0 v = v(cm) - 0.5e-3*v(sign)*v(step)

* latch, SR latch and load
* The latch outputs drive the NAND input next to ground. On the input next to
* the output the gate load follows the held state, and the latch then repeats
* its last decision at 1 mV. The flip-flop is held unclocked and is only a load.
Xsa  clk inp inn outa outb vdd 0 study_sa
Xsr1 qb outa d  vdd 0 study_nand2
Xsr2 d  outb qb vdd 0 study_nand2
Xff  0 d 0 0 vdd vdd ffq sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------
* sweep
* ----------------------------------------------------------------------

.control
set num_threads=1

foreach tc -40 27 125
  option temp=$tc
  foreach cm 0.76 0.86 1.0 1.24 1.5 1.62
    alter vcm dc=$cm
    foreach sg 1 -1
      alter vsign dc=$sg
      tran 5p 72n
      let half = v(vdd)[0]/2

      let tdec = -1
      let tsa = -1
      meas tran tdec trig v(clk) val=$&half td=40n rise=1 targ v(d) val=$&half td=40n cross=1
      let split = $sg*(v(outb) - v(outa))
      meas tran tsa trig v(clk) val=$&half td=40n rise=1 targ split val=$&half td=40n rise=1
      meas tran dpre find v(d) at=41n
      meas tran dend find v(d) at=72n

      echo result $tc $cm $sg $&tdec $&tsa $&dpre $&dend
      destroy all
    end
  end
end
.endc

.end
