# benchmatch CI budget

## 1. Measurement

`.ci/run` on a clean clone took 23 min 26 s on 2026-12-22 (run CI1), with an empty HOME, after the offset,
decision and energy testbenches of sa_top, their suites and the fault clock_supply_left_out were added. The
machine has 8 cores, and the run was held to 2 of them with `taskset -c 0,1` so that it stands for the 2-core
CI machine. Its sign-off run ended SIGNOFF OPEN, with every failed item in signoff/pending. The budget is 45
minutes on 2 cores, which leaves 15 minutes of the 60 that CI may take.

## 2. Parts

The parts of run CI1 are listed below. The make targets are timed from its log, in which each line was
stamped with the seconds since the start, and the checks of the sign-off run by the seconds that signoff
reports for each. The estimate is the one made before the part was built, and it is the only figure
for a part that is not built yet.

| Part                                                          | Command            | Measured, min | Estimate, min |
|---------------------------------------------------------------|--------------------|---------------|---------------|
| tcltest suites in tclsh                                       | make unit-tests    | 0.07          | 4             |
| layouts from source (sa_in, sa_tail)                          | make layout        | 0.02          |               |
| tcltest suites in Magic                                       | make drawing-tests | 1.23          |               |
| testbench suites                                              | make bench-tests   | 1.18          |               |
| signoff run: drc, lvs and pex of sa_in and sa_tail            | signoff run        | 0.27          | 5             |
| signoff run: spec, 240 offset, 3 decision and 1 energy runs   | signoff run        | 12.4          | 20            |
| signoff run: 5 faults                                         | signoff run        | 8.49          |               |
| puf rows                                                      | not built          |               | 9             |
| flips                                                         | not built          |               | 5             |
| sram_pattern                                                  | not built          |               | 2             |
| total                                                         |                    | 23.4          | 45            |

With the estimates of the three parts not built yet, the whole CI comes to 39.4 minutes on 2 cores, inside
the budget of 45. The estimate of 20 minutes for the spec check is the 16 of offset_sigma and the 4 of the
other sa_top rows and faults. The sign-off run took 20.9 minutes in all, a little less than its checks added
up. Each of the four faults on drawing reruns the Magic suites in a copy, and clock_supply_left_out reruns the
testbench suites, so the faults check grows by about one suite run a fault. The sizing runs under
benches/sizing, the studies under benches/studies and the offset record (sa_top offset record, runs W1 and W3) run
outside CI and are not counted.

## 3. Testbench runs

The time of one run of each testbench in the sign-off run of CI1 is listed below, from the time its deck was
written to the end of its log. Two runs went at once, one on each core.

| Bench    | Condition        | Runs | Time a run, s | Wall time, s |
|----------|------------------|-----:|--------------:|-------------:|
| offset   | tt, -40 C        |   40 |          6.66 |          134 |
| offset   | tt, 125 C        |   40 |          6.31 |          129 |
| offset   | ss, -40 C        |   40 |          6.66 |          136 |
| offset   | ss, 125 C        |   40 |          5.27 |          108 |
| offset   | ff, -40 C        |   40 |          6.27 |          128 |
| offset   | ff, 125 C        |   40 |          5.34 |          110 |
| decision | ss, -40 C        |    1 |          3.98 |            4 |
| decision | ss, 27 C         |    1 |          4.14 |            4 |
| decision | ss, 125 C        |    1 |          4.08 |            4 |
| energy   | tt, 27 C         |    1 |          4.67 |            5 |

The offset row's 240 runs took 12.4 minutes of wall time, inside the 16 minutes estimated, so the deck keeps
its full ramps and its 8 ns clock. Each offset run is one ngspice start with one transient of 93 cycles.
