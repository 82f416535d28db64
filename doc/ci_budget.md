# benchmatch CI budget

## 1. Measurement

`.ci/run` on a clean clone took 4 min 19 s on 2026-12-22, with an empty HOME, after the guard rings, the ring
check, bm::mirror and sa_tail were added. The machine has 8 cores, and the run was held to 2 of them with
`taskset -c 0,1` so that it stands for the 2-core CI machine. The budget is 45 minutes on 2 cores, which
leaves 15 minutes of the 60 that CI may take.

## 2. Parts

Each part below was timed on its own on the same clean clone, held to 2 cores, on the same day. The estimate
is the one made before the part was built, and it is the only figure for a part that is not built yet.

| Part                                                  | Command            | Measured, min | Estimate, min |
|-------------------------------------------------------|--------------------|---------------|---------------|
| tcltest suites in tclsh                               | make unit-tests    | 0.04          | 4             |
| layouts from source (sa_in, sa_tail)                  | make layout        | 0.015         |               |
| tcltest suites in Magic                               | make drawing-tests | 1.09          |               |
| signoff run: drc, lvs, pex of sa_in and sa_tail, 4 faults | signoff run    | 3.05          | 5             |
| offset_sigma                                          | not built          |               | 16            |
| other sa_top rows and faults                          | not built          |               | 4             |
| puf rows                                              | not built          |               | 9             |
| flips                                                 | not built          |               | 5             |
| sram_pattern                                          | not built          |               | 2             |
| total                                                 |                    | 4.3           | 45            |

Each of the four faults reruns the Magic suites in a copy, so the signoff run grows by about one Magic run a
fault, and the Magic suites grow with every cell they draw, check and match. The pair check of bm::budget (200
seeds of the extracted sa_in in one ngspice run) takes about 20 s of each Magic run. The sizing runs under
benches/sizing and the studies under benches/studies run outside CI and are not counted.
