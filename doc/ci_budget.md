# benchmatch CI budget

## 1. Measurement

`.ci/run` on a clean clone took 3 min 0 s on 2026-12-22, with an empty HOME, after bm::budget and its
200-sample pair check were added. The machine has 8 cores, and the run was held to 2 of them with
`taskset -c 0,1` so that it stands for the 2-core CI machine. The budget is 45 minutes on 2 cores, which
leaves 15 minutes of the 60 that CI may take.

## 2. Parts

Each part below was timed on its own on the same clean clone, held to 2 cores, on the same day. The estimate
is the one made before the part was built, and it is the only figure for a part that is not built yet.

| Part                                             | Command            | Measured, min | Estimate, min |
|--------------------------------------------------|--------------------|---------------|---------------|
| tcltest suites in tclsh                          | make unit-tests    | 0.06          | 4             |
| layouts from source (sa_in)                      | make layout        | 0.009         |               |
| tcltest suites in Magic                          | make drawing-tests | 0.67          |               |
| signoff run: drc, lvs, pex of sa_in, 3 faults    | signoff run        | 2.03          | 5             |
| offset_sigma                                     | not built          |               | 16            |
| other sa_top rows and faults                     | not built          |               | 4             |
| puf rows                                         | not built          |               | 9             |
| flips                                            | not built          |               | 5             |
| sram_pattern                                     | not built          |               | 2             |
| total                                            |                    | 3.0           | 45            |

The Magic suites take 0.67 minutes, of which the pair check of bm::budget (200 seeds of the extracted sa_in
in one ngspice run) is about a third and the four matches of `signoff extract` most of the rest. Each of the
three faults reruns the Magic suites in a copy, which is most of the signoff run. The sizing runs under
benches/sizing and the studies under benches/studies run outside CI and are not counted.
