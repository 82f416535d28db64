# sa_top schematic sizing

## 1. Design

spice/sa_top.spice is the schematic of sa_top, a StrongARM latch with a clocked nfet tail, four reset pfets,
two equal output inverters and a NOR2 SR latch. The clock buffer (CLK to CLKB to CLKI) runs on VDD_CLK,
and everything else on VDD. The node names are those of the project's sa_top conventions, with the NOR2
stack nodes named STACKN (OUTN side) and STACKP (OUTP side). The subcircuit holds kit primitives only, one
instance a finger, with no m= and no ideal element.

The sizes of design A (MD5 5566a891), which spice/sa_top_design_a.spice keeps since design C replaced it in spice/sa_top.spice (sa_top sizing, section 1), are listed below (w and l per finger in
um, fingers a side for pairs).

| Group               | Instances            | Model      | Fingers |    w |     l |
|---------------------|----------------------|------------|--------:|-----:|------:|
| Input pair          | XINP1-8, XINN1-8     | nfet_01v8  |       8 |  2.8 | 0.355 |
| nfet latch pair     | XNLP1-4, XNLN1-4     | nfet_01v8  |       4 |  2.0 |  0.30 |
| pfet latch pair     | XPLP1-4, XPLN1-4     | pfet_01v8  |       4 |  2.0 |  0.15 |
| Clocked tail        | XTAIL1-4             | nfet_01v8  |       4 |  1.0 |  0.15 |
| Reset               | XRSTX, XRSTY, XRSTLP, XRSTLN | pfet_01v8 | 1 each | 1.0 | 0.15 |
| Clock buffer, first | XCKBN, XCKBP         | nfet, pfet |       1 | 0.42, 0.84 | 0.15 |
| Clock buffer, second| XCKIN, XCKIP         | nfet, pfet |       1 | 1.0, 2.0   | 0.15 |
| Output inverters    | XSPN, XSPP, XSNN, XSNP | nfet, pfet |     1 | 0.5, 1.0   | 0.15 |
| NOR2 SR latch       | XONA, XONB, XOPA, XOPB; XONPA, XONPB, XOPPA, XOPPB | nfet, pfet | 1 | 0.42, 0.84 | 0.15 |

The pair finger counts are drawable (ABBABAAB for 8, AB/BA for 4). The input pair keeps the gate area of
the starting size (w 2.0 l 0.5) at a shorter length, which makes it fast enough at the low end of the range.

The results of design A against the targets are summarized below.

| Row           | Target                 | Design A                      | Run | Met |
|---------------|------------------------|-------------------------------|-----|-----|
| Decision time | 1.6 ns                 | 1.468 ns (ss, -40 C, 0.772 V) | D1  | yes |
| Energy        | 200 fJ                 | 454.5 fJ                      | E1  | no  |
| Both high     | never                  | highest min(OUTP, OUTN) 0.109 V | H1 | yes |
| Offset sigma  | 3.3 mV                 | measured in the offset study  |     |     |

## 2. Common-mode range

The sensor output is the bitline of the replica (nfet_01v8 access device w 0.42 l 0.15 with drain and gate
at VDD, against a zero-Vgs nfet_03v3_nvt footer w 0.42 l 0.9), solved with .op by
benches/sizing/sensor_level.sp. Each corner is run at its own supply (tt 1.8 V, ss 1.62 V, ff 1.98 V). The
low and high ends of the range are the sensor output less and plus 0.117 V (three common-mode sigmas of
39 mV). The same table is kept in benches/sizing/cm_range.txt for the other benches.

The levels are listed below in volts (run S1, `benches/sizing/sensor_level.sh`).

| Corner | Supply (V) | Temperature (C) | Sensor | Low end | High end |
|--------|-----------:|----------------:|-------:|--------:|---------:|
| tt     |       1.80 |             -40 |  1.058 |   0.941 |    1.175 |
| tt     |       1.80 |              27 |  1.049 |   0.932 |    1.166 |
| tt     |       1.80 |             125 |  1.047 |   0.930 |    1.164 |
| ss     |       1.62 |             -40 |  0.889 |   0.772 |    1.006 |
| ss     |       1.62 |              27 |  0.873 |   0.756 |    0.990 |
| ss     |       1.62 |             125 |  0.862 |   0.745 |    0.979 |
| ff     |       1.98 |             -40 |  1.235 |   1.118 |    1.352 |
| ff     |       1.98 |              27 |  1.233 |   1.116 |    1.350 |
| ff     |       1.98 |             125 |  1.240 |   1.123 |    1.357 |

