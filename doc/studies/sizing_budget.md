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
| -junctions  | 1 to add each terminal's junction as drawn, 0 for none              | 1                |
| -overdrive  | differential input in V that the decision time is budgeted for      | 1e-3             |
| -quiet      | 1 to print nothing                                                  | 0                |

Every error is one line. A missing schematic, a line that is not a kit transistor with exactly w= and l=,
a model that models_fet.spice does not hold, a model without an sw_mm_vth0 constant, a schematic without
an input pair and a pair whose two sides have unequal finger counts are refused. A cell with no latch
pairs (sa_in) gets its offset term only. The latch terms and the decision time need ngspice on the path,
and a run that gives no operating point is refused with the folder of its deck and log.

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
it is 4.147 at the minimum device (w 0.42, l 0.15). F is taken at the w and l of the finger drawn, so the
input pair of design C (w 4.6, l 0.3) has F 1.276 and its nfet latch pair (w 0.8, l 0.3) F 1.888. The
capacitances come from the model card of the device's own bin (Cox from toxe and epsrox, cgso and cgdo for
overlap, cjs, cjsws and cjswgs for the junctions).

Currents, transconductances and thresholds come from the kit's own models, evaluated by ngspice for single
fingers at the bias of the phase where each device acts (one run a condition, one thread, about 6 s). The
earlier estimates from the long-channel bin were dropped, because they put the input finger's threshold at
0.59 V where the kit's model gives 0.71 V (tt, -40 C) and the pfet latch's at 1.42 V against 0.83 V, which
made the input pair's current at 0.772 V three to four times too large.

## 4. Budget models

### 4.1 Phases of an evaluation

When CLK rises the clock buffer turns the tail on, and the input pair discharges X and Y from VDD at the
side current I. The tail is in triode and the pair near threshold, so I is found from the operating point
of the tail fingers and both input sides in series, the gates at VDD and at the common mode and the drains
at VDD less half the nfet latch's threshold. The nfet latch pair conducts once X has fallen by its
threshold Vthn, taken with its source at VDD less Vthn, where the body effect raises it. From then on X
and LP fall together until LP has fallen by the pfet latch's threshold abs(Vthp), and both latch pairs
regenerate. Both thresholds are found by iterating the operating point, because each sets its own bias.

### 4.2 Offset

Each matched pair has sigma(dVth) = sqrt(2) A F / sqrt(w l nf), with F per finger because Magic extracts
each finger as its own device. The terms add in quadrature after the latch pairs are referred to the input.

| Pair        | Gain that refers it to the input          | Reason                                                         |
|-------------|-------------------------------------------|----------------------------------------------------------------|
| input pair  | 1                                         |                                                                |
| nfet latch  | G1 = gm_in Vthn / I                       | it conducts as a cascode from its trip on, so its threshold difference counts against the X difference at the trip |
| pfet latch  | G (gm_n + gm_p) / gm_p, G = gm_in (Vthn + abs(Vthp)) / I | it enters at regeneration with its share of the latch's gm, against the LP difference built by then |

gm_in is that of one input side at the integration bias, and gm_n and gm_p those of one side of each latch
pair with gate and drain at VDD less abs(Vthp) and the nfet source where X ends the integration (VDD less
both thresholds, but not below TAIL).

### 4.3 Decision time

The decision time is the sum of the terms listed below.

| Term              | Estimate                                                                       |
|-------------------|--------------------------------------------------------------------------------|
| clock             | CLKB falls and CLKI rises, each C VDD/2 over its driver's current              |
| integration       | C_X Vthn / I                                                                   |
| latch_integration | (C_X + C_LP) abs(Vthp) / I                                                     |
| regeneration      | tau ln((VDD/2) / (G x overdrive)), tau = C_LP / (gm_n + gm_p)                  |
| sr_latch          | SP rises, OUTN falls and OUTP rises through its two series pfets, each C VDD/2 over its driver's current |

A driver's current is that of its own finger at full gate drive into VDD/2, and the series pfets of the
NOR2 are run as a stack.

### 4.4 Capacitance and energy

A node's capacitance is the gate capacitance (Cox w l plus both overlaps) of every gate on it, the overlap
of every drain and source on it, and the junction capacitance of every terminal on it, each taken as half
of a shared contacted strip 0.28 um wide. With -junctions 0 the junctions are left out, as they are in a
schematic whose instances carry no source and drain areas. The flip-flop load on OUTP is the D input of
sky130_fd_sc_hd__dfxtp_1, read from the standard cells' netlist (1.29 fF).

The energy terms per decision are listed below.

