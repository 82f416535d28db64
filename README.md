# benchmatch

benchmatch is a Tcl package for Magic 8.3 on sky130A that draws matched layout in one line. It is meant to
carry two designs proved with it, a low-offset StrongARM sense amplifier (sa_top) and an 8x8 tile of 6T cells
whose access transistors are read as sub-threshold Vth sensors (puf_macro). The supply is 1.8 V.

What is built today is bm::pair, which draws a matched nfet_01v8 or pfet_01v8 pair, plain or cross-coupled,
from a placement pattern, bm::mirror, bm::guardring, `bm::check symmetry`, `bm::check ring`, `bm::budget`, two
blocks signed off for drc, lvs and pex (sa_in, the sense amplifier's input pair in its ptap ring, at 74.9 um2,
and sa_tail, its 1:2 mirror, at 28.7 um2), the sized schematic of sa_top (spice/sa_top.spice) and the offset,
decision and energy testbenches that sign-off runs on it. Arrays, the layout of sa_top and puf_macro are not
built yet. Each of them is a row of signoff/pending, which lists
everything that is not built or not met.

## 1. Set-up

Two commands set up and check a fresh machine.

    make views CELL=sa_top     # the main job: layout, GDS, LEF, symbol, Verilog, datasheet
    make test                  # tests, every layout from source, testbench checks, then the sign-off run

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
| -dev      | nfet_01v8 or pfet_01v8                                                                  |                 |
| -w        | finger width in um, on the 0.005 um grid                                                | 0.42 to 100     |
| -l        | finger length in um, on the 0.005 um grid                                               | 0.15 to 20      |
| -nf       | fingers of each device, twice the units of each letter                                  | 2 to 128        |
| -pattern  | rows of A and B separated by '/', one letter a two-finger unit, as many A as B          |                 |
| -dummies  | dummy units at each row end, 0 by default                                               | 0 to 8          |
| -source   | common (every unit boundary is a shared source strip) or separate (one island a unit)   |                 |
| -tap      | ends (a tap column at each row end, the default) or none (the body is tied by a ring)   | row reach 14.85 |
| -nets     | net names in the order da ga db gb s b, or da ga db gb sa sb b for separate sources     |                 |

The lower limits of -w and -l are the kit's minimum device. The other limits have these reasons.

- -w stops at 100 um because each gate is contacted at one end only. At 100 um and l 0.15 um the finger's
  distributed poly delay is about 2 ns by estimate (48.2 ohm/sq over 667 squares against about 125 fF of
  gate), the decision-time limit of the sense amplifier. The kit's model bins would serve 1000 um.
- -l stops at 20 um, where the kit's nfet_01v8 model bins end (lmax 20.2 um).
- -nf stops at 128 and -dummies at 8 so that no pattern builds a cell that Magic cannot hold. 128 fingers a
  side with 8 dummy units at each end, the largest cell accepted, drew and passed Magic's full rules in eight
  rows (draw-1.14). Eight dummy units cover 6.9 um at the kit's minimum length, more than the reach of the
  edge effects that dummies guard against.
- With -tap ends, a row is refused when the middle of its diffusion lies more than 14.85 um from the edge of a
  tap contact. Magic's LU.2 check passed at 14.84 um and failed at 14.93 um (draw-1.15, draw-1.16). Longer
  rows need more rows or -tap none inside a guard ring.

A unit is source, gate, drain, gate, source, so every unit boundary and row end is a source and both halves
have the same drain strips. A units are placed as drawn, with their gate contacts above the row, and B units
are flipped about the middle of the diffusion, with their gate contacts below it. Every net has one metal2
track across the whole row, over the devices, from one cell edge to the other. The tracks are listed below
from the top of a row.

| Track       | Common source      | Separate sources            | Reached by                            |
|-------------|--------------------|-----------------------------|---------------------------------------|
| over A's gate contacts | ga      | ga                          | A's gate pads                         |
| over the diffusion, or above the gate track when it does not fit | db, s, da | db, sa, sb, da | metal1 straps on each strip |
| over B's gate contacts | gb      | gb                          | B's gate pads                         |

