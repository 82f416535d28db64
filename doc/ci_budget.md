# benchmatch CI budget

## 1. Measurement

`.ci/run` on a clean clone took 23 s (0.4 minutes) on 2026-12-21, with an empty HOME, after the repairs of
bm::pair and the coupling test were added. The machine has 8 cores, and the run was held to 2 of them with
`taskset -c 0,1` so that it stands for the 2-core CI machine. The budget is 45 minutes on 2 cores, which leaves
15 minutes of the 60 that CI may take.

## 2. Parts

Each part below was timed on its own on the same clean clone, held to 2 cores, on the same day. The estimate
is the one made before the part was built, and it is the only figure for a part that is not built yet.

| Part                                          | Command            | Measured, min | Estimate, min |
|-----------------------------------------------|--------------------|---------------|---------------|
| tcltest suites in tclsh                       | make unit-tests    | 0.012         | 4             |
| tcltest suites in Magic                       | make drawing-tests | 0.094         |               |
| layouts from source (sa_in)                   | make layout        | 0.006         |               |
| signoff run: drc, lvs, pex of sa_in, 1 fault  | signoff run        | 0.26          | 5             |
| offset_sigma                                  | not built          |               | 16            |
| other sa_top rows and faults                  | not built          |               | 4             |
| puf rows                                      | not built          |               | 9             |
| flips                                         | not built          |               | 5             |
| sram_pattern                                  | not built          |               | 2             |
| total                                         |                    | 0.4           | 45            |

The Magic suites grew from 0.07 to 0.09 minutes with the coupling extraction, the fresh Magic that reopens
saved cells, and the cells drawn at the upper limits. The studies under benches/studies run outside CI and are
not counted.
