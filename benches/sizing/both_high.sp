sa_top outputs through reset and evaluation, both signs
* ----------------------------------------------------------------------
* both_high.sp   OUTP and OUTN never both high, OUTP follows INP
* ----------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../../spice/sa_top.spice

.param supply = 1.8
.param overdrive = 1m
.temp 27

* ----------------------------------------------------------------------
* testbench
* ----------------------------------------------------------------------

Vdd    VDD     0 dc {supply}
Vclkdd VDD_CLK 0 dc {supply}
Vload  VLOAD   0 dc {supply}

* clock, 5 ns period, evaluate from 1 ns + k 5 ns for 2.5 ns
Vclk CLK 0 pulse(0 {supply} 1n 50p 50p 2.45n 5n)

* inputs, the overdrive in the order + + - - + - + - + +, switched during reset
Vcm   CM   0 dc 1.0
Vdiff DIFF 0 pwl(0 1 5.5n 1 5.6n 1 10.5n 1 10.6n -1 15.5n -1 15.6n -1 20.5n -1 20.6n 1 25.5n 1 25.6n -1 30.5n -1 30.6n 1 35.5n 1 35.6n -1 40.5n -1 40.6n 1 45.5n 1 45.6n 1)
Binp  INP  0 v = v(CM) + 0.5*{overdrive}*v(DIFF)
Binn  INN  0 v = v(CM) - 0.5*{overdrive}*v(DIFF)

* amplifier and load
XSA   VDD VDD_CLK 0 CLK INP INN OUTP OUTN sa_top
XFF   0 OUTP 0 0 VLOAD VLOAD Q sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------
* measure
* ----------------------------------------------------------------------

.control
set num_threads=1

* range ends, written by both_high.sh from cm_range.txt
let ends = vector(2)
let ends[0] = 0.932
let ends[1] = 1.166
let signs = vector(10)
let signs[0] = 1
let signs[1] = 1
let signs[2] = -1
let signs[3] = -1
let signs[4] = 1
let signs[5] = -1
let signs[6] = 1
let signs[7] = -1
let signs[8] = 1
let signs[9] = 1

let j = 0
while j < 2
  let level = ends[j]
  alter vcm dc=$&level
  tran 5p 50.5n

  * the SR latch starts undecided, so the check begins after the first evaluation
  let half = v(vdd)[0]/2
  let both = (v(outp) + v(outn) - abs(v(outp) - v(outn)))/2
  meas tran bothmax max both from=4.5n to=50.5n
  echo both $&level $&bothmax

  let k = 0
  while k < 10
    let tend = 3.45e-9 + k*5e-9
    let treset = 5.95e-9 + k*5e-9
    let sg = signs[k]
    meas tran outend find v(outp) at=$&tend
    meas tran outreset find v(outp) at=$&treset
    meas tran outnend find v(outn) at=$&tend
    echo cycle $&level $&k $&sg $&outend $&outnend $&outreset

    * internal nodes at the end of the reset that precedes evaluation k
    let tstart = 1e-9 + k*5e-9
    meas tran rx find v(xsa.x) at=$&tstart
    meas tran ry find v(xsa.y) at=$&tstart
    meas tran rlp find v(xsa.lp) at=$&tstart
    meas tran rln find v(xsa.ln) at=$&tstart
    echo reset $&level $&k $&rx $&ry $&rlp $&rln
    let k = k + 1
  end
  destroy all
  let j = j + 1
end
.endc

.end