Turned upside down with A and B exchanged, the row maps onto itself, so da and db, ga and gb, and sa and sb
see the same neighbours. The ports are labelled at the left end of each track, and at a tap column for the
body. A pattern of several rows joins each net's tracks with metal1 spines at both row ends, each side holding
the partners of the other side's nets. With a common source the dummies are shorted to the source net. With
separate sources they are tied to the body by a metal1 bar to the taps, never to a source.

A cross-coupled pair, in which A's gate is B's drain and B's gate is A's drain, is asked for by the nets
alone: `-nets {OUTN OUTP OUTP OUTN X Y VSS}` gives ga the same net as db and gb the same as da. B's drain
straps then reach A's gate track above the row and A's drain straps reach B's gate track below it, so the
cross connection is two equal sets of straps. A common source may also be the body (`-nets {OUTN OUTP OUTP
OUTN VDD VDD}` for a pfet latch at VDD), and the taps are then joined to the source track. A pfet pair is
drawn in an nwell with ntap columns.

The coupling test compares each matched net's capacitance to every other net, A side against B side, within
0.01 fF. That is 0.25 mV of offset at the sensitivity of one input-pair drain (about 25 mV per fF). With the
tracks over the devices, the drains of sa_in agree within 0.002 fF. Its gates do not, because ABBAABBA ends in
A at both row ends, so only A's gates face the dummies and the ring (ga to s 0.557 fF against gb to s 0.483 fF).
A pattern that ends in A on one side and B on the other (ABBABAAB), or two rows such as ABBA/BAAB, passes the
test, as the coupling suite shows. The sa_in case stays a listed miss in tests/misses.

Every transistor, dummies included, has one line in the position log NAME.positions beside the cell, with
the columns cell, group, device, role, model, w, l, x and y of the gate centre in um, and the gate, drain and
source nets by their port names.

`bm::check symmetry CELL` reads the cell and its log from the build folder and compares the two halves of
every matched group. It prints each figure it compares and returns quietly when all agree, and it raises one
line naming the group, the net pair and the figure at the first that does not. The figures are listed below
in the order they are checked.

| Figure        | Compared                                                                           | Within    |
|---------------|------------------------------------------------------------------------------------|-----------|
| centroid      | mean x and y of the A fingers against the B fingers, from the log                  | 0.001 um  |
| mirror image  | each finger against the finger at its mirror image, every A onto an A or every A onto a B | 0.001 um |
| wire          | area and perimeter of li and each metal, and the count of each contact and via, on each matched net pair | equal |
| devices       | extracted AD, PD and terminal count on each matched net pair                       | 1e-6      |
| capacitance   | extracted coupling of each matched net to every other net                          | 0.01 fF   |

A missing, garbled or stale log (older than the layout) is refused.

`bm::mirror NAME -dev DEV -ratio M:K [-w W -l L] [-pattern centroid|P] [-dummies D] [-tap ends|none]
[-nets {ref out s b}]` draws M reference units (A) and K output units (B) of two fingers each, w 2.0 and l 0.5
um by default with one dummy unit at each row end, from the same tiler, placer and router as bm::pair. The
reference is diode connected, every gate is on the reference, and the source may be the body. `-pattern
centroid` gives a one-row common centroid (BAB for 1:2, BBABB for 1:4, BAAB for 2:2), and a ratio whose
halves cannot share a centre in one row (3:3) is refused. sa_tail is `bm::mirror sa_tail -dev nfet_01v8
-ratio 1:2 -pattern centroid`, which passes drc, lvs and pex in sign-off at 28.7 um2. Extracted at tt with
both drains at the same voltage it gives a ratio of 2.000, and 2.097 with the output 0.5 V higher (test
mirror-2.1). bm::check symmetry compares a ratioed group by its centroid and mirror image only.

