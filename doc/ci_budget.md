# benchmatch CI budget

## 1. Measurement

`.ci/run` on a clean clone took 22 min 12 s on 2026-12-22 (run CI2), with an empty HOME, after sa_top was
drawn and entered sign-off, so that its testbenches run on the extracted netlist, and after the fault
latch_output_wire was added. The machine has 8 cores, and the run was held to 2 of them with `taskset -c
0,1` so that it stands for the 2-core CI machine. Its sign-off run ended SIGNOFF OPEN, with every failed item
in signoff/pending. The budget is 45 minutes on 2 cores, which leaves 15 minutes of the 60 that CI may take.
The first measurement with the testbenches, run CI1, took 23 min 26 s on design A's schematic.

## 2. Parts

The parts of run CI2 are listed below. The checks of the sign-off run are timed by the seconds that signoff
reports for each. The make targets were timed once more, each alone on 2 cores of the same machine, because
the log of CI2 carries no times. The estimate is the one made before the part was built, and it is the only
figure for a part that is not built yet.

| Part                                                          | Command            | Measured, min | Estimate, min |
|---------------------------------------------------------------|--------------------|---------------|---------------|
| tcltest suites in tclsh, with bm::budget's ngspice runs       | make unit-tests    | 1.08          | 4             |
| layouts from source (sa_in, sa_tail, sa_top)                  | make layout        | 0.1           |               |
| tcltest suites in Magic                                       | make drawing-tests | 2.06          |               |
| testbench suites                                              | make bench-tests   | 0.95          |               |
| signoff run: drc, lvs and pex of sa_in, sa_tail and sa_top    | signoff run        | 0.17          | 5             |
| signoff run: spec, 240 offset, 3 decision and 1 energy runs   | signoff run        | 9.8           | 20            |
| signoff run: 6 faults                                         | signoff run        | 8.1           |               |
| puf rows                                                      | not built          |               | 9             |
| flips                                                         | not built          |               | 5             |
| sram_pattern                                                  | not built          |               | 2             |
| total                                                         |                    | 22.2          | 45            |

With the estimates of the three parts not built yet, the whole CI comes to 38.2 minutes on 2 cores, inside
the budget of 45. sa_top is extracted with coupling capacitance and no resistors. With resistors the netlist
held 611 of them and one offset run took 22.9 s against 7.2 s (both timed on one core, one nominal run at tt),
so the 240 runs would have taken about 45 minutes alone. The mismatch-free offset moved by one 0.1 mV step
between the two. Each of the five faults on drawing reruns the Magic suites in a copy, and
clock_supply_left_out reruns the testbench suites, so the faults check grows by about one suite run a fault.
The sizing runs under benches/sizing, the studies under benches/studies and the offset record (sa_top offset
record, runs W1 and W3) run outside CI and are not counted.

## 3. Testbench runs

The time of one run of each testbench in the sign-off run of CI2, on the extracted sa_top, is listed below,
from the time its deck was written to the end of its log. Two runs went at once, one on each core.

| Bench    | Condition        | Runs | Time a run, s |
|----------|------------------|-----:|--------------:|
| offset   | tt, -40 C        |   40 |          4.79 |
| offset   | tt, 125 C        |   40 |          4.73 |
| offset   | ss, -40 C        |   40 |          4.25 |
| offset   | ss, 125 C        |   40 |          4.30 |
| offset   | ff, -40 C        |   40 |          5.39 |
| offset   | ff, 125 C        |   40 |          5.15 |
| decision | ss, -40 C        |    1 |          4.79 |
| decision | ss, 27 C         |    1 |          4.29 |
| decision | ss, 125 C        |    1 |          4.17 |
| energy   | tt, 27 C         |    1 |          4.41 |

The offset row's 240 runs took 9.8 minutes of wall time with the other rows, inside the 16 minutes
estimated, so the deck keeps its full ramps and its 8 ns clock. Each offset run is one ngspice start with
one transient of 93 cycles. At ss, 1.62 V and -40 C 29 of the 40 runs end early with an undecided cycle,
which the testbench reports as an error (benchmatch:spec:offset_sigma).
