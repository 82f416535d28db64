# sa_top offset and common-mode study

## 1. Design

The input offset of the sa_top schematic (spice/sa_top.spice) is measured with the kit's Vth mismatch
(sections tt_mm, ss_mm and ff_mm) at the high end of the common-mode range, 1.8 V. The design target is
a true sigma of at most 3.3 mV over 200 samples at tt, ss and ff at -40 and 125 C. Design A (the
schematic version 5566a891) meets it at all six conditions, with 2.456 mV at worst (ff, 125 C, section 5).
The high end of the range gives the larger offset sigma and the larger energy at every corner and
temperature run. At ss the sigma is larger by only 7 to 9 %, which 20 seeds do not resolve at -40 and
27 C (section 6).

## 2. Which pair sets the offset

At the starting sizes (version S of spice/sa_top.spice, MD5 9720ed70, in sa_top schematic sizing, section 9) the input pair sets
most of the offset and the nfet latch pair most of the rest. Each group was given its own mismatch alone
by the MISMATCH_ONLY option of the runner (section 3.3), at ff, 125 C, high end (1.192 V), seeds 1 to 40.
Every run draws the same values for every device, so the rows below are paired. In G4 seed 14 was
refused because its fine ramp down chattered, a rule the runner has since replaced (section 3.2).

The sigma of each group alone is listed below. G1 is `benches/sizing/offset.sh ff_mm 125 1 40`, and G2
to G4 are the same command with MISMATCH_ONLY set to the pattern in the table.

| Run | Mismatch in          | Sizes a side              | Samples | Sigma (mV) | 95 % interval (mV) |
|-----|----------------------|---------------------------|--------:|-----------:|-------------------:|
| G1  | every device         |                           |      40 |      3.173 |     2.599 to 4.075 |
| G2  | input pair XIN[PN]   | 8 x w 2.0 l 0.5           |      40 |      2.420 |     1.983 to 3.108 |
| G3  | nfet latch XNL[PN]   | 4 x w 2.0 l 0.3           |      40 |      1.700 |     1.393 to 2.184 |
| G4  | pfet latch XPL[PN]   | 4 x w 2.0 l 0.15          |      39 |      0.839 |     0.686 to 1.081 |

The three pairs add in quadrature to 3.07 mV, so about 0.8 mV comes from the single devices (tail, reset,
inverters and NOR2). Against the budget's sigma(dVth) of 2.16 mV (input pair), 4.39 mV (nfet latch) and
7.56 mV (pfet latch), the nfet latch reaches the input divided by about 2.6 and the pfet latch by about 9.
A smaller input gate area raises G2 as 1/sqrt(w l nf) times the kit's size factor, and a shorter or
narrower nfet latch raises G3 in the same way. The pfet latch contributes least.

G1 at 3.17 mV from 40 samples first suggested that the starting sizes had no margin to give. The 200-sample runs of section 5 are made on one copy of spice/sa_top.spice (design A, MD5 5566a891). The first of them, at ff, 125 C (run MC1), gave a sigma of 2.456 mV (95 %
interval 2.236 to 2.723 mV). Seeds 1 to 40 of the same run give 2.966 mV, and they follow G1 seed by seed
(correlation 0.99), so the first 40 seeds happen to lie on the high side, and design A has about 0.8 mV
of margin at that condition rather than none. Section 5 gives the other conditions.

## 3. Testbench

### 3.1 Offset deck

benches/sizing/offset.sp drives INP and INN from ideal sources, each at the common mode plus or minus half
the differential input. CLK comes from an ideal pulse source with a 4 ns period, low (reset) in the first
half of each cycle and high (evaluate) in the second. The input moves only between 5 % and 10 % of a
cycle, in reset. OUTP is read at 95 % of every cycle, at the end of the evaluation, and SP and SN are read
at the same time. A cycle in which SP and SN are equal is an undecided cycle, and its sample is refused.
No load is placed on OUTP or OUTN. A load there sits behind the SR latch and the output inverters, which
separate it from LP and LN, so it was left out to save time, but this was not checked by a run.

One transient of 93 cycles (372 ns) makes every decision of one sample. The ramps are listed below.

| Cycles   | Differential input (INP - INN)                                  | Step    |
|----------|-----------------------------------------------------------------|--------:|
| 0        | -30 mV, which presets OUTP low                                  |         |
| 1 to 31  | coarse ramp, -30 to +30 mV                                      |    2 mV |
| 32 to 62 | fine ramp up, centre - 1.5 mV to centre + 1.5 mV                |  0.1 mV |
| 62 to 92 | fine ramp down, centre + 1.5 mV to centre - 1.5 mV              |  0.1 mV |

