# sa_top budgets

## 1. Design

`bm::budget CELL` reads the schematic spice/CELL.spice and the kit's model files and gives the offset,
energy and decision-time budgets of a StrongARM sense amplifier before layout. It runs in tclsh and in
Magic. It prints one `name = number` line a figure and returns the figures as a dict. layout/area_budget.tcl
gives the area budget by drawing the matched pairs with bm::pair. The offset budget of a pair is checked in
CI against 200 fixed-seed samples of the extracted sa_in.

The options of bm::budget are listed below.

| Option      | Value                                                               | Default          |
|-------------|---------------------------------------------------------------------|------------------|
| -schematic  | path of the schematic                                               | spice/CELL.spice |
| -corner     | model corner, whose mismatch section (tt_mm, ss_mm, ff_mm) is read  | tt               |
| -vdd        | supply in V, VDD and VDD_CLK                                        | 1.8              |
| -temp       | temperature in C                                                    | 27               |
| -cm         | input common mode in V                                              | 1.166            |
| -period     | clock period in s, for the bias energy                              | 10e-9            |
| -bias       | bias current at VDD in A                                            | 0                |
| -quiet      | 1 to print nothing                                                  | 0                |

Every error is one line. A missing schematic, a line that is not a kit transistor with exactly w= and l=,
a model that models_fet.spice does not hold, a model without an sw_mm_vth0 constant, a schematic without
an input pair and a pair whose two sides have unequal finger counts are refused. A cell with no latch
pairs (sa_in) gets its offset term only.

## 2. Schematic reading

Instances of equal model, w, l and nets form a group, and each instance is a finger. Two groups whose nets
map onto each other under the swaps INP/INN, X/Y, LP/LN, SP/SN, OUTP/OUTN, ONMID/OPMID, ga/gb, da/db and
sa/sb are a matched pair. The pair gated by INP and INN (or ga and gb) is the input pair, and the pairs with
drains LP and LN and crossed gates are the nfet and pfet latch pairs. Other matched pairs (reset, output
inverters, NOR2) and the single devices enter the energy and decision-time budgets only.

## 3. Kit data

The kit files are found from the corner's mismatch section of
$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice. Its .param lines, the parameters_*.spice files and
models_global.spice it includes give the parameters, and models_fet.spice gives each device's subcircuit,
its delvto expression and its binned model cards. Nothing of the kit is written into the code.

The mismatch of one finger is found by evaluating the model's delvto expression with AGAUSS returning 1
and 0 and taking the difference, so the term is found wherever the kit puts it. The size factor F is that
difference times sqrt(w l) over the model's sw_mm_vth0. The findings are listed below.

| Model          | sw_mm_vth0 (mV um) | delvto in models_fet.spice                                 | F at w 1.0 l 0.5 |
|----------------|-------------------:|------------------------------------------------------------|-----------------:|
| nfet_01v8      |              3.356 | swx_vth (holding the mismatch term) times the size factor  |           1.5056 |
| pfet_01v8      |              5.856 | mismatch term added outside the size factor                |           1.0000 |
| nfet_01v8_lvt  |              5.456 | mismatch term added outside the size factor                |           1.0000 |

F of nfet_01v8 equals (0.008 x 8/l + 0.992)(0.035 x 7/w + 0.965)(0.001 x 56/(w l) + 0.999) to 1e-12, and
it is 4.147 at the minimum device (w 0.42, l 0.15). The capacitances come from the model card of the
device's own bin (Cox from toxe and epsrox, cgso and cgdo for overlap, cjs, cjsws and cjswgs for the
junctions). Mobility, threshold, saturation velocity and their temperature terms (ute, kt1) come from the
long-channel bin (l 10 um) at the same width, because the short bins fit them to values that are not
physical one by one (vsat 12.9 km/s in the bin of w 2.0 l 0.5). The threshold includes the corner's
delvto without mismatch.

## 4. Budget models

The offset budget gives each matched pair sigma(dVth) = sqrt(2) A F / sqrt(w l nf), with F per finger
because Magic extracts each finger as its own device. Each latch pair is divided by the gain in front of it
at its switching point, and the terms add in quadrature. X and Y must fall by the nfet latch's threshold
before it conducts, so the input pair's gain by then is G1 = gm_in Vthn / I, with I half the tail current.
LP and LN must then fall by the pfet latch's |Vthp|, which adds G2 = gm_nlatch |Vthp| / I. The nfet latch
pair is divided by G1 and the pfet latch pair by G1 G2. Transconductances are square law at I.

