# Decision time against input common mode

## 1 Circuit

The study circuit is a schematic StrongARM latch of the usual form, built only to see how the decision
time of sa_top moves with input common mode. It is not the sa_top design. The input pair matches
spice/sa_in.spice (eight separate w 1.0 l 0.5 instances a side), and the other sizes were picked once
as plausible values and were not tuned. Every device is at the shortest length except the input pair.

The devices and sizes are listed below (w and l in µm).

| Group                   | Devices                              | Model           |    w |    l |
|-------------------------|--------------------------------------|-----------------|-----:|-----:|
| Input pair              | 8 instances a side                   | nfet_01v8       |  1.0 |  0.5 |
| Tail, clocked           | 1                                    | nfet_01v8       |  4.0 | 0.15 |
| Cross-coupled nfet pair | 2                                    | nfet_01v8       |  2.0 | 0.15 |
| Cross-coupled pfet pair | 2                                    | pfet_01v8       |  2.0 | 0.15 |
| Reset                   | 4 (both outputs, both pair drains)   | pfet_01v8       |  1.0 | 0.15 |
| SR latch, 2 NAND2       | 2 series nfets, 2 parallel pfets     | nfet, pfet_01v8 |  1.0 | 0.15 |
| CLK buffer, first       | 1 nfet, 1 pfet                       | nfet, pfet_01v8 | 1, 2 | 0.15 |
| CLK buffer, second      | 1 nfet, 1 pfet                       | nfet, pfet_01v8 | 4, 8 | 0.15 |
| Load on D               | sky130_fd_sc_hd__dfxtp_1, unclocked  | standard cell   |      |      |

Each latch output drives the NAND2 input whose nfet is next to ground. With the outputs on the
input next to the NAND2 output, run R0 repeated its previous decision at 1 mV at both common modes it
tried, because the gate load of that nfet follows the held state.

## 2 Testbench

The deck is benches/studies/decision_vs_cm.sp. The supply is 1.62 V. CLK comes from a pulse source
(100 ps edges) through the two-inverter buffer. The buffered CLK is high from 2 ns to 32 ns and from
42 ns to 72 ns. The first evaluation is made at -20 mV times the sign, so the SR latch holds the state
opposite to the measured one. At 35 ns the differential input steps to +1 mV times the sign, and the
second evaluation is measured. The inputs are ideal sources, so kickback is not seen.

The quantities are defined in the following table. A point is counted right only if D starts the
second evaluation in the opposite state and ends it (at 72 ns) in the state the input calls for.

| Quantity        | Start                           | End                                        |
|-----------------|---------------------------------|--------------------------------------------|
| Decision time   | buffered CLK rises through VDD/2 | D of the flip-flop crosses VDD/2           |
| Latch split     | buffered CLK rises through VDD/2 | latch outputs differ by VDD/2, right sign  |

