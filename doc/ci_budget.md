# benchmatch CI budget

## 1. Measurement

`.ci/run` on a clean clone took 45 s (0.8 minutes) on 2026-12-21, with an empty HOME, after the dense pair,
the pfet and cross-coupled pairs and bm::check symmetry were added. The machine has 8 cores, and the run was
held to 2 of them with `taskset -c 0,1` so that it stands for the 2-core CI machine. The budget is 45 minutes on
2 cores, which leaves 15 minutes of the 60 that CI may take.

## 2. Parts

Each part below was timed on its own on the same clean clone, held to 2 cores, on the same day. The estimate
is the one made before the part was built, and it is the only figure for a part that is not built yet.

| Part                                             | Command            | Measured, min | Estimate, min |
|--------------------------------------------------|--------------------|---------------|---------------|
| tcltest suites in tclsh                          | make unit-tests    | 0.012         | 4             |
| layouts from source (sa_in)                      | make layout        | 0.005         |               |
| tcltest suites in Magic                          | make drawing-tests | 0.22          |               |
| signoff run: drc, lvs, pex of sa_in, 2 faults    | signoff run        | 0.54          | 5             |
| offset_sigma                                     | not built          |               | 16            |
| other sa_top rows and faults                     | not built          |               | 4             |
| puf rows                                         | not built          |               | 9             |
| flips                                            | not built          |               | 5             |
| sram_pattern                                     | not built          |               | 2             |
| total                                            |                    | 0.8           | 45            |

The Magic suites grew from 0.09 to 0.22 minutes with the pfet and cross-coupled pairs, whose matches run
`signoff extract` four times, and with the symmetry checks. The fault pattern_aabbaabb runs the Magic suites
again in a copy, which is most of the signoff run's growth from 0.26 to 0.54 minutes. The studies under
benches/studies run outside CI and are not counted.