| Term       | Estimate                                                                      |
|------------|-------------------------------------------------------------------------------|
| x_y        | (C_X + C_Y) VDD^2, both fall to ground                                        |
| latch      | C_LP VDD (VDD + abs(Vthp)), one side falls and the other dips by abs(Vthp)    |
| tail       | C_TAIL VDD (common mode less the input's threshold), recharged in every reset |
| inverters  | C_SP VDD^2, one inverter pulses                                               |
| sr_latch   | half of C_OUTP + C_OUTN + C_ONMID + C_OPMID, times VDD^2, one output rises    |
| clock      | (C_CLKB + C_CLKI) VDD_CLK^2                                                   |
| bias       | VDD times the bias current times the clock period                             |

The CLK pin's own load (energy.clock_input_ff) is printed but not counted, because the clock source drives
it. Short-circuit currents and the input pair's inversion charge are not counted.

### 4.5 Constants

No constant of the model is fitted to a run. The kit's models give A, F, Cox, the overlaps and junctions,
and every current, gm and threshold. The circuit gives the sizes, the nets of each phase, the supply, the
common mode and the overdrive, and the standard cells' netlist gives the flip-flop load.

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
| B9  | section 7, design C, dummies 2, 1 and 1                                                      |
| B10 | section 7 with `BM_AREA_SCHEMATIC=spice/sa_top_design_a.spice`                               |
| B11 | `bm::budget sa_top -corner C -vdd V -temp T -cm CM -junctions 0` at the nine conditions of section 6, as tests tcl/budget-6 run it |
| B12 | `bm::budget sa_top`, in tclsh with TCLLIBPATH set to tcl                                     |
| B13 | a transient of decision.sp's circuit at ss, 1.62 V, -40 C, 0.772 V and +1 mV (a scratch deck, not kept), reading the times at which CLKI, X, LP, LN, SP and OUTP cross their levels |
| B14 | the Magic suite tests/magic/budget.test alone (budget-1.1), after bm::budget took its operating points from ngspice |

The results are listed below.

| Run | Samples | Measured sigma (mV) | Budget (mV) | Measured over budget | Verdict |
|-----|--------:|--------------------:|------------:|---------------------:|---------|
| B1  |     200 |              3.6143 |      3.5729 |               1.0116 | pass    |
| B2  |     200 |              3.6143 |      3.5729 |               1.0116 | pass    |
| B4  |     200 |              3.6143 |      2.3731 |               1.523  | fails, budget-1.1 FAILED |
| B14 |     200 |              3.7941 |      3.5729 |               1.062  | pass    |

These runs used sa_in with its tap columns. Since sa_in is drawn without taps inside its ptap ring, its
extraction numbers the devices otherwise and hands them other draws, and run B14 gave 3.7941 mV against
the same 3.5729 mV, a ratio of 1.062.

The hand check sqrt(2) x 3.356 x 1.506 / sqrt(0.5 x 8) gives 3.57 mV. In B3 the two runs printed the same
200 samples (equal md5 of the sample lines), the samples of one run all differ, and seed 1 gave the same
currents after `reset` as after `mc_source`, so every sample is its own draw and a seed repeats. The
ngspice run takes 19.8 s (B2), and the Magic suites took 34.6 s in all on 8 cores in B1. B5 took 1 min 48 s
on 2 cores, of which 68 s are the two existing faults, each of which reruns the Magic suites.

## 6. sa_top figures

The budgets of design C (MD5 751596de) were compared with its runs at the conditions of the offset and
decision-time rows (sa_top sizing, sections 3, 4 and 9), with -junctions 0 because those runs carry no
source and drain areas (run B11). The figures of the runs are kept in tests/cases/budget_design_c_runs.txt,
which tests tcl/budget-6 compare within 30 %. The results are listed below, the percentage being the budget
over the run less one.

| Figure   | Corner, supply, temperature | Common mode (V) | Run | Run figure | Budget   | Budget against run |
|----------|-----------------------------|----------------:|-----|-----------:|---------:|-------------------:|
| offset   | tt, 1.80 V, -40 C           |           1.175 | CO1 |   2.794 mV | 2.721 mV |             -2.6 % |
| offset   | tt, 1.80 V, 125 C           |           1.164 | CO2 |   2.876 mV | 2.766 mV |             -3.8 % |
| offset   | ss, 1.62 V, -40 C           |           1.006 | CO3 |   2.762 mV | 2.696 mV |             -2.4 % |
| offset   | ss, 1.62 V, 125 C           |           0.979 | CO4 |   2.827 mV | 2.719 mV |             -3.8 % |
| offset   | ff, 1.98 V, -40 C           |           1.352 | CO5 |   2.985 mV | 2.716 mV |             -9.0 % |
| offset   | ff, 1.98 V, 125 C           |           1.357 | CO6 |   3.109 mV | 2.829 mV |             -9.0 % |
| decision | ss, 1.62 V, -40 C           |           0.772 | CD1 |    1521 ps |  2171 ps |            +42.7 % |
| decision | ss, 1.62 V, 27 C            |           0.756 | CD1 |    1305 ps |  1103 ps |            -15.5 % |
| decision | ss, 1.62 V, 125 C           |           0.745 | CD1 |    1141 ps |   948 ps |            -16.9 % |

Every offset condition and two of the three decision conditions lie within 30 %. The decision time at
ss, 1.62 V and -40 C is 42.7 % long (listed miss budget-6.decision.-40, pending row api:bm::budget). Its
terms are 64 ps of clock, 185 and 701 ps of integration, 1025 ps of regeneration and 196 ps of SR latch.
A probe transient of the same point (run B13) reached CLKI at 81 ps, LP and LN at the pfet latch's trip
near 930 ps, SP at VDD/2 at 1325 ps and OUTP at VDD/2 at 1521 ps, so the integration lies within 5 % and
the regeneration is about 2.5 times too long. At that condition both latch pairs sit below threshold at the
trip, and their gm at the trip voltages (tau 343 ps) understates the gm that the input pair's current
gives the nfet latch once regeneration starts. The input pair's side current there is 24.4 uA, and in
B13 X falls by 3.1 V/ns on about 8 fF, which agrees.

The gains that refer the nfet latch pair to the input are compared below with the shifts of runs CS1 to
CS6 (10 mV over the shift at the input of 10 mV at the pair's LP-side gates).

| Condition          | G1, budget | Gain, run | Run |
|--------------------|-----------:|----------:|-----|
| tt, 1.80 V, -40 C  |      12.64 |      8.70 | CS1 |
| tt, 1.80 V, 125 C  |       9.17 |      7.41 | CS2 |
| ss, 1.62 V, -40 C  |      15.46 |      9.52 | CS3 |
| ss, 1.62 V, 125 C  |      10.60 |      8.70 | CS4 |
| ff, 1.98 V, -40 C  |      10.77 |      6.06 | CS5 |
| ff, 1.98 V, 125 C  |       7.91 |      5.71 | CS6 |

The budget's gain is 1.2 to 1.8 times the run's, so it understates the nfet latch's term, which is why
the offset budget lies under every run, most at ff. The input pair's term (2.577 mV) is the largest at
every condition.

At the defaults (tt, 1.8 V, 27 C, 1.166 V, junctions as drawn) bm::budget sa_top gives 2.710 mV, 226.2 fJ
and 762.7 ps (run B12). The energy lies 5.7 % under run CE1 (239.8 fJ), where the schematic has no
junctions but the input pair's inversion charge, which the budget does not count. With -junctions 0 it
gives 135.9 fJ.

## 7. Area budget

layout/area_budget.tcl reads the sizes from spice/sa_top.spice (or BM_AREA_SCHEMATIC), draws the three
matched pairs with bm::pair -tap none into build/area_budget, and prints the area. The patterns are AB/BA
for 4 fingers a side, ABBABAAB for 8 and ABBABAABBAABABBA for 16, and the dummy units at each row end are
set by BM_AREA_DUMMIES. Each single device is a box of its fingers at a pitch of l + 0.28 um plus one
strip, w + 0.92 um tall, with half of the 0.27 um diffusion space around it. The pfets share one nwell,
taken as a row as tall as the pfet latch, along which an ntap strip of 0.68 um and the 0.34 um nwell space
to ndiff are added. The summed boxes are laid out as wide as the widest pair, and the ptap ring is added
around them.

Run B9 is `BM_AREA_DUMMIES='input_pair 2 nfet_latch 1 pfet_latch 1' BM_SCRIPT=layout/area_budget.tcl
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tcl/run.tcl` with
TCLLIBPATH set to tcl, on design C. It repeats run CA1 of sa_top sizing and gives the same total. The
boxes are listed below.

| Part           | Sizes a side                 | Pattern | Box (um)      | Area (um2) |
|----------------|------------------------------|---------|---------------|-----------:|
| input pair     | nfet_01v8 4 x w 4.6 l 0.3    | AB/BA   | 11.34 x 11.19 |     126.89 |
| nfet latch     | nfet_01v8 4 x w 0.8 l 0.3    | AB/BA   |  9.83 x 3.59  |      35.29 |
| pfet latch     | pfet_01v8 4 x w 0.42 l 0.15  | AB/BA   |  6.22 x 2.93  |      18.22 |
| single devices | 21 groups, 21 fingers        |         |               |      34.11 |
| ntap and well  |                              |         |               |      11.57 |
| ring           |                              |         | 12.34 x 21.04 |      33.51 |
| total          |                              |         |               |     259.60 |

Design C is budgeted without dummies at 183.46 um2 (sa_top sizing, section 8, run CA3). The same script
with BM_AREA_SCHEMATIC set to spice/sa_top_design_a.spice gives design A 241.29 um2 with the same dummies
(run B10), its input pair box 15.56 x 3.72 um.

Run A1, which gave 241.35 um2, was made on version S of the schematic (MD5 9720ed70, the starting sizes of
sa_top schematic sizing, section 9), with the input pair at 8 x w 2.0 l 0.5 in a box of 19.04 x 2.92 um.
Neither design A nor design C was run in A1.

## 8. Not run

The pair check was run for the nfet input pair of sa_in only. The pfet and latch pairs were not compared
with samples of their own, and the deck biases nfets only. The whole-sa_top offset budget was compared with
design C's 200-sample runs (section 6) but not with an extracted netlist. The decision budget was not
compared at the high end of the range or at tt and ff, and the energy budget was compared at CE1's
condition only.
