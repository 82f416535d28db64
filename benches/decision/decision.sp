sa_top decision time at 1 mV, both ends of the common-mode range, latch preset
* ----------------------------------------------------------------------
* decision.sp   sa_top decision time into a flip-flop load
* ----------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../spice/sa_top.spice

.param vdd = 1.62

* ----------------------------------------------------------------------
* sensor replica
* ----------------------------------------------------------------------

Vsensor SENSOR_VDD 0 dc {vdd}
XACCESS SENSOR_VDD SENSOR_VDD BL 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1e12
XFOOTER BL 0 0 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 mult=1e12

* ----------------------------------------------------------------------
* supplies and clocks
* ----------------------------------------------------------------------

Vdd    VDD     0 dc {vdd}
Vclkdd VDD_CLK 0 dc {vdd}
Vload  VLOAD   0 dc {vdd}

* evaluate 2 to 4.5 ns (preset) and 7 to 9.5 ns (measured)
Vclk CLK 0 pulse(0 {vdd} 2n 50p 50p 2.45n 5n)

* The flip-flop is clocked late in each evaluation, so it first holds the
* preset and then the measured decision.
Vffclk FFCLK 0 pulse(0 {vdd} 4.2n 50p 50p 1n 5n)

* ----------------------------------------------------------------------
* inputs
* ----------------------------------------------------------------------

* The first evaluation is made at -20 mV times the sign, so the SR latch
* holds the opposite state and the measured one at 1 mV must toggle OUTP.
Vcm   CM   0 dc 0
Vsign SIGN 0 dc 1
Vstep STEP 0 pwl(0 -20 5.5n -20 5.6n 1)
Binp  INP  0 v = v(CM) + 0.5e-3*v(SIGN)*v(STEP)
Binn  INN  0 v = v(CM) - 0.5e-3*v(SIGN)*v(STEP)

* ----------------------------------------------------------------------
* amplifier and load
* ----------------------------------------------------------------------

XSA VDD VDD_CLK 0 CLK INP INN OUTP OUTN sa_top
XFF FFCLK OUTP 0 0 VLOAD VLOAD Q sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------
* run
* ----------------------------------------------------------------------

.control
set num_threads=1

* These vectors are made before any analysis, so they live in the const
* plot and outlast the destroy that follows each transient.
let spread = 0.117
let ends = vector(2)
let slowest = 0
let faults = 0
let level = 0
let j = 0

* ends of the common-mode range
op
let cm_level = v(bl)
let cm_low = cm_level - spread
let cm_high = cm_level + spread
print cm_level
print cm_low
print cm_high
let ends[0] = cm_low
let ends[1] = cm_high

* four decisions, each after the opposite preset
while j lt 2
  let level = ends[j]
  alter vcm dc = $&level
  foreach sign 1 -1
    alter vsign dc = $sign
    tran 5p 12n
    let half = v(vdd)[0]/2
    let both = (v(outp) + v(outn) - abs(v(outp) - v(outn)))/2
    let tdec = -1
    meas tran tdec trig v(clk) val=$&half td=6n rise=1 targ v(outp) val=$&half td=6n cross=1
    meas tran preset find v(outp) at=6.9n
    meas tran held find v(outp) at=11.9n
    meas tran preset_q find v(q) at=6.9n
    meas tran captured_q find v(q) at=11.9n
    meas tran both_max max both from=4n to=12n
    echo point $&level $sign $&tdec $&preset $&held $&preset_q $&captured_q $&both_max
    let right = (held gt half) eq ($sign gt 0)
    if (tdec le 0) or (not right)
      echo Error: decision: a wrong or missing decision at $&level V, sign $sign
      let faults = faults + 1
    end
    if both_max gt half
      echo Error: decision: OUTP and OUTN were both above VDD/2 at $&level V, sign $sign
      let faults = faults + 1
    end
    if tdec gt slowest
      let slowest = tdec
    end
    destroy all
  end
  let j = j + 1
end

if faults eq 0
  let tdec_ns = slowest*1e9
  print tdec_ns
end
.endc

.end