`bm::budget CELL` reads the schematic spice/CELL.spice and the kit's model files and prints the offset,
energy and decision-time budgets of each device group as `name = number` lines. The offset budget applies
the kit's size factor of nfet_01v8 to each finger and refers the latch pairs to the input. Its figure for a
pair is checked in CI against 200 fixed-seed samples of the extracted sa_in. The decision-time budget is
still 3 times shorter than the schematic runs (pending row api:bm::budget). The sizes of sa_top, what they
meet and what they miss are given in doc/sizing.md.

A second call with the name of an existing cell replaces it on disk and in memory. A cell that is placed in
another cell is refused instead, because replacing it would change that cell. Any argument that cannot be
drawn is refused with one line that names it. A call that fails leaves every file as it was before the call,
removes what it drew, and reads a replaced cell back from its file.

## 4. Guard rings

`bm::guardring -around CELL -type ptap` draws a closed ring of substrate taps around a cell of the build folder
and saves it into that cell, so that later commands and the cells that place it see the ringed cell. An ntap
ring (`-type ntap`) is drawn the same way in nsd with its own nwell, and it fills its inside with nwell, so it
is refused around a cell that holds nfets or ptaps. A cell holds at most one ring of each type.

    % bm::pair sa_in -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBAABBA -dummies 2 -tap none
    % bm::guardring -around sa_in -type ptap
    % bm::check ring sa_in

The options are listed below.

| Option   | Value                                                                         | Default |
|----------|-------------------------------------------------------------------------------|---------|
| -around  | a cell in the build folder, read from its file when it is not in memory       |         |
| -type    | ptap (psd taps on the substrate) or ntap (nsd taps in nwell)                  |         |
| -net     | the net of the ring, a port of the cell                                       | b       |

The ring is tiled from two committed leaves of each type, a corner 0.41 um square and an edge piece 0.41 um
wide and 0.36 um long (ptap_ring_corner, ptap_ring_edge, ntap_ring_corner, ntap_ring_edge). Each piece holds
one tap contact under one mcon, 0.095 um or more from its ends, because Magic cuts contacts cell by cell. The
li and a metal1 band 0.26 um wide run along the middle of the tap without a break. The ntap leaves carry nwell
0.215 um beyond the tap on both sides, so that the well alone is 0.84 um wide. Every side is rounded up to
whole edge pieces and the ring is centred on the cell's paint.

The inner edge of the tap diffusion keeps the spaces below from the cell's paint. They are the kit's rules
less the inset of the ring's own li (0.12 um) and metal1 (0.075 um), and Magic's full rule deck passes the
ringed cells in rings.test.

| Paint of the cell                | Rule              | Space from the tap edge, um |
|----------------------------------|-------------------|-----------------------------|
| diffusion, taps and transistors  | difftap.3         | 0.27                        |
| poly contact                     | licon.9 + psdm.5a | 0.235                       |
| poly                             | poly.5            | 0.055                       |
| li                               | li.3              | 0.05                        |
| metal1                           | m1.2              | 0.065                       |
| nwell, ptap ring only            | psd to nwell      | 0.13                        |

The default net is b for both types, the body net of bm::pair, so a ring joins the body of a pair drawn with
default nets. When the cell already has a port of the net, as a pair with tap columns has, the ring is joined
to it, and to every tap of its own type, by the shortest metal1 bars that keep m1.2 from all other metal1,
and no second port is made. The bars of a symmetric pair are symmetric (one at each tap column of sa_in).
Otherwise the ring becomes a new port of that name, labelled on its metal1 at the middle of its left side and
numbered after the cell's last port. A pair drawn with `-tap none` gets its body tie from the ring, and it
passes LVS against its schematic with body b (rings-1.5).

The cell is saved in place. Its position log is written again unchanged, so that it stays newer than the
layout, and the ring is recorded in NAME.rings beside it, one line a ring with the columns type, net, the
outer box x1 y1 x2 y2 and the inner box of the tap diffusion, in um. A cell drawn again by bm::pair loses its
ring, and its record, older than the layout, is then ignored by bm::guardring and refused by the check. A
refused call changes no cell and no file.

