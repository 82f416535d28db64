# benchmatch layout area

## 1. Pairs against the kit's generator

A bm::pair row is as tall as its diffusion plus one gate pad region above and one below, 0.92 um in all for
nfet_01v8, because A's gate contacts lie above the row and B's below it, and every net's track runs over the
devices. A tap column at each row end adds 0.68 um of width a side. The kit's own device generator draws the
same devices as one unrouted transistor, which is the anchor for the figures below.

The areas are listed below. The figure marked signoff is sign-off's sa_in.area_um2 of the drawn cell, which is
larger than Magic's box of the same cell (39.09 um2). The other pair figures are the Magic cell boxes that the
suite pairs.test prints (make drawing-tests, 2026-12-21), and the kit figures are the boxes printed by
benches/studies/kit_generator_area.tcl, run once outside CI on the same day.

| Cell or devices                                      | Drawn by          | Size, um        | Area, um2 |
|------------------------------------------------------|-------------------|-----------------|-----------|
| sa_in, nfet 1.0/0.5, ABBAABBA, 2 dummies, taps        | bm::pair          | 20.36 x 1.92    | 40.40 (signoff) |
| the same without taps (-tap none)                    | bm::pair          | 19.04 x 1.92    | 36.56     |
| nfet_01v8 1.0/0.5, 24 fingers, no ring, unrouted      | kit generator     | 19.25 x 1.88    | 36.19     |
| nfet_01v8 1.0/0.5, 24 fingers, with its ring          | kit generator     | 20.63 x 3.10    | 63.95     |
| nfet_01v8 1.0/0.5, 16 fingers, with its ring          | kit generator     | 14.31 x 3.10    | 44.36     |
| sa_in drawn with -tap none, in its ptap ring          | bm::pair, bm::guardring | 20.62 x 3.34 | 74.92 (signoff), 68.87 (box) |
| sa_in with its taps, in a ptap ring                   | bm::pair, bm::guardring | 22.06 x 3.34 | 73.68 (box) |
| sa_tail, nfet 2.0/0.5 1:2 (BAB), 1 dummy, taps        | bm::mirror        |                 | 28.68 (signoff) |
| cross-coupled nfet 2.0/0.3, ABBA, 1 dummy, X and Y    | bm::pair          |                 | 33.14     |
| cross-coupled pfet 2.0/0.15, ABBA, 1 dummy, at VDD    | bm::pair          |                 | 21.27     |

Routed and tied, sa_in covers 1.12 times the kit generator's bare transistor of the same 24 fingers by
sign-off's figure (1.08 times by Magic's box), and without its taps it covers 1.01 times. In its ptap ring,
the signed-off sa_in covers 1.17 times the kit generator's ringed transistor of 24 fingers by sign-off's
figure, and 1.08 times by Magic's box. The ring's sides are rounded up to whole edge pieces of 0.36 um, which
makes it 0.24 um taller than it needs to be. The first layout of sa_in, with its tracks beside the row and its ports
on spines, covered 115.34 um2.

## 2. Single devices against the kit's generator

A bm::device of one finger is its diffusion, 0.71 um long at l 0.15 um, with the gate contact above it and one
track below, so it is 1.23 um tall at w 0.42 um. The kit's generator draws the same device unrouted, with no
metal2, and its guard ring (guard 1) stands for the tap columns. The areas are listed below. The bm::device
figures are the Magic boxes that the suite device.test prints, and the kit figures are the boxes printed by
benches/studies/kit_generator_area.tcl, run once outside CI for these sizes.

