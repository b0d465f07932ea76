* toksum read static noise margin of the nominal cell, by butterfly
* ----------------------------------------------------------------------------
* Seevinck's construction: both halves of the cell see the read condition
* (word line and bitline at VDD), each loop is closed at 45 degrees by a
* source that fixes x - y = sqrt(2) u, and the diagonal between the two
* curves at each u is d = v1 - v2. The largest square of a lobe has the side
* max|d| / sqrt(2), taken between the metastable point and a stable point,
* and the cell's margin is the smaller lobe. The sweep reaches past both
* stable points, where the halves' inputs leave the rails and |d| grows
* outside the eye, so benches/butterfly.py reads the curves and takes each
* lobe within its crossings.
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0
vu  u   0 0

* true half: input x, output y
xa  xa ya vdd vdd vdd vss bitcell_half
ea  xa 0 vol='v(ya) + 1.41421356*v(u)'

* complement half, mirrored: input y, output x
xb  yb xb vdd vdd vdd vss bitcell_half
eb  yb 0 vol='v(xb) - 1.41421356*v(u)'

.dc vu -0.95 0.95 0.5m

* both transfer curves, for the margin and the datasheet's plot
.control
run
set wr_singlescale
set wr_vecnames
wrdata butterfly.txt v(xa) v(ya) v(xb) v(yb)
.endc
.end
