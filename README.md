# benchmatch

benchmatch is a Tcl package for Magic 8.3 on sky130A that draws matched layout in one line. It is meant to
carry two designs proved with it, a low-offset StrongARM sense amplifier (sa_top) and an 8x8 tile of 6T cells
whose access transistors are read as sub-threshold Vth sensors (puf_macro). The supply is 1.8 V.

What is built today is bm::pair, which draws a matched nfet_01v8 or pfet_01v8 pair, plain or cross-coupled,
from a placement pattern, bm::mirror, bm::device and bm::row for single devices and short rows,
bm::guardring, bm::place and bm::positions, which build a parent cell of such cells and its position log,
`bm::check symmetry`, `bm::check ring`, `bm::budget`, the offset, decision and energy testbenches that
sign-off runs, two
example blocks signed off for drc, lvs and pex, and the sized schematic of sa_top (spice/sa_top.spice). The
blocks are sa_in, the example nfet pair of the user's lines in the benchmatch architecture, drawn by
layout/sa_in.tcl without taps in a ptap ring at 74.9 um2, and sa_tail, the example 1:2
mirror, at 28.7 um2. Neither is drawn at the sizes of sa_top, which are given in sa_top sizing.

sa_top itself is drawn by layout/sa_top.tcl at the sizes it reads from spice/sa_top.spice, from the
package's pairs, devices and rows placed about one vertical axis in a ptap ring, with its routing painted
in the script. It passes drc, lvs and pex in sign-off and bm::check ring, and bm::check symmetry up to its
capacitance figure. Its area (409.3 um2) is over the limit, and its extracted netlist misses the decision
time and energy of the schematic (sa_top extracted against its schematic). Arrays and puf_macro are not
built yet. Each of these is a row of signoff/pending, which lists everything that is not built or not met.

## 1. Set-up

Two commands set up and check a fresh machine.

    make views CELL=sa_top     # the main job: layout, GDS, LEF, symbol, Verilog, datasheet
    make test                  # tests, every layout from source, testbench checks, then the sign-off run

`make views` draws sa_top and writes its GDS into build/views, then stops with "not built yet", because its LEF,
symbol, Verilog and datasheet are not built (pending row make:views). The project needs
these tools on PATH: Magic 8.3, netgen, ngspice, KLayout, tclsh with tcltest, GNU make, and `signoff`, the
machine's sign-off command. PDK_ROOT must hold sky130A. `.ci/run` installs what Debian can supply and runs
`make test`.

## 2. Sign-off

`signoff run signoff/benchmatch.toml` judges the project against the locked specification in
signoff/benchmatch.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which CI prints, and nothing in that list is released.

## 3. Use

The package is found through TCLLIBPATH, which the Makefile sets to the clone's tcl folder. An interactive
session is started with the kit's rc file and TCLLIBPATH on the command line, as below for a clone in
~/benchmatch. The path must be absolute, because Tcl reads it from whatever folder Magic runs in.

    TCLLIBPATH=$HOME/benchmatch/tcl magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    % package require benchmatch
    0.1
    % bm::pair sa_in -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBAABBA -dummies 2
    Cell nfet_01v8_w1p0_l0p5 read from path /home/user/benchmatch/leaf
    ...
    sa_in

After Magic's banner, `package require benchmatch` returns the version, 0.1. bm::pair prints one "Cell ...
read from path" line for each leaf it reads (four for this pair) and returns the cell name. When the same
lines are piped into that command from a script, only the leaf lines are printed, because Magic echoes no
results then.

A cell is written into the folder where Magic was started, or into BM_BUILD when it is set. make sets BM_BUILD
to build/mag, the folder that signoff reads, so an interactive session never replaces a signed-off cell.
Leaves are read from leaf (or BM_LEAVES). A leaf of a size that is not committed is drawn into the build
folder when a command needs it, and it is drawn again when its drawing code has changed since. A committed
leaf whose drawing code has changed is refused until `make leaves` redraws it. A saved cell records where its
leaves are relative to its own file, so it reopens in a fresh Magic started in any folder.

The files that the commands write into the build folder are listed below. Nothing else is left there.

