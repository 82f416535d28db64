# sa_top sizing

## 1. Design

sa_top is a StrongARM latch with a clocked nfet tail, an nfet input pair on INP and INN, cross-coupled nfet
and pfet latch pairs, four reset pfets, two equal output inverters and a NOR2 SR latch. The clock buffer runs
on its own supply pin, VDD_CLK. The schematic is spice/sa_top.spice, written by hand, with one kit
instance a finger, no m= and no ideal element. Its ports are listed below.

| Port        | Direction | Function                                            |
|-------------|-----------|-----------------------------------------------------|
| VDD, VSS    | supply    | 1.8 V supply and ground of the amplifier            |
| VDD_CLK     | supply    | supply of the clock buffer                          |
| CLK         | input     | evaluate when high, reset when low                  |
| INP, INN    | input     | differential input                                  |
| OUTP, OUTN  | output    | latched decision, OUTP high when INP > INN          |

The sizes chosen, design A, are listed below (w and l per finger in um). Every matched pair has a finger
count that bm::pair can draw as a common centroid whose rows end in A on one side and B on the other
(design review table, finding D1).

| Group                | Model     | Fingers | w          | l     | Pattern   |
|----------------------|-----------|--------:|------------|-------|-----------|
| Input pair           | nfet_01v8 | 8 a side | 2.8       | 0.355 | ABBABAAB  |
| nfet latch pair      | nfet_01v8 | 4 a side | 2.0       | 0.3   | AB/BA     |
| pfet latch pair      | pfet_01v8 | 4 a side | 2.0       | 0.15  | AB/BA     |
| Clocked tail         | nfet_01v8 | 4       | 1.0        | 0.15  |           |
| Reset pfets          | pfet_01v8 | 1 each  | 1.0        | 0.15  |           |
| Clock buffer         | nfet, pfet | 1 each | 0.42, 0.84 then 1.0, 2.0 | 0.15 |    |
| Output inverters     | nfet, pfet | 1 each | 0.5, 1.0  | 0.15  |           |
| NOR2 SR latch        | nfet, pfet | 1 each | 0.42, 0.84 | 0.15 |           |

The tail is a clocked nfet, because the static 1:2 mirror of sa_tail met neither the decision time nor the
energy at any current from 25 to 400 uA (Sizing of the sa_top schematic, section 4.5, run T1). The input pair keeps the gate area of w 2.0 l 0.5 at
a shorter length, which is what makes the low end of the common-mode range fast enough.

## 2. Targets and results

The targets are 20 % inside the specification's limits, because extraction will add capacitance. Each is
listed below with the best figure of design A, the run that made it and the record that holds the run.

| Target           | Condition                                                | Target   | Design A     | Run and record          | Met |
|------------------|----------------------------------------------------------|----------|--------------|-------------------------|-----|
| Offset sigma     | 200 samples, high end, tt, ss, ff at -40 and 125 C       | 3.3 mV   | 2.700 mV (ff, 1.98 V, 125 C) | L4, section 3 | yes |
| Decision time    | ss, 1.62 V, -40, 27, 125 C, both ends, +-1 mV, preset    | 1.6 ns   | 1.468 ns (-40 C, 0.772 V) | D1, Sizing of the sa_top schematic | yes |
| Energy           | tt, 1.8 V, 27 C, high end (1.166 V), 5 ns period         | 200 fJ   | 454.5 fJ     | E1, Sizing of the sa_top schematic | no |
| Area budget      | pairs drawn with -tap none, one ring, the ntap           | 160 um2  | 185.96 um2 without dummies, 241.35 with | A4 and A1, section 6 | no  |
| Outputs          | OUTP and OUTN never both high                            | never    | 0 of 40 cycles | H1, Sizing of the sa_top schematic | yes |

## 3. Offset

The offset was measured with benches/sizing/offset.sh (sa_top offset and common-mode study, sections 3 and
4), one transient of coarse and fine ramps a mismatch sample, 200 fixed seeds (1 to 200) of the kit's
mismatch sections, at the high end of the common-mode range and each corner's supply of the specification
(tt 1.8 V, ss 1.62 V, ff 1.98 V). The runs are listed below, all on design A (MD5 5566a891).

