sa_top energy per decision at one common mode, 1 mV of alternating sign
* ----------------------------------------------------------------------
* cm_study.sp   sa_top energy per decision against common mode
* ----------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/sa_top.spice

.param supply = 1.8
.param cm     = 1.166
.param period = 10n
.temp 27

.option reltol=1e-4

* ----------------------------------------------------------------------
* supplies and clock
* ----------------------------------------------------------------------

Vdd    VDD     0 dc {supply}
Vclkdd VDD_CLK 0 dc {supply}

* reset in the first half of each cycle, evaluate in the second
Vclk CLK 0 pulse(0 {supply} {period/2} 50p 50p {period/2-50p} {period})

* ----------------------------------------------------------------------
* inputs
* ----------------------------------------------------------------------

* -1 mV in even cycles and +1 mV in odd ones, switched at 5 % of each cycle
Vsign SIGN 0 pulse(1 -1 {period*0.05} 50p 50p {period-50p} {2*period})
Binp  INP  0 v = {cm} + 0.5m*v(SIGN)
Binn  INN  0 v = {cm} - 0.5m*v(SIGN)

* ----------------------------------------------------------------------
* amplifier
* ----------------------------------------------------------------------

XSA VDD VDD_CLK 0 CLK INP INN OUTP OUTN sa_top

* ----------------------------------------------------------------------
* energy
* ----------------------------------------------------------------------

.control
set num_threads=1

* the control language cannot read .param, so this repeats the period
let period = 10e-9

* cycle 0 is a warm-up, cycles 1 to 8 are integrated
tran 10p 90n
let power = -v(vdd)*i(vdd) - v(vdd_clk)*i(vclkdd)
let clock = -v(vdd_clk)*i(vclkdd)
let start = period
let stop = 9*period
let energy = -1
let eclock = -1
meas tran energy integ power from=$&start to=$&stop
meas tran eclock integ clock from=$&start to=$&stop

* decision of every cycle, read at 95 % of the cycle
let k = 0
while k < 9
  let at = (k + 0.95)*period
  let dout = -9
  let dsp = -9
  let dsn = -9
  meas tran dout find v(outp) at=$&at
  meas tran dsp find v(xsa.sp) at=$&at
  meas tran dsn find v(xsa.sn) at=$&at
  echo cycle $&k $&dout $&dsp $&dsn
  let k = k + 1
end
echo energy $&energy $&eclock
.endc

.end
