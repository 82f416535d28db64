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

The sizes chosen, design C (MD5 751596de), are listed below (w and l per finger in um). Every matched pair
has two units a side, drawn by bm::pair as AB/BA in two rows, which maps onto itself with A and B exchanged
and so balances its coupling (benchmatch design review table, finding D1). No pair has dummies (section 8).

| Group                | Model      | Fingers  | w            | l     | Pattern | Dummies |
|----------------------|------------|---------:|--------------|-------|---------|--------:|
| Input pair           | nfet_01v8  | 4 a side | 4.6          | 0.3   | AB/BA   |       0 |
| nfet latch pair      | nfet_01v8  | 4 a side | 0.8          | 0.3   | AB/BA   |       0 |
| pfet latch pair      | pfet_01v8  | 4 a side | 0.42         | 0.15  | AB/BA   |       0 |
| Clocked tail         | nfet_01v8  | 1        | 1.0          | 0.15  |         |         |
| Reset pfets          | pfet_01v8  | 1 each   | 0.42         | 0.15  |         |         |
| Clock buffer         | nfet, pfet | 1 each   | 0.42, 0.42 then 0.42, 0.84 | 0.15 |   |         |
| Output inverters     | nfet, pfet | 1 each   | 0.42, 0.42   | 0.15  |         |         |
| NOR2 SR latch        | nfet, pfet | 1 each   | 0.42, 0.42   | 0.15  |         |         |

The input pair has the fewest and widest fingers that still form a centroid, because the kit's size factor
falls as a finger widens, so the same sigma costs less gate area and less inversion charge (section 6.2).
Its length of 0.3 um keeps the drain overlap on X and Y small while the gain ahead of the latch holds. The
single tail finger sets that gain (section 7.3), and the gain is what lets the latch pairs stay small. Every
other device is at the kit's minimum width but the second clock stage's pfet (section 7.2).

Two earlier designs are kept beside it. Design A, which met offset and decision time at 454.5 fJ, is
spice/sa_top_design_a.spice (MD5 5566a891), and design B, which met energy at an estimated 5.5 mV of
offset, is benches/sizing/sa_top_design_b.spice. Both define the same sa_top subcircuit, so any deck runs
them by its schematic argument.

## 2. Targets and results

The targets are 20 % inside the specification's limits, because extraction will add capacitance. Each is
listed below with the figure of design C, the run that made it and the section that holds it.

| Row            | Condition                                                 | Target  | Limit   | Design C                             | Run      | Target met |
|----------------|-----------------------------------------------------------|---------|---------|--------------------------------------|----------|------------|
| Offset sigma   | 200 samples, high end, tt, ss, ff at -40 and 125 C        | 3.3 mV  | 4 mV    | 3.109 mV (ff, 1.98 V, 125 C)         | CO6      | yes        |
| Decision time  | ss, 1.62 V, -40, 27, 125 C, both ends, +-1 mV, preset     | 1.6 ns  | 2 ns    | 1.521 ns (-40 C, 0.772 V)            | CD1      | yes        |
| Energy         | tt, 1.8 V, 27 C, high end (1.166 V), 1 mV, alternating    | 200 fJ  | 250 fJ  | 239.8 fJ                             | CE1      | no         |
| Area budget    | pairs drawn with -tap none, one ring, the ntap            | 160 um2 | 200 um2 | 183.46 um2 without dummies           | CA3      | no         |
| Outputs        | OUTP and OUTN never both high, reset complete             | never   |         | 0 of 40 cycles at 1 mV and at 50 uV  | CH1, CH2 | yes        |

Design C meets the offset and decision-time targets and takes 239.8 fJ, 47 % less than design A. The
offset target is met by the 200-seed record, and the sum of its parts at ff and 125 C puts the expected
sigma at 3.31 mV, at the target (section 3). The
energy lies inside the 250 fJ limit by 10.2 fJ but misses the 200 fJ target. That margin is smaller than the
junction charge that extraction is expected to add (section 6.5). The area budget lies inside the limit and above the
target.

## 3. Offset

The offset was measured with benches/sizing/offset.sh (sa_top offset and common-mode study, sections 3 and
4), one transient of coarse and fine ramps a mismatch sample, 200 fixed seeds (1 to 200) of the kit's
mismatch sections, at the high end of the common-mode range and each corner's supply of the specification.
Every run used one copy of design C (MD5 751596de) and ran in parts side by side (halves of 100 seeds, or
quarters of 50 for CO3), pooled by benches/sizing/offset_pool.sh. The sigma of seeds 1 to 40, the
specification's sample count, is given beside each (`SEEDS=1-40 offset_pool.sh`). The runs are listed
below.

