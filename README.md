# benchmatch

benchmatch is a Tcl package for Magic 8.3 on sky130A that draws matched layout in one line: pairs, mirrors,
guard rings and arrays, with checks of their symmetry. It carries two designs proved with it, a low-offset
StrongARM sense amplifier (sa_top) and an 8x8 tile of 6T cells whose access transistors are read as
sub-threshold Vth sensors (puf_macro). The supply is 1.8 V.

## 1. Set-up

Two commands set up and check a fresh machine.

    make views CELL=sa_top     # the main job: layout, GDS, LEF, symbol, Verilog, datasheet
    make test                  # tests, every layout from source, then the sign-off run

`make views` stops with "not built yet" until sa_top has a layout. The project needs these tools on PATH:
Magic 8.3, netgen, ngspice, KLayout, tclsh with tcltest, GNU make, and `signoff`, the machine's sign-off
command. PDK_ROOT must hold sky130A. `.ci/run` installs what Debian can supply and runs `make test`.

## 2. Sign-off

`signoff run signoff/benchmatch.toml` judges the project against the locked specification in
signoff/benchmatch.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which CI prints, and nothing in that list is released.

## 3. Use

The package is found through TCLLIBPATH, which the Makefile sets to the tcl folder.

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    % package require benchmatch
    % bm::pair sa_in -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBAABBA -dummies 2

Cells are written into build/mag (or BM_BUILD), and leaves are read from leaf (or BM_LEAVES). A leaf of a
size that is not committed is drawn into the build folder when a command needs it.

The options of bm::pair are listed below.

| Option    | Value                                                                                 |
|-----------|---------------------------------------------------------------------------------------|
| -dev      | nfet_01v8                                                                             |
| -w, -l    | finger width and length in um, at least 0.42 and 0.15, on the 0.005 um grid          |
| -nf       | fingers of each device, twice the units of each letter                                |
| -pattern  | rows of A and B separated by '/', one letter a two-finger unit, as many A as B        |
| -dummies  | dummy units at each row end, 0 by default                                             |
| -source   | common (every unit boundary is a shared source strip) or separate (one island a unit) |
| -nets     | net names in the order da ga db gb s b, or da ga db gb sa sb b for separate sources   |

A unit is source, gate, drain, gate, source, so every unit boundary and row end is a source and both halves
have the same drain strips. With a common source the dummies are shorted to the source net, and with
separate sources they are tied to the body. Both drains, both gates and each source have a track of their
own, with the same neighbours on both sides, and every labelled port sits on a vertical metal1 spine at the
row ends. Any argument that cannot be drawn is refused with one line that names it, and no cell is left.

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
