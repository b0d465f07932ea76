# Layout: substrate tie reach and wide-metal space

## 1 Measurement

`make rules` measures two rules of the SG13G2 Layout Rules flat on the drawn
column (build/layout/column.gds, top cell column) with the KLayout Python
module. It prints each figure as a `name = number` line and each violation
with its place in um. The exit status is 1 on any violation and 2 when the
file can't be measured (missing or unreadable file, missing top cell, no
Activ, no N+ Activ outside NWell, or no metal at all). A metal layer without
shapes is reported as not measured.

The layers are derived as in the kit's KLayout DRC deck. PWell is the cell
extent less NWell, PWell:block and the rim of DigiSub. N+ Activ is Activ
without pSD or nSD:block, and a substrate tie is Activ under pSD, both within
PWell.

The rules and their values are listed in the following table.

| Rule | Section | Measured | Limit |
|---|---|---|---|
| LU.b | 7.2 Latch-up | distance from every N+ point in PWell to the nearest tie | at most 20 um |
| M1.e | 5.16 Metal1 | space beside a line wider than 0.3 um, run above 1 um | at least 0.22 um |
| M1.f | 5.16 Metal1 | space beside a line wider than 10 um, run above 10 um | at least 0.6 um |
| M2.e to M5.e | 5.17 Metal(n) | space beside a line wider than 0.39 um, run above 1 um | at least 0.24 um |
| M2.f to M5.f | 5.17 Metal(n) | space beside a line wider than 10 um, run above 10 um | at least 0.6 um |
| TM2.bR | 5.25 TopMetal2 | space beside a line wider than 5 um, run above 50 um, outside IND | at least 5 um |

## 2 Method

The LU.b distance is Euclidean. The ties are grown by a 256-sided polygon
inscribed in a circle, and the reach is bisected to 1 nm until no N+ remains
outside, which gives `lu_b_worst_um` to within 3 nm at a 20 um reach. Note
that the kit's deck flags only an N+ area that no tie reaches at all, while
this measurement holds every part of the area to the limit.

A line is wide where it survives an opening by half the width limit. The
space is then checked between the whole metal and its wide part over a
parallel run (the projection of one edge on the other) above the limit.
Shielding is turned off, because two wide lines shield each other's
coincident edges. A one-off run of the kit's DRC deck (table metal1) on two
1 um Metal1 lines 0.2 um apart flagged no M1.e error, while a 0.25 um line at
the same space beside a wide one was flagged. Each pair of edges is counted
once. The figure `*_min_space_um` is the smallest space found under twice the
rule's limit.

## 3 Status

On the column of commit 849cf6c, `make rules` finds no violation. The
farthest N+ point lies 14.49 um from a substrate tie, and no Metal1 to
Metal4 line is wide enough for the wide-metal rules to apply. The tests
build their own small GDS files with known answers.