| Run | Command                                          | Common mode (V) | Samples | Refused | Mean (mV) | Sigma (mV) | 95 % interval (mV) | Seeds 1 to 40 (mV) |
|-----|--------------------------------------------------|----------------:|--------:|--------:|----------:|-----------:|-------------------:|-------------------:|
| CO1 | `offset.sh tt_mm -40 1 100` and `101 200`        |           1.175 |     200 |       0 |     0.016 |      2.794 |     2.544 to 3.098 |              3.069 |
| CO2 | `offset.sh tt_mm 125 1 100` and `101 200`        |           1.164 |     200 |       0 |     0.014 |      2.876 |     2.619 to 3.189 |              3.173 |
| CO3 | `PERIOD=8 offset.sh ss_mm -40 1 50 high 0 1.62` and three more quarters | 1.006 |   200 |       0 |     0.018 |      2.762 |     2.515 to 3.063 |              3.032 |
| CO4 | `offset.sh ss_mm 125 1 100 high 0 1.62` and `101 200` |      0.979 |     200 |       0 |     0.029 |      2.827 |     2.575 to 3.135 |              3.097 |
| CO5 | `offset.sh ff_mm -40 1 100 high 0 1.98` and `101 200` |      1.352 |     200 |       0 |     0.046 |      2.985 |     2.718 to 3.310 |              3.202 |
| CO6 | `offset.sh ff_mm 125 1 100 high 0 1.98` and `101 200` |      1.357 |     200 |       0 |     0.025 |      3.109 |     2.831 to 3.448 |              3.393 |

Every condition meets 3.3 mV. The largest sigma is 3.109 mV at ff, 1.98 V and 125 C, 6 % inside the target,
and the upper end of its interval reaches 3.448 mV, so design C has less margin than design A (2.700 mV at the
same condition). At ss, 1.62 V and -40 C the 4 ns clock of the deck left 25 of 200 samples undecided in the
fine ramp (run CO3a, `offset.sh ss_mm -40 1 100 high 0 1.62` and `101 200`), so run CO3 uses an 8 ns clock,
as design A's run L1 did. The mean offset is within 0.05 mV of zero everywhere.

Seeds 1 to 40 read 7 to 10 % above all 200 at every condition, and seeds 1 to 100 read higher than 101 to
200 (3.498 against 2.681 mV in CO6). Seeds 1 to 40 of this netlist give 3.393 mV at worst, 15 % inside the
specification's 4 mV limit for 40 samples. An extracted netlist numbers the devices otherwise and hands
them other draws, so sign-off's 40-sample figure will scatter about the 200-sample sigma by the spread of a
40-sample estimate (0.78 to 1.22 of it).

Runs CO6-P and CO6-L repeat CO6 with the mismatch of the input pair alone and of the latch pairs alone
(`MISMATCH_ONLY`). They give 2.750 and 2.066 mV, and seed by seed their sum follows CO6 with a spread of
0.177 mV, so the single devices and any interaction between the parts add little. On these 200 seeds the
two parts are correlated by -0.19, although their draws are independent, and that lowers CO6. With the pair
at its formula sigma (2.577 mV at a size factor of 1.276) and the latch pairs as sampled, independent parts
give 3.31 mV. Design C therefore meets the target by the 200-seed record, as the specification's method
counts it, but its expected sigma at ff and 125 C lies at the target with no margin.

## 4. Decision time

The decision time was measured with benches/sizing/decision.sh (run CD1), from CLK at 50 % to OUTP at VDD/2
at the flip-flop's D, with the SR latch preset to the opposite state (sa_top schematic sizing, section 3).
The times are listed below in ps. Every point decided right.

| Temperature (C) | Low end (V) | +1 mV | -1 mV | High end (V) | +1 mV | -1 mV | Slowest |
|----------------:|------------:|------:|------:|-------------:|------:|------:|--------:|
|             -40 |       0.772 |  1521 |  1380 |        1.006 |   996 |   854 |    1521 |
|              27 |       0.756 |  1305 |  1179 |        0.990 |   922 |   796 |    1305 |
|             125 |       0.745 |  1141 |  1033 |        0.979 |   872 |   763 |    1141 |

The low end is the slower at every temperature, and -40 C is the worst case with 5 % margin to 1.6 ns.
Design A took 1468 ps at the same point.

## 5. Outputs through reset and evaluation

benches/sizing/both_high.sh ran 10 cycles of signs + + - - + - + - + + at both ends of the range at tt,
1.8 V, 27 C and at ss, 1.62 V, -40 C, at 1 mV (run CH1) and at 50 uV (run CH2). It also reads X, Y, LP and
LN at the rising CLK edge that ends every reset. OUTP was right at the end of every evaluation and every
reset, OUTN was its complement at the end of every evaluation, and the results are listed below.

| Run | Overdrive | Corner, temperature | Common mode (V) | Highest min(OUTP, OUTN) (V) | Lowest X, Y, LP, LN at reset end (V) | Wrong cycles |
|-----|-----------|---------------------|----------------:|----------------------------:|-------------------------------------:|-------------:|
| CH1 | 1 mV      | tt, 27 C            |           0.932 |                       0.054 |                                1.797 |      0 of 10 |
| CH1 | 1 mV      | tt, 27 C            |           1.166 |                       0.048 |                                1.797 |      0 of 10 |
| CH1 | 1 mV      | ss, -40 C           |           0.772 |                       0.020 |                                1.616 |      0 of 10 |
| CH1 | 1 mV      | ss, -40 C           |           1.006 |                       0.020 |                                1.615 |      0 of 10 |
| CH2 | 50 uV     | tt, 27 C            |           0.932 |                       0.046 |                                1.797 |      0 of 10 |
| CH2 | 50 uV     | tt, 27 C            |           1.166 |                       0.053 |                                1.797 |      0 of 10 |
| CH2 | 50 uV     | ss, -40 C           |           0.772 |                       0.020 |                                1.616 |      0 of 10 |
| CH2 | 50 uV     | ss, -40 C           |           1.006 |                       0.020 |                                1.616 |      0 of 10 |

