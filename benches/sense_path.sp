toksum sense path, reads of a bitcell through the sense amplifier
* ----------------------------------------------------------------------------
* sense_path.sp  sense path of one column on a bitline pair
* ----------------------------------------------------------------------------

* sense enable delay after the word line input, corrected by the first pass
.param tsense = 0.25n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Each through 1 ohm. The sense cell has its own source, so that its read
* energy is read alone.
vsense  sense_src  0 pwl(0 0 0.5n {vdd})
rsense  sense_src  vddp_sense 1
vcolumn column_src 0 pwl(0 0 0.5n {vdd})
rcolumn column_src vddp 1
varray  array_src  0 pwl(0 0 0.5n {vdd})
rarray  array_src  vdd 1
vbench  bench_src  0 pwl(0 0 0.5n {vdd})
rbench  bench_src  vddb 1
vvss    vss 0 0

* ----------------------------------------------------------------------------
* Controls through kit buffers
* ----------------------------------------------------------------------------
* Cycles of 4 ns from 4 ns: write 1, read, read, write 0, read, read. In a
* read the word line is ended 0.1 ns after SAE and the precharge restarts
* 0.25 ns after SAE falls. ISO_B leads SAE, as in the control. In a write
* ISO_B falls with PCH_B, while the written bitline is still low, so that a
* write reaches the sense nodes.
.param c1 = 4n  c2 = 8n  c3 = 12n  c4 = 16n  c5 = 20n  c6 = 24n
.param s2 = 'c2+0.3n+tsense'  s3 = 'c3+0.3n+tsense'
.param s5 = 'c5+0.3n+tsense'  s6 = 'c6+0.3n+tsense'
.param e = 50p  high = 0.8n

vpch  pch_in 0 pwl(0 0
+ {c1+0.2n} 0 {c1+0.2n+e} {vdd} {c1+1.6n} {vdd} {c1+1.6n+e} 0
+ {c2+0.2n} 0 {c2+0.2n+e} {vdd} {s2+high+0.25n} {vdd} {s2+high+0.25n+e} 0
+ {c3+0.2n} 0 {c3+0.2n+e} {vdd} {s3+high+0.25n} {vdd} {s3+high+0.25n+e} 0
+ {c4+0.2n} 0 {c4+0.2n+e} {vdd} {c4+1.6n} {vdd} {c4+1.6n+e} 0
+ {c5+0.2n} 0 {c5+0.2n+e} {vdd} {s5+high+0.25n} {vdd} {s5+high+0.25n+e} 0
+ {c6+0.2n} 0 {c6+0.2n+e} {vdd} {s6+high+0.25n} {vdd} {s6+high+0.25n+e} 0)
viso  iso_in 0 pwl(0 0
+ {c1+0.1n} 0 {c1+0.1n+e} {vdd} {c1+1.6n} {vdd} {c1+1.6n+e} 0
+ {s2-20p} 0 {s2-20p+e} {vdd} {s2+high} {vdd} {s2+high+e} 0
+ {s3-20p} 0 {s3-20p+e} {vdd} {s3+high} {vdd} {s3+high+e} 0
+ {c4+0.1n} 0 {c4+0.1n+e} {vdd} {c4+1.6n} {vdd} {c4+1.6n+e} 0
+ {s5-20p} 0 {s5-20p+e} {vdd} {s5+high} {vdd} {s5+high+e} 0
+ {s6-20p} 0 {s6-20p+e} {vdd} {s6+high} {vdd} {s6+high+e} 0)
vsae  sae_in 0 pwl(0 0
+ {s2-20p} 0 {s2-20p+e} {vdd} {s2+high} {vdd} {s2+high+e} 0
+ {s3-20p} 0 {s3-20p+e} {vdd} {s3+high} {vdd} {s3+high+e} 0
+ {s5-20p} 0 {s5-20p+e} {vdd} {s5+high} {vdd} {s5+high+e} 0
+ {s6-20p} 0 {s6-20p+e} {vdd} {s6+high} {vdd} {s6+high+e} 0)
vwl   wl_in  0 pwl(0 0
+ {c1+0.4n} 0 {c1+0.4n+e} {vdd} {c1+1.4n} {vdd} {c1+1.4n+e} 0
+ {c2+0.3n} 0 {c2+0.3n+e} {vdd} {s2+0.1n} {vdd} {s2+0.1n+e} 0
+ {c3+0.3n} 0 {c3+0.3n+e} {vdd} {s3+0.1n} {vdd} {s3+0.1n+e} 0
+ {c4+0.4n} 0 {c4+0.4n+e} {vdd} {c4+1.4n} {vdd} {c4+1.4n+e} 0
+ {c5+0.3n} 0 {c5+0.3n+e} {vdd} {s5+0.1n} {vdd} {s5+0.1n+e} 0
+ {c6+0.3n} 0 {c6+0.3n+e} {vdd} {s6+0.1n} {vdd} {s6+0.1n+e} 0)
vwde  wde_in 0 pwl(0 0
+ {c1+0.3n} 0 {c1+0.3n+e} {vdd} {c1+1.5n} {vdd} {c1+1.5n+e} 0
+ {c4+0.3n} 0 {c4+0.3n+e} {vdd} {c4+1.5n} {vdd} {c4+1.5n+e} 0)
vdata data_in 0 pwl(0 0 {c1} 0 {c1+e} {vdd} {c4} {vdd} {c4+e} 0)
vclamp clamp_in 0 pwl(0 {vdd} 2n {vdd} {2n+e} 0)