Note that the sensor output follows the supply. At ss and 1.8 V the same deck gives 1.050, 1.033 and
1.021 V at -40, 27 and 125 C, so the figure of about 0.86 V at ss and -40 C in the benchmatch architecture holds
only roughly (0.889 V at 1.62 V). The lowest common mode that any bench sees is 0.745 V (ss, 125 C).

## 3. Testbenches

Every deck includes the kit's combined library and spice/sa_top.spice, and every runner copies its deck
into its own folder under build/sizing/ and runs `ngspice -b` there with one thread. The inputs are ideal
sources around the common mode, CLK is an ideal pulse (50 ps edges, 5 ns period, high half the period)
into the clock buffer, and VDD, VDD_CLK and the flip-flop's own supply are separate sources. The load is a
sky130_fd_sc_hd__dfxtp_1 with D on OUTP and its clock held low, supplied apart from sa_top so that only the
charge into its D input is counted. The common modes are read from benches/sizing/cm_range.txt.

The decks are listed below.

| Deck           | Runner          | Conditions                                                    | Figure |
|----------------|-----------------|---------------------------------------------------------------|--------|
| sensor_level.sp | sensor_level.sh | tt, ss, ff at their own supply, -40, 27, 125 C                | sensor output, range ends |
| decision.sp    | decision.sh     | ss, 1.62 V, -40, 27, 125 C, both ends, +1 and -1 mV          | CLK at 50 % to OUTP at VDD/2 |
| energy.sp      | energy.sh       | tt, 1.8 V, 27 C, high end, 8 decisions +1, -1, ... mV        | energy a decision |
| both_high.sp   | both_high.sh    | tt, 27 C and ss, -40 C, both ends, 10 cycles + + - - + - + - + + | min(OUTP, OUTN), OUTP state |
| (decision.sp, energy.sp) | tail_sweep.sh | ss, -40 C, low end and tt, 27 C, high end           | time and energy a tail |

In decision.sp the first evaluation is made at -20 mV times the sign, so the SR latch holds the opposite
state when the measured evaluation at 1 mV starts (CLK rising at 7 ns). A point counts only when OUTP starts
the measured evaluation in the opposite state, ends it (9.45 ns) in the right state, still holds it at the
end of the next reset (11.9 ns), and min(OUTP, OUTN) stays below VDD/2 after the first evaluation. A
missing crossing or a wrong state fails the run.

energy.sp runs two cycles to settle the SR latch and then integrates v i of VDD and VDD_CLK over exactly
8 periods (10.5 to 50.5 ns), starting in a reset, and divides by 8. It checks OUTP at the end of each of
the 8 evaluations. decision.sh and energy.sh take a scratch folder name and another schematic as optional
arguments, which is how the variants of section 6 can be run again.

## 4. Results

### 4.1 Decision time

The decision times of design A are listed below in ps (run D1). Every point decided right.

| Temperature (C) | Low end (V) | +1 mV | -1 mV | High end (V) | +1 mV | -1 mV | Slowest |
|----------------:|------------:|------:|------:|-------------:|------:|------:|--------:|
|             -40 |       0.772 |  1468 |  1382 |        1.006 |   839 |   752 |    1468 |
|              27 |       0.756 |  1154 |  1078 |        0.990 |   721 |   644 |    1154 |
|             125 |       0.745 |   985 |   920 |        0.979 |   676 |   610 |     985 |

The low end is the slower at every temperature, and -40 C is the worst case with 8 % margin to 1.6 ns.

### 4.2 Outputs through reset and evaluation

Run H1 checked 10 cycles at each of four points. OUTP was right at the end of every evaluation and every
reset, OUTN was its complement at the end of every evaluation, and OUTP and OUTN were never both above
VDD/2, as listed below.

