toksum sense amplifier offset
* ----------------------------------------------------------------------------
* offset.sp  input offset of the sense amplifier, by bisection
* ----------------------------------------------------------------------------

* differential input and its common level
* The common level sits 50 mV under VDD, where the bitlines are at SAE.
.param split  = 0
.param common = 'vdd-0.05'

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvddp  vddp 0 {vdd}
vvddb  vddb 0 {vdd}
vvss   vss  0 0

* ----------------------------------------------------------------------------
* Bitlines
* ----------------------------------------------------------------------------
* Each bitline leaves VDD after the precharge turns off and settles at its
* level through 5 kOhm long before SAE.
vbl    bl_source  0 pwl(0 {vdd} 0.6n {vdd} 1.2n {common+split/2})
vblb   blb_source 0 pwl(0 {vdd} 0.6n {vdd} 1.2n {common-split/2})
rbl    bl_source  bl  5k
rblb   blb_source blb 5k

* 17 fF is the column's bitline without the sense amplifier (16 cells, precharge,
* write driver and 10 fF of wire), from an AC run of the column at tt near VDD.
cbl    bl  0 17f
cblb   blb 0 17f

* ----------------------------------------------------------------------------
* Controls through kit buffers
* ----------------------------------------------------------------------------
vpch   pch_in 0 pwl(0 0 0.5n 0 0.55n {vdd})
viso   iso_in 0 pwl(0 0 2.5n 0 2.55n {vdd})
vsae   sae_in 0 pwl(0 0 2.5n 0 2.55n {vdd})
xbpch  pch_b  pch_in vddb vss sg13g2_buf_2
xbiso  iso_b  iso_in vddb vss sg13g2_buf_2
xbsae  sae    sae_in vddb vss sg13g2_buf_2

* ----------------------------------------------------------------------------
* Sense amplifier and its load
* ----------------------------------------------------------------------------
xsense sae iso_b pch_b bl blb vss q vddp vss sense_amp
cwsat  xsense.sat 0 6f
cwsaf  xsense.saf 0 6f
xflop  qflop vss q vddb vddb vss sg13g2_dfrbpq_1
cwireq q 0 10f

* ----------------------------------------------------------------------------
* Bisection
* ----------------------------------------------------------------------------
* A read of 1 (SAT high) means the split is above the offset. The mismatch
* sample is drawn once for the run and survives alterparam and reset.
.control
let low  = -0.05
let high = 0.05
let step = 0
while step < 13
  let middle = (low + high) / 2
  alterparam split = $&middle
  reset
  tran 5p 3.2n
  let last = length(v(xsense.sat)) - 1
  if v(xsense.sat)[last] > v(xsense.saf)[last]
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset = 500 * (low + high)
echo "offset_mv = $&offset"
.endc
.end
