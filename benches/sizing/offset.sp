sa_top input offset by coarse and fine ramps, looped over mismatch seeds
* ----------------------------------------------------------------------
* offset.sp   sa_top offset, coarse and fine input ramps
* ----------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../spice/sa_top.spice

.param supply = 1.8
.param cm     = 1.175
.param vos    = 0
.param period = 4n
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
* input ramps
* ----------------------------------------------------------------------

* INDEX is the cycle number less one, stepping to the cycle number between
* 5 % and 10 % of each cycle, so the input moves only in reset and the source
* stays continuous.
Bindex INDEX 0 v = floor(time/{period}) - 1
+ + min(max((time/{period} - floor(time/{period}) - 0.05)*20, 0), 1)

* cycle 0 presets OUTP low at -30 mV, cycles 1 to 31 are the coarse ramp
* (-30 to +30 mV in 2 mV), cycles 32 to 62 the fine ramp up and 62 to 92 the
* fine ramp down (0.1 mV steps over +-1.5 mV around the coarse flip)
Bdiff DIFF 0 v = (1 - min(max(v(INDEX) - 31, 0), 1))*(-30m + 2m*min(max(v(INDEX) - 1, 0), 30))
+ + min(max(v(INDEX) - 31, 0), 1)*(-31m + 2m*floor(v(COUNT) + 0.5) - 1.5m
+ + 0.1m*(min(max(v(INDEX) - 32, 0), 30) - min(max(v(INDEX) - 62, 0), 30)))

* coarse counter
* COUNT gains 1 V for every coarse cycle that ends with OUTP low, so the count
* sets the centre of the fine ramp within the same transient. The window is a
* trapezoid of area 140 ps near the end of each evaluation. A decision still
* moving in the window adds a fraction, so the count is rounded.
Vwindow WINDOW 0 pulse(0 1 {period*0.93} 20p 20p 120p {period})
Bcount  0 COUNT i = 1p/140p*v(WINDOW)*min(max(32 - v(INDEX), 0), 1)*min(max(v(INDEX), 0), 1)
+ *(v(OUTP) < 0.5*{supply} ? 1 : 0)
Ccount  COUNT 0 1p
Rcount  COUNT 0 1T

* ideal common mode and differential input, VOS in series with INP
Binp  INPR 0 v = {cm} + 0.5*v(DIFF)
Binn  INN  0 v = {cm} - 0.5*v(DIFF)
Vvos  INP INPR dc {vos}

* ----------------------------------------------------------------------
* amplifier
* ----------------------------------------------------------------------

XSA  VDD VDD_CLK 0 CLK INP INN OUTP OUTN sa_top

* ----------------------------------------------------------------------
* seed loop
* ----------------------------------------------------------------------

.control
set num_threads=1
let first = 1
let last  = 1
let cycles = 93

let seed = first
while seed <= last
  setseed $&seed
  reset
  tran 100p 372n

  * the control language cannot read .param, so this repeats the period
  let period = 4e-9
  let half = v(vdd)[0]/2

  * decision of every cycle, read at 95 % of the cycle
  * A failed measurement leaves -9, which the runner refuses.
  let k = 0
  while k < cycles
    let at = (k + 0.95)*period
    let dout = -9
    let dsp = -9
    let dsn = -9
    meas tran dout find v(outp) at=$&at
    meas tran dsp find v(xsa.sp) at=$&at
    meas tran dsn find v(xsa.sn) at=$&at
    echo cycle $&seed $&k $&dout $&dsp $&dsn $&half
    let k = k + 1
  end
  let dcount = -9
  meas tran dcount find v(count) at=$&at
  echo count $&seed $&dcount
  destroy all
  let seed = seed + 1
end
.endc

.end