Every reset completes within 5 mV of the supply in the 2.5 ns reset half-period, with the reset pfets at the
kit's minimum width, and the amplifier follows the sign sequence at 50 uV.

## 6. Energy

### 6.1 By supply and device group

The energy row is judged at tt, 1.8 V and 27 C at the high end of the common-mode range (1.166 V), at 1 mV
of alternating sign and a 5 ns period (benchmatch design review, review of the energy floor after the sizing, E3). Run CE1
(`BREAKDOWN=1 benches/sizing/energy.sh`) gives each supply-side device group its own 0 V source, so every
femtojoule is assigned to the devices that draw it from a supply. The nfets draw nothing from a supply, so
the charge that they pass is counted at the pfets or the supply that delivers it. The groups are listed
below.

| Supply  | Group                              | Energy (fJ) | Charge it delivers                                        |
|---------|------------------------------------|------------:|-----------------------------------------------------------|
| VDD     | X and Y reset pfets                |       136.6 | the input pair's inversion charge and TAIL, X and Y nodes |
| VDD     | LP and LN reset pfets              |        49.4 | the LP and LN nodes after each decision                   |
| VDD     | pfet latch pair                    |        19.6 | regeneration, with the crossing current while it resolves |
| VDD     | output inverters                   |         6.2 | SP or SN, one rises every evaluation                      |
| VDD     | NOR2 SR latch                      |         8.3 | OUTP or OUTN and the flip-flop's D                        |
| VDD_CLK | first clock stage                  |         6.8 | CLKB                                                      |
| VDD_CLK | second clock stage                 |        12.9 | CLKI, the tail and the four reset gates                   |
| both    | total                              |       239.8 | 220.1 fJ from VDD and 19.7 fJ from VDD_CLK                |

The groups sum to the total exactly. The X and Y reset pfets carry 57 % of the energy, and most of it is the
input pair's charge.

### 6.2 Pair energy against its sigma

At the end of every evaluation X, Y and TAIL are near ground with the inputs at the common mode, so the pair
is strongly on. In reset its inversion charge, Cox A (Vcm - Vth) a side, is drawn from VDD through the X and
Y reset pfets, and the drain overlap on X and Y swings the whole supply. The pair's energy is therefore

E = A (2 Cox (Vcm - Vth) VDD + 2 Cov VDD^2 / l)

for A um2 of gate a side and an overlap Cov a um of width. The pair's sigma is sqrt(2) Avt F / sqrt(A), with
the kit's mismatch constant Avt (3.356 mV um for nfet_01v8) and the size factor F of the finger drawn
(sa_top budgets, section 3), so

E sigma^2 = 2 Avt^2 F^2 (2 Cox (Vcm - Vth) VDD + 2 Cov VDD^2 / l),

which does not depend on the area. Energy and offset can be traded only through F, the threshold and l.
For the finger of design C (w 4.6, l 0.3) the kit's bin gives Cox 8.3 fF/um2 and Cov 0.246 fF/um, and one
finger's inversion charge at 1.166 V with source and drain grounded is 4.54 fC per um2 of gate (an .op of the
finger, run CQ1), which is Cox (Vcm - Vth) with Vth 0.62 V. The bracket is then 16.3 fJ for the channel and
5.3 fJ for the overlap, 21.7 fJ per um2 a side at the high end.

The model was checked at three pair areas by runs that change only the input fingers' width (runs CW1 to
CW3). The energy is the X and Y reset group of the energy deck, and the sigma is that of 200 fixed-seed
samples of the pair's threshold difference, by benches/pair_sigma/pair_sigma.sp on the pair alone (runs CP1
to CP3). The results are listed below.

| Run        | Fingers a side | A a side (um2) | F     | X, Y reset group (fJ) | Sigma, formula (mV) | Sigma, 200 samples (mV) | E sigma^2, formula (fJ mV2) | E sigma^2, runs (fJ mV2) |
|------------|---------------:|---------------:|------:|----------------------:|--------------------:|------------------------:|----------------------------:|-------------------------:|
| CW1, CP1   | 4 x w 3.8      |           4.56 | 1.301 |                 117.0 |               2.891 |                   2.787 |                         826 |                      723 |
| CW2, CP2   | 4 x w 4.6      |           5.52 | 1.276 |                 136.6 |               2.577 |                   2.488 |                         795 |                      697 |
| CW3, CP3   | 4 x w 5.4      |           6.48 | 1.259 |                 156.2 |               2.347 |                   2.267 |                         773 |                      679 |

The X and Y reset group rises by 20.4 fJ per um2 a side, 6 % under the 21.7 fJ of the formula, and meets
zero area at 24.0 fJ, which is the charge of X and Y that does not belong to the pair. The columns of runs
use that slope times A. The sampled sigma lies 3 to 4 % under the formula at every area. E sigma^2 of the
runs is 12 to 13 % under the formula at all three areas and falls by 6.0 % from the narrowest to the
widest finger, where F^2 falls by 6.3 %. At design C the pair alone takes 112.6 fJ for 2.488 mV.

### 6.3 Energy against common mode

The same deck was run at other common modes (`LEVEL=low`, `nominal`, or a voltage), runs CE2 to CE5. The
results at tt, 27 C are listed below.