xbpch   pch_b  pch_in   vddb vss sg13g2_buf_2
xbiso   iso_b  iso_in   vddb vss sg13g2_buf_2
xbsae   sae    sae_in   vddb vss sg13g2_buf_2
xbwl    wl     wl_in    vddb vss sg13g2_buf_2
xbwde   wde    wde_in   vddb vss sg13g2_buf_2
xbdata  d      data_in  vddb vss sg13g2_buf_2
xbclamp qclamp clamp_in vddb vss sg13g2_buf_2

* The global SAE line: other columns and wire, sized so that SAE rises in
* about 190 ps (10 to 90%) at ss, as at the macro's farthest column.
csaeline sae vss 30f
cisoline iso_b vss 15f
cwl      wl vss 6f

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------
* Word 0 and its bitline pair. The other 15 cells and the bitline wire are
* lumped, so that each bitline carries about 22 fF with the periphery.
xcell  wl bl blb vdd vss bitcell
cbl    bl  vss 15f
cblb   blb vss 15f
xpch   pch_b bl blb vddp precharge
xwrite wde d bl blb vddp vss write_driver

* ----------------------------------------------------------------------------
* Sense path and its load
* ----------------------------------------------------------------------------
xsense sae iso_b pch_b bl blb qclamp q vddp_sense vss sense_amp
* estimated wire of the drawn sense nodes
cwsat  xsense.sat vss 6f
cwsaf  xsense.saf vss 6f
xflop  qflop vss q vddb vddb vss sg13g2_dfrbpq_1
cwireq q vss 10f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.save v(sae) v(bl) v(blb) v(q) v(xsense.sat) v(xsense.saf) v(wl) v(iso_b) v(pch_b)
+ v(sense_src) i(vsense)

.control
* SAE is moved until the read of 1 sees 150 mV of bitline split as SAE
* crosses half supply, by bisection on the first read alone.
let target = 0.15
let early = 0
let late = 0.6e-9
let trial = 0
while trial < 7
  let guess = (early + late) / 2
  alterparam tsense = $&guess
  reset
  tran 2e-12 9.4e-9
  let supply = v(sense_src)[length(v(sense_src)) - 1]
  let half = supply / 2
  let split = v(bl) - v(blb)
  meas tran trial_sae when v(sae)=$&half rise=1
  meas tran trial_split find split at=trial_sae
  if trial_split gt target
    let late = guess
  else
    let early = guess
  end
  let trial = trial + 1
