sa_top decision time at ss, 1.62 V, both ends of the common-mode range
* ----------------------------------------------------------------------
* decision.sp   sa_top decision time, 1 mV overdrive, preset latch
* ----------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../../spice/sa_top.spice

.param supply = 1.62

* ----------------------------------------------------------------------
* testbench
* ----------------------------------------------------------------------

Vdd    VDD     0 dc {supply}
Vclkdd VDD_CLK 0 dc {supply}
Vload  VLOAD   0 dc {supply}

* clock, 5 ns period, evaluate 2 to 4.5 ns and 7 to 9.5 ns
Vclk CLK 0 pulse(0 {supply} 2n 50p 50p 2.45n 5n)

* inputs
* The first evaluation is made at -20 mV times the sign, so the SR latch holds
* the opposite state and the measured evaluation at 1 mV must toggle OUTP.
Vcm   CM   0 dc 0.86
Vsign SIGN 0 dc 1
Vstep STEP 0 pwl(0 -20 5.5n -20 5.6n 1)
Binp  INP  0 v = v(CM) + 0.5e-3*v(SIGN)*v(STEP)
Binn  INN  0 v = v(CM) - 0.5e-3*v(SIGN)*v(STEP)

* amplifier and load
XSA   VDD VDD_CLK 0 CLK INP INN OUTP OUTN sa_top
XFF   0 OUTP 0 0 VLOAD VLOAD Q sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------
* sweep
* ----------------------------------------------------------------------

.control
set num_threads=1

* range ends, written by decision.sh from cm_range.txt
let temps = vector(3)
let lows  = vector(3)
let highs = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 125
let lows[0] = 0.772
let lows[1] = 0.756
let lows[2] = 0.745
let highs[0] = 1.006
let highs[1] = 0.990
let highs[2] = 0.979

let k = 0
while k < 3
  let tc = temps[k]
  option temp=$&tc
  let j = 0
  while j < 2
    if j = 0
      let level = lows[k]
    else
      let level = highs[k]
    end
    alter vcm dc=$&level
    foreach sg 1 -1
      alter vsign dc=$sg
      tran 5p 12n
      let half = v(vdd)[0]/2
      let both = (v(outp) + v(outn) - abs(v(outp) - v(outn)))/2
      let tdec = -1
      meas tran tdec trig v(clk) val=$&half td=6n rise=1 targ v(outp) val=$&half td=6n cross=1
      meas tran dpre find v(outp) at=6.9n
      meas tran dend find v(outp) at=9.45n
      meas tran dhold find v(outp) at=11.9n
      meas tran bothmax max both from=4n to=12n
      echo result $&tc $&level $sg $&tdec $&dpre $&dend $&dhold $&bothmax
      destroy all
    end
    let j = j + 1
  end
  let k = k + 1
end
.endc

.end