| Run | Common mode (V)             | Total (fJ) | X, Y reset (fJ) | LP, LN reset (fJ) |
|-----|-----------------------------|-----------:|----------------:|------------------:|
| CE2 | 0.932, low end              |      201.8 |           110.7 |              37.4 |
| CE3 | 1.000                       |      212.6 |           118.1 |              40.9 |
| CE4 | 1.049, sensor level         |      220.6 |           123.5 |              43.4 |
| CE5 | 1.100                       |      228.9 |           129.2 |              46.0 |
| CE1 | 1.166, high end             |      239.8 |           136.6 |              49.4 |

The energy rises by 16.2 fJ per 100 mV of common mode, 11.1 fJ of it in the X and Y reset group. By hand,
2 Cox A dV VDD for the pair's 5.52 um2 a side gives 16.5 fJ per 100 mV. The .op of run CQ1 repeated at
0.932, 1.049 and 1.166 V shows the finger's inversion charge rising by 6.96 fF per um2 of gate in this range,
not by the whole Cox, which gives 13.8 fJ per 100 mV. The rest of the difference was not traced. The LP and
LN reset group rises by 5.1 fJ per 100 mV.

### 6.4 Price of the condition

The row's condition is stricter than tt, 1.8 V and 27 C alone. The figures at the nominal sensor level, at a
repeated sign (`SIGN=repeat`, +1 mV in every cycle, so the SR latch and the flip-flop hold) and at a larger
overdrive (`OVERDRIVE=10m`) are listed below.

| Run | Common mode (V) | Signs       | Overdrive | Total (fJ) | Below the row's condition (fJ) |
|-----|----------------:|-------------|-----------|-----------:|-------------------------------:|
| CE1 |           1.166 | alternating | 1 mV      |      239.8 |                                |
| CE4 |           1.049 | alternating | 1 mV      |      220.6 |                           19.2 |
| CE7 |           1.166 | repeated    | 1 mV      |      231.1 |                            8.7 |
| CE8 |           1.049 | repeated    | 1 mV      |      211.9 |                           27.9 |
| CE9 |           1.166 | alternating | 10 mV     |      233.4 |                            6.4 |

The high end costs 19.2 fJ, alternating signs 8.7 fJ (8.2 fJ of it in the NOR2, which toggles with the
flip-flop's D), and the 1 mV overdrive 6.4 fJ against 10 mV (5.5 fJ of it in the pfet latch, which conducts
longer while a small input resolves). Every figure at a milder condition is still above 200 fJ.

### 6.5 Floor and state of the row

The energy is the pair's share, which section 6.2 fixes for a given pair sigma, plus the rest of the
circuit. In design C the rest is 127.2 fJ (239.8 less 112.6 fJ), and the latch pairs in it are as small as
the gain ahead of them allows at 1.6 ns (section 7.3). By the 200-seed figures, a pair shrunk to the last of the 3.3 mV
target reaches about 230 fJ at no margin (section 7.1), not the 222 fJ that a fixed latch term would allow, because
the gain ahead of the latch falls with the pair. Meeting 200 fJ needs the rest of the circuit near 100 fJ
at the same latch offset, and no point run came near that (section 7.4). The energy target is out of reach
in this schematic.

The schematic carries no source and drain areas. The review of the probe's point put the junction charge
of X and Y alone at about 18 fJ (benchmatch design review, review of the energy floor after the sizing), so
the extracted amplifier is expected near the 250 fJ limit or above it. The energy row stays open with 239.8 fJ as the best figure at the offset target
(pending row benchmatch:spec:energy).

## 7. Attempts