end
let guess = (early + late) / 2
alterparam tsense = $&guess
reset
tran 2e-12 28e-9
echo "tsense = $&guess"

* Figures
let supply = v(sense_src)[length(v(sense_src)) - 1]
let half = supply / 2
let low = 0.1 * supply
let upper = 0.9 * supply
let split = v(bl) - v(blb)
meas tran sae_one  when v(sae)=$&half rise=1
meas tran iso_one  when v(iso_b)=$&half rise=1 from=8n
meas tran iso_zero when v(iso_b)=$&half rise=1 from=20n
meas tran sae_zero when v(sae)=$&half rise=3
meas tran sae_low  when v(sae)=$&low  rise=1
meas tran sae_high when v(sae)=$&upper rise=1
meas tran q_rise   when v(q)=$&half rise=1 from=8n
meas tran q_fall   when v(q)=$&half fall=1 from=20n
meas tran split_one  find split at=sae_one
meas tran split_zero find split at=sae_zero
meas tran split_iso  find split at=iso_one
let sense_split = v(xsense.sat) - v(xsense.saf)
meas tran sense_one find sense_split at=sae_one
meas tran sense_zero find sense_split at=sae_zero
meas tran winner_one  min v(xsense.sat) from=8n to=12n
meas tran winner_two  min v(xsense.sat) from=12n to=16n
meas tran winner_three min v(xsense.saf) from=20n to=24n
meas tran winner_four  min v(xsense.saf) from=24n to=28n
meas tran q_write  min v(q) from=16n to=20n
meas tran q_same_one  min v(q) from=12n to=16n
meas tran q_same_zero max v(q) from=24n to=28n
meas tran q_end_one  find v(q) at=15.9n
meas tran q_end_zero find v(q) at=27.9n
meas tran charge_change integ i(vsense) from=8n to=12n
meas tran charge_same   integ i(vsense) from=12n to=16n
meas tran charge_change_zero integ i(vsense) from=20n to=24n
meas tran charge_same_zero   integ i(vsense) from=24n to=28n

let sae_to_q_rise_ps = (q_rise - sae_one) * 1e12
let sae_to_q_fall_ps = (q_fall - sae_zero) * 1e12
let sae_rise_ps = (sae_high - sae_low) * 1e12
let split_one_mv = split_one * 1e3
let split_zero_mv = -split_zero * 1e3
let winner_low = winner_one
if winner_two lt winner_low
  let winner_low = winner_two
end
if winner_three lt winner_low
  let winner_low = winner_three
end
if winner_four lt winner_low
  let winner_low = winner_four
end
let winner_low_mv = winner_low * 1e3
let errors = (q_end_one lt half) + (q_end_zero gt half) + (q_write lt half)
let q_disturb = supply - q_same_one
if q_same_zero gt q_disturb
  let q_disturb = q_same_zero
end
let q_disturb_mv = q_disturb * 1e3
let energy_read_change_fj = -(charge_change + charge_change_zero) / 2 * supply * 1e15
let energy_read_same_fj = -(charge_same + charge_same_zero) / 2 * supply * 1e15
echo "sae_to_q_rise_ps = $&sae_to_q_rise_ps"
echo "sae_to_q_fall_ps = $&sae_to_q_fall_ps"
echo "sae_rise_ps = $&sae_rise_ps"
echo "split_one_mv = $&split_one_mv"
echo "split_zero_mv = $&split_zero_mv"
let split_iso_mv = split_iso * 1e3
echo "split_iso_mv = $&split_iso_mv"
let sense_split_mv = sense_one * 1e3
echo "sense_split_mv = $&sense_split_mv"
echo "winner_low_mv = $&winner_low_mv"
echo "q_disturb_mv = $&q_disturb_mv"
echo "errors = $&errors"
echo "energy_read_change_fj = $&energy_read_change_fj"
echo "energy_read_same_fj = $&energy_read_same_fj"
.endc
.end