The centre is found inside the same transient. A counter node (COUNT) gains 1 V in every coarse cycle that
ends with OUTP low, by a current pulse of fixed charge into a 1 pF capacitor, and the centre is
-31 mV + 2 mV x COUNT (rounded), the middle of the 2 mV step in which the coarse ramp flipped. The runner
checks that COUNT agrees with the number of low coarse decisions it reads.

The mismatch is drawn anew for each sample in the same ngspice run. The control loop calls `setseed N`
and `reset` for N = first to last, and `reset` expands the netlist again, which evaluates every AGAUSS of
the kit once more. The kit's models are loaded once, so a sample costs 3.5 to 5 s (one thread, depending on the machine's load).

### 3.2 Flip points and refusals

A ramp flips where OUTP changes between two cycles, and the flip point is the middle of those two inputs.
The up flip comes from the fine ramp up and the down flip from the fine ramp down, and the offset is their
mean. Where a fine ramp changes more than once (chatters), its flip is the mean of its transitions, and the
sample is counted as chattering. A sample is refused, and counted as an error, when any of the following
holds:

- a cycle is missing from the log, or a measurement failed,
- a cycle is undecided,
- the count disagrees with the coarse decisions by more than 0.2,
- a ramp does not start low and end high (up) or start high and end low (down), which is a flip outside
  the ramp.

A refused sample never enters the statistics, and the runner exits with status 2 when any sample was
refused. The sigma interval is the chi-square interval of a normal sample at 95 %, with the quantiles taken
by the Wilson and Hilferty approximation.

### 3.3 Runner

benches/sizing/offset.sh runs one condition. It solves the sensor level with
benches/sizing/sensor_level.sp at the same corner (without mismatch), temperature and supply, and sets the
common mode to the sensor level plus 0.117 V (or minus, for the low end). It copies spice/sa_top.spice
into the run folder and prints the first 8 hex digits of its MD5, so every figure below names the
schematic version it was made with. The arguments are listed below.

| Argument | Meaning                                           | Default |
|----------|---------------------------------------------------|---------|
| SECTION  | kit section (tt_mm, ss_mm, ff_mm, or tt, ss, ff)   |         |
| TEMP     | temperature in C                                   |         |
| FIRST    | first seed                                         | 1       |
| LAST     | last seed                                          | 200     |
| END      | high or low end of the common-mode range          | high    |
| VOS      | DC source in series with INP, in V                 | 0       |
| SUPPLY   | VDD and VDD_CLK in V                               | 1.8     |

MISMATCH_ONLY (a pattern of instance names) gives every other instance of sa_top `mult=1e12`. The kit's
nfet_01v8 and pfet_01v8 use mult only to divide their Vth mismatch, so the other devices keep their
nominal models and still take their draws, and each seed gives the kept group the same values as in a
full run. The schematic in the repository is never changed by this. SCHEMATIC names another copy of
sa_top.spice to run, and RELTOL and TSTEP (1e-4 and 100p by default, TSTEP being also the largest time
step) change the tolerances. The sample table is left in build/sizing/offset/.

Note that cm_range.txt holds the range at each corner's own supply (ss 1.62 V, ff 1.98 V), whereas these
runs are at 1.8 V, where the sensor sits higher at ss and lower at ff. The runner therefore solves the
level itself.

## 4. Checks of the method

The checks below were run before the Monte Carlo runs. M1 and M2 use the mismatch-free section tt at 27 C
and the high end (1.166 V), the others ff_mm at 125 C and the high end (1.192 V).

| Run | Command                                                                  | sa_top.spice |
|-----|--------------------------------------------------------------------------|--------------|
| M1  | `benches/sizing/offset.sh tt 27 1 1 high 0`                              | 9720ed70     |
| M2  | `benches/sizing/offset.sh tt 27 1 1 high 5m`                             | 9720ed70     |
| R1  | `benches/sizing/offset.sh ff_mm 125 5 6`, against seeds 5 and 6 of G1   | 9720ed70     |
| T1  | `RELTOL=1e-5 TSTEP=20p benches/sizing/offset.sh ff_mm 125 1 6`, against G1 | 9720ed70   |

M1 gave an offset of 0.000 mV (up flip +0.05 mV, down flip -0.05 mV) and M2 gave -5.000 mV, so the
+5 mV source on INP moved the result by exactly 5 mV, well within 0.2 mV. The sign is that of the input
INP - INN at which the decision flips, so a source that raises INP lowers the result.

