sa_top energy per decision, 8 decisions of alternating sign at the high end
* ----------------------------------------------------------------------
* energy.sp   sa_top energy from VDD and VDD_CLK
* ----------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/sa_top.spice

.param vdd = 1.8

* ----------------------------------------------------------------------
* sensor replica
* ----------------------------------------------------------------------

Vsensor SENSOR_VDD 0 dc {vdd}
XACCESS SENSOR_VDD SENSOR_VDD BL 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1e12
XFOOTER BL 0 0 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 mult=1e12

* ----------------------------------------------------------------------
* supplies and clock
* ----------------------------------------------------------------------

Vdd    VDD     0 dc {vdd}
Vclkdd VDD_CLK 0 dc {vdd}
Vload  VLOAD   0 dc {vdd}

* clock period 5 ns, evaluate from 1 ns + k 5 ns for 2.5 ns
Vclk CLK 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)

* ----------------------------------------------------------------------
* inputs
* ----------------------------------------------------------------------

* +1 mV and -1 mV in turn, switched during reset
Vdiff DIFF 0 pwl(0 1 5.5n 1 5.6n -1 10.5n -1 10.6n 1 15.5n 1 15.6n -1 20.5n -1 20.6n 1 25.5n 1 25.6n -1
+ 30.5n -1 30.6n 1 35.5n 1 35.6n -1 40.5n -1 40.6n 1 45.5n 1 45.6n -1)
Vcm   CM  0 dc 0
Binp  INP 0 v = v(CM) + 0.5e-3*v(DIFF)
Binn  INN 0 v = v(CM) - 0.5e-3*v(DIFF)

* ----------------------------------------------------------------------
* amplifier and load
* ----------------------------------------------------------------------

XSA VDD VDD_CLK 0 CLK INP INN OUTP OUTN sa_top
XFF 0 OUTP 0 0 VLOAD VLOAD Q sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------
* run
* ----------------------------------------------------------------------

.control
set num_threads=1

* high end of the common-mode range
op
let cm_level = v(bl)
let cm_high = cm_level + 0.117
print cm_level
print cm_high
alter vcm dc = $&cm_high

tran 5p 50.5n

* two warm-up cycles, then 8 periods from the middle of a reset
let power_vdd = -v(vdd)*i(vdd)
let power_clk = -v(vdd_clk)*i(vclkdd)
meas tran energy_vdd integ power_vdd from=10.5n to=50.5n
meas tran energy_clk integ power_clk from=10.5n to=50.5n
let e_vdd_fj = energy_vdd/8*1e15
let e_clk_fj = energy_clk/8*1e15
print e_vdd_fj
print e_clk_fj
let supply = v(vdd)[0]
print supply

* OUTP at the end of every evaluation
let half = v(vdd)[0]/2
let wrong = 0
let k = 2
while k lt 10
  let at = 3.45e-9 + k*5e-9
  meas tran out find v(outp) at=$&at
  let positive = (k - 2*floor(k/2)) eq 0
  let wrong = wrong + ((out gt half) ne positive)
  let k = k + 1
end

if wrong eq 0
  let e_fj = (energy_vdd + energy_clk)/8*1e15
  print e_fj
else
  echo Error: energy: $&wrong of 8 decisions were wrong
end
.endc

.end
