sa_top energy per decision at tt, 1.8 V, 27 C
* ----------------------------------------------------------------------
* energy.sp   sa_top energy over 8 decisions of alternating sign
* ----------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../../spice/sa_top.spice

.param supply = 1.8
.param level = 1.166
.temp 27

* ----------------------------------------------------------------------
* testbench
* ----------------------------------------------------------------------

Vdd    VDD     0 dc {supply}
Vclkdd VDD_CLK 0 dc {supply}
Vload  VLOAD   0 dc {supply}

* clock, 5 ns period, evaluate from 1 ns + k 5 ns for 2.5 ns
Vclk CLK 0 pulse(0 {supply} 1n 50p 50p 2.45n 5n)

* inputs, +1 mV and -1 mV in turn, switched during reset
Vdiff DIFF 0 pwl(0 1 5.5n 1 5.6n -1 10.5n -1 10.6n 1 15.5n 1 15.6n -1 20.5n -1 20.6n 1 25.5n 1 25.6n -1 30.5n -1 30.6n 1 35.5n 1 35.6n -1 40.5n -1 40.6n 1 45.5n 1 45.6n -1)
Binp  INP  0 v = {level} + 0.5e-3*v(DIFF)
Binn  INN  0 v = {level} - 0.5e-3*v(DIFF)

* amplifier and load
XSA   VDD VDD_CLK 0 CLK INP INN OUTP OUTN sa_top
XFF   0 OUTP 0 0 VLOAD VLOAD Q sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------
* measure
* ----------------------------------------------------------------------

.control
set num_threads=1
tran 5p 50.5n

* two warm-up cycles, then exactly 8 periods from the middle of a reset
let pvdd = -v(vdd)*i(vdd)
let pclk = -v(vdd_clk)*i(vclkdd)
meas tran evdd integ pvdd from=10.5n to=50.5n
meas tran eclk integ pclk from=10.5n to=50.5n
let perdecision = (evdd + eclk)/8
echo energy $&evdd $&eclk $&perdecision

* decisions, OUTP at the end of every evaluation
let k = 2
while k < 10
  let tk = 3.45e-9 + k*5e-9
  meas tran out find v(outp) at=$&tk
  let sg = 1 - 2*(k - 2*floor(k/2))
  echo decision $&k $&sg $&out
  let k = k + 1
end
.endc

.end
