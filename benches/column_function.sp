toksum drawn column function bench
* ----------------------------------------------------------------------------
* column_function.sp  drawn column writes and reads back cells 0 and 15
* ----------------------------------------------------------------------------

* Each of the eight operations starts a 3 ns cycle: write 1 to cell 0 and 0 to
* cell 15, read both, write the opposite values, read both in reverse order.
* The expected Q alternates 1 0 1 0, so a read that never happens leaves the
* previous value on Q and counts as an error.
.param edge   = 50p
.param pulse  = 0.6n
.param tsense = 0.31n
.param op1 = 1.5n  op2 = 4.5n  op3 = 7.5n   op4 = 10.5n
.param op5 = 13.5n op6 = 16.5n op7 = 19.5n  op8 = 22.5n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvdd   vdd  0 {vdd}
vvddp  vddp 0 {vdd}
vvddb  vddb 0 {vdd}
vvss   vss  0 0

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* cell 0: write at op1 and op5, read at op3 and op8
vwl0    wl0_in 0 pwl(0 0
+ {op1} 0 {op1+edge} {vdd} {op1+pulse} {vdd} {op1+pulse+edge} 0
+ {op3} 0 {op3+edge} {vdd} {op3+tsense} {vdd} {op3+tsense+edge} 0
+ {op5} 0 {op5+edge} {vdd} {op5+pulse} {vdd} {op5+pulse+edge} 0
+ {op8} 0 {op8+edge} {vdd} {op8+tsense} {vdd} {op8+tsense+edge} 0)

* cell 15: write at op2 and op6, read at op4 and op7
vwl15   wl15_in 0 pwl(0 0
+ {op2} 0 {op2+edge} {vdd} {op2+pulse} {vdd} {op2+pulse+edge} 0
+ {op4} 0 {op4+edge} {vdd} {op4+tsense} {vdd} {op4+tsense+edge} 0
+ {op6} 0 {op6+edge} {vdd} {op6+pulse} {vdd} {op6+pulse+edge} 0
+ {op7} 0 {op7+edge} {vdd} {op7+tsense} {vdd} {op7+tsense+edge} 0)

* precharge off from the word line rise to the end of each access
vpch    pch_in 0 pwl(0 0
+ {op1} 0 {op1+edge} {vdd} {op1+pulse+0.1n} {vdd} {op1+pulse+0.1n+edge} 0
+ {op2} 0 {op2+edge} {vdd} {op2+pulse+0.1n} {vdd} {op2+pulse+0.1n+edge} 0
+ {op3} 0 {op3+edge} {vdd} {op3+tsense+0.6n} {vdd} {op3+tsense+0.6n+edge} 0
+ {op4} 0 {op4+edge} {vdd} {op4+tsense+0.6n} {vdd} {op4+tsense+0.6n+edge} 0
+ {op5} 0 {op5+edge} {vdd} {op5+pulse+0.1n} {vdd} {op5+pulse+0.1n+edge} 0
+ {op6} 0 {op6+edge} {vdd} {op6+pulse+0.1n} {vdd} {op6+pulse+0.1n+edge} 0
+ {op7} 0 {op7+edge} {vdd} {op7+tsense+0.6n} {vdd} {op7+tsense+0.6n+edge} 0
+ {op8} 0 {op8+edge} {vdd} {op8+tsense+0.6n} {vdd} {op8+tsense+0.6n+edge} 0)

* isolation off through every write and from SAE onward in a read
viso    iso_in 0 pwl(0 0
+ {op1} 0 {op1+edge} {vdd} {op1+pulse+0.1n} {vdd} {op1+pulse+0.1n+edge} 0
+ {op2} 0 {op2+edge} {vdd} {op2+pulse+0.1n} {vdd} {op2+pulse+0.1n+edge} 0
+ {op3+tsense} 0 {op3+tsense+edge} {vdd} {op3+tsense+0.6n} {vdd} {op3+tsense+0.6n+edge} 0
+ {op4+tsense} 0 {op4+tsense+edge} {vdd} {op4+tsense+0.6n} {vdd} {op4+tsense+0.6n+edge} 0
+ {op5} 0 {op5+edge} {vdd} {op5+pulse+0.1n} {vdd} {op5+pulse+0.1n+edge} 0
+ {op6} 0 {op6+edge} {vdd} {op6+pulse+0.1n} {vdd} {op6+pulse+0.1n+edge} 0
+ {op7+tsense} 0 {op7+tsense+edge} {vdd} {op7+tsense+0.6n} {vdd} {op7+tsense+0.6n+edge} 0
+ {op8+tsense} 0 {op8+tsense+edge} {vdd} {op8+tsense+0.6n} {vdd} {op8+tsense+0.6n+edge} 0)

* SAE ends each read, the word line falls with it
vsae    sae_in 0 pwl(0 0
+ {op3+tsense} 0 {op3+tsense+edge} {vdd} {op3+tsense+0.5n} {vdd} {op3+tsense+0.5n+edge} 0
+ {op4+tsense} 0 {op4+tsense+edge} {vdd} {op4+tsense+0.5n} {vdd} {op4+tsense+0.5n+edge} 0
+ {op7+tsense} 0 {op7+tsense+edge} {vdd} {op7+tsense+0.5n} {vdd} {op7+tsense+0.5n+edge} 0
+ {op8+tsense} 0 {op8+tsense+edge} {vdd} {op8+tsense+0.5n} {vdd} {op8+tsense+0.5n+edge} 0)