Every attempt below changed design C with benches/sizing/variant.sh and ran the same decks: energy.sh
(CE1's condition), decision.sh (the slowest point, always ss, -40 C, 0.772 V) and latch_shift.sh, which
lifts the gates of one latch pair's LP-side fingers by 10 mV in a run without mismatch at ff, 1.98 V,
125 C and the high end, and reads the shift at the input. The gain ahead of a latch pair is 10 mV over that
shift.

### 7.1 Wide-finger pairs at three areas

The input pair was run at three widths of its four fingers a side, with the rest of design C (runs CW1 to
CW3, CP1 to CP3 and CO6 for the middle, CW1-O and CW3-O for the other two, 200 seeds each at ff, 1.98 V,
125 C). The results are listed below.

| Run | Fingers a side | A a side (um2) | Energy (fJ) | Decision (ps) | Pair alone, 200 samples (mV) | Offset, ff, 125 C, 200 samples (mV) |
|-----|----------------|---------------:|------------:|--------------:|-----------------------------:|------------------------------------:|
| CW1 | 4 x w 3.8      |           4.56 |       214.5 |          1547 |                        2.787 | 3.594 (3.273 to 3.986), 40: 3.847   |
| CW2 | 4 x w 4.6      |           5.52 |       239.8 |          1521 |                        2.488 | 3.109 (2.831 to 3.448), 40: 3.393   |
| CW3 | 4 x w 5.4      |           6.48 |       265.3 |          1517 |                        2.267 | 2.794 (2.544 to 3.098), 40: 3.010   |

The offset column gives the 95 % interval and the sigma of seeds 1 to 40. Only the two larger pairs meet
3.3 mV. The offset falls faster than the pair's formula sigma, 1.24, 1.21 and 1.19 times it from the
narrowest to the widest pair, because a narrower pair also has less gain ahead of the latch. The pair's
energy therefore buys offset twice. These figures carry the seeds' chance correlation of section 3. Interpolated between CW1 and CW2, the target is met
near w 4.3 at about 230 fJ with no margin. w 4.6 keeps 6 % of margin for 10 fJ, and w 5.4 would add 25.5 fJ
for 10 % more.

### 7.2 Clock buffer and reset pfets

The first clock stage and the four reset pfets are at the kit's minimum width (0.42 um), and run CH2 shows
the reset complete at 50 uV at ss and -40 C with them. The second stage drives the tail and the reset gates,
and its sizes were run as listed below (runs CK1 and CK2, with both_high.sh at 50 uV).

| Run | Second clock stage (n, p) | Energy (fJ) | VDD_CLK (fJ) | Decision (ps) | Outputs at 50 uV, ss, -40 C |
|-----|---------------------------|------------:|-------------:|--------------:|-----------------------------|
| CK1 | 0.42, 0.42                |       237.4 |         17.4 |          1583 | 0 of 20 wrong, reset to 1.616 V |
| C   | 0.42, 0.84                |       239.8 |         19.7 |          1521 | 0 of 20 wrong, reset to 1.616 V |
| CK2 | 0.5, 1.0                  |       241.2 |         21.1 |          1515 | 0 of 20 wrong, reset to 1.616 V |

The smallest buffer keeps the decision at 1583 ps, 1 % inside the target, so the second stage's pfet is kept
at 0.84 um for 5 % margin at a cost of 2.4 fJ. Design A needed reset pfets of w 1.0, because at w 0.42
its reset was incomplete in 2.5 ns at ss and -40 C (sa_top schematic sizing, section 9). The nodes of
design C carry much less gate capacitance, and its reset completes at the minimum width.

### 7.3 Tail strength against pre-latch gain

The single tail finger was run at five widths (runs CT1 to CT5). A weaker tail lowers the pair's current
and its overdrive, so X and Y fall more slowly and the difference between them grows further before the
latch conducts. The results are listed below.

| Run | Tail      | Energy (fJ) | Decision (ps) | Shift at the input, nfet latch (mV) | Gain ahead of the nfet latch | Shift at the input, pfet latch (mV) |
|-----|-----------|------------:|--------------:|------------------------------------:|-----------------------------:|------------------------------------:|
| CT1 | 1 x w 0.6 |       235.2 |          1965 |                               1.350 |                         7.41 |                               0.300 |
| CT2 | 1 x w 0.8 |       237.6 |          1675 |                               1.450 |                         6.90 |                               0.350 |
| CT3 | 1 x w 1.0 |       239.8 |          1521 |                               1.750 |                         5.71 |                               0.450 |
| CT4 | 1 x w 1.2 |       241.9 |          1430 |                               2.350 |                         4.26 |                               0.600 |
| CT5 | 1 x w 1.6 |       245.8 |          1321 |                               2.367 |                         4.22 |                               0.567 |

w 1.0 is the weakest tail that meets 1.6 ns, and it gives a gain of 5.7 ahead of the nfet latch, against
4.3 for w 1.2. The probe's tail of 2 x w 0.8 gave 4.26 with the wider latch of point E2 (run CX1 below), and
design A's 4 x w 1.0 gave about 3 (sa_top schematic sizing, section 5). The shift was read on the 0.05 mV
grid of the deck's flip points, so each gain carries about 3 %.

### 7.4 Search

The points below led to design C. They were run on earlier copies of the same decks before the variant and
shift runners were committed, and each can be remade with variant.sh from design C. Where no offset is
given, the latch shift was the guide. The sizes are w (l) per finger, l 0.15 where not given.

| Run  | Input pair         | nfet latch  | Tail      | Other changes from design C                        | Energy (fJ) | Decision (ps) | nfet latch shift (mV) | Offset, ff, 125 C (mV) |
|------|--------------------|-------------|-----------|----------------------------------------------------|------------:|--------------:|----------------------:|-----------------------:|
| CX1  | 4 x 5.27 (0.25)    | 4 x 1.0     | 2 x 0.8   | probe's point E2: resets 0.5, second stage n 0.5 p 1.0, inverters and NOR2 p 0.84 |  271.5 |  1500 | 2.350 | 3.564, seeds 1 to 40 |
| CX2  | 4 x 2.3 (0.5)      | 4 x 1.0     | 2 x 0.8   | as CX1                                             |       229.8 |          1734 |                       |                        |
| CX3  | 4 x 2.9 (0.4)      | 4 x 1.0     | 2 x 0.8   | as CX1                                             |       237.0 |          1550 |                       | 4.507, seeds 1 to 40   |
| CX4  | 4 x 3.4 (0.35)     | 4 x 1.0     | 2 x 0.8   | as CX1                                             |       244.3 |          1462 |                 3.650 |                        |
| CX5  | 4 x 4.2 (0.3)      | 4 x 1.0     | 2 x 0.8   | as CX1                                             |       257.3 |          1403 |                 2.950 |                        |
| CX6  | 4 x 5.27 (0.25)    | 4 x 0.6     | 2 x 0.8   | as CX1                                             |       250.1 |          1292 |                 1.783 |                        |
| CX7  | 4 x 5.27 (0.25)    | 4 x 0.6     | 1 x 1.0   | as CX1                                             |       244.5 |          1468 |                 1.400 |                        |
| CX8  | 4 x 5.27 (0.25)    | 4 x 0.42    | 1 x 1.0   | as CX1                                             |       235.5 |          1375 |                 1.250 |                        |
| CX9  | 4 x 4.2 (0.3)      | 4 x 0.6     | 1 x 0.8   | none                                               |       214.8 |          1539 |                 1.350 | 3.675, seeds 1 to 100  |
| CX10 | 4 x 4.2 (0.3)      | 4 x 0.8     | 1 x 0.8   | none                                               |       224.9 |          1680 |                       |                        |
| CX11 | 4 x 4.2 (0.3)      | 4 x 1.0     | 1 x 0.8   | none                                               |       235.1 |          1814 |                       |                        |
| CX12 | 4 x 5.0 (0.3)      | 4 x 0.8     | 1 x 1.0   | none                                               |       252.5 |          1517 |                       |                        |
| CX13 | 4 x 5.0 (0.3)      | 4 x 0.8     | 1 x 1.0   | inverters and NOR2 p 0.84                          |       262.8 |          1442 |                       |                        |

Each of the following was learnt from a pair of these points.

- A longer input finger at the same sigma (CX2 to CX5 against CX1) saves energy, because the overlap on X
  and Y shrinks with the width, but the pair's gain falls with its W/L. At l 0.4 (CX3) the 40-sample offset
  rose to 4.5 mV. The points with the weaker tail were run at l 0.3 only.
- A narrower nfet latch is faster and cheaper (CX6 against CX1, 21 fJ and 208 ps) and has a smaller
  shift, but its own sigma grows faster than the shift falls. With 100 samples at ff and 125 C the latch
  pairs alone gave 2.208 mV at w 0.6 (CX9), and 1.67 and 1.52 mV at w 0.8 and 1.0 over seeds 1 to 50 (CX10,
  CX11), with a paired run of CX9 at 2.07 mV over the same seeds.
- The time that the narrower latch gained went into a weaker tail (CX7, CX9), which raised the gain ahead
  of the latch. Design C is CX9 with the latch at w 0.8, the input at w 4.6 and the tail at w 1.0, which
  buys back the decision time that the wider latch costs.
- Output inverters and NOR2 with pfets of 0.84 um (CX13) save 75 ps for 10 fJ, so they stay at 0.42 um.

The input pair alone of CX9 gave 3.130 mV over seeds 1 to 100 against 2.72 mV from the formula, inside the
sampling spread of those seeds, which read high at every condition of section 3.

The attempts of the earlier records count here too: the eleven circuit changes of sa_top schematic sizing,
section 6 (among them X and Y resets removed, isolation switches, a capacitor tail and a low-threshold
pair), its tail sweep of section 4.5 and the points X-P1 to X-P4 of its section 5. The probe's points U3
(290.7 fJ) and E2 (CX1 here, 271.5 fJ and 1500 ps reproduced) are in the benchmatch design review, review of
the energy floor.

## 8. Area budget

layout/area_budget.tcl draws each matched pair at its sizes and pattern with bm::pair -tap none, adds the
single devices as boxes of their fingers, one ptap ring around everything and the ntap of the nwell. The
dummies are set with BM_AREA_DUMMIES. The runs are listed below.

| Run | Schematic | Dummy units at each row end (input, nfet latch, pfet latch) | Input pair box (um) | Area (um2) |
|-----|-----------|--------------------------------------------------------------|---------------------|-----------:|
| CA1 | design C  | 2, 1, 1                                                       | 11.34 x 11.19       |     259.60 |
| CA2 | design C  | 1, 0, 0                                                       |  9.02 x 11.19       |     211.63 |
| CA3 | design C  | 0, 0, 0                                                       |  6.70 x 11.19       |     183.46 |
| A4  | design A  | 0, 0, 0                                                       |                     |     185.96 |

Design C is budgeted without dummies (CA3). bm::check symmetry passed the three pairs as CA3 drew them
(run CY1), with every centroid, mirror image, wire, device and coupling figure equal on both sides (the
largest coupling difference is 0.0009 fF, LP and LN to the substrate of the pfet latch). The kit models the edge effect as the stress of the diffusion
length on each side of a gate (its sa and sb). In an AB/BA row without dummies the end fingers have 0.28 um
of diffusion on the outer side and 2.02 um on the inner one, and the inner fingers 0.86 and 1.44 um. An .op
of the input finger at 1.166 V (run CL1) gives a threshold 16.2 mV above a finger without stress at the end
and 5.3 mV above it inside, and 13.5 and 4.4 mV for the nfet latch's finger. Every side of an AB/BA pair
has one end finger and one inner finger in each row, and the model's term is symmetric in sa and sb, so the
shifts are equal on both sides and add no offset in the model. They change each side's current equally. What
the model leaves out (the etch and implant at a diffusion end) is what dummies would guard against, and
section 13 lists it as not run.

The input pair is drawn as two rows of w 4.6, so its box is tall and narrow, and the budget lays the other
boxes out at its width. The total is inside the 200 um2 limit and 15 % over the 160 um2 target. The area row
stays open until sa_top is drawn (pending row benchmatch:spec:area).

## 9. Figures for the budget model

The runs of design C at each offset condition are listed below, for the fit of bm::budget's offset and
decision-time models. The decision times are decision.sh at each corner's supply (runs CD1 to CD3, `CORNER`
and `SUPPLY` set), and the shifts are latch_shift.sh at the same condition (runs CS1 to CS6).

