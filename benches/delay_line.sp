delay line bench, one read at every trim code
* ----------------------------------------------------------------------------
* delay_line.sp  sense-enable delay from START
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvddp    vddp    0 {vdd}
vvdd     vdd     0 {vdd}
vvddb    vddb    0 {vdd}
vvss     vss     0 0

* ----------------------------------------------------------------------------
* Control under test
* ----------------------------------------------------------------------------
.include ../macro/control.spice

xctl     clk ce we a0 a1 a2 a3 b0 b1 b2 b3
+        d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+        trim0 trim1 trim2 clamp ar0 ar1 ar2 ar3 br0 br1 br2 br3
+        dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15
+        wle pch_b iso_b sae wde vddp vdd vss control

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Gate equivalents at 1.69 fF/um (nMOS) and 1.44 fF/um (pMOS), L = 0.13 um.
* precharge, 16 x 8 fF of pMOS gates
xlpch    vddp pch_b vddp vddp sg13_lv_pmos w=88u l=0.13u ng=8
* isolation, 16 x 5 fF of pMOS gates
xliso    vddp iso_b vddp vddp sg13_lv_pmos w=56u l=0.13u ng=8
* sense amplifier tails and output latch gates, 16 x (8 um nMOS, 0.6 um pMOS)
xlsae    vss  sae   vss  vss  sg13_lv_nmos w=128u l=0.13u ng=16
xlsaep   vddp sae   vddp vddp sg13_lv_pmos w=9.6u l=0.13u ng=2
* write drivers, 16 x 3 fF
xlwde    vss  wde   vss  vss  sg13_lv_nmos w=28u l=0.13u ng=4
* row match gates, 16 x (1.6 um nMOS, 0.6 um pMOS), beside the replica row
xlwle    vss  wle   vss  vss  sg13_lv_nmos w=25.6u l=0.13u ng=4
xlwlep   vddp wle   vddp vddp sg13_lv_pmos w=9.6u l=0.13u ng=2
* predecode inputs, 10 fF each
xlar0    vss  ar0   vss  vss  sg13_lv_nmos w=6u l=0.13u ng=2
xlar1    vss  ar1   vss  vss  sg13_lv_nmos w=6u l=0.13u ng=2
xlar2    vss  ar2   vss  vss  sg13_lv_nmos w=6u l=0.13u ng=2
xlar3    vss  ar3   vss  vss  sg13_lv_nmos w=6u l=0.13u ng=2
xlbr0    vss  br0   vss  vss  sg13_lv_nmos w=6u l=0.13u ng=2
xlbr1    vss  br1   vss  vss  sg13_lv_nmos w=6u l=0.13u ng=2
xlbr2    vss  br2   vss  vss  sg13_lv_nmos w=6u l=0.13u ng=2
xlbr3    vss  br3   vss  vss  sg13_lv_nmos w=6u l=0.13u ng=2
* write driver data inputs, 3 fF each
xldr0    vss  dr0   vss  vss  sg13_lv_nmos w=1.8u l=0.13u
xldr1    vss  dr1   vss  vss  sg13_lv_nmos w=1.8u l=0.13u
xldr2    vss  dr2   vss  vss  sg13_lv_nmos w=1.8u l=0.13u
xldr3    vss  dr3   vss  vss  sg13_lv_nmos w=1.8u l=0.13u
xldr4    vss  dr4   vss  vss  sg13_lv_nmos w=1.8u l=0.13u
xldr5    vss  dr5   vss  vss  sg13_lv_nmos w=1.8u l=0.13u
xldr6    vss  dr6   vss  vss  sg13_lv_nmos w=1.8u l=0.13u
xldr7    vss  dr7   vss  vss  sg13_lv_nmos w=1.8u l=0.13u
xldr8    vss  dr8   vss  vss  sg13_lv_nmos w=1.8u l=0.13u
xldr9    vss  dr9   vss  vss  sg13_lv_nmos w=1.8u l=0.13u
xldr10   vss  dr10  vss  vss  sg13_lv_nmos w=1.8u l=0.13u
xldr11   vss  dr11  vss  vss  sg13_lv_nmos w=1.8u l=0.13u
xldr12   vss  dr12  vss  vss  sg13_lv_nmos w=1.8u l=0.13u
xldr13   vss  dr13  vss  vss  sg13_lv_nmos w=1.8u l=0.13u
xldr14   vss  dr14  vss  vss  sg13_lv_nmos w=1.8u l=0.13u
xldr15   vss  dr15  vss  vss  sg13_lv_nmos w=1.8u l=0.13u

