# benchmatch CI budget

## 1. Measurement

`.ci/run` on a clean clone took 0.3 minutes on 2026-12-21. The machine has 8 cores, and the run was held to
2 of them with `taskset -c 0,1` so that it stands for the 2-core CI machine. The budget is 45 minutes on 2
cores, which leaves 15 minutes of the 60 that CI may take.

## 2. Parts

Each part below was timed on its own on the same clean clone, held to 2 cores. The plan's estimate is given
for every part that has not been built yet, and is not a measurement.

| Part                                  | Command                     | Measured, min | Plan, min |
|---------------------------------------|-----------------------------|---------------|-----------|
| tcltest suites in tclsh               | make unit-tests             | 0.01          | 4         |
| tcltest suites in Magic               | make drawing-tests          | 0.06          |           |
| layouts from source (sa_in)           | make layout                 | 0.01          |           |
| drc, lvs, pex of sa_in, and one fault | signoff run                 | 0.19          | 5         |
| offset_sigma                          | not built                   |               | 16        |
| other sa_top rows and faults          | not built                   |               | 4         |
| puf rows                              | not built                   |               | 9         |
| flips                                 | not built                   |               | 5         |
| sram_pattern                          | not built                   |               | 2         |
| total                                 |                             | 0.3           | 45        |