| Corner | Supply (V) | Temp (C) | High end (V) | Offset sigma, 200 seeds (mV) | Seeds 1 to 40 (mV) | Decision, low end (ps) | Decision, high end (ps) | nfet latch shift (mV) | pfet latch shift (mV) | Runs |
|--------|-----------:|---------:|-------------:|-----------------------------:|-------------------:|-----------------------:|------------------------:|----------------------:|----------------------:|------|
| tt     |       1.80 |      -40 |        1.175 |                        2.794 |              3.069 |                    603 |                     559 |                 1.150 |                 0.050 | CO1, CD2, CS1 |
| tt     |       1.80 |      125 |        1.164 |                        2.876 |              3.173 |                    610 |                     569 |                 1.350 |                 0.250 | CO2, CD2, CS2 |
| ss     |       1.62 |      -40 |        1.006 |                        2.762 |              3.032 |                   1521 |                     996 |                 1.050 |                 0.050 | CO3, CD1, CS3 |
| ss     |       1.62 |      125 |        0.979 |                        2.827 |              3.097 |                   1141 |                     872 |                 1.150 |                 0.150 | CO4, CD1, CS4 |
| ff     |       1.98 |      -40 |        1.352 |                        2.985 |              3.202 |                    373 |                     378 |                 1.650 |                 0.050 | CO5, CD3, CS5 |
| ff     |       1.98 |      125 |        1.357 |                        3.109 |              3.393 |                    416 |                     416 |                 1.750 |                 0.450 | CO6, CD3, CS6 |