| File                 | Written by                     | Contents                                               |
|----------------------|--------------------------------|--------------------------------------------------------|
| NAME.mag             | bm::pair, bm::mirror, bm::device, bm::row, bm::place | the cell, and its ring once bm::guardring has run |
| NAME.positions       | bm::pair, bm::mirror, bm::device, bm::row, bm::place, bm::positions | position log, one transistor a line |
| NAME.rings           | bm::guardring                  | ring record, one ring a line                           |
| LEAF.mag             | any drawing command            | a leaf of a size that is not committed                 |
| .benchmatch/NAME     | bm::check, bm::guardring       | flat copies and extractions, removed when the call ends well |

A cell's committed leaves are named by a path into the clone, so the cell breaks in a Magic without the package
when either folder moves. `bm::bundle NAME` copies every cell that NAME places, at any depth, beside it and
drops the folders from the use lines, so the folder can then be moved or copied as one (test folders-3.1).
It works on the files only, so a cell open in Magic must be read again before it is saved.

Every command puts the caller's Magic back as it found it: DRC on or off and its style, the units, the snap,
the box and the cell shown in the window. Magic has no query for an edit cell below the window's cell, so a
call ends with the window's cell as the edit cell.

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
0.01 fF. The tolerance rests on an estimate of about 25 mV of input offset per fF on one input-pair drain,
taken from a lumped StrongARM whose deck is not kept, which puts 0.01 fF at 0.25 mV. With the tracks over the
devices, the drains of sa_in agree within 0.002 fF. Its gates do not, because ABBAABBA ends in A at both row
ends, so only A's gates face the dummies and the ring (ga to s 0.557 fF against gb to s 0.483 fF). A pattern
that ends in A on one side and B on the other (ABBABAAB), or two rows such as ABBA/BAAB, passes the test, as
the coupling suite shows. The sa_in case stays a listed miss in tests/misses.

The deck benches/studies/drain_capacitance_offset.sp measures the same sensitivity on the sa_top schematic. It
adds an ideal capacitor on X or Y and bisects the input offset over 24 single evaluations, each from a fresh
operating point, at tt, 1.8 V and 27 C with no mismatch. Its run on design A (spice/sa_top.spice, MD5
5566a891), `ngspice -b benches/studies/drain_capacitance_offset.sp` from the clone's root on one thread, gave
the offsets below in mV, INP above INN being positive.

| Common mode            | None   | 0.2 fF on X | 1 fF on X | 1 fF on Y |
|------------------------|--------|-------------|-----------|-----------|
| 1.166 V, high end      | 0.000  | 1.402       | 6.857     | -6.857    |
| 0.932 V, low end       | 0.000  | 1.013       | 4.954     | -4.954    |

Design A moved by 7.0 mV per fF at most in this run (0.2 fF on X at the high end), so 0.01 fF is 0.07 mV
there, and the estimate is 3.6 times the measured sensitivity.

Every transistor, dummies included, has one line in the position log NAME.positions beside the cell, with
the columns cell, group, device, role, model, w, l, x and y of the gate centre in um, the gate, drain and
source nets by their port names, and run, the axis along which the finger's width runs. Every cell the
package draws has vertical gates and writes y. Only a child turned by a quarter turn in a parent gives x.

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

A missing, garbled or stale log (older than the layout) is refused. The A and B fingers of a group must run
along one axis, because a turned finger is no mirror image of an upright one, so a group whose fingers do not
is refused in one line before any figure.

`bm::mirror NAME -dev DEV -ratio M:K [-w W -l L] [-pattern centroid|P] [-dummies D] [-tap ends|none]
[-nets {ref out s b}]` draws M reference units (A) and K output units (B) of two fingers each, w 2.0 and l 0.5
um by default with one dummy unit at each row end, from the same tiler, placer and router as bm::pair. The
reference is diode connected, every gate is on the reference, and the source may be the body. `-pattern
centroid` gives a one-row common centroid. Two odd counts have no centre in one row, so the mirror is then
drawn at twice its counts, which doubles its current at the same gate voltage. The call says so on one line,
and every mirror keeps what was drawn in its cell property ratio. An explicit pattern may hold any multiple of
the ratio. The patterns that `-pattern centroid` draws are listed below.

| -ratio | Drawn as | Pattern      |
|--------|----------|--------------|
| 1:1    | 2:2      | BAAB         |
| 1:2    | 1:2      | BAB          |
| 1:3    | 2:6      | BABBBBAB     |
| 1:4    | 1:4      | BBABB        |
| 2:1    | 2:1      | ABA          |
| 2:2    | 2:2      | BAAB         |
| 3:3    | 6:6      | BABABAABABAB |