The tail current is the lower of the tail's saturation current at Vgs = VDD and the input pair's at
Vgs = common mode. Currents are square law with a velocity-saturation term (Esat = 2 vsat / u0).

A node's capacitance is the gate capacitance (Cox w l plus overlap) of every gate on it and the junction
capacitance of every terminal on it, each terminal taken as half of a shared contacted strip 0.28 um wide.
The flip-flop load on OUTP is the D input of sky130_fd_sc_hd__dfxtp_1, read from the standard cells'
netlist (1.29 fF).

The energy terms per decision are listed below.

| Term       | Estimate                                                                      |
|------------|-------------------------------------------------------------------------------|
| x_y        | (C_X + C_Y) VDD^2, both fall to ground                                        |
| latch      | C_LP VDD (VDD + abs(Vthp)), one side falls and the other dips by abs(Vthp)    |
| tail       | C_TAIL VDD (common mode less Vthn), recharged in every reset                  |
| inverters  | C_SP VDD^2, one inverter pulses                                               |
| sr_latch   | half of C_OUTP + C_OUTN + C_ONMID + C_OPMID, times VDD^2, one output rises    |
| clock      | (C_CLKB + C_CLKI) VDD_CLK^2                                                   |
| bias       | VDD times the bias current times the clock period                             |

The CLK pin's own load (energy.clock_input_ff) is printed but not counted, because the clock source drives
it. Short-circuit currents are not counted.

The decision time is the sum of four terms: the integration C_X Vthn / I, the latch integration
C_LP abs(Vthp) / I, the regeneration tau ln((VDD/2) / (G1 G2 x 1 mV)) with tau = C_LP / (gm_nlatch +
gm_platch), and the SR latch path (SP rises, OUTN falls, OUTP rises through two series pfets), each stage
C VDD/2 over the driver's saturation current.

## 5. Pair check

The pair check is budget-1.1 in tests/magic/budget.test, which `make drawing-tests` runs. It draws sa_in
with layout/sa_in.tcl, extracts it flat with extract_flat (ext2spice, devices only), and runs
benches/pair_sigma/pair_sigma.sp through benches/pair_sigma/pair_sigma.tcl. The deck places the extracted
pair at tt_mm and 27 C with both gates at 0.9 V and both drains at 0.9 V through current sensors, and loops
over seeds 1 to 200 in one ngspice run (`setseed`, `reset`, then a DC sweep of the gates over 0.895,
0.900 and 0.905 V). Each sample's dVth is dI/gm at equal gates, with gm the mean of both sides' slopes. This
needs no feedback element to equalise the currents, and at about 0.38 V of overdrive it differs from the
equalising gate difference by a second-order term. Each side carries about 134 uA at a gm of about
0.93 mS (2 I / gm about 0.29 V), so the term is about dV / 0.58 V, 0.6 % of a 3.6 mV sample. The
runner refuses a run with other than 200 samples, an unreadable sample or two equal samples. The test passes
when the sample sigma (n - 1) lies within 15 % of bm::budget's figure.

The runs are listed below.

| Run | Command or deck                                                                              |
|-----|----------------------------------------------------------------------------------------------|
| B1  | `make drawing-tests` (budget-1.1)                                                            |
| B2  | `tclsh benches/pair_sigma/pair_sigma.tcl build/tests/magic/budget/extract/sa_in_flat.spice sa_in` after B1 |
| B3  | the B2 deck run twice by hand, and a one-sample deck comparing `setseed 1` with `reset` and with `mc_source` |
| B4  | B1 in a copy of the repository with tests/faults/budget_without_size_factor.patch applied     |
| B5  | `taskset -c 0,1 make test`                                                                   |

The results are listed below.