`bm::check ring CELL` reads the cell, its log and its record from the build folder and judges every recorded
ring. It prints each figure and returns quietly when all hold, and it raises one line naming the ring and the
first break with its place in um, or the device that lies outside. The figures are listed below in the order
they are checked.

| Figure         | Holds when                                                                           |
|----------------|--------------------------------------------------------------------------------------|
| tap diffusion  | the tap covers the whole annulus between the outer and inner boxes, corners included |
| metal1 band    | metal1 covers the band 0.075 um inside both edges of the annulus                     |
| nwell          | for ntap, nwell covers the annulus widened by 0.215 um on both sides                 |
| tie            | the port label of the net lies on a node that holds the band's metal1 and the tap    |
| devices        | every gate of the log, w by l about its centre, lies inside the inner box            |

A missing, garbled or stale record, log or layout is refused. The layout is read line by line before Magic
loads it, so a line that Magic would skip fails the check.

The sizes of the ringed pairs are listed below. They are the Magic boxes that rings.test prints. The
signed-off sa_in is the pair drawn with -tap none in its ptap ring (layout/sa_in.tcl), whose sa_in.area_um2 in
sign-off is 74.92 um2, larger than Magic's box because it includes the tap implant. With its taps kept inside
the ring it measured 80.09 um2.

| Cell                                               | Size, um       | Area, um2 |
|----------------------------------------------------|----------------|-----------|
| sa_in with its taps, in a ptap ring                | 22.06 x 3.34   | 73.68     |
| the same pair drawn with -tap none, in a ptap ring | 20.62 x 3.34   | 68.87     |
| pfet 2.0/0.15, ABBA, 1 dummy, in an ntap ring      | 8.81 x 4.85    | 42.73     |

## 5. Testbenches

The offset_sigma, decision_time and energy rows of sa_top are measured by three ngspice decks, one a row.
signoff runs each deck at every corner, temperature and sample that its row locks. sa_top has no layout yet,
so signoff simulates its schematic and judges the item ROW/schematic, while the row itself stays in
signoff/pending. The decks are listed below.

| Bench    | Deck                         | Figure           | Conditions of the row                 |
|----------|------------------------------|------------------|---------------------------------------|
| offset   | benches/offset/offset.sp     | offset.vos_mv    | tt, ss, ff at -40 and 125 C, 40 samples |
| decision | benches/decision/decision.sp | decision.tdec_ns | ss at -40, 27 and 125 C               |
| energy   | benches/energy/energy.sp     | energy.e_fj      | tt at 27 C                            |

Each deck first solves the sensor level by an operating point of a replica of the sensor path, the
nfet_01v8 access device (w 0.42, l 0.15, drain and gate at VDD) over the zero-Vgs nfet_03v3_nvt footer (w 0.42,
l 0.9). The ends of the common-mode range are that level less and plus 0.117 V, three common-mode sigmas of
39 mV. The replica devices carry mult=1e12, which the kit uses only to divide its Vth mismatch, so the replica
stays at the corner's nominal in a mismatch run and the spread is counted once.

The offset deck runs one transient of 93 cycles of 8 ns at the high end. Cycle 0 presets OUTP low, and cycles
1 to 31 ramp INP - INN from -30 to +30 mV in 2 mV steps. A counter in the circuit adds up the low decisions
of the coarse ramp and so centres two fine ramps of 0.1 mV steps over +-1.5 mV, up in cycles 32 to 62 and down
in cycles 62 to 92. vos_mv is the mean of the two fine flip points with its sign reversed, so that it is the DC
source in series with INP that stands for the offset. The clock is 8 ns, because at ss, 1.62 V and -40 C a
4 ns clock left 7 of 200 samples undecided near the flip (sa_top sizing, section 3, run L1). The decision
deck runs four transients, 1 mV of both signs at both ends of the range. Each first evaluates -20 mV times the
sign, so that the SR latch holds the opposite state, and then the measured 1 mV, with CLK from a source with
50 ps edges through sa_top's own buffer. tdec_ns runs from CLK at 50 % to OUTP at VDD/2, where OUTP is the D
input of a sky130_fd_sc_hd__dfxtp_1 from the kit's cell netlist, and the slowest of the four is printed. The
energy deck makes 8 decisions of alternating sign at 1 mV at the high end with a 5 ns clock, after two
warm-up cycles, and e_fj is the integral of v i of VDD and VDD_CLK over the 8 periods, divided by 8.