A ratio whose drawn counts pass 64 units a side is refused. sa_tail is `bm::mirror sa_tail -dev nfet_01v8
-ratio 1:2 -pattern centroid`, which passes drc, lvs and pex in sign-off at 28.7 um2. Extracted at tt with
both drains at the same voltage it gives a ratio of 2.000, and 2.097 with the output 0.5 V higher (test
mirror-2.1). bm::check symmetry compares a ratioed group by its centroid and mirror image only. A mirror of
equal counts has its gate and source common to both halves, so its drains ref and out are compared by their
extracted diffusion, and a one-row mirror also compares each net's li, metal and contacts against its own
mirror image (figure image). Its capacitance figure, and the wire figure of a two-row mirror, print "not
compared" with the reason, because ref carries every gate and out none.

`bm::device NAME -dev DEV -w W -l L [-nf N] [-nets {d g s b}] [-tap ends|none]` draws one transistor of N
fingers, and `bm::row NAME -dev DEV -w W -l L -gates {G1 ... Gk} -nets {N0 ... Nk B} [-tap ends|none]` draws k
fingers on one diffusion, each with its own gate net, as a series stack or as devices that share a strip. They
draw the small devices of sa_top from the package's own leaves. The lines below draw its tail, one reset pfet,
and the pfets and nfets of one NOR2 of the SR latch. An inverter is two bm::device cells, because its nfet and
pfet lie in different wells.

    % bm::device tail -dev nfet_01v8 -w 1.0 -l 0.15 -nets {TAIL CLKI VSS VSS}
    % bm::device reset_x -dev pfet_01v8 -w 0.42 -l 0.15 -nets {X CLKI VDD VDD}
    % bm::row nor_p -dev pfet_01v8 -w 0.42 -l 0.15 -gates {SP OUTP} -nets {VDD STACKN OUTN VDD}
    % bm::row nor_n -dev nfet_01v8 -w 0.42 -l 0.15 -gates {SP OUTP} -nets {VSS OUTN VSS VSS}

The options of both commands are listed below with their limits.

| Option    | Value                                                                                   | Limits          |
|-----------|-----------------------------------------------------------------------------------------|-----------------|
| -dev      | nfet_01v8 or pfet_01v8                                                                  |                 |
| -w        | finger width in um, on the 0.005 um grid                                                | 0.42 to 100     |
| -l        | finger length in um, on the 0.005 um grid                                               | 0.15 to 20      |
| -nf       | bm::device only, fingers of the transistor, 1 by default                                | 1 to 16         |
| -gates    | bm::row only, the gate net of each finger from left to right                           | 1 to 8 gates    |
| -nets     | bm::device: d g s b (the default), distinct but for a source that is the body. bm::row: the k+1 diffusion strips from left to right and then the body, no strip the same as its neighbour and no strip or body a gate net | |
| -tap      | ends (a tap column at each row end, the default) or none (the body is tied by a ring)   | row reach 14.85 |

The limits of -w, -l and the tap reach are those of bm::pair, for the same reasons. -nf stops at 16 and -gates
at 8 because the commands are meant for small devices. A larger device is drawn in rows with dummies by
bm::pair or bm::mirror. The largest of each, 16 fingers of pfet 0.42/0.15 um and 8 gates of pfet 4.0/0.15 um,
passed Magic's full rules (device-1.8, device-1.12). The strips of bm::device alternate from a source at the
left end, so an even finger count has the source at both ends.

Each finger is a leaf of its own, a gate with its contact centred on it above the diffusion and the contact
strip on its right (DEV_wW_lL_finger), and the row starts with the end leaf of bm::pair. A leaf flipped about
the middle of the diffusion has its contact below the row. The first gate net is contacted above the row, and
every new gate net on the side opposite its left neighbour, so that contacts of two nets never stand side by
side at l 0.15 um. A gate net keeps the side it was given first. Below l 0.52 um, neighbouring fingers of one gate
net, such as the fingers of a bm::device, are joined by poly, li and metal1 between their contacts. Longer
fingers are joined by their track only.

