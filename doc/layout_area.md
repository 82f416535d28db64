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

## 2. Not compared

The kit's generator was run only for the nfet sizes above. Its figures for pfets, for cross-coupled pairs and
for separate sources were not taken, because it draws none of those as one device.