The decision times are the slower sign at each end. Every decision at tt and ff was right, and the
slowest at 27 C is 600 ps at tt and 392 ps at ff. The shifts are for 10 mV at the LP-side gates and lie on
the 0.05 mV grid of the flip points, so a shift of 0.050 mV means one step or less. The nfet latch's shift
grows from ss to ff and with temperature, as the offset sigma does, while the pfet latch's stays under
0.5 mV everywhere. The input pair alone is 2.577 mV by the kit formula at every condition, because the kit's
mismatch does not depend on corner or temperature. At ff, 1.98 V and 125 C the input pair alone gave
2.750 mV and the latch pairs alone 2.066 mV over the 200 seeds (runs CO6-P and CO6-L).

Before its operating points were taken from the kit's models, bm::budget gave design C 4.237 mV at ff,
1.98 V, 125 C and 1.357 V (36 % over CO6) and 733 ps at ss, 1.62 V, -40 C and 0.772 V (2.1 times under
CD1), run CB1. It now lies within 10 % of every offset run and within 17 % of the decision time at 27 and
125 C, and is 42.7 % long at -40 C (sa_top budgets, section 6, run B11, pending row api:bm::budget).

## 10. Common-mode range

The sensor level, which sets the common mode, was solved at every corner and temperature at each corner's
own supply (sa_top schematic sizing, section 2, run S1). The low and high ends of the range are the level
less and plus 0.117 V, three common-mode sigmas of 39 mV. The lowest low end is 0.745 V (ss, 1.62 V,
125 C) and the highest high end 1.357 V (ff, 1.98 V, 125 C). Decision time was measured at both ends and the
low end was the slower at every temperature (run CD1).

The study of both ends (sa_top offset and common-mode study, section 6, runs C1 to C3) ran offset and energy
at both ends of every corner and temperature at 1.8 V, on the starting sizes and design A. The high end had
the larger energy and the larger offset sigma at all nine points, so the rows are measured at the high end.
For design C the energy at the low end is 38.0 fJ lower (CE2). Its offset was not run at the low end.

## 11. Design A

Design A is listed below for comparison. Its offset runs were made on MD5 5566a891.

| Group                | Design A                    |
|----------------------|-----------------------------|
| Input pair           | 8 x w 2.8 l 0.355, ABBABAAB |
| nfet latch pair      | 4 x w 2.0 l 0.3, AB/BA      |
| pfet latch pair      | 4 x w 2.0 l 0.15, AB/BA     |
| Clocked tail         | 4 x w 1.0                   |
| Reset pfets          | w 1.0                       |
| Clock buffer         | n 0.42 p 0.84, then n 1.0 p 2.0 |
| Output inverters     | n 0.5 p 1.0                 |
| NOR2 SR latch        | n 0.42 p 0.84               |