* write driver only inside the word line pulse
vwde    wde_in 0 pwl(0 0
+ {op1+50p} 0 {op1+50p+edge} {vdd} {op1+pulse-50p} {vdd} {op1+pulse-50p+edge} 0
+ {op2+50p} 0 {op2+50p+edge} {vdd} {op2+pulse-50p} {vdd} {op2+pulse-50p+edge} 0
+ {op5+50p} 0 {op5+50p+edge} {vdd} {op5+pulse-50p} {vdd} {op5+pulse-50p+edge} 0
+ {op6+50p} 0 {op6+50p+edge} {vdd} {op6+pulse-50p} {vdd} {op6+pulse-50p+edge} 0)

* data 1, 0, 0, 1 for the four writes, set 1 ns ahead
vd      d_in 0 pwl(0 0 {op1-1n} 0 {op1-1n+edge} {vdd} {op2-1n} {vdd} {op2-1n+edge} 0
+ {op6-1n} 0 {op6-1n+edge} {vdd})

* wake reset of the output latch
vclamp  clamp_in 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+edge} 0)

* ----------------------------------------------------------------------------
* Drivers on the bench supply
* ----------------------------------------------------------------------------
xbwl0    wl0    wl0_in   vddb vss sg13g2_buf_2
xbwl1    wl1    vss      vddb vss sg13g2_buf_2
xbwl2    wl2    vss      vddb vss sg13g2_buf_2
xbwl3    wl3    vss      vddb vss sg13g2_buf_2
xbwl4    wl4    vss      vddb vss sg13g2_buf_2
xbwl5    wl5    vss      vddb vss sg13g2_buf_2
xbwl6    wl6    vss      vddb vss sg13g2_buf_2
xbwl7    wl7    vss      vddb vss sg13g2_buf_2
xbwl8    wl8    vss      vddb vss sg13g2_buf_2
xbwl9    wl9    vss      vddb vss sg13g2_buf_2
xbwl10   wl10   vss      vddb vss sg13g2_buf_2
xbwl11   wl11   vss      vddb vss sg13g2_buf_2
xbwl12   wl12   vss      vddb vss sg13g2_buf_2
xbwl13   wl13   vss      vddb vss sg13g2_buf_2
xbwl14   wl14   vss      vddb vss sg13g2_buf_2
xbwl15   wl15   wl15_in  vddb vss sg13g2_buf_2
xbpch    pch_b  pch_in   vddb vss sg13g2_buf_2
xbiso    iso_b  iso_in   vddb vss sg13g2_buf_2
xbsae    sae    sae_in   vddb vss sg13g2_buf_2
xbwde    wde    wde_in   vddb vss sg13g2_buf_2
xbd      d      d_in     vddb vss sg13g2_buf_2
xbqclamp qclamp clamp_in vddb vss sg13g2_buf_2

* ----------------------------------------------------------------------------
* Column and loads
* ----------------------------------------------------------------------------
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b iso_b sae wde d qclamp q vdd vddp vss column

* rest of the two driven word lines: 30 access gates of the other columns and
* 6 fF of wire
xgate0   vss wl0   vss vss sg13_lv_nmos w=6u l=0.13u
xgate15  vss wl15  vss vss sg13_lv_nmos w=6u l=0.13u
cwire0   wl0   0 6f
cwire15  wl15  0 6f

* output load: a flip-flop input and 10 fF of wire
xflop   qflop vss q vddb vddb vss sg13g2_dfrbpq_1
cwireq  q 0 10f

* start each cell in the state opposite to its first write
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)=1 v(xcol.xcell15.q)=1 v(xcol.xcell15.qb)=0

* ----------------------------------------------------------------------------
* Analysis and measures
* ----------------------------------------------------------------------------
.save v(wl0) v(wl15) v(sae) v(q) v(xcol.bl) v(xcol.blb) v(xcol.sat) v(xcol.saf)
+ v(xcol.xcell0.q) v(xcol.xcell0.qb) v(xcol.xcell15.q) v(xcol.xcell15.qb)
.tran 5p 25.5n

* split at SAE in each read, signed so that a split the wrong way is negative
.meas tran bl_read3  find v(xcol.bl)  when v(sae)='vdd/2' rise=1
.meas tran blb_read3 find v(xcol.blb) when v(sae)='vdd/2' rise=1
.meas tran bl_read4  find v(xcol.bl)  when v(sae)='vdd/2' rise=2
.meas tran blb_read4 find v(xcol.blb) when v(sae)='vdd/2' rise=2
.meas tran bl_read7  find v(xcol.bl)  when v(sae)='vdd/2' rise=3
.meas tran blb_read7 find v(xcol.blb) when v(sae)='vdd/2' rise=3
.meas tran bl_read8  find v(xcol.bl)  when v(sae)='vdd/2' rise=4
.meas tran blb_read8 find v(xcol.blb) when v(sae)='vdd/2' rise=4
.meas tran split_mv param='1000*min(min(bl_read3-blb_read3, blb_read4-bl_read4), min(bl_read7-blb_read7, blb_read8-bl_read8))'

* Q just before the next operation: 1, 0, 1, 0 expected
.meas tran q_read3 find v(q) at={op3+2.5n}
.meas tran q_read4 find v(q) at={op4+2.5n}
.meas tran q_read7 find v(q) at={op7+2.5n}
.meas tran q_read8 find v(q) at={op8+2.5n}
.meas tran errors param='(q_read3 < vdd/2) + (q_read4 > vdd/2) + (q_read7 < vdd/2) + (q_read8 > vdd/2)'
.end