| Run | Command                                                      | Common mode (V) | Samples | Sigma (mV) | 95 % interval (mV) |
|-----|--------------------------------------------------------------|----------------:|--------:|-----------:|-------------------:|
| MC6 | `offset.sh tt_mm -40 1 200`, in two halves                   |           1.175 |     200 |      2.263 |     2.061 to 2.510 |
| MC4 | `offset.sh tt_mm 125 1 200`                                  |           1.164 |     200 |      2.348 |     2.138 to 2.604 |
| L1  | `PERIOD=8 offset.sh ss_mm -40 1 100 high 0 1.62` and `101 200`, pooled |  1.006 |     200 |      2.172 |     1.978 to 2.409 |
| L2  | `offset.sh ss_mm 125 1 200 high 0 1.62`                      |           0.979 |     200 |      2.217 |     2.019 to 2.458 |
| L3  | `offset.sh ff_mm -40 1 200 high 0 1.98`                      |           1.352 |     200 |      2.410 |     2.194 to 2.672 |
| L4  | `offset.sh ff_mm 125 1 200 high 0 1.98`                      |           1.357 |     200 |      2.700 |     2.459 to 2.995 |

Every condition meets 3.3 mV, and the upper end of every interval lies below it. At ss, 1.62 V and -40 C the
4 ns clock of the deck left 7 of 200 samples undecided in the fine ramp, where the overdrive is a few tens
of microvolts, so run L1 uses an 8 ns clock (PERIOD=8), which decided every sample. It ran in two halves at
once, pooled by benches/sizing/offset_pool.sh, which gives the MC1 row exactly from MC1's own table. At 1.8 V for every
corner (runs MC1 to MC6 of the offset study) the sigma is 2.24 to 2.46 mV. The mean offset is within
0.11 mV of zero everywhere. Note that seeds 1 to 40 of MC1 give 2.97 mV against 2.46 mV for all 200, so a
40-sample figure can read 20 % high, as the specification's 40-sample row will.

## 4. Budgets

bm::budget gives the budgets from the schematic and the kit's model files (sa_top budgets, sections 4 and
5). The offset budget of a pair is checked in CI against 200 fixed-seed tt_mm operating points of the
extracted sa_in (test budget-1.1): 3.614 mV measured against 3.573 mV budgeted, ratio 1.012, against a
tolerance of 15 %, on sa_in with its tap columns. The extraction of sa_in drawn without taps in its ring
numbers the devices otherwise and so gives them other draws, and make drawing-tests on 2026-12-22 gave
3.794 mV, ratio 1.062. The planted fault budget_without_size_factor makes the check fail (2.373 mV budgeted,
52 % off).

For design A at tt, 1.8 V, 27 C and 1.166 V the offset budget is 3.15 mV in all, with 2.16 mV from the input
pair, 2.10 mV from the nfet latch and 0.93 mV from the pfet latch referred to the input. At ff and 125 C
it gives 5.20 mV, because its gain model divides the latch pairs by too little there. The simulated input
pair alone gives 2.42 mV and the latch pairs about 1.7 and 0.84 mV (runs G2 to G4 of the offset study at the
starting sizes). The energy budget is 394 fJ against 443 fJ simulated at the starting sizes, 11 % low. The
decision-time budget is 592 ps against 1778 ps simulated at the starting sizes, 3 times short, so it was
not used to size (pending row api:bm::budget).

## 5. Energy against offset

Energy cannot be brought to 200 fJ at an input gate area that keeps the offset at 3.3 mV. At the end of every
evaluation the input pair is strongly on, and its inversion charge is drawn from VDD again in every reset,
about 21 fJ per um2 of gate a side at the high end. By hand, 2 Cox A (Vcm - Vth) VDD with Cox 8.3 fF/um2,
A = 8 um2 a side, Vcm 1.166 V and Vth about 0.45 V gives 171 fJ, against 165 fJ found by the runs. The 8 um2
a side that offset needs therefore costs most of the 200 fJ before the latch pairs, the reset and the clock
buffer are counted.