Every net has one metal2 track from one cell edge to the other, labelled at its left end, as in bm::pair. A
gate net's track lies over its contacts. Below l 0.52 um a gate contact leaves no room for the metal1 straps of
the strips on both sides of its finger, so each strip reaches a track over the diffusion or one beyond a side
without such a contact. The diffusion holds (w + 0.08 um) / 0.40 um tracks, rounded down, so 1 at w 0.42 um
and 2 from w 0.72 um. The strips that are blocked on both sides take those tracks first and the other strips
fill the rest, then the sides. A strip at a row end whose net is the body is tied to its tap column by a
metal1 bar instead. The body is labelled at the left tap column when it is no strip, and with -tap none it
gets its port from the ring. A pfet's nwell is at least 0.84 um tall (nwell.1).

Two rows are refused because they cannot be routed. A row whose blocked strips need more tracks over the
diffusion than w holds is refused on -w (the NOR2 nfets drawn with -tap none at w 0.42 um, settings-9.3). A
gate net left between two others on one side, such as C in `-gates {A B C A}`, is refused on -gates below l
0.22 um, where two contacts side by side break poly.2 and li.3 (settings-9.8).

The position log has one line a finger, named S1 to Sk from the left with role single, and the log reader
of the checks takes S devices in role single beside a pair's A, B and D devices. The drain and source of
a bm::device follow -nets. In a bm::row the left strip is the source unless the right strip is the body, and a
parent that needs other names can map them. The sizes below are the Magic boxes that device.test prints. The
kit generator's figures for the same devices are given in benchmatch layout area.

| Cell                                                  | With taps, um   | Without taps, um |
|-------------------------------------------------------|-----------------|------------------|
| nfet 0.42/0.15 (clock buffer and inverter nfets)      | 2.07 x 1.23     | 0.75 x 1.23      |
| nfet 1.0/0.15, source at the body (tail)              | 2.07 x 1.59     | 0.75 x 1.59      |
| pfet 0.42/0.15, source at the body (reset)            | 2.43 x 1.26     | 1.07 x 1.26      |
| pfet 0.84/0.15, source at the body (clock buffer)     | 2.43 x 1.51     | 1.07 x 1.51      |
| NOR2 series pfets 0.42/0.15                           | 2.86 x 2.19     | 1.50 x 2.19      |
| NOR2 parallel nfets 0.42/0.15                         | 2.50 x 1.74     | refused          |

A parent cell is built from cells of the build folder by bm::place, and its routing is drawn in Magic by
hand. The lines below place an input-like pair and a cross-coupled latch about x = 0 of the parent top, and
write the parent's log again after the routing has been drawn and saved.

    % bm::pair in_pair -dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern AB/BA -dummies 1 -tap none -nets {X LN Y LP TAIL VSS}
    % bm::pair latch -dev nfet_01v8 -w 1.0 -l 0.5 -nf 4 -pattern AB/BA -dummies 1 -tap none -nets {LP LN LN LP VSS VSS}
    % bm::place top in_pair -at {-3.26 0} -name input
    % bm::place top latch -at {-3.26 6.0} -name latch
    % bm::positions top
    % bm::check symmetry top

`bm::place PARENT CHILD -at {x y} [-orient O] [-nets {PORT NET ...}] [-group G -side A|B] [-name INSTANCE]`
places CHILD, a cell of the build folder with its position log, into PARENT, saves PARENT into the build
folder and writes its log. PARENT is created when it does not exist. The options are listed below.

| Option   | Value                                                                          | Default           |
|----------|--------------------------------------------------------------------------------|-------------------|
| -at      | x and y of the child's origin in the parent, in um on the 0.005 um grid, from -1000 to 1000 | required |
| -orient  | one of the eight orientations in the table below                               | R0                |
| -nets    | pairs of a port of the child and the net of the parent that it joins           | names kept        |
| -group   | the matched group of this child and a child placed with the other side         | none              |
| -side    | A or B, the letter of every transistor of the child in the group               |                   |
| -name    | the instance name                                                              | Magic's (CHILD_0) |

The orientations are listed below. Each is given by the point that a point x, y of the child becomes before
the offset, the getcell keyword that bm::place hands to Magic, and the transform a b d e that Magic writes in
the parent's use line.

| -orient | x, y becomes | getcell | Transform a b d e |
|---------|--------------|---------|-------------------|
| R0      | x, y         | 0       | 1 0 0 1           |
| MY      | -x, y        | h       | -1 0 0 1          |
| MX      | x, -y        | v       | 1 0 0 -1          |
| R180    | -x, -y       | 180     | -1 0 0 -1         |
| R90     | -y, x        | 270     | 0 -1 1 0          |
| R270    | y, -x        | 90      | 0 1 -1 0          |
| 90h     | -y, -x       | 90h     | 0 -1 -1 0         |
| 270h    | y, x         | 270h    | 0 1 1 0           |