Its offset runs are listed below (high end, each corner's supply, 200 seeds).

| Run | Command                                                      | Common mode (V) | Sigma (mV) | 95 % interval (mV) |
|-----|--------------------------------------------------------------|----------------:|-----------:|-------------------:|
| MC6 | `offset.sh tt_mm -40 1 200`, in two halves                   |           1.175 |      2.263 |     2.061 to 2.510 |
| MC4 | `offset.sh tt_mm 125 1 200`                                  |           1.164 |      2.348 |     2.138 to 2.604 |
| L1  | `PERIOD=8 offset.sh ss_mm -40 1 100 high 0 1.62` and `101 200`, pooled |  1.006 |      2.172 |     1.978 to 2.409 |
| L2  | `offset.sh ss_mm 125 1 200 high 0 1.62`                      |           0.979 |      2.217 |     2.019 to 2.458 |
| L3  | `offset.sh ff_mm -40 1 200 high 0 1.98`                      |           1.352 |      2.410 |     2.194 to 2.672 |
| L4  | `offset.sh ff_mm 125 1 200 high 0 1.98`                      |           1.357 |      2.700 |     2.459 to 2.995 |

It took 454.5 fJ (run E1 of sa_top schematic sizing) and 1468 ps, and its area budget was 185.96 um2
without dummies and 241.29 um2 with 2, 1 and 1 dummy units (run A4, and run B10 of sa_top budgets, made by
the same script).

## 12. Runs

The runs of design C are listed below. Commands are given from the repository root, with the runners in
benches/sizing. A variant named in the command was made by `variant.sh OUT 'PATTERN w=W'` from design C.

| Run        | Command                                                                                          |
|------------|--------------------------------------------------------------------------------------------------|
| CO1 to CO6 | section 3                                                                                        |
| CO6-P, CO6-L | `MISMATCH_ONLY='XIN[PN]'` and `MISMATCH_ONLY='X(NLP|NLN|PLP|PLN)'` with `offset.sh ff_mm 125 1 100 high 0 1.98` and `101 200` |
| CO3a       | `offset.sh ss_mm -40 1 100 high 0 1.62` and `101 200`, 4 ns clock                                |
| CD1        | `decision.sh`                                                                                    |
| CD2, CD3   | `CORNER=tt SUPPLY=1.8 decision.sh record/decision_tt`, `CORNER=ff SUPPLY=1.98 decision.sh record/decision_ff` |
| CH1, CH2   | `both_high.sh`, `OVERDRIVE=50u both_high.sh`                                                     |
| CE1        | `BREAKDOWN=1 energy.sh`                                                                          |
| CE2 to CE5 | `LEVEL=low`, `1.0`, `nominal`, `1.1` with `BREAKDOWN=1 energy.sh`                                 |
| CE7, CE8   | `SIGN=repeat BREAKDOWN=1 energy.sh`, at the high end and with `LEVEL=nominal`                    |
| CE9        | `OVERDRIVE=10m BREAKDOWN=1 energy.sh` (50 mV gave 231.5 fJ)                                      |
| CQ1        | .op of one nfet_01v8 w 4.6 l 0.3 at tt with source and drain at ground and the gate at 1.166 V (and 0.932, 1.049 V), printing qg, qb and cgdo |
| CW1, CW3   | variant `XIN[PN][1-4] w=3.8` and `w=5.4`, then `BREAKDOWN=1 energy.sh` and `decision.sh`         |
| CW1-O, CW3-O | the same variants, `SCHEMATIC=... RUN=... offset.sh ff_mm 125 1 100 high 0 1.98` and `101 200` |
| CP1 to CP3 | benches/pair_sigma/pair_sigma.sp on a pair of 4 nfet_01v8 fingers a side of w 3.8, 4.6, 5.4, l 0.3 |
| CK1, CK2   | variant `XCKIP w=0.42`, and `XCKIN w=0.5` with `XCKIP w=1.0`, then energy.sh, decision.sh, `OVERDRIVE=50u both_high.sh` |
| CT1 to CT5 | variant `XTAIL1 w=0.6` to `w=1.6`, then energy.sh, decision.sh and `latch_shift.sh`             |
| CS1 to CS6 | `latch_shift.sh spice/sa_top.spice CORNER TEMP SUPPLY`, with `PERIOD=8` at ss and -40 C          |
| CX1 to CX13 | section 7.4, energy.sh, decision.sh, the shift at ff, 1.98 V, 125 C, and offset.sh with `SCHEMATIC`, `RUN` and `MISMATCH_ONLY` |

The schematics of CW1, CW3, CK1 and CK2 were made by a scratch copy of the edit that variant.sh holds,
before it was committed, and those of CX1 to CX13 by a scratch generator of whole schematics. CT1 to CT5,
CS1 to CS6 and every run of design C itself used the committed runners.
| CA1 to CA3 | `BM_SCRIPT=layout/area_budget.tcl magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tcl/run.tcl`, with `BM_AREA_DUMMIES` set to `input_pair D nfet_latch D pfet_latch D` |
| CB1        | `bm::budget sa_top`, then with `-corner ff -vdd 1.98 -temp 125 -cm 1.357` and `-corner ss -vdd 1.62 -temp -40 -cm 0.772`, in tclsh with TCLLIBPATH set to tcl |
| CY1        | `bm::check symmetry` on area_input_pair, area_nfet_latch and area_pfet_latch in Magic after CA3, with BM_BUILD set to build/area_budget |
| CL1        | .op at tt of nfet_01v8 fingers (w 4.6 and 0.8, l 0.3, gate at 1.166 V, drain at 0.9 V) with sa and sb as drawn and without them |

## 13. Not run

The schematic devices carry no source and drain areas, so junction capacitance is missing from every
energy and time figure until extraction. The SRAM read level, kickback and noise were not run, and the
inputs of every run are ideal sources. The edge effects that the kit does not model (etch and implant at a
diffusion end) were not estimated, so the choice of no dummies rests on the stress term alone. The offset
of design C was not run at the low end of the range or at 27 C, its parts were run alone at ff, 1.98 V and
125 C only, and the gain ahead of the latch was read at that condition only in the attempts. Design B's offset was estimated, not measured.