Run R1 started the loop at seed 5 and gave 1.550 and -3.500 mV for seeds 5 and 6, the same values as in
G1, where they followed four other samples. A seed therefore gives the same draw wherever it falls in the
loop. The 40 samples of G1 spread from -9.15 to +5.85 mV and take 36 different values on the
0.05 mV grid of the flip points. A scratch deck that is not kept (the operating point
of five nfet_01v8 w 1.0 l 0.5 in the same loop over seeds 1 to 60, tt_mm) gave a Vth sigma of 6.5 to 7.8 mV
for each device, against 7.1 mV from the kit's formula.

Run T1 tightened the tolerances (reltol 1e-5 and a 20 ps step limit, against 1e-4 and 100 ps). The offsets
of seeds 1 to 6 moved by 0.10, 0.00, 0.20, 0.00, 0.10 and 0.25 mV, a mean of +0.11 mV with a spread of
about 0.1 mV. In quadrature this adds less than 0.01 mV to a sigma of 3 mV, so the default tolerances
are kept. A mean offset from this deck carries about 0.1 mV of numerical error.

## 5. Monte Carlo at the high end

### 5.1 Sizes

Two versions of spice/sa_top.spice were run. Their instance lines are listed below (w and l per finger in
um, one instance a finger, l 0.15 where not given). The two files differ only in these sizes, the names
of the NOR2 stack nodes and the spacing of the lines.

| Group            | Instances                      | 9720ed70 (starting sizes)   | 5566a891 (design A)          |
|------------------|--------------------------------|-----------------------------|------------------------------|
| Input pair       | XINP1-8, XINN1-8               | 8 a side, w 2.0 l 0.5       | 8 a side, w 2.8 l 0.355      |
| nfet latch pair  | XNLP1-4, XNLN1-4               | 4 a side, w 2.0 l 0.3       | 4 a side, w 2.0 l 0.3        |
| pfet latch pair  | XPLP1-4, XPLN1-4               | 4 a side, w 2.0 l 0.15      | 4 a side, w 2.0 l 0.15       |
| Tail             | XTAIL1-4                       | 4, w 1.0                    | 4, w 1.0                     |
| Reset            | XRSTX, XRSTY, XRSTLP, XRSTLN   | 1 each, w 1.0               | 1 each, w 1.0                |
| Clock buffer     | XCKBN, XCKBP, XCKIN, XCKIP     | w 0.42, 0.84, 1.0, 2.0      | w 0.42, 0.84, 1.0, 2.0       |
| Output inverters | XSPN, XSNN; XSPP, XSNP         | n w 0.5, p w 1.0            | n w 0.5, p w 1.0             |
| NOR2 SR latch    | XONA, XONB, XOPA, XOPB; XONPA, XONPB, XOPPA, XOPPB | n w 0.5, p w 1.0 | n w 0.42, p w 0.84 |

Runs G1 to G4, M1, M2, R1, T1, C1 and C2 used 9720ed70. Runs MC1 to MC6 and C3 used 5566a891, design A,
version A of the changelog in sa_top schematic sizing, section 9.

### 5.2 Results

The runs are `benches/sizing/offset.sh SECTION TEMP 1 200` at 1.8 V and the high end, all on one copy of
design A. Their results are listed below.

| Run | Section | Temp (C) | Common mode (V) | Samples | Refused | Chattering | Mean (mV) | Sigma (mV) | 95 % interval (mV) | Met |
|-----|---------|---------:|----------------:|--------:|--------:|-----------:|----------:|-----------:|-------------------:|-----|
| MC1 | ff_mm   |      125 |           1.192 |     200 |       0 |          6 |    -0.053 |      2.456 |     2.236 to 2.723 | yes |
| MC2 | ss_mm   |      -40 |           1.167 |     200 |       0 |          2 |    -0.099 |      2.243 |     2.042 to 2.487 | yes |
| MC3 | ss_mm   |      125 |           1.138 |     200 |       0 |          0 |    -0.076 |      2.293 |     2.088 to 2.543 | yes |
| MC4 | tt_mm   |      125 |           1.164 |     200 |       0 |          0 |    -0.067 |      2.348 |     2.138 to 2.604 | yes |
| MC5 | ff_mm   |      -40 |           1.185 |     200 |       0 |         31 |    -0.092 |      2.368 |     2.157 to 2.626 | yes |
| MC6 | tt_mm   |      -40 |           1.175 |     200 |       0 |          0 |    -0.100 |      2.263 |     2.061 to 2.510 | yes |