R90 and R270 count the angle counter-clockwise, as GDS and DEF do. Magic's keywords turn clockwise, so R90
is Magic's 270. The two turned mirrors keep the names that Magic's `instance orientation` reports for them.
Any other value is refused, Magic's own keywords included (parent-3.5), and a parent saved with a transform
that is none of the eight is refused by bm::positions and bm::check.

The fingers of a child turned by a quarter turn run along x in the parent. Such a child is otherwise compared
as any other child, by its centroid, its mirror image about the parent's vertical axis, its wire, its devices
and its capacitance. The two-row AB/BA input pair of the example above, placed alone with its rows standing
as columns on either side of x = 0, passes every figure of bm::check symmetry at R90 and at R270
(parent-5.R90, parent-5.R270). It passes Magic's full rules but LU.2 and LU.3, the body-tie rules that a pair
drawn with -tap none leaves to its ring, and in a ptap ring it passes bm::check ring and all of Magic's full
rules (parent-5.3). A group of two children of which one is turned and the other is not is refused by the
check (parent-5.1).

A coordinate past 1 mm is taken for a typing error. The net map, group and side of each instance are kept in
the parent as its cell property bm_place_INSTANCE, so they stay with the layout. An instance copied by hand in
Magic has no such property, so its ports keep their names and it has no group of two children.

`bm::positions PARENT` writes PARENT.positions again from the saved layout alone: the use lines and
transforms of its instances, their properties, and each child's log and ports. It must be run after the
routing is drawn or an instance is moved by hand and saved. bm::check refuses a parent's log that is older
than the parent's layout or than a child's layout or log, and one whose text differs from what
bm::positions would write now, so a child moved by hand within the second of the log is found as well.

Every transistor of every child is one row of the parent's log, in the format of a drawn cell's log, with x
and y taken through the child's transform into the parent's coordinates, run exchanged for a quarter turn, and
the nets in the parent's names. A child's own group takes the name of its instance (input above), or
INSTANCE/GROUP for a group that is not named after the child. The transistors of a group of two children are
numbered again by letter. Every finger or single device takes the letter of its side, and dummies stay D. A
child missing from the build folder, a child log that is missing, garbled or older than its layout, and a net
map that names a port the child lacks are each refused in one line, and a refused call leaves the parent's
files as they were.

For a parent, `bm::check symmetry` flattens the parent and gives each child's port label the name of the
parent's net that it joins, so the wire, device and capacitance figures are taken on whole nets, the
children's routing and the parent's together. A matched pair such as LN and LP therefore fails the wire
figure when the parent's wire of one of them is longer (test parent-1.3). A parent of two or more groups
adds the figures below to those of a drawn cell, the axis after the mirror image.

| Figure        | Compared                                                                           | Within    |
|---------------|------------------------------------------------------------------------------------|-----------|
| axis          | centre line of each group (mean x of its A and B fingers) against the parent's (mean x of the A and B fingers of every group) | 0.001 um |
| capacitance   | coupling of each matched net to every other net, mirrored by the maps of all groups at once and printed once under the parent's name | 0.01 fF |

A group of two children lies on both sides of the axis, so its centroid x is printed as not compared. Its
mirror image figure finds each A finger's image on a B finger, and its nets are then paired finger by finger
at those images, so a child whose transistors sit on several nets can be one side of the group. A net that two
groups map onto different images is refused.

A pair of two or more rows has the spines of its common nets (its source, and its body when that is the
source) at its left end only, so a parent that places it is not mirrored there. The parent of test
parent-1.1 places two such pairs, and its largest capacitance difference is 0.0067 fF (LN-X against LP-Y),
within the 0.01 fF of the figure.