| Run | Samples | Measured sigma (mV) | Budget (mV) | Measured over budget | Verdict |
|-----|--------:|--------------------:|------------:|---------------------:|---------|
| B1  |     200 |              3.6143 |      3.5729 |               1.0116 | pass    |
| B2  |     200 |              3.6143 |      3.5729 |               1.0116 | pass    |
| B4  |     200 |              3.6143 |      2.3731 |               1.523  | fails, budget-1.1 FAILED |

These runs used sa_in with its tap columns. Since sa_in is drawn without taps inside its ptap ring, its
extraction numbers the devices otherwise and hands them other draws, and `make drawing-tests` on 2026-12-22
gave 3.7941 mV against the same 3.5729 mV, a ratio of 1.062.

The hand check sqrt(2) x 3.356 x 1.506 / sqrt(0.5 x 8) gives 3.57 mV. In B3 the two runs printed the same
200 samples (equal md5 of the sample lines), the samples of one run all differ, and seed 1 gave the same
currents after `reset` as after `mc_source`, so every sample is its own draw and a seed repeats. The
ngspice run takes 19.8 s (B2), and the Magic suites took 34.6 s in all on 8 cores in B1. B5 took 1 min 48 s
on 2 cores, of which 68 s are the two existing faults, each of which reruns the Magic suites.

## 6. sa_top figures

The figures below are bm::budget's for spice/sa_top.spice at the 23:01 sizes of
doc/studies/sizing_schematic.md (md5 9720ed70), with the condition of each column (runs B6 to B8). The
tt column is the energy condition, the ff column is the condition of the offset study's runs G1 to G4
(doc/studies/sizing_offset.md), and the ss column is the slow decision condition.

| Figure                           | B6: tt, 1.8 V, 27 C, 1.166 V | B7: ff, 1.98 V, 125 C, 1.192 V | B8: ss, 1.62 V, -40 C, 0.772 V |
|----------------------------------|------:|------:|------:|
| input pair sigma(dVth), mV       | 2.156 | 2.156 | 2.156 |
| nfet latch sigma(dVth), mV       | 4.387 | 4.387 | 4.387 |
| pfet latch sigma(dVth), mV       | 7.560 | 7.560 | 7.560 |
| G1                               | 2.094 | 1.141 | 8.206 |
| G2                               | 3.900 | 2.406 | 14.33 |
| nfet latch referred, mV          | 2.095 | 3.846 | 0.535 |
| pfet latch referred, mV          | 0.926 | 2.755 | 0.064 |
| offset total, mV                 | 3.145 | 5.199 | 2.222 |
| tail current, uA                 |  2159 |  2343 | 326.9 |
| energy total, fJ                 | 394.4 | 435.7 | 336.0 |
| decision time total, ps          | 167.8 | 128.3 | 592.3 |

The commands are `bm::budget sa_top` (B6), `bm::budget sa_top -corner ff -vdd 1.98 -temp 125 -cm 1.192`
(B7) and `bm::budget sa_top -corner ss -vdd 1.62 -temp -40 -cm 0.772` (B8), in tclsh with TCLLIBPATH set
to tcl. In B6 the energy divides into X and Y 69.7, latch 224.0, tail 18.1, inverters 9.1, SR latch 14.3 and
clock 59.4 fJ, and the largest node is LP (43.4 fF). bm::budget sa_in gives 3.573 mV (F 1.506) and no other
figure.

The budgets were compared with the other studies' simulations of the same schematic, listed below.

| Figure                                | Budget     | Simulation                  | Run                          |
|---------------------------------------|-----------:|----------------------------:|------------------------------|
| offset, every device (ff, 125 C)      |  5.20 mV   | 3.17 mV (40 samples)        | G1, sizing_offset.md         |
| offset, input pair alone              |  2.16 mV   | 2.42 mV (40 samples)        | G2                           |
| offset, nfet latch alone              |  3.85 mV   | 1.70 mV (40 samples)        | G3                           |
| offset, pfet latch alone              |  2.76 mV   | 0.84 mV (39 samples)        | G4                           |
| energy (tt, 27 C)                     |   394 fJ   | 443 fJ                      | E1, sizing_schematic.md      |
| decision time (ss, -40 C, 0.772 V)    |   592 ps   | 1778 ps                     | D1, sizing_schematic.md      |