MC6 was run in two halves side by side, `benches/sizing/offset.sh tt_mm -40 1 100` and
`benches/sizing/offset.sh tt_mm -40 101 200`, to finish in time. Its row pools the two sample tables with
the runner's formulas, by a scratch script that is not kept (it gives exactly the MC1 row from the MC1
table). Each half is given below the table.

| Seeds      | Samples | Refused | Mean (mV) | Sigma (mV) | 95 % interval (mV) |
|------------|--------:|--------:|----------:|-----------:|-------------------:|
| 1 to 100   |     100 |       0 |    -0.124 |      2.327 |     2.043 to 2.703 |
| 101 to 200 |     100 |       0 |    -0.076 |      2.209 |     1.940 to 2.566 |

Every condition meets the 3.3 mV target, and the upper end of every 95 % interval lies below it. The
largest sigma is 2.456 mV at ff, 125 C, 0.84 mV inside the target. The mean offset is within 0.1 mV of
zero everywhere, inside both the standard error of a 200-sample mean (about 0.17 mV) and the numerical
error of the deck (section 4).

A chattering sample changed state more than once in a fine ramp. Its transitions spanned at most 0.6 mV
(ff, -40 C, where 31 of 200 samples chattered) and at most 0.4 mV elsewhere, and the flip is the mean of
the transitions, so the chatter moves a sample by a few tenths of a millivolt at most. The offsets of
consecutive seeds are uncorrelated (lag-one correlation 0.019 to 0.027 in MC1 to MC5).

The first 40 seeds do not represent the 200. In MC1 they give 2.966 mV against 2.456 mV for all 200, so a
40-sample figure from seeds 1 to 40 of this netlist reads about 20 % high at that condition. A
re-extracted netlist hands the devices other draws, so this does not carry over to sign-off as it stands.

## 6. Common-mode study

### 6.1 Method

benches/sizing/cm_study.sh runs offset.sh at both ends of the range and benches/sizing/cm_study.sp for the
energy, at tt, ss and ff and at -40, 27 and 125 C, all at 1.8 V. The ends are the sensor level solved at
1.8 V plus and minus 0.117 V. The energy deck uses the mismatch-free section of the corner and a 10 ns
clock period (reset 5 ns, evaluate 5 ns). The input is 1 mV of alternating sign, -1 mV in even cycles and
+1 mV in odd ones. The energy per decision is the integral of v i of VDD and VDD_CLK over cycles 1 to 8,
divided by 8, and cycle 0 is a warm-up. The run is refused unless OUTP, SP and SN follow the sign in every
one of the 9 cycles. The clock term is the VDD_CLK part alone. cm_study.awk compares the two ends of a
corner and temperature seed by seed, and gives the ratio of the sigmas with a bootstrap interval over the
seeds (2000 resamples, fixed seed).

Because of the time the study takes, it was run at 40 seeds at tt and ff and at 20 seeds at ss, and not
on one schematic version. The runs are listed below.

| Run | Command                              | Seeds   | sa_top.spice |
|-----|--------------------------------------|---------|--------------|
| C1  | `benches/sizing/cm_study.sh 40 tt`   | 1 to 40 | 9720ed70     |
| C2  | `benches/sizing/cm_study.sh 40 ff`   | 1 to 40 | 9720ed70     |
| C3  | `benches/sizing/cm_study.sh 20 ss`   | 1 to 20 | 5566a891     |

C1 was run as `cm_study.sh 40 "tt ss"` and stopped after tt, to free its slot for C3. The paired ratios
were computed afterwards by `awk -f benches/sizing/cm_study.awk` on the low and high sample tables of each
run, which cm_study.sh now also does at the end of each temperature.

### 6.2 Results

The offset (mean and sigma in mV) and the energy per decision at both ends are listed below. No sample
was refused and every energy cycle decided correctly.

