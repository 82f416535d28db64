# benchmatch

benchmatch is a Tcl package for Magic 8.3 on sky130A that draws matched layout in one line. It is meant to
carry two designs proved with it, a low-offset StrongARM sense amplifier (sa_top) and an 8x8 tile of 6T cells
whose access transistors are read as sub-threshold Vth sensors (puf_macro). The supply is 1.8 V.

What is built today is bm::pair, which draws a matched pair of nfet_01v8 devices from a placement pattern, and
sa_in, the sense amplifier's input pair drawn by it, which passes drc, lvs and pex in sign-off. Mirrors, guard
rings, arrays, the symmetry and ring checks, the budgets, sa_top and puf_macro are not built yet. Each of them
is a row of signoff/pending, which lists everything that is not built or not met.

## 1. Set-up

Two commands set up and check a fresh machine.

    make views CELL=sa_top     # the main job: layout, GDS, LEF, symbol, Verilog, datasheet
    make test                  # tests, every layout from source, then the sign-off run

`make views` stops with "not built yet" until sa_top has a layout (pending row make:views). The project needs
these tools on PATH: Magic 8.3, netgen, ngspice, KLayout, tclsh with tcltest, GNU make, and `signoff`, the
machine's sign-off command. PDK_ROOT must hold sky130A. `.ci/run` installs what Debian can supply and runs
`make test`.

## 2. Sign-off

`signoff run signoff/benchmatch.toml` judges the project against the locked specification in
signoff/benchmatch.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which CI prints, and nothing in that list is released.

## 3. Use

The package is found through TCLLIBPATH, which the Makefile sets to the tcl folder.

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    % package require benchmatch
    % bm::pair sa_in -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBAABBA -dummies 2

A cell is written into the folder where Magic was started, or into BM_BUILD when it is set. make sets BM_BUILD
to build/mag, the folder that signoff reads, so an interactive session never replaces a signed-off cell.
Leaves are read from leaf (or BM_LEAVES). A leaf of a size that is not committed is drawn into the build
folder when a command needs it, and it is drawn again when its drawing code has changed since. A committed
leaf whose drawing code has changed is refused until `make leaves` redraws it. A saved cell records where its
leaves are relative to its own file, so it reopens in a fresh Magic started in any folder.

The options of bm::pair are listed below with their limits.

| Option    | Value                                                                                   | Limits          |
|-----------|-----------------------------------------------------------------------------------------|-----------------|
| -dev      | nfet_01v8                                                                               |                 |
| -w        | finger width in um, on the 0.005 um grid                                                | 0.42 to 13      |
| -l        | finger length in um, on the 0.005 um grid                                               | 0.15 to 20      |
| -nf       | fingers of each device, twice the units of each letter                                  | 2 to 128        |
| -pattern  | rows of A and B separated by '/', one letter a two-finger unit, as many A as B          |                 |
| -dummies  | dummy units at each row end, 0 by default                                               | 0 to 8          |
| -source   | common (every unit boundary is a shared source strip) or separate (one island a unit)   |                 |
| -nets     | net names in the order da ga db gb s b, or da ga db gb sa sb b for separate sources     |                 |

The lower limits of -w and -l are the kit's minimum device. The upper limits have these reasons.

- -w stops at 13 um because each row has one tap strip, above its gates. Magic's LU.2 check (every
  n-diffusion within 15 um of a p-tap) fails from 13.03 um (test draw-1.15).
- -l stops at 20 um, where the kit's nfet_01v8 model bins end (lmax 20.2 um).
- -nf stops at 128 and -dummies at 8 so that no pattern builds a cell that Magic cannot hold. 128 fingers a
  side with 8 dummy units at each end, the largest cell accepted, drew and passed Magic's full rules in under
  a second (draw-1.14). Eight dummy units cover 6.9 um at the kit's minimum length, more than the reach of
  the edge effects that dummies guard against.

A unit is source, gate, drain, gate, source, so every unit boundary and row end is a source and both halves
have the same drain strips. With a common source the dummies are shorted to the source net, and with separate
sources they are tied to the body. Both drains, both gates and each source have a metal2 track of their own
beside the row, and every labelled port sits on a vertical metal1 spine at the row ends. The partner tracks are
adjacent, so da lies between s and db and db between da and s. The A and B sides therefore do not see the same
coupling. Extracted sa_in has 4.475 fF from ga to b against 4.588 fF from gb to b, and 0.066 fF from da to gb
against 0.081 fF from db to ga. The coupling test compares every such pair within 0.01 fF, which is 0.25 mV
of offset at the sensitivity of one input-pair drain (about 25 mV per fF). sa_in misses it today, and the
case is a listed miss in tests/misses until the routing is changed.

A second call with the name of an existing cell replaces it on disk and in memory. A cell that is placed in
another cell is refused instead, because replacing it would change that cell. Any argument that cannot be
drawn is refused with one line that names it. A call that fails leaves every file as it was before the call,
removes what it drew, and reads a replaced cell back from its file.

## 4. Repository

The folders follow the flow, so a block is found by its name in each.

| Path            | Contents                                                              |
|-----------------|-----------------------------------------------------------------------|
| tcl/benchmatch  | the package                                                            |
| leaf            | committed leaf cells and draw_leaves.tcl, which `make leaves` runs    |
| layout          | one Magic script a block                                               |
| spice           | schematics written by hand                                            |
| benches         | ngspice decks, and studies run outside CI under benches/studies       |
| signoff         | benchmatch.toml, the locked limits and the pending list               |
| doc             | design review table, CI budget and study records                      |
| tests           | tcltest suites (tcl in tclsh, magic in Magic), cases and misses        |
| build           | everything made, never committed                                      |