The input pair term lies inside G2's 95 % interval (1.98 to 3.11 mV). The simulated runs give latch
gains of about 2.6 and 9 at ff and 125 C (4.39 / 1.70 and 7.56 / 0.84), against the budget's 1.14 and 2.74
there, so the budget overstates the latch terms at that condition by 2.3 and 3.3 times. At tt and 27 C the
budget's gains are 2.09 and 8.17, and how far the real gains move with corner and temperature was not
simulated. The energy budget is 11 % low. The decision-time budget is 3 times short, so it must not be used
to size for the decision-time row. Its model does not describe the tail's triode start or the input
pair's moderate inversion near 0.77 V.

The current model was compared with one .op of single fingers at tt and 27 C (a scratch deck, not kept),
with gate and drain tied. The currents are listed below in uA.

| Device                  | Vgs (V) | Budget | ngspice |
|-------------------------|--------:|-------:|--------:|
| nfet_01v8 w 1.0 l 0.15  |   1.8   |  539.8 |   475.6 |
| nfet_01v8 w 2.0 l 0.5   |   1.166 |  178.1 |   125.1 |
| pfet_01v8 w 1.0 l 0.15  |   1.8   |  125.1 |   183.3 |
| nfet_01v8 w 0.5 l 0.15  |   1.8   |  252.3 |   220.6 |
| nfet_01v8 w 2.0 l 0.3   |   1.0   |  155.8 |    92.5 |
| pfet_01v8 w 2.0 l 0.15  |   1.0   |    0.0 |    40.6 |

The estimate lies within a factor of 1.7 at full gate drive. The long-channel pfet threshold (1.06 V) is
above the short pfet's, so a pfet at 1.0 V is taken as off.

## 7. Area budget

layout/area_budget.tcl reads the sizes from spice/sa_top.spice, draws the three matched pairs with bm::pair
-tap none into build/area_budget, and prints the area. The patterns are AB/BA for 4 fingers a side,
ABBABAAB for 8 and ABBABAABBAABABBA for 16. The input pair has 2 dummy units a row end, as sa_in does, and
the latch pairs have 1. The nfet latch pair has separate sources. Each single device is a box of its
fingers at a pitch of l + 0.28 um plus one strip, w + 0.92 um tall, with half of the 0.27 um diffusion
space around it. The pfets share one nwell, taken as a row as tall as the pfet latch, along which an ntap
strip of 0.68 um and the 0.34 um nwell space to ndiff are added. The summed boxes are laid out as wide as
the widest pair, and the ptap ring adds 1.0 um to the width and 1.1 um to the height.

It is run by `BM_SCRIPT=layout/area_budget.tcl magic -dnull -noconsole -rcfile
$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tcl/run.tcl` with TCLLIBPATH set to tcl (run A1, at the
23:01 sizes). The boxes are listed below.

| Part          | Sizes a side                    | Pattern   | Box (um)      | Area (um2) |
|---------------|---------------------------------|-----------|---------------|-----------:|
| input pair    | nfet_01v8 8 x w 2.0 l 0.5       | ABBABAAB  | 19.04 x 2.92  |      55.60 |
| nfet latch    | nfet_01v8 4 x w 2.0 l 0.3       | AB/BA     |  9.83 x 5.99  |      58.88 |
| pfet latch    | pfet_01v8 4 x w 2.0 l 0.15      | AB/BA     |  6.22 x 6.09  |      37.88 |
| single devices| 21 groups, 24 fingers           |           |               |      45.21 |
| ntap and well |                                 |           |               |      10.80 |
| ring          |                                 |           | 20.04 x 12.04 |      32.99 |
| total         |                                 |           |               |     241.35 |

The total is 241 um2 against the budget of 160 um2, so the starting sizes do not fit. With the ring of
doc/layout_area.md (the kit generator's ring adds 1.38 um and 1.22 um to its 24-finger device) the same core gives
248 um2. The two latch pairs
take 97 um2, and the nfet latch pair's separate-source islands make it larger than the input pair.

## 8. Not run

The pair check was run for the nfet input pair of sa_in only. The pfet and latch pairs were not compared
with samples of their own, and the deck biases nfets only. The whole-sa_top budget was not compared with a
200-sample offset run, because none was recorded yet. The figures of section 6 and 7 are at the 23:01
sizes, and they must be run again when spice/sa_top.spice changes.
