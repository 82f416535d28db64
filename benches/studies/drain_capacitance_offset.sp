StrongARM offset shift from capacitance added on one input-pair drain
* ----------------------------------------------------------------------
* drain_capacitance_offset.sp   offset shift from an input-pair drain load
* ----------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/sa_top.spice

.param supply = 1.8
.temp 27

.option reltol=1e-5

* ----------------------------------------------------------------------
* supplies, clock and inputs
* ----------------------------------------------------------------------

Vdd    VDD     0 dc {supply}
Vclkdd VDD_CLK 0 dc {supply}

* reset until 2 ns, then one evaluation
Vclk CLK 0 pulse(0 {supply} 2n 50p 50p 10n 20n)

* Each half of the input is its own small source on the common mode, because
* alter takes a value as six digits of text, which would round a whole input
* near 1.166 V to 10 uV.
Vcm    CM  0   dc 1.166
Vhalfp INP CM  dc 0
Vhalfn CM  INN dc 0

* ----------------------------------------------------------------------
* amplifier and the added drain capacitances
* ----------------------------------------------------------------------

XSA VDD VDD_CLK 0 CLK INP INN OUTP OUTN sa_top

* Flattening names the input-pair drains xsa.x and xsa.y, so these
* capacitors load them without an edited copy of the schematic.
Cx xsa.x 0 0
Cy xsa.y 0 0

* ----------------------------------------------------------------------
* bisection of the input offset
* ----------------------------------------------------------------------

* Each case bisects INP minus INN over +-10 mV in 24 single evaluations,
* each from a fresh operating point, so no decision carries over. The
* offset is the input at which LN and LP swap their order at 3.9 ns.
.control
set num_threads=1
let steps = 24
let cases = 8

* common mode in V and the added capacitance on X and on Y in F
compose modes values 1.166 1.166  1.166 1.166 0.932 0.932  0.932 0.932
compose onx   values 0     0.2e-15 1e-15 0     0     0.2e-15 1e-15 0
compose ony   values 0     0       0     1e-15 0     0       0     1e-15

echo columns: cm_V cx_fF cy_fF offset_uV
let n = 0
while n < cases
  let cm = modes[n]
  let cx = onx[n]
  let cy = ony[n]
  alter vcm dc = $&cm
  alter cx = $&cx
  alter cy = $&cy

  let low = -10e-3
  let high = 10e-3
  let k = 0
  while k < steps
    let middle = (low + high)/2
    let half = middle/2
    alter vhalfp dc = $&half
    alter vhalfn dc = $&half
    tran 5p 3.9n
    let last = length(v(xsa.ln)) - 1
    let split = v(xsa.ln)[last] - v(xsa.lp)[last]
    if split > 0
      let high = middle
    else
      let low = middle
    end
    destroy all
    let k = k + 1
  end

  let offset = 1e6*(low + high)/2
  let cxf = 1e15*cx
  let cyf = 1e15*cy
  echo offset $&cm $&cxf $&cyf $&offset
  let n = n + 1
end
.endc

.end
