toksum column bench
* ----------------------------------------------------------------------------
* column.sp  one bit column written and read alone
* ----------------------------------------------------------------------------

.include ../macro/column.spice

* cycle starts, edge, write pulse and word line to SAE
* tsense puts the word line 50% point 300 ps ahead of SAE 50% at tt, through
* the buffers and the word line load below.
.param edge   = 50p
.param pulse  = 0.6n
.param tsense = 0.31n
.param write1 = 1.5n  write2 = 4.5n  read1 = 7.5n  read2 = 10.5n  write3 = 13.5n  read3 = 16.5n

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
* rows 0, 1 and 2: written, then read
vwl0    wl0_in 0 pwl(0 0 {write1} 0 {write1+edge} {vdd} {write1+pulse} {vdd} {write1+pulse+edge} 0
+ {read1} 0 {read1+edge} {vdd} {read1+tsense} {vdd} {read1+tsense+edge} 0)
vwl1    wl1_in 0 pwl(0 0 {write2} 0 {write2+edge} {vdd} {write2+pulse} {vdd} {write2+pulse+edge} 0
+ {read2} 0 {read2+edge} {vdd} {read2+tsense} {vdd} {read2+tsense+edge} 0)
vwl2    wl2_in 0 pwl(0 0 {write3} 0 {write3+edge} {vdd} {write3+pulse} {vdd} {write3+pulse+edge} 0
+ {read3} 0 {read3+edge} {vdd} {read3+tsense} {vdd} {read3+tsense+edge} 0)

* precharge off from the word line rise to the end of each access
vpch    pch_in 0 pwl(0 0
+ {write1} 0 {write1+edge} {vdd} {write1+pulse+0.1n} {vdd} {write1+pulse+0.1n+edge} 0
+ {write2} 0 {write2+edge} {vdd} {write2+pulse+0.1n} {vdd} {write2+pulse+0.1n+edge} 0
+ {read1} 0 {read1+edge} {vdd} {read1+tsense+0.6n} {vdd} {read1+tsense+0.6n+edge} 0
+ {read2} 0 {read2+edge} {vdd} {read2+tsense+0.6n} {vdd} {read2+tsense+0.6n+edge} 0
+ {write3} 0 {write3+edge} {vdd} {write3+pulse+0.1n} {vdd} {write3+pulse+0.1n+edge} 0
+ {read3} 0 {read3+edge} {vdd} {read3+tsense+0.6n} {vdd} {read3+tsense+0.6n+edge} 0)

* isolation off through every write and from SAE onward in a read
viso    iso_in 0 pwl(0 0
+ {write1} 0 {write1+edge} {vdd} {write1+pulse+0.1n} {vdd} {write1+pulse+0.1n+edge} 0
+ {write2} 0 {write2+edge} {vdd} {write2+pulse+0.1n} {vdd} {write2+pulse+0.1n+edge} 0
+ {read1+tsense} 0 {read1+tsense+edge} {vdd} {read1+tsense+0.6n} {vdd} {read1+tsense+0.6n+edge} 0
+ {read2+tsense} 0 {read2+tsense+edge} {vdd} {read2+tsense+0.6n} {vdd} {read2+tsense+0.6n+edge} 0
+ {write3} 0 {write3+edge} {vdd} {write3+pulse+0.1n} {vdd} {write3+pulse+0.1n+edge} 0
+ {read3+tsense} 0 {read3+tsense+edge} {vdd} {read3+tsense+0.6n} {vdd} {read3+tsense+0.6n+edge} 0)

* SAE ends each read, the word line falls with it
vsae    sae_in 0 pwl(0 0
+ {read1+tsense} 0 {read1+tsense+edge} {vdd} {read1+tsense+0.5n} {vdd} {read1+tsense+0.5n+edge} 0
+ {read2+tsense} 0 {read2+tsense+edge} {vdd} {read2+tsense+0.5n} {vdd} {read2+tsense+0.5n+edge} 0
+ {read3+tsense} 0 {read3+tsense+edge} {vdd} {read3+tsense+0.5n} {vdd} {read3+tsense+0.5n+edge} 0)