| Corner | Temperature (C) | Common mode (V) | Highest min(OUTP, OUTN) (V) | Wrong cycles |
|--------|----------------:|----------------:|----------------------------:|-------------:|
| tt     |              27 |           0.932 |                       0.109 |      0 of 10 |
| tt     |              27 |           1.166 |                       0.106 |      0 of 10 |
| ss     |             -40 |           0.772 |                       0.048 |      0 of 10 |
| ss     |             -40 |           1.006 |                       0.042 |      0 of 10 |

### 4.3 Energy

Run E1 gave 454.5 fJ a decision at 1.166 V and a 5 ns period, 401.7 fJ from VDD and 52.8 fJ from VDD_CLK,
with all 8 decisions right. The same deck at lower common modes (run E2) shows where it goes.

| Common mode (V) | Energy (fJ) |
|----------------:|------------:|
|           0.932 |       397.7 |
|           1.049 |       425.6 |
|           1.166 |       454.5 |

The rise of about 24 fJ per 100 mV is 2 Cox A dV VDD for the input pair's gate area A of 8 um2 a side,
which is the inversion charge of the pair. At the end of every evaluation X, Y and TAIL are near ground
and the pair is strongly on. In reset the charge that turns it off (TAIL rising to the common mode less a
threshold) is drawn from VDD through the X and Y reset pfets. At the starting sizes (run Q1) those two pfets carried
113 fC of the 217 fC drawn from VDD a cycle, the LP and LN reset pfets 50 fC, the pfet latch 38 fC and
the output inverters and NOR2 16 fC. Note that the schematic devices carry no
source and drain areas (the kit's defaults are 0), so junction capacitance is missing from every figure
here and will come with extraction.

### 4.4 Clock term

The clock term was computed from the gate areas and the kit's capacitance at tt. The nfet_01v8 bin at
l 0.15 has toxe 4.148 nm (8.325 fF/um2), cgso and cgdo of 0.245 fF/um and dlc 9.9 nm. The pfet_01v8 bin
has toxe 4.23 nm (8.163 fF/um2), cgso and cgdo of 0.052 fF/um and dlc -3 nm. Each gate is taken as
Cox w (l - 2 dlc) plus both overlaps, and the driver's drain overlap counts twice. Run C1 split VDD_CLK by giving the first buffer stage its own
source in a copy of the schematic. The comparison is listed below.

| Node | Load                                   | C (fF) | C VDD^2 (fJ) | Simulated (fJ) | Ratio |
|------|----------------------------------------|-------:|-------------:|---------------:|------:|
| CLKI | 4 tail fingers, 4 reset pfets, driver drains | 12.51 | 40.5     |  38.1 (second stage) | 1.06 |
| CLKB | second stage gates, first stage drains |   4.62 |         15.0 |   14.7 (first stage) | 1.02 |
| Both |                                        |  17.13 |         55.5 |   52.8 (VDD_CLK)     | 1.05 |

The CLKI term alone is 77 % of VDD_CLK, because VDD_CLK also charges CLKB. Each stage agrees with its own
node within 6 %, and the sum within 5 %.

### 4.5 Tail

The clocked tail of design A was run at four finger counts and the static 1:2 mirror (reference 4 fingers
of w 2.0 l 0.5, output 8 of the same, its reference diode fed by IBIAS from a source at VDD) at five
currents. The rest of the circuit is design A. The results are listed below (run T1).

| Tail                | Decision, ss, -40 C, 0.772 V (ps) | Energy, tt, 27 C, 1.166 V (fJ) |
|---------------------|----------------------------------:|-------------------------------:|
| clocked, 2 x w 1.0  |                              1710 |                          433.3 |
| clocked, 4 x w 1.0  |                              1468 |                          454.5 |
| clocked, 8 x w 1.0  |                              1353 |                          485.3 |
| clocked, 16 x w 1.0 |                              1324 |                          532.7 |
| mirror, 25 uA       |                    wrong decision |                          716.6 |
| mirror, 50 uA       |                              2016 |                         1264.3 |
| mirror, 100 uA      |                              1665 |                         2102.6 |
| mirror, 200 uA      |                              1450 |                         3695.1 |
| mirror, 400 uA      |                              1309 |  5946.3, wrong decisions       |

The mirror tail conducts through the reset pfets and the input pair during reset, so its energy grows with
the bias current times the period. No current meets both the decision time and the energy, let alone with
20 % margin, so the clocked tail is kept and sa_top has no IBIAS port. Four fingers are the fewest that
meet the decision time, and more fingers add clock energy for little gain.

## 5. Energy against offset

The energy target cannot be met at a gate area that keeps the offset target. The input pair's inversion
charge costs about 21 fJ per um2 of gate a side at the high end (run X-in1 against X-base), the clock
buffer and its load take 24.8 to 52.8 fJ (runs X-b2 and E1), and the latch pairs' gates switch every cycle
too. The offset study found the starting sizes already at 3.17 mV over 40 samples (sa_top offset and common-mode study, run G1), with the input
pair at 8 um2 a side. At that area the input pair alone is estimated at about 165 fJ, the slope of X-in1
against X-base times 8 um2, which was not run on its own.

The two ends of the trade are listed below. Design B was run through the same decks (runs D2, E3, H2).
Its offset was not measured. The estimate uses the budget's sigma(dVth) of each pair and the input-referred
shift of a 10 mV gate offset on one side of each latch pair, found by bisection at ff, 1.98 V, 125 C and
1.357 V without mismatch (runs V1 and V2).

| Group              | Design A                 | Design B                  |
|--------------------|--------------------------|---------------------------|
| Input pair         | 8 x w 2.8 l 0.355        | 4 x w 2.3 l 0.5           |
| nfet latch pair    | 4 x w 2.0 l 0.3          | 4 x w 0.6 l 0.3           |
| pfet latch pair    | 4 x w 2.0 l 0.15         | 4 x w 0.42 l 0.15         |
| Clocked tail       | 4 x w 1.0                | 2 x w 1.0                 |
| Reset pfets        | w 1.0                    | w 0.42                    |
| Clock buffer, second | n 1.0 p 2.0            | n 0.42 p 0.84             |
| Output inverters   | n 0.5 p 1.0              | n 0.42 p 0.42             |
| NOR2               | n 0.42 p 0.84            | n 0.42 p 0.42             |
| Energy (fJ)        | 454.5                    | 197.4                     |
| Decision time (ps) | 1468                     | 1445                      |
| Both high, wrong cycles | 0.109 V, 0 of 40    | 0.050 V, 0 of 40          |
| nfet latch, 10 mV at the gate | 3.30 mV at the input | 3.54 mV at the input |
| pfet latch, 10 mV at the gate | 1.15 mV at the input | 1.25 mV at the input |
| Estimated sigma (mV) | about 2.8 plus single devices | about 5.5 plus single devices |

For design B the estimate is 2.78 mV (input pair), 12.13 x 0.354 = 4.29 mV (nfet latch) and
16.50 x 0.125 = 2.05 mV (pfet latch) in quadrature. Design B meets energy and decision time and would miss
the offset target, and very likely the 4 mV limit. Design A keeps the offset and misses the energy target
(and the 250 fJ limit) by a wide margin. The choice between them, or a change of the targets, is not one
that sizing can make.

Points between the two were run in the same way (decision at -40 C only, sensitivities at ff, 125 C) and
are listed below. "Small periphery" means reset pfets w 0.42, output inverters and NOR2 n 0.42 p 0.42,
tail 2 x w 1.0 and a second buffer stage of n 0.42 p 0.84. The estimate leaves out the single devices, which the offset study puts at about 0.8 mV,
and it gives 2.76 mV for design A where the offset study measured 3.17 mV at the starting sizes.

| Run  | Change from design A                                             | Energy (fJ) | Decision at -40 C (ps) | Estimated sigma (mV) |
|------|------------------------------------------------------------------|------------:|-----------------------:|---------------------:|
| A    | none                                                             |       454.5 |                   1468 |                 2.76 |
| X-P1 | pfet latch w 1.0                                                 |       432.4 |                   1377 |                 2.98 |
| X-P2 | pfet and nfet latch w 1.0                                        |       379.1 |                   1188 |                 3.33 |
| X-P3 | input 4 x w 3.0 l 0.5, nfet latch w 1.0, pfet latch w 0.42, small periphery | 250.2 |     1629 |                 4.01 |
| X-P4 | X-P3 with the input at w 2.5                                     |       228.2 |                   1712 |                 4.47 |
| B    | the table above                                                  |       197.4 |                   1445 |                 5.51 |

The only point that meets 200 fJ (design B) is estimated at 5.5 mV, and the points estimated at or below
3.3 mV take more than 430 fJ.

## 6. Circuit changes tried

The changes below were run on edited copies of the schematic through energy.sp and decision.sp (decision
at -40 C only, both ends and signs). The copies are not kept in the repository. Small periphery is as in
section 5.

| Run     | Change                                                         | Energy (fJ) | Decision at -40 C (ps) | Result |
|---------|----------------------------------------------------------------|------------:|-----------------------:|--------|
| X-base  | starting sizes                                                 |       441.3 |                   1761 | too slow, too much energy |
| X-b2    | starting core, reset w 0.42, tail 2 fingers, second stage n 0.42 p 0.84 (smaller clock buffer) | 400.6 | 2041 | no decision at 1.006 V within the evaluation |
| X-rst2  | starting sizes without the X and Y reset pfets                 |       413.0 |                   1585 | saves 28 fJ |
| X-c3    | small periphery, latch pairs w 1.0, no X and Y reset pfets     |       278.7 |                   1621 | OUTP stuck high at tt, 1.166 V (4 of 8 wrong), against 308.3 fJ with them (X-c1) |
| X-lvt   | starting sizes, input pair nfet_01v8_lvt                       |       457.3 |                   1052 | fast, but 16 fJ more and a larger Avt (5.456 against 3.356 mV um) |
| X-nl1   | starting sizes, nfet latch w 1.0                               |       387.9 |                   1570 | |
| X-in1   | starting sizes, input pair w 1.0                               |       358.1 |                   2517 | no decision in time at 0.772 V |
| X-iso   | small periphery, latch pairs w 1.0, nfets (4 x w 0.5 a side, gate CLKI) between X, Y and the input drains, so TAIL stops charging in reset | 181.0 | 1588 (at 1.006 V) | a 10 mV latch gate offset reads 50 mV or more at the input (tt, 1.166 V), the bisection's limit |
| X-dyn   | small periphery, latch pairs w 2.0 and 1.0, tail onto a MOS capacitor (8 x w 2.0 l 1.0 nfet, gate at VDD) reset to ground in reset | 173.4 | none | the pair cuts off before the latch decides at ss, -40 C |
| X-k2    | input 4 x w 2.5 l 0.5, nfet latch 4 x w 0.7 l 0.3, pfet latch w 0.42, small periphery | 211.7 | 1491 | nfet latch 10 mV reads 2.42 mV at tt |
| X-k4    | X-k2 with the nfet latch at l 0.5 (longer latch)               |       233.1 |                   1798 | 2.42 becomes 3.34 mV, slower and more energy |

Removing the X and Y resets leaves their start voltage to the previous decision, which X-c3 shows as a
stuck output. The isolation nfets (X-iso) keep the input pair on and its charge in place through reset,
which meets the energy at the full input area, but X then starts an evaluation by sharing its charge into
drains held near ground, so the input pair works in triode and gives almost no gain before the latch
regenerates. A tail that charges a capacitor (X-dyn) stops the pair at the common mode less a threshold,
which at ss and -40 C leaves almost no charge to move X and Y. A longer nfet latch lowers its own sigma
but raises the capacitance on LP and LN and lowers the gain ahead of it, so it lost on every count. The
reset pfets must stay at w 1.0 in design A, because at w 0.42 the reset was incomplete in 2.5 ns at ss,
-40 C (section 9, version A).

## 7. Runs

The runs are listed below. Commands are given from the repository root.

| Run  | Command or change                                                                          |
|------|--------------------------------------------------------------------------------------------|
| S1   | `benches/sizing/sensor_level.sh`                                                           |
| D1   | `benches/sizing/decision.sh`                                                               |
| E1   | `benches/sizing/energy.sh`                                                                 |
| E2   | energy.sp with `.param level` 0.932 and 1.049                                              |
| H1   | `benches/sizing/both_high.sh`                                                              |
| T1   | `benches/sizing/tail_sweep.sh`                                                             |
| C1   | energy.sp on a copy of sa_top with XCKBP on its own 0 V source from VDD_CLK                |
| Q1   | first energy.sp (a flip-flop on each output) on a copy of the starting sizes with a 0 V source at the VDD side of every reset pfet, of the pfet latch and of the output logic |
| D2   | `benches/sizing/decision.sh decision_B B.spice`, B.spice being sa_top at the sizes of design B |
| E3   | `benches/sizing/energy.sh energy_B B.spice`                                                |
| H2   | both_high.sp on B.spice                                                                    |
| V1, V2 | tt or ff, no mismatch, no load, a 10 mV source in series with the gates of the LP-side fingers of one pair, 11 bisection steps of one evaluation each between -50 and +50 mV, LP against LN at the end of the evaluation |
| X-*  | section 6                                                                                  |

## 8. Not run

Offset was not measured here (sa_top offset and common-mode study), and the figures of section 5 are estimates. The
decision time was run at ss only and the energy at tt only, as the targets ask. The SRAM read level was
not simulated, so the high end is the sensor output plus three sigmas only. No parasitics, junction areas,
noise or kickback were included. The variants of section 6 were run at -40 C only, except design B, which
was run in full.

## 9. Changelog

Every version of spice/sa_top.spice is listed below, oldest first. A version is named by its letter and,
where it was recorded or can be recovered from git history, by the first eight digits of its MD5. Version
N was never committed and its MD5 was not recorded.

| Version | MD5      | Sizes                                                               | Reason |
|---------|----------|---------------------------------------------------------------------|--------|
| S       | 9720ed70 | Starting sizes: input pair 8 x w 2.0 l 0.5, nfet latch 4 x w 2.0 l 0.3, pfet latch 4 x w 2.0 l 0.15, tail 4 x w 1.0 l 0.15, reset pfets w 1.0, output inverters n 0.5 p 1.0, NOR2 n 0.5 p 1.0, clock buffer n 0.42 p 0.84 then n 1.0 p 2.0 (all l 0.15 where not given) | Starting point. The first versions of the energy and decision decks (a flip-flop on each output, 10 ns decision period) gave 443 fJ and 1778 ps on it, and the sizes were kept while the offset budget was set up for narrower latch pairs and less input gate area |
| N       |          | Input pair 8 x w 2.8 l 0.355 a side (same gate area as w 2.0 l 0.5), reset pfets w 0.42, NOR2 n 0.42 p 0.84. Latch pairs, tail and clock buffer as in S | S was too slow at ss, -40 C, 0.772 V. The shorter, wider input pair keeps the gate area, so its budget sigma moves by 1.3 %. The latch pairs are kept because the offset study has no margin to give |
| A       | 5566a891 | N with the reset pfets back at w 1.0 (design A)                     | At w 0.42 the reset was incomplete at ss, -40 C in a 2.5 ns reset, and the amplifier repeated +1 mV decisions at 1.006 V (4 of 20 cycles wrong in both_high). Design B of section 5 meets energy and decision time but is estimated at about 5.5 mV of offset, so the file stayed at design A |
| C       | 751596de | Input pair 4 x w 4.6 l 0.3, nfet latch 4 x w 0.8 l 0.3, pfet latch 4 x w 0.42 l 0.15, tail 1 x w 1.0, reset pfets w 0.42, clock buffer n 0.42 p 0.42 then n 0.42 p 0.84, output inverters and NOR2 n 0.42 p 0.42 (design C). Design A moves to spice/sa_top_design_a.spice | Wide input fingers need less gate area for the same sigma, and a weaker tail raises the gain ahead of the latch, so design C meets the offset target at 239.8 fJ (sa_top sizing, sections 6 and 7) |
