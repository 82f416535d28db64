sa_top input offset by coarse and fine ramps at the high end of the common-mode range
* ----------------------------------------------------------------------
* offset.sp   sa_top offset, coarse and fine input ramps
* ----------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/sa_top.spice

.param vdd     = 1.8
.param planted = 0
.param period  = 8n

.option reltol=1e-4

* ----------------------------------------------------------------------
* sensor replica
* ----------------------------------------------------------------------

* The kit divides only the Vth mismatch by mult, so mult=1e12 keeps the
* replica at the corner's nominal in a mismatch run without scaling its
* current. The common-mode spread is added as three sigmas instead.
Vsensor SENSOR_VDD 0 dc {vdd}
XACCESS SENSOR_VDD SENSOR_VDD BL 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1e12
XFOOTER BL 0 0 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 mult=1e12

* ----------------------------------------------------------------------
* supplies and clock
* ----------------------------------------------------------------------

Vdd    VDD     0 dc {vdd}
Vclkdd VDD_CLK 0 dc {vdd}

* reset in the first half of each cycle, evaluate in the second
Vclk CLK 0 pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})

* ----------------------------------------------------------------------
* input ramps
* ----------------------------------------------------------------------

* INDEX is the cycle number less one. It steps between 5 % and 10 % of each
* cycle, so the input moves only in reset and the source stays continuous.
Bindex INDEX 0 v = floor(time/{period}) - 1
+ + min(max((time/{period} - floor(time/{period}) - 0.05)*20, 0), 1)

* Cycle 0 presets OUTP low at -30 mV. Cycles 1 to 31 are the coarse ramp
* (-30 to +30 mV in 2 mV steps), cycles 32 to 62 the fine ramp up and 62 to
* 92 the fine ramp down (0.1 mV steps over +-1.5 mV around the coarse flip).
Bdiff DIFF 0 v = (1 - min(max(v(INDEX) - 31, 0), 1))*(-30m + 2m*min(max(v(INDEX) - 1, 0), 30))
+ + min(max(v(INDEX) - 31, 0), 1)*(-31m + 2m*floor(v(COUNT) + 0.5) - 1.5m
+ + 0.1m*(min(max(v(INDEX) - 32, 0), 30) - min(max(v(INDEX) - 62, 0), 30)))

* COUNT gains 1 V for every coarse cycle that ends with OUTP low, so the
* count sets the centre of the fine ramp within the same transient. The
* window is a trapezoid of area 140 ps near the end of each evaluation, and
* a decision still moving in it adds a fraction, so the count is rounded.
Vwindow WINDOW 0 pulse(0 1 {period*0.93} 20p 20p 120p {period})
Bcount  0 COUNT i = 1p/140p*v(WINDOW)*min(max(32 - v(INDEX), 0), 1)*min(max(v(INDEX), 0), 1)
+ *(v(OUTP) < 0.5*{vdd} ? 1 : 0)
Ccount  COUNT 0 1p
Rcount  COUNT 0 1T

* common mode, set from the replica before the transient
Vcm   CM   0 dc 0
Binp  INPR 0 v = v(CM) + 0.5*v(DIFF)
Binn  INN  0 v = v(CM) - 0.5*v(DIFF)
Vplant INP INPR dc {planted}

* ----------------------------------------------------------------------
* amplifier
* ----------------------------------------------------------------------

XSA VDD VDD_CLK 0 CLK INP INN OUTP OUTN sa_top

* ----------------------------------------------------------------------
* run
* ----------------------------------------------------------------------

.control
set num_threads=1

* high end of the common-mode range
op
let spread = 0.117
let cm_level = v(bl)
let cm_high = cm_level + spread
print cm_level cm_high
alter vcm dc = $&cm_high

tran 100p 744n

* the period, from two clock edges
let half = v(vdd)[0]/2
meas tran edge1 when v(clk)=$&half rise=1
meas tran edge2 when v(clk)=$&half rise=2
let period = edge2 - edge1

* decisions read at 95 % of each cycle
let cycles = 93
let decided = vector(cycles)
let sure = vector(cycles)
let k = 0
while k < cycles
  let at = (k + 0.95)*period
  meas tran dout find v(outp) at=$&at
  meas tran dsp find v(xsa.sp) at=$&at
  meas tran dsn find v(xsa.sn) at=$&at
  let decided[k] = dout gt half
  let sure[k] = (dsp gt half) ne (dsn gt half)
  let k = k + 1
end
meas tran counted find v(count) at=$&at

* ramp values in mV
let value = vector(cycles)
let k = 1
while k le 31
  let value[k] = -30 + 2*(k - 1)
  let k = k + 1
end
let lows = 0
let k = 1
while k le 31
  let lows = lows + 1 - decided[k]
  let k = k + 1
end
let centre = -31 + 2*lows
let k = 32
while k le 62
  let value[k] = centre - 1.5 + 0.1*(k - 32)
  let k = k + 1
end
let k = 63
while k le 92
  let value[k] = centre + 1.5 - 0.1*(k - 62)
  let k = k + 1
end

* flip of each ramp, the mean of its transitions where it chatters
let starts = vector(3)
let stops = vector(3)
let rising = vector(3)
let flip = vector(3)
let failed = vector(3)
let starts[0] = 1
let stops[0] = 31
let rising[0] = 1
let starts[1] = 32
let stops[1] = 62
let rising[1] = 1
let starts[2] = 62
let stops[2] = 92
let rising[2] = 0
let j = 0
while j lt 3
  let first = starts[j]
  let last = stops[j]
  let transitions = 0
  let sum = 0
  let k = first + 1
  while k le last
    if decided[k] ne decided[k - 1]
      let transitions = transitions + 1
      let sum = sum + (value[k] + value[k - 1])/2
    end
    let k = k + 1
  end
  let failed[j] = (decided[first] eq rising[j]) or (decided[last] ne rising[j])
  let flip[j] = sum/max(transitions, 1)
  let j = j + 1
end

* result, or an error that voids the run
let undecided = cycles - mean(sure)*length(sure)
let miscounted = abs(counted - lows) gt 0.2
let coarse_mv = flip[0]
let up_mv = flip[1]
let down_mv = flip[2]
echo flips $&coarse_mv $&up_mv $&down_mv centre $&centre undecided $&undecided
if undecided gt 0
  echo Error: offset: $&undecided of $&cycles cycles did not decide
else
  if miscounted
    echo Error: offset: the coarse counter holds $&counted, not $&lows
  else
    if failed[0]
      echo Error: offset: the flip lies outside the coarse ramp of -30 to +30 mV
    else
      if failed[1] or failed[2]
        echo Error: offset: the flip lies outside the fine ramps around $&centre mV
      else
        let vos_mv = -(flip[1] + flip[2])/2
        print vos_mv
      end
    end
  end
end
.endc

.end