* write driver only inside the word line pulse
vwde    wde_in 0 pwl(0 0
+ {write1+50p} 0 {write1+50p+edge} {vdd} {write1+pulse-50p} {vdd} {write1+pulse-50p+edge} 0
+ {write2+50p} 0 {write2+50p+edge} {vdd} {write2+pulse-50p} {vdd} {write2+pulse-50p+edge} 0
+ {write3+50p} 0 {write3+50p+edge} {vdd} {write3+pulse-50p} {vdd} {write3+pulse-50p+edge} 0)

* data 1, 0, 1 for the three writes, set 1 ns ahead
vd      d_in 0 pwl(0 0 {write1-1n} 0 {write1-1n+edge} {vdd} {write2-1n} {vdd} {write2-1n+edge} 0
+ {write3-1n} 0 {write3-1n+edge} {vdd})

* wake reset of the output latch
vclamp  clamp_in 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+edge} 0)

* ----------------------------------------------------------------------------
* Drivers on the bench supply
* ----------------------------------------------------------------------------
xbwl0   wl0    wl0_in   vddb vss sg13g2_buf_2
xbwl1   wl1    wl1_in   vddb vss sg13g2_buf_2
xbwl2   wl2    wl2_in   vddb vss sg13g2_buf_2
xbwl3   wl3    vss      vddb vss sg13g2_buf_2
xbwl4   wl4    vss      vddb vss sg13g2_buf_2
xbwl5   wl5    vss      vddb vss sg13g2_buf_2
xbwl6   wl6    vss      vddb vss sg13g2_buf_2
xbwl7   wl7    vss      vddb vss sg13g2_buf_2
xbwl8   wl8    vss      vddb vss sg13g2_buf_2
xbwl9   wl9    vss      vddb vss sg13g2_buf_2
xbwl10  wl10   vss      vddb vss sg13g2_buf_2
xbwl11  wl11   vss      vddb vss sg13g2_buf_2
xbwl12  wl12   vss      vddb vss sg13g2_buf_2
xbwl13  wl13   vss      vddb vss sg13g2_buf_2
xbwl14  wl14   vss      vddb vss sg13g2_buf_2
xbwl15  wl15   vss      vddb vss sg13g2_buf_2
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

* rest of each word line: 30 access gates of the other columns and 6 fF of wire
xgate0   vss wl0   vss vss sg13_lv_nmos w=6u l=0.13u
xgate1   vss wl1   vss vss sg13_lv_nmos w=6u l=0.13u
xgate2   vss wl2   vss vss sg13_lv_nmos w=6u l=0.13u
xgate3   vss wl3   vss vss sg13_lv_nmos w=6u l=0.13u
xgate4   vss wl4   vss vss sg13_lv_nmos w=6u l=0.13u
xgate5   vss wl5   vss vss sg13_lv_nmos w=6u l=0.13u
xgate6   vss wl6   vss vss sg13_lv_nmos w=6u l=0.13u
xgate7   vss wl7   vss vss sg13_lv_nmos w=6u l=0.13u
xgate8   vss wl8   vss vss sg13_lv_nmos w=6u l=0.13u
xgate9   vss wl9   vss vss sg13_lv_nmos w=6u l=0.13u
xgate10  vss wl10  vss vss sg13_lv_nmos w=6u l=0.13u
xgate11  vss wl11  vss vss sg13_lv_nmos w=6u l=0.13u
xgate12  vss wl12  vss vss sg13_lv_nmos w=6u l=0.13u
xgate13  vss wl13  vss vss sg13_lv_nmos w=6u l=0.13u
xgate14  vss wl14  vss vss sg13_lv_nmos w=6u l=0.13u
xgate15  vss wl15  vss vss sg13_lv_nmos w=6u l=0.13u
cwire0   wl0   0 6f
cwire1   wl1   0 6f
cwire2   wl2   0 6f
cwire3   wl3   0 6f
cwire4   wl4   0 6f
cwire5   wl5   0 6f
cwire6   wl6   0 6f
cwire7   wl7   0 6f
cwire8   wl8   0 6f
cwire9   wl9   0 6f
cwire10  wl10  0 6f
cwire11  wl11  0 6f
cwire12  wl12  0 6f
cwire13  wl13  0 6f
cwire14  wl14  0 6f
cwire15  wl15  0 6f

* output load: a flip-flop input and 10 fF of wire
xflop   qflop vss q vddb vddb vss sg13g2_dfrbpq_1
cwireq  q 0 10f

* start each written row in the opposite state so that every write flips it
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)=1 v(xcol.xcell1.q)=1 v(xcol.xcell1.qb)=0
+ v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)=1