`bm::budget CELL` reads the schematic spice/CELL.spice and the kit's model files and prints the offset,
energy and decision-time budgets of each device group as `name = number` lines. The offset budget applies
the kit's size factor of nfet_01v8 at the w and l of the finger drawn. For a pair of nf fingers a side it
is sqrt(2) A f / sqrt(w l nf), with A the kit's Vth mismatch constant of the model and f its size factor.
The latch pairs are referred to the input by the gain that the input pair builds at X and Y by the nfet
latch's trip and at LP and LN by the pfet latch's. Currents, gm and thresholds at each phase come from
ngspice operating points of single fingers under the kit's models, so ngspice must be on the path. The
decision time is the clock buffer, the integration of X and then of X with LP at the side current, the
latch's regeneration and the SR latch. With `-junctions 0`, as in design C's schematic runs, the offset
lies within 10 % of all six offset runs and the decision time within 17 % at ss, 1.62 V, 27 and 125 C,
while it is 42.7 % long at -40 C (pending row api:bm::budget). The sizes of sa_top, what they meet and what
they miss are given in sa_top sizing, and the budget against each run in sa_top budgets.

The budget is checked in CI by its input-pair term only, on sa_in. Test magic/budget-1.1 draws sa_in by
layout/sa_in.tcl, extracts it and runs benches/pair_sigma/pair_sigma.sp on it over 200 fixed-seed tt_mm
samples. Both gates and both drains are held at 0.9 V, and each sample's Vth difference is its difference of
drain currents over the mean transconductance of a side. The standard deviation of the 200 differences must
lie within 15 % of the sigma that bm::budget gives for spice/sa_in.spice, 3.57 mV (test tcl/budget-2.1).
Tests tcl/budget-6 compare design C's offset and decision-time budgets with its runs, kept in
tests/cases/budget_design_c_runs.txt, within 30 %. The energy is not compared with any run in CI.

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
outer box x1 y1 x2 y2 and the inner box of the tap diffusion, in um. A cell drawn again by bm::pair or
bm::mirror loses its ring and its record, and the command says so in one line that names the bm::guardring
call that draws it again. A refused call changes no cell and no file.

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
| devices        | each gate of the log, w along its run by l about its centre, is inside the inner box |
| transistors    | every transistor of the layout itself lies inside the inner box                      |

A missing or garbled record, log or layout is refused. A layout edited by hand after its record is judged as
it stands, so a ring edge deleted by hand is found at its place. The layout is read line by line before Magic
loads it, so a line that Magic would skip fails the check.

The sizes of the ringed pairs are listed below. They are the Magic boxes that rings.test prints.

| Cell                                               | Size, um       | Area, um2 |
|----------------------------------------------------|----------------|-----------|
| sa_in with its taps, in a ptap ring                | 22.06 x 3.34   | 73.68     |
| the same pair drawn with -tap none, in a ptap ring | 20.62 x 3.34   | 68.87     |
| pfet 2.0/0.15, ABBA, 1 dummy, in an ntap ring      | 8.81 x 4.85    | 42.73     |