The points run between the two ends of the trade are listed below (Sizing of the sa_top schematic,
section 5). The offset of the intermediate points and of design B is an estimate from the budget's
sigma(dVth) of each pair and the input-referred shift of a 10 mV gate offset on each latch pair.

| Point  | Energy (fJ) | Decision at -40 C (ps) | Offset sigma (mV) |
|--------|------------:|-----------------------:|------------------:|
| A      |       454.5 |                   1468 | 2.700, measured   |
| X-P1   |       432.4 |                   1377 | 2.98, estimate    |
| X-P2   |       379.1 |                   1188 | 3.33, estimate    |
| X-P3   |       250.2 |                   1629 | 4.01, estimate    |
| X-P4   |       228.2 |                   1712 | 4.47, estimate    |
| B      |       197.4 |                   1445 | 5.51, estimate    |

Eleven circuit changes were tried for energy (a smaller clock buffer, the X and Y resets removed, switches
that stop the tail node from charging in reset, a capacitor tail, a low-threshold input pair, a longer nfet
latch and others), each with its figures in the schematic record's section 6. The ones that reached 200 fJ
lost the decision at ss and -40 C or the gain ahead of the latch. Design A is kept, because offset is the
amplifier's first figure and the energy target is out of reach at its gate area. The energy row of the
specification stays open with this analysis and its best figure (pending row benchmatch:spec:energy).

## 6. Area budget

layout/area_budget.tcl draws each matched pair at its sizes and pattern with bm::pair -tap none, adds the
single devices as boxes of their fingers, one ptap ring around everything and the ntap of the nwell. The
attempts are listed below. The schematic of design B is benches/sizing/sa_top_design_b.spice, and the
dummies are set with BM_AREA_DUMMIES.

| Run | Schematic | Dummy units at each row end (input, nfet latch, pfet latch) | Area (um2) |
|-----|-----------|--------------------------------------------------------------|-----------:|
| A1  | design A  | 2, 1, 1                                                       |     241.35 |
| A2  | design A  | 2, 0, 0                                                       |     206.73 |
| A3  | design A  | 1, 0, 0                                                       |     195.98 |
| A4  | design A  | 0, 0, 0                                                       |     185.96 |
| B1  | design B  | 2, 1, 1                                                       |     218.77 |
| B2  | design B  | 0, 0, 0                                                       |     152.49 |

Only design B without dummies meets 160 um2. Design A without dummies is 186 um2, inside the
specification's 200 um2 only before extraction's margin, and its two latch pairs alone take 66 um2 in two
rows each. The separate-source nfet latch pair is the costliest, because each of its units is an island of
its own. The area row stays open (pending row benchmatch:spec:area) until sa_top is drawn.

## 7. Common-mode range

The sensor level, which sets the common mode, was solved at every corner and temperature at each corner's
own supply (Sizing of the sa_top schematic, section 2, run S1). The low and high ends of the range are the
level less and plus 0.117 V, three common-mode sigmas of 39 mV. The lowest low end is 0.745 V (ss, 1.62 V,
125 C) and the highest high end 1.357 V (ff, 1.98 V, 125 C). Decision time was measured at both ends and the
low end was the slower at every temperature (run D1).

The study of both ends (sa_top offset and common-mode study, section 6, runs C1 to C3) ran offset and energy
once at both ends of every corner and temperature, at 1.8 V. The high end had the larger energy at all nine
points, by 55 to 58 fJ, and the larger offset sigma at all nine points, by 11 to 20 % at tt and ff. At ss
the high end was larger by 7 to 9 %, and at -40 and 27 C the 20-seed interval of the ratio reaches just
below 1, so there the study does not show the high end to be the worse with 95 % confidence. No point had
the low end worse, so the rows are measured at the high end. The study ran on the starting sizes at tt and
ff and on design A at ss, and not at the specification's supplies of ss and ff.

## 8. Not run

The schematic devices carry no source and drain areas, so junction capacitance is missing from every
energy and time figure until extraction. The SRAM read level, kickback and noise were not run, and the
inputs of every run are ideal sources. The offset of design B and of the intermediate points was estimated,
not measured. The variant schematics of the attempts are not kept in the repository, but for design B.