The models are the kit's combined library, `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`
with section ss (the deck's own line) or tt, and ngspice runs with one thread. The deck sweeps
-40, 27 and 125 C, common modes 0.76, 0.86, 1.0, 1.24, 1.5 and 1.62 V, and both signs of the input
in one ngspice start (36 transients, about 6 minutes).

## 3 Runs

Runs R1 and R2 use the files in the repository, from the repository root.

| Run | Command or change                                                                              |
|-----|------------------------------------------------------------------------------------------------|
| R0  | R1 deck with the latch outputs on the other NAND2 input, -40 C, 0.86 and 1.62 V, both signs   |
| R1  | `benches/studies/decision_vs_cm.sh ss`                                                         |
| R2  | `benches/studies/decision_vs_cm.sh tt`                                                         |
| R3  | ss at -40 C (0.76, 0.86, 1.62 V) and tt at 27 C (1.0, 1.5, 1.62 V), `option reltol=1e-5 vntol=1e-9 abstol=1e-15`, `tran 5p 72n 0 5p` |
| R4  | ss and tt decks, input of 1, 2, 3 and 5 mV (preset scaled with it) at the wrong points of R1, R2 |
| R5  | tt deck at the three tt points of R4, SR latch and flip-flop replaced by one inverter (n 1, p 1) on each latch output |
| R6  | ss deck at -40 C, common modes 0.66, 0.70, 0.72 and 0.74 V                                     |
| R7  | R6 deck with a tail of w 8.0, at 0.70, 0.76 and 0.86 V                                         |
| R8  | R6 deck with the input pair on nfet_01v8_lvt (same w, l), at 0.70, 0.76, 0.86 and 1.62 V       |
| R9  | operating point of one input finger at ss, Vgs 0.9 V, Vds 1.8 V, source and body at ground     |

The driver writes a copy of the deck with the corner substituted to a scratch folder, runs
`ngspice -b` there and prints the table. A second argument names a file to keep the ngspice log in.
R0 and R3 to R9 were made with `ngspice -b` on edited copies of the deck, which are not kept in the
repository. R0 and R3 predate the latch split measure and use the same decision time measure.

## 4 Results

Decision times at ss, 1.62 V (run R1) are listed below in ps. The sign with the longer time is the
-1 mV one at every point, because D then falls through both NAND2 gates.

| Common mode (V) | -40 C, +1 mV | -40 C, -1 mV | 27 C, +1 mV | 27 C, -1 mV | 125 C, +1 mV | 125 C, -1 mV |
|----------------:|-------------:|-------------:|------------:|------------:|-------------:|-------------:|
|            0.76 |         1453 |         1510 |         916 |         967 |          671 |          723 |
|            0.86 |          627 |          671 |         514 |         560 |          442 |          492 |
|            1.00 |          427 |          469 |         384 |         428 |          349 |          398 |
|            1.24 |          394 |          434 |         353 |         396 |          324 |          373 |
|            1.50 |          442 |          480 |         377 |         419 |          374 |          416 |
|            1.62 |          455 |          492 |         414 |         453 |        wrong |        wrong |

The same sweep at tt, 1.62 V (run R2) gave the following times in ps.

| Common mode (V) | -40 C, +1 mV | -40 C, -1 mV | 27 C, +1 mV | 27 C, -1 mV | 125 C, +1 mV | 125 C, -1 mV |
|----------------:|-------------:|-------------:|------------:|------------:|-------------:|-------------:|
|            0.76 |          963 |         1008 |         674 |         717 |          534 |          579 |
|            0.86 |          478 |          515 |         413 |         452 |          371 |          414 |
|            1.00 |          347 |          382 |         326 |         364 |          306 |          349 |
|            1.24 |          325 |          359 |         340 |         375 |        wrong |        wrong |
|            1.50 |          349 |          381 |       wrong |       wrong |        wrong |        wrong |
|            1.62 |          391 |          421 |       wrong |       wrong |        wrong |        wrong |

"Wrong" means the latch repeated the preset decision, so D never crossed. The latch split time is
15 to 45 ps shorter than the decision time for +1 mV and 53 to 101 ps shorter for -1 mV, and it is
equal for both signs within 8 ps. With the tighter tolerances of run R3, the decision times moved by at most 1.4 ps, and the wrong
points at tt, 27 C stayed wrong.

Below 0.76 V the time rises steeply. The following table gives the worse sign at ss, -40 C for the
study tail (runs R1 and R6), a tail twice as wide (run R7) and a low-threshold input pair (run R8).

| Common mode (V) | Study circuit (ps) | Tail w 8.0 (ps) | nfet_01v8_lvt pair (ps) |
|----------------:|-------------------:|----------------:|------------------------:|
|            0.66 |               8959 |                 |                         |
|            0.70 |               3911 |            3836 |                     913 |
|            0.72 |               2726 |                 |                         |
|            0.74 |               1984 |                 |                         |
|            0.76 |               1510 |            1449 |                     635 |
|            0.86 |                671 |             635 |                     484 |
|            1.62 |                492 |                 |                     554 |

The wrong points come from the SR latch. The smallest input that decided correctly after the opposite
preset is given below (run R4). With the SR latch and
flip-flop replaced by equal inverter loads (run R5), 1 mV decided correctly at all three tt points, with
a latch split of 243 to 259 ps.

| Corner | Temperature (C) | Common mode (V) | Fails at | Right at |
|--------|----------------:|----------------:|---------:|---------:|
| tt     |              27 |            1.50 |     1 mV |     2 mV |
| tt     |              27 |            1.62 |     1 mV |     2 mV |
| tt     |             125 |            1.24 |     1 mV |     2 mV |
| ss     |             125 |            1.62 |     1 mV |     2 mV |

Run R9 gave a threshold of 0.716 V at -40 C, 0.656 V at 27 C and 0.568 V at 125 C for one input
finger at ss with its source grounded. In the latch the source sits above ground, so at 0.76 V and
-40 C the pair starts the evaluation near or below threshold.

## 5 Meaning for the design

With this first sizing, 2 ns at 1 mV is met at ss, 1.62 V, -40 C at both 0.86 V (671 ps) and 0.76 V
(1510 ps), and the slowest point of the sweep is 0.76 V at -40 C. The low common mode sets the
decision time, and the time at 0.76 V is 3.1 times that at 1.62 V. At this sizing 0.86 V does not miss
2 ns. The margin disappears just below 0.76 V, where 2 ns is crossed at about 0.74 V (1984 ps) and
0.70 V takes 3.9 ns. If the sensor spread can push the common mode below 0.76 V at -40 C, the nfet
pair at l 0.5 will miss 2 ns.

For the sizing of sa_top (its tail and device sizes) the numbers point at the input pair, not the tail. Doubling the tail width
gained 4 % at 0.76 V, while a low-threshold pair of the same size cut the time to 635 ps at 0.76 V and
913 ps at 0.70 V and cost 62 ps at 1.62 V. A pfet input pair would suit the sensor range but must still
work near VDD in SRAM mode, so it only fits as half of a complementary input stage. The offset of the
low-threshold pair and the SR latch loading must be checked before either change is adopted.

The SR latch needs attention in that sizing as well. Driven directly by the latch outputs it adds a
state-dependent offset between 1 and 2 mV at high common mode and warm corners, which is larger than
the 1 mV overdrive of the decision row. Buffering the outputs with equal inverters before the SR latch
removed the error in run R5.

The decision testbench must sweep the common mode from the low end of the sensor spread (0.76 V or
lower, at -40 C) up to VDD, and report the slower result (benchmatch design review table, finding R3).
It must also preset the SR latch to the opposite state before the measured evaluation, run both signs
and check the final state of D. A testbench without the preset would have passed the wrong points above.

## 6 Not run

Only a 1.62 V supply was run. The ff, sf and fs corners, mismatch and Monte Carlo, and noise were not
run. The input pair was not checked for its own offset, and no layout parasitics were included. The
sensor and its output impedance were not simulated, so kickback into the sensor was not seen. The
hysteresis of the SR latch was only bracketed between 1 and 2 mV at the four points listed. The
common modes between 0.66 and 0.76 V were run only at ss, -40 C. Runs R7 and R8 change one device
group each and are not designs.