The signed-off sa_in is the pair drawn with -tap none in its ptap ring (layout/sa_in.tcl), whose
sa_in.area_um2 in sign-off is 74.92 um2, larger than Magic's box because it includes the tap implant. With its
taps kept inside the ring, sa_in.area_um2 is 80.09 um2. That figure comes from sign-off's lvs check, `make
layout` and then `signoff run signoff/benchmatch.toml --only lvs`, in a clone whose layout/sa_in.tcl leaves
out -tap none. The run printed sa_in.area_um2=80.093 and passed lvs (16 devices and 6 ports match).

## 5. Testbenches

The offset_sigma, decision_time and energy rows of sa_top are measured by three ngspice decks, one a row.
signoff runs each deck at every corner, temperature and sample that its row locks, on the netlist that it
extracts from sa_top's layout. The decks are listed below.

| Bench    | Deck                         | Figure           | Conditions of the row                 |
|----------|------------------------------|------------------|---------------------------------------|
| offset   | benches/offset/offset.sp     | offset.vos_mv    | tt, ss, ff at -40 and 125 C, 40 samples |
| decision | benches/decision/decision.sp | decision.tdec_ns | ss at -40, 27 and 125 C               |
| energy   | benches/energy/energy.sp     | energy.e_fj      | tt at 27 C                            |

Each deck first solves the sensor level by an operating point of a replica of the sensor path, the
nfet_01v8 access device (w 0.42, l 0.15, drain and gate at VDD) over the zero-Vgs nfet_03v3_nvt footer (w 0.42,
l 0.9). The ends of the common-mode range are that level less and plus 0.117 V, three common-mode sigmas of
39 mV. The replica devices carry mult=1e12, which the kit uses only to divide its Vth mismatch, so the replica
stays at the corner's nominal in a mismatch run and the spread is counted once. sa_top's figures hold for
INP and INN driven from a low-impedance source; a sensor path cannot drive them directly, because each reset
pumps them above VDD and the decisions follow the pumping, so puf_macro, not built yet, is to hold each side
on its sampling switches.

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
sa_top is meant to run at the offset deck's clock, 8 ns at 50 % duty; at the 5 ns clock of the decision and
energy decks the extracted sa_top keeps its previous decision at 1 mV at ss, 1.62 V and gets 4 of 8 decisions
wrong at 1 mV at tt (sa_top extracted against its schematic, sections 2 and 3).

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

## 6. Benches outside CI

The Makefile has no bench target, so `make bench` does not exist yet and no make target runs the benches
under benches/sizing and benches/studies. They run outside CI, each from its own script, started from the
clone's root. Two other decks run inside `make drawing-tests`: benches/pair_sigma in test magic/budget-1.1
and benches/mirror_ratio in test magic/mirror-2.1. The scripts are listed below.

| Script                                               | Runs                                                             |
|------------------------------------------------------|------------------------------------------------------------------|
| benches/sizing/sensor_level.sh                       | sensor output and common-mode range at every corner              |
| benches/sizing/offset.sh SECTION TEMP ...            | sa_top offset over mismatch seeds at one condition               |
| benches/sizing/offset_pool.sh TABLE ...              | pooled statistics of several offset runs                         |
| benches/sizing/cm_study.sh                           | sa_top offset and energy at both common-mode ends                |
| benches/sizing/energy.sh                             | sa_top energy per decision at tt, 1.8 V, 27 C                    |
| benches/sizing/decision.sh                           | sa_top decision time at ss, 1.62 V                               |
| benches/sizing/both_high.sh                          | sa_top output check at tt 27 C and ss -40 C                      |
| benches/sizing/tail_sweep.sh                         | clocked tail against the static 1:2 mirror tail                  |
| benches/studies/decision_vs_cm.sh CORNER             | decision time of a study StrongARM against common mode           |
| benches/studies/sram_read_margin.sh CORNER VDD SEEDS | read and write margins of the 6T cell over seeds                 |
| benches/studies/drain_capacitance_offset.sp          | sa_top offset shift from an input-pair drain load (`ngspice -b`) |
| benches/studies/kit_generator_area.tcl               | area of the kit generator's devices (a Magic script)             |

## 7. Repository

The folders follow the flow, so a block is found by its name in each.

| Path            | Contents                                                              |
|-----------------|-----------------------------------------------------------------------|
| tcl/benchmatch  | the package, a file a job (listed below)                              |
| leaf            | committed leaf cells and draw_leaves.tcl, which `make leaves` runs    |
| layout          | one Magic script a block, and the area budget of sa_top               |
| spice           | schematics written by hand                                            |
| benches         | ngspice decks of sign-off, and sizing and studies run outside CI       |
| signoff         | benchmatch.toml, the locked limits and the pending list               |
| doc             | design review table, CI budget, layout area, sizing and study records |
| tests           | tcltest suites (tcl and bench in tclsh, magic in Magic), cases, faults and misses |
| build           | everything made, never committed                                      |

The package's files are listed below by job.

| File          | Job                                                                          |
|---------------|------------------------------------------------------------------------------|
| rules.tcl     | the one table of rule values, in nm, that leaves, routing, rings and checks read |
| benchmatch.tcl | folders, argument checks and the kept session                               |
| pattern.tcl, leaf.tcl, tile.tcl, place.tcl, route.tcl | patterns, leaf drawings, tiles, rows, and straps, dummy bars, spines, body and labels |
| draw.tcl      | painting plans into cells, saving, leaves and transactions                   |
| pair.tcl, mirror.tcl, bundle.tcl | bm::pair, bm::mirror and bm::bundle                       |
| device.tcl    | bm::device and bm::row, with their track plan                                |
| layout.tcl, connect.tcl, extract.tcl | reader of saved cells and tables, nets of a flat layout, flat copies and extraction |
| parent.tcl    | bm::place, bm::positions and the position logs of parent cells               |
| check.tcl     | bm::check and the symmetry check                                             |
| ring.tcl, ringcheck.tcl | guard ring drawing and bm::guardring, and bm::check ring           |
| netlist.tcl, budget.tcl | the netlist reader and bm::budget                                  |