| Run | Corner | Temp (C) | End  | Common mode (V) | Mean (mV) | Sigma (mV) | Energy (fJ) | Clock part (fJ) |
|-----|--------|---------:|------|----------------:|----------:|-----------:|------------:|----------------:|
| C1  | tt     |      -40 | low  |           0.941 |    -0.064 |      2.403 |       357.7 |            51.0 |
| C1  | tt     |      -40 | high |           1.175 |    -0.203 |      2.677 |       413.3 |            51.4 |
| C1  | tt     |       27 | low  |           0.932 |    -0.095 |      2.447 |       386.1 |            52.6 |
| C1  | tt     |       27 | high |           1.166 |    -0.220 |      2.780 |       442.0 |            53.0 |
| C1  | tt     |      125 | low  |           0.930 |    -0.116 |      2.555 |       437.9 |            55.6 |
| C1  | tt     |      125 | high |           1.164 |    -0.276 |      2.946 |       493.9 |            55.9 |
| C3  | ss     |      -40 | low  |           0.933 |     0.320 |      2.725 |       360.9 |            50.1 |
| C3  | ss     |      -40 | high |           1.167 |     0.065 |      2.901 |       416.9 |            50.4 |
| C3  | ss     |       27 | low  |           0.916 |     0.285 |      2.729 |       383.1 |            51.5 |
| C3  | ss     |       27 | high |           1.150 |     0.030 |      2.945 |       439.3 |            51.8 |
| C3  | ss     |      125 | low  |           0.904 |     0.267 |      2.790 |       424.7 |            53.8 |
| C3  | ss     |      125 | high |           1.138 |     0.003 |      3.027 |       480.2 |            54.2 |
| C2  | ff     |      -40 | low  |           0.951 |    -0.088 |      2.426 |       372.8 |            51.9 |
| C2  | ff     |      -40 | high |           1.185 |    -0.235 |      2.757 |       429.1 |            52.3 |
| C2  | ff     |       27 | low  |           0.951 |    -0.118 |      2.492 |       408.1 |            53.7 |
| C2  | ff     |       27 | high |           1.185 |    -0.260 |      2.895 |       464.6 |            54.0 |
| C2  | ff     |      125 | low  |           0.958 |    -0.156 |      2.638 |       485.6 |            59.4 |
| C2  | ff     |      125 | high |           1.192 |    -0.334 |      3.173 |       543.0 |            59.8 |

The ratio of the high end's sigma to the low end's, seed by seed, is listed below.

| Corner | Temp (C) | Paired seeds | Sigma high / low | 95 % interval  |
|--------|---------:|-------------:|-----------------:|----------------|
| tt     |      -40 |           40 |            1.114 | 1.039 to 1.182 |
| tt     |       27 |           40 |            1.136 | 1.059 to 1.208 |
| tt     |      125 |           40 |            1.153 | 1.074 to 1.227 |
| ss     |      -40 |           20 |            1.065 | 0.988 to 1.143 |
| ss     |       27 |           20 |            1.079 | 0.997 to 1.160 |
| ss     |      125 |           20 |            1.085 | 1.005 to 1.163 |
| ff     |      -40 |           40 |            1.136 | 1.057 to 1.213 |
| ff     |       27 |           40 |            1.162 | 1.081 to 1.239 |
| ff     |      125 |           40 |            1.203 | 1.119 to 1.288 |

The high end is the worse end for the energy at every corner and temperature, by 55 to 58 fJ. For the
offset the high end has the larger sigma at all nine points, by 11 to 20 % at tt and ff, where the
interval excludes equal sigmas. At ss the high end is larger by only 7 to 9 %, and at -40 and 27 C the
20-seed interval reaches just below 1, so at ss the study does not show the high end to be the worse
with 95 % confidence. It shows no point where the low end is worse. The offset sigma grows with
temperature at both ends and is largest at ff, 125 C.

The energy at tt, 27 C and the high end of C1 (442.0 fJ, starting sizes) agrees with the 443 fJ of the
schematic study's deck at the same sizes, which loads OUTP and OUTN with flip-flops. Every energy figure
of this study is above the 200 fJ target.

## 7. Not run

The following was not run, for lack of time unless another reason is given.

- The group runs of section 2 were made on the starting sizes only, not on design A.
- The Monte Carlo runs are at 1.8 V, as the sizing target asks. The specification's corners put ss at
  1.62 V and ff at 1.98 V, where the sensor level and so the high end differ (1.006 V at ss, -40 C, and
  1.357 V at ff, 125 C, from cm_range.txt), and those supplies were not run here.
- The common-mode study was not run on one schematic version, and at ss only 20 seeds were run.
- The tolerance check T1 covered 6 seeds at one condition.
- The offset deck has no noise sources, no load on OUTP and OUTN, and ideal inputs, so neither kickback
  nor the sensor's output impedance is seen. No layout parasitics were included.
- The kit's nfet_01v8 and pfet_01v8 carry a Vth mismatch term only, so no current-factor mismatch was
  simulated.
- The energy was found at a 10 ns clock period only.