* ----------------------------------------------------------------------------
* Inputs through kit buffers
* ----------------------------------------------------------------------------
xbclk    clk     sclk    vddb vss sg13g2_buf_2
xbce     ce      sce     vddb vss sg13g2_buf_2
xbwe     we      swe     vddb vss sg13g2_buf_2
xbclamp  clamp   sclamp  vddb vss sg13g2_buf_2
xbtrim0  trim0   strim0  vddb vss sg13g2_buf_2
xbtrim1  trim1   strim1  vddb vss sg13g2_buf_2
xbtrim2  trim2   strim2  vddb vss sg13g2_buf_2
xba0     a0      sa0     vddb vss sg13g2_buf_2
xba1     a1      sa1     vddb vss sg13g2_buf_2
xba2     a2      sa2     vddb vss sg13g2_buf_2
xba3     a3      sa3     vddb vss sg13g2_buf_2
xbb0     b0      sb0     vddb vss sg13g2_buf_2
xbb1     b1      sb1     vddb vss sg13g2_buf_2
xbb2     b2      sb2     vddb vss sg13g2_buf_2
xbb3     b3      sb3     vddb vss sg13g2_buf_2
xbd0     d0      sd0     vddb vss sg13g2_buf_2
xbd1     d1      sd1     vddb vss sg13g2_buf_2
xbd2     d2      sd2     vddb vss sg13g2_buf_2
xbd3     d3      sd3     vddb vss sg13g2_buf_2
xbd4     d4      sd4     vddb vss sg13g2_buf_2
xbd5     d5      sd5     vddb vss sg13g2_buf_2
xbd6     d6      sd6     vddb vss sg13g2_buf_2
xbd7     d7      sd7     vddb vss sg13g2_buf_2
xbd8     d8      sd8     vddb vss sg13g2_buf_2
xbd9     d9      sd9     vddb vss sg13g2_buf_2
xbd10    d10     sd10    vddb vss sg13g2_buf_2
xbd11    d11     sd11    vddb vss sg13g2_buf_2
xbd12    d12     sd12    vddb vss sg13g2_buf_2
xbd13    d13     sd13    vddb vss sg13g2_buf_2
xbd14    d14     sd14    vddb vss sg13g2_buf_2
xbd15    d15     sd15    vddb vss sg13g2_buf_2