A run that cannot give a true figure prints an ngspice error line instead, which voids the run in signoff.
The cases are listed below.

| Bench    | Error                                                                                        |
|----------|----------------------------------------------------------------------------------------------|
| offset   | a cycle in which SP and SN, the outputs of sa_top's inverters, are on the same side of VDD/2 |
| offset   | a coarse counter that differs from the decisions read back                                   |
| offset   | a ramp that does not start and end on opposite sides of the flip                             |
| decision | a wrong or missing decision, or OUTP and OUTN both above VDD/2 between 4 and 12 ns            |
| energy   | a wrong decision                                                                              |

Note that the offset deck probes SP and SN inside sa_top, so the drawn sa_top must label both nets in its
top cell.

The cross-checks are the tcltest suites of tests/bench, which `make bench-tests` runs in tclsh. Each runs a
deck through `signoff sim` on the schematic and reads the run logs. The checks are listed below.

| Tests              | Check                                                                                         |
|--------------------|-----------------------------------------------------------------------------------------------|
| offset-1.1, 1.2    | a DC source of +2.00 or -2.00 mV planted at INP (parameter planted) moves vos_mv by the same, within 0.05 mV, mismatch-free at tt |
| offset-2.1         | 40 mV planted puts the flip beyond the coarse ramp, and signoff reports the deck's error     |
| decision-1.1       | the flip-flop, clocked 2.2 ns into each evaluation, holds the preset and then captures the right value at all 12 points of the row |
| decision-1.2       | tdec_ns is the slowest of the four points                                                    |
| energy-1.1         | the clock term, e_fj less the VDD term, lies within 10 % of C VDD^2 by hand                   |
| range-1.1, 1.2     | the range solved in the runs lies within 2 mV of the sizing record's table                    |
| inputs-1.1 to 1.4  | a schematic without the sa_top subcircuit, a model library whose tt section loads no transistors, a model library without the tt section, and a common mode of 0.3 V, at which sa_top never decides, each end without a figure |

The hand figure of energy-1.1 takes the nodes driven from VDD_CLK and counts, from the kit's model card at tt,
Cox w (l - 2 dlc) and both overlaps for every gate on them and twice the drain overlap of every driver. The
schematic has no drain areas, so no junction is counted. The clock term is the total less the VDD term, so
the check covers the sum that sign-off judges, and the planted fault clock_supply_left_out, which drops
VDD_CLK from e_fj, fails it.

signoff reports every bad input of inputs.test as an error, except the model library without the tt section,
at which `signoff sim` stops with a Python error (pending row signoff:kit_section).

## 6. Repository

The folders follow the flow, so a block is found by its name in each.

| Path            | Contents                                                              |
|-----------------|-----------------------------------------------------------------------|
| tcl/benchmatch  | the package                                                            |
| leaf            | committed leaf cells and draw_leaves.tcl, which `make leaves` runs    |
| layout          | one Magic script a block, and the area budget of sa_top               |
| spice           | schematics written by hand                                            |
| benches         | ngspice decks of sign-off, and sizing and studies run outside CI       |
| signoff         | benchmatch.toml, the locked limits and the pending list               |
| doc             | design review table, CI budget, layout area, sizing and study records |
| tests           | tcltest suites (tcl and bench in tclsh, magic in Magic), cases, faults and misses |
| build           | everything made, never committed                                      |