| Device                     | bm::device, taps | bm::device, no taps | Kit, no ring   | Kit, ring      |
|----------------------------|------------------|---------------------|----------------|----------------|
| nfet 0.42/0.15             | 2.07 x 1.23, 2.55 | 0.75 x 1.23, 0.92  | 0.73 x 1.30, 0.95 | 2.11 x 2.52, 5.32 |
| nfet 1.0/0.15              | 2.07 x 1.59, 3.29 | 0.75 x 1.59, 1.19  | 0.73 x 1.88, 1.37 | 2.11 x 3.10, 6.54 |
| pfet 0.42/0.15             | 2.43 x 1.26, 3.05 | 1.07 x 1.26, 1.34  | 1.09 x 1.42, 1.55 | 2.11 x 2.61, 5.51 |
| pfet 0.84/0.15             | 2.43 x 1.51, 3.66 | 1.07 x 1.51, 1.61  | 1.09 x 1.84, 2.01 | 2.11 x 3.03, 6.39 |

Sizes are in um and areas in um2. Without taps, bm::device covers 0.80 to 0.97 times the kit generator's bare
device while it also carries a metal2 track for every terminal. With its tap columns it covers 0.48 to 0.57
times the kit generator's ringed device, whose ring encloses the device on four sides. The NOR2's series pfets
(bm::row, 2.86 x 2.19 um with taps, 1.50 x 2.19 um without) and its parallel nfets (2.50 x 1.74 um with taps)
were not compared, because the kit's generator draws no row of two gate nets.

## 3. sa_top

sa_top is drawn by layout/sa_top.tcl at the sizes of design C, with no dummies on its three pairs, in
one ptap ring. Sign-off gives sa_top.area_um2 = 409.34 um2, and Magic's box of the ringed cell is
11.98 x 33.22 um (397.98 um2). That is 2.0 times the limit of 200 um2 and 2.6 times the target of
160 um2.

The drawn cells are compared below with the area budget of layout/area_budget.tcl, run for design C with
no dummies (BM_AREA_DUMMIES set to 0 for each pair), and with the kit generator's bare devices at the same
sizes from benches/studies/kit_generator_area.tcl. The input pair is 8 fingers of w 4.6 l 0.3 in the
kit's figure, the nfet latch 8 of w 0.8 l 0.3, and the pfet latch 8 of w 0.42 l 0.15. The single devices
are the sum of the 21 fingers, each at its own size.

| Part                                   | Drawn, um2 | Area budget, um2 | Kit generator, um2 |
|----------------------------------------|------------|------------------|--------------------|
| input pair, AB/BA, 6.70 x 11.19 um     | 74.97      | 74.97            | 27.45              |
| nfet latch, AB/BA, 6.45 x 3.59 um      | 23.16      | 23.16            | 8.42               |
| pfet latch, AB/BA with taps, 5.82 x 2.93 um | 17.05 | 13.19 (no taps)  | 6.38               |
| single devices and NOR2 rows           | 34.49      | 34.11            | 28.03              |
| cells together                         | 149.67     | 145.43           | 70.28              |
| ntap and well                          | in the cells | 6.83           |                    |
| core inside the ring                   | 361.58     | 152.26           |                    |
| ring                                   | 36.40      | 31.20            |                    |
| total                                  | 397.98 (box), 409.34 (signoff) | 183.46 |          |

The cells come within 3 % of the budget, so the excess lies in the floorplan. The cells stand in seven
rows on the axis (tail, input pair, nfet latch, pfet latch with the resets, the inverter and NOR2 pfets,
their nfets, and the clock buffer in two rows), 11.16 um wide inside the ring because of the resets
beside the pfet latch. The gaps between rows hold the metal1 jogs of X, Y, LP and LN, the metal2
crossings of VDD, OUTP, OUTN and CLKB, and the via stacks to the metal3 routes, 0.6 to 1.05 um each. The
clock buffer's pfets are on VDD_CLK and keep the 1.27 um nwell space (nwell.2a) from the VDD well. The
budget instead packs the cells as wide as the widest pair with no routing space. The bm::pair cells
themselves cover 2.7 times the kit generator's bare devices, because each pair carries a metal2 track for
every net on each of its two rows and the metal1 spines at its row ends.

## 4. Not compared

The kit's generator was run only for the nfet pair sizes of section 1, the single devices of section 2
and the devices of sa_top in section 3. Its figures for cross-coupled pairs and for separate sources stand
in section 3 as one plain device of all the fingers, because it draws neither as one device.