vsclk    sclk    0 pwl(0 0 3n 0 3.05n {vdd} 5.5n {vdd} 5.55n 0 8n 0 8.05n {vdd} 10.5n {vdd}
+ 10.55n 0 13n 0 13.05n {vdd} 15.5n {vdd} 15.55n 0 18n 0 18.05n {vdd} 20.5n {vdd} 20.55n 0 23n 0
+ 23.05n {vdd} 25.5n {vdd} 25.55n 0 28n 0 28.05n {vdd} 30.5n {vdd} 30.55n 0 33n 0 33.05n {vdd}
+ 35.5n {vdd} 35.55n 0 38n 0 38.05n {vdd} 40.5n {vdd} 40.55n 0)
vsce     sce     0 pwl(0 0 0.5n 0 0.55n {vdd})
vswe     swe     0 pwl(0 0)
vsclamp  sclamp  0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vstrim0  strim0  0 pwl(0 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 15.5n 0 15.55n {vdd} 20.5n {vdd}
+ 20.55n 0 25.5n 0 25.55n {vdd} 30.5n {vdd} 30.55n 0 35.5n 0 35.55n {vdd})
vstrim1  strim1  0 pwl(0 0 10.5n 0 10.55n {vdd} 20.5n {vdd} 20.55n 0 30.5n 0 30.55n {vdd})
vstrim2  strim2  0 pwl(0 0 20.5n 0 20.55n {vdd})
vsa0     sa0     0 pwl(0 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 15.5n 0 15.55n {vdd} 20.5n {vdd}
+ 20.55n 0 25.5n 0 25.55n {vdd} 30.5n {vdd} 30.55n 0 35.5n 0 35.55n {vdd})
vsa1     sa1     0 pwl(0 0 10.5n 0 10.55n {vdd} 20.5n {vdd} 20.55n 0 30.5n 0 30.55n {vdd})
vsa2     sa2     0 pwl(0 0 20.5n 0 20.55n {vdd})
vsa3     sa3     0 pwl(0 0)
vsb0     sb0     0 pwl(0 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 15.5n 0 15.55n {vdd} 20.5n {vdd}
+ 20.55n 0 25.5n 0 25.55n {vdd} 30.5n {vdd} 30.55n 0 35.5n 0 35.55n {vdd})
vsb1     sb1     0 pwl(0 0 0.5n 0 0.55n {vdd} 10.5n {vdd} 10.55n 0 20.5n 0 20.55n {vdd} 30.5n {vdd}
+ 30.55n 0)
vsb2     sb2     0 pwl(0 0 5.5n 0 5.55n {vdd} 15.5n {vdd} 15.55n 0 20.5n 0 20.55n {vdd} 25.5n {vdd}
+ 25.55n 0 35.5n 0 35.55n {vdd})
vsb3     sb3     0 pwl(0 0 10.5n 0 10.55n {vdd} 15.5n {vdd} 15.55n 0 25.5n 0 25.55n {vdd}
+ 30.5n {vdd} 30.55n 0)
vsd0     sd0     0 pwl(0 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 15.5n 0 15.55n {vdd} 20.5n {vdd}
+ 20.55n 0 25.5n 0 25.55n {vdd} 30.5n {vdd} 30.55n 0 35.5n 0 35.55n {vdd})
vsd1     sd1     0 pwl(0 0 0.5n 0 0.55n {vdd} 10.5n {vdd} 10.55n 0 20.5n 0 20.55n {vdd} 30.5n {vdd}
+ 30.55n 0)
vsd2     sd2     0 pwl(0 0 20.5n 0 20.55n {vdd})
vsd3     sd3     0 pwl(0 0 0.5n 0 0.55n {vdd})
vsd4     sd4     0 pwl(0 0 0.5n 0 0.55n {vdd})
vsd5     sd5     0 pwl(0 0)
vsd6     sd6     0 pwl(0 0 0.5n 0 0.55n {vdd})
vsd7     sd7     0 pwl(0 0)
vsd8     sd8     0 pwl(0 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 15.5n 0 15.55n {vdd} 20.5n {vdd}
+ 20.55n 0 25.5n 0 25.55n {vdd} 30.5n {vdd} 30.55n 0 35.5n 0 35.55n {vdd})
vsd9     sd9     0 pwl(0 0 10.5n 0 10.55n {vdd} 20.5n {vdd} 20.55n 0 30.5n 0 30.55n {vdd})
vsd10    sd10    0 pwl(0 0 0.5n 0 0.55n {vdd} 20.5n {vdd} 20.55n 0)
vsd11    sd11    0 pwl(0 0 0.5n 0 0.55n {vdd})
vsd12    sd12    0 pwl(0 0 0.5n 0 0.55n {vdd})
vsd13    sd13    0 pwl(0 0 0.5n 0 0.55n {vdd})
vsd14    sd14    0 pwl(0 0)
vsd15    sd15    0 pwl(0 0)

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Reads follow each other at 5 ns, each at the next code, so every read also
* starts from the return of the one before.
vref     ref     0 {vdd/2}

.save v(ref) v(clk) v(ar0) v(wle) v(sae) v(xctl.rwl) v(xctl.start)
.tran 20p 43n

.control
run
let half     = v(ref)[0]
let step_min = 1e3
let step_max = 0
let code     = 0
while code < 8
  let start = 3e-9 + 5e-9 * code - 1e-9
  meas tran wlerwl trig v(wle) val=$&half rise=1 td=$&start targ v(xctl.rwl) val=$&half rise=1 td=$&start > /dev/null
  meas tran startsae trig v(xctl.start) val=$&half rise=1 td=$&start targ v(sae) val=$&half rise=1 td=$&start > /dev/null
  meas tran back trig v(xctl.start) val=$&half fall=1 td=$&start targ v(sae) val=$&half fall=1 td=$&start > /dev/null
  let start_to_sae = startsae * 1e12
  let line_return = back * 1e12
  echo "start_to_sae_ps_code$&code = $&start_to_sae"
  echo "line_return_ps_code$&code = $&line_return"
  if code > 0
    let step = start_to_sae - previous
    if step < step_min
      let step_min = step
    end
    if step > step_max
      let step_max = step
    end
  else
    let wle_to_rwl = wlerwl * 1e12
  end
  let previous = start_to_sae
  let code = code + 1
end
* registers, AR0 rises at the second edge and falls at the third
let second = 7e-9
let third  = 12e-9
meas tran clkq1 trig v(clk) val=$&half rise=1 td=$&second targ v(ar0) val=$&half rise=1 td=$&second > /dev/null
meas tran clkq0 trig v(clk) val=$&half rise=1 td=$&third targ v(ar0) val=$&half fall=1 td=$&third > /dev/null
let clk_to_q_rise = clkq1 * 1e12
let clk_to_q_fall = clkq0 * 1e12
echo "clk_to_q_ps_rise = $&clk_to_q_rise"
echo "clk_to_q_ps_fall = $&clk_to_q_fall"
echo "wle_to_rwl_ps = $&wle_to_rwl"
echo "step_ps_min = $&step_min"
echo "step_ps_max = $&step_max"
.endc
.end