* ----------------------------------------------------------------------------
* Analysis and measures
* ----------------------------------------------------------------------------
.save v(wl0) v(wl1) v(wl2) v(pch_b) v(sae) v(q) v(xcol.bl) v(xcol.blb) v(xcol.sat) v(xcol.saf)
+ v(xcol.xcell0.q) v(xcol.xcell0.qb) v(xcol.xcell1.q) v(xcol.xcell1.qb) v(xcol.xcell2.q) v(xcol.xcell2.qb)
.tran 5p 19.5n

* word line and SAE at 50%
.meas tran wl_write1 when v(wl0)='vdd/2' rise=1
.meas tran wl_write2 when v(wl1)='vdd/2' rise=1
.meas tran wl_write3 when v(wl2)='vdd/2' rise=1
.meas tran wl_read1  when v(wl0)='vdd/2' rise=2
.meas tran sae_read1 when v(sae)='vdd/2' rise=1
.meas tran sae_read2 when v(sae)='vdd/2' rise=2
.meas tran sae_read3 when v(sae)='vdd/2' rise=3
.meas tran wl_to_sae_ps param='(sae_read1-wl_read1)*1e12'

* split at SAE, signed so that a split the wrong way is negative
.meas tran bl_read1  find v(xcol.bl)  when v(sae)='vdd/2' rise=1
.meas tran blb_read1 find v(xcol.blb) when v(sae)='vdd/2' rise=1
.meas tran bl_read2  find v(xcol.bl)  when v(sae)='vdd/2' rise=2
.meas tran blb_read2 find v(xcol.blb) when v(sae)='vdd/2' rise=2
.meas tran bl_read3  find v(xcol.bl)  when v(sae)='vdd/2' rise=3
.meas tran blb_read3 find v(xcol.blb) when v(sae)='vdd/2' rise=3
.meas tran split_mv param='1000*min(min(bl_read1-blb_read1, blb_read2-bl_read2), bl_read3-blb_read3)'

* sense time, SAE to the falling latch node
.meas tran saf_read1 when v(xcol.saf)='vdd/2' fall=1 td={read1}
.meas tran sat_read2 when v(xcol.sat)='vdd/2' fall=1 td={read2}
.meas tran saf_read3 when v(xcol.saf)='vdd/2' fall=1 td={read3}
.meas tran sense_ps param='1e12*max(max(saf_read1-sae_read1, sat_read2-sae_read2), saf_read3-sae_read3)'

* Q delay from SAE, Q rises, falls and rises again
.meas tran q_read1 when v(q)='vdd/2' rise=1 td={read1}
.meas tran q_read2 when v(q)='vdd/2' fall=1 td={read2}
.meas tran q_read3 when v(q)='vdd/2' rise=1 td={read3}
.meas tran q_delay_ps param='1e12*max(max(q_read1-sae_read1, q_read2-sae_read2), q_read3-sae_read3)'

* write time, word line to the cell nodes crossing
.meas tran flip_write1 when v(xcol.xcell0.q)=v(xcol.xcell0.qb) rise=1
.meas tran flip_write2 when v(xcol.xcell1.q)=v(xcol.xcell1.qb) fall=1
.meas tran flip_write3 when v(xcol.xcell2.q)=v(xcol.xcell2.qb) rise=1
.meas tran write_ps param='1e12*max(max(flip_write1-wl_write1, flip_write2-wl_write2), flip_write3-wl_write3)'

* precharge of BL after the second write drove it to VSS
.meas tran pch_write2 when v(pch_b)='vdd/2' fall=2
.meas tran bl_restored when v(xcol.bl)='vdd-0.03' rise=1 td={write2+pulse}
.meas tran restore_ps param='1e12*(bl_restored-pch_write2)'

* data read back and Q held through the third write
.meas tran q_after1 find v(q) at={read2-0.5n}
.meas tran q_after2 find v(q) at={write3-0.5n}
.meas tran q_after3 find v(q) at={read3+2.5n}
.meas tran q_write3 max v(q) from={write3-0.5n} to={read3}
.meas tran hold_mv param='1000*q_write3'
.meas tran errors param='(q_after1 < vdd/2) + (q_after2 > vdd/2) + (q_after3 < vdd/2) + (q_write3 > vdd/2)'
.end
