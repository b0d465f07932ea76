control bench, read, write and read at every trim code
* ----------------------------------------------------------------------------
* control.sp  control timing at 5 ns cycles and each code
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

vsclk    sclk    0 pwl(0 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0 8n 0 8.05n {vdd} 9n {vdd} 9.05n 0
+ 13n 0 13.05n {vdd} 14n {vdd} 14.05n 0 18n 0 18.05n {vdd} 22n {vdd} 22.05n 0 23n 0 23.05n {vdd}
+ 27n {vdd} 27.05n 0 28n 0 28.05n {vdd} 32n {vdd} 32.05n 0 33n 0 33.05n {vdd} 34n {vdd} 34.05n 0
+ 38n 0 38.05n {vdd} 39n {vdd} 39.05n 0 43n 0 43.05n {vdd} 44n {vdd} 44.05n 0 48n 0 48.05n {vdd}
+ 52n {vdd} 52.05n 0 53n 0 53.05n {vdd} 57n {vdd} 57.05n 0 58n 0 58.05n {vdd} 62n {vdd} 62.05n 0
+ 63n 0 63.05n {vdd} 64n {vdd} 64.05n 0 68n 0 68.05n {vdd} 69n {vdd} 69.05n 0 73n 0 73.05n {vdd}
+ 74n {vdd} 74.05n 0 78n 0 78.05n {vdd} 82n {vdd} 82.05n 0 83n 0 83.05n {vdd} 87n {vdd} 87.05n 0
+ 88n 0 88.05n {vdd} 92n {vdd} 92.05n 0 93n 0 93.05n {vdd} 94n {vdd} 94.05n 0 98n 0 98.05n {vdd}
+ 99n {vdd} 99.05n 0 103n 0 103.05n {vdd} 104n {vdd} 104.05n 0 108n 0 108.05n {vdd} 112n {vdd}
+ 112.05n 0 113n 0 113.05n {vdd} 117n {vdd} 117.05n 0 118n 0 118.05n {vdd} 122n {vdd} 122.05n 0)
vsce     sce     0 pwl(0 0 0.5n 0 0.55n {vdd})
vswe     swe     0 pwl(0 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 20.5n 0 20.55n {vdd} 25.5n {vdd}
+ 25.55n 0 35.5n 0 35.55n {vdd} 40.5n {vdd} 40.55n 0 50.5n 0 50.55n {vdd} 55.5n {vdd} 55.55n 0
+ 65.5n 0 65.55n {vdd} 70.5n {vdd} 70.55n 0 80.5n 0 80.55n {vdd} 85.5n {vdd} 85.55n 0 95.5n 0
+ 95.55n {vdd} 100.5n {vdd} 100.55n 0 110.5n 0 110.55n {vdd} 115.5n {vdd} 115.55n 0)
vsclamp  sclamp  0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vstrim0  strim0  0 pwl(0 0 15.5n 0 15.55n {vdd} 30.5n {vdd} 30.55n 0 45.5n 0 45.55n {vdd}
+ 60.5n {vdd} 60.55n 0 75.5n 0 75.55n {vdd} 90.5n {vdd} 90.55n 0 105.5n 0 105.55n {vdd})
vstrim1  strim1  0 pwl(0 0 30.5n 0 30.55n {vdd} 60.5n {vdd} 60.55n 0 90.5n 0 90.55n {vdd})
vstrim2  strim2  0 pwl(0 0 60.5n 0 60.55n {vdd})
vsa0     sa0     0 pwl(0 0 15.5n 0 15.55n {vdd} 30.5n {vdd} 30.55n 0 45.5n 0 45.55n {vdd}
+ 60.5n {vdd} 60.55n 0 75.5n 0 75.55n {vdd} 90.5n {vdd} 90.55n 0 105.5n 0 105.55n {vdd})
vsa1     sa1     0 pwl(0 0 30.5n 0 30.55n {vdd} 60.5n {vdd} 60.55n 0 90.5n 0 90.55n {vdd})
vsa2     sa2     0 pwl(0 0 60.5n 0 60.55n {vdd})
vsa3     sa3     0 pwl(0 0)
vsb0     sb0     0 pwl(0 0 0.5n 0 0.55n {vdd} 15.5n {vdd} 15.55n 0 30.5n 0 30.55n {vdd} 45.5n {vdd}
+ 45.55n 0 60.5n 0 60.55n {vdd} 75.5n {vdd} 75.55n 0 90.5n 0 90.55n {vdd} 105.5n {vdd} 105.55n 0)
vsb1     sb1     0 pwl(0 0 30.5n 0 30.55n {vdd} 60.5n {vdd} 60.55n 0 90.5n 0 90.55n {vdd})
vsb2     sb2     0 pwl(0 0 15.5n 0 15.55n {vdd} 45.5n {vdd} 45.55n 0 60.5n 0 60.55n {vdd}
+ 75.5n {vdd} 75.55n 0 105.5n 0 105.55n {vdd})
vsb3     sb3     0 pwl(0 0 45.5n 0 45.55n {vdd} 75.5n {vdd} 75.55n 0)
vsd0     sd0     0 pwl(0 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 15.5n 0 15.55n {vdd} 20.5n {vdd}
+ 20.55n 0 25.5n 0 25.55n {vdd} 30.5n {vdd} 30.55n 0 35.5n 0 35.55n {vdd} 40.5n {vdd} 40.55n 0
+ 45.5n 0 45.55n {vdd} 50.5n {vdd} 50.55n 0 55.5n 0 55.55n {vdd} 60.5n {vdd} 60.55n 0 65.5n 0
+ 65.55n {vdd} 70.5n {vdd} 70.55n 0 75.5n 0 75.55n {vdd} 80.5n {vdd} 80.55n 0 85.5n 0 85.55n {vdd}
+ 90.5n {vdd} 90.55n 0 95.5n 0 95.55n {vdd} 100.5n {vdd} 100.55n 0 105.5n 0 105.55n {vdd}
+ 110.5n {vdd} 110.55n 0 115.5n 0 115.55n {vdd})
vsd1     sd1     0 pwl(0 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 20.5n 0 20.55n {vdd} 25.5n {vdd}
+ 25.55n 0 30.5n 0 30.55n {vdd} 35.5n {vdd} 35.55n 0 40.5n 0 40.55n {vdd} 50.5n {vdd} 50.55n 0
+ 55.5n 0 55.55n {vdd} 60.5n {vdd} 60.55n 0 65.5n 0 65.55n {vdd} 70.5n {vdd} 70.55n 0 80.5n 0
+ 80.55n {vdd} 85.5n {vdd} 85.55n 0 90.5n 0 90.55n {vdd} 95.5n {vdd} 95.55n 0 100.5n 0
+ 100.55n {vdd} 110.5n {vdd} 110.55n 0 115.5n 0 115.55n {vdd})
vsd2     sd2     0 pwl(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0 10.5n 0 10.55n {vdd} 20.5n {vdd}
+ 20.55n 0 25.5n 0 25.55n {vdd} 35.5n {vdd} 35.55n 0 40.5n 0 40.55n {vdd} 50.5n {vdd} 50.55n 0
+ 55.5n 0 55.55n {vdd} 60.5n {vdd} 60.55n 0 65.5n 0 65.55n {vdd} 70.5n {vdd} 70.55n 0 80.5n 0
+ 80.55n {vdd} 85.5n {vdd} 85.55n 0 95.5n 0 95.55n {vdd} 100.5n {vdd} 100.55n 0 110.5n 0
+ 110.55n {vdd} 115.5n {vdd} 115.55n 0)
vsd3     sd3     0 pwl(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0 10.5n 0 10.55n {vdd} 20.5n {vdd}
+ 20.55n 0 25.5n 0 25.55n {vdd} 35.5n {vdd} 35.55n 0 40.5n 0 40.55n {vdd} 50.5n {vdd} 50.55n 0
+ 55.5n 0 55.55n {vdd} 65.5n {vdd} 65.55n 0 70.5n 0 70.55n {vdd} 80.5n {vdd} 80.55n 0 85.5n 0
+ 85.55n {vdd} 95.5n {vdd} 95.55n 0 100.5n 0 100.55n {vdd} 110.5n {vdd} 110.55n 0 115.5n 0
+ 115.55n {vdd})
vsd4     sd4     0 pwl(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0 20.5n 0 20.55n {vdd} 35.5n {vdd}
+ 35.55n 0 50.5n 0 50.55n {vdd} 65.5n {vdd} 65.55n 0 80.5n 0 80.55n {vdd} 95.5n {vdd} 95.55n 0
+ 110.5n 0 110.55n {vdd})
vsd5     sd5     0 pwl(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0 15.5n 0 15.55n {vdd} 20.5n {vdd}
+ 20.55n 0 35.5n 0 35.55n {vdd} 45.5n {vdd} 45.55n 0 50.5n 0 50.55n {vdd} 65.5n {vdd} 65.55n 0
+ 75.5n 0 75.55n {vdd} 80.5n {vdd} 80.55n 0 95.5n 0 95.55n {vdd} 105.5n {vdd} 105.55n 0 110.5n 0
+ 110.55n {vdd})
vsd6     sd6     0 pwl(0 0 5.5n 0 5.55n {vdd} 15.5n {vdd} 15.55n 0 20.5n 0 20.55n {vdd} 30.5n {vdd}
+ 30.55n 0 35.5n 0 35.55n {vdd} 45.5n {vdd} 45.55n 0 50.5n 0 50.55n {vdd} 65.5n {vdd} 65.55n 0
+ 75.5n 0 75.55n {vdd} 80.5n {vdd} 80.55n 0 90.5n 0 90.55n {vdd} 95.5n {vdd} 95.55n 0 105.5n 0
+ 105.55n {vdd} 110.5n {vdd} 110.55n 0)
vsd7     sd7     0 pwl(0 0 5.5n 0 5.55n {vdd} 15.5n {vdd} 15.55n 0 20.5n 0 20.55n {vdd} 30.5n {vdd}
+ 30.55n 0 35.5n 0 35.55n {vdd} 45.5n {vdd} 45.55n 0 50.5n 0 50.55n {vdd} 60.5n {vdd} 60.55n 0
+ 65.5n 0 65.55n {vdd} 75.5n {vdd} 75.55n 0 80.5n 0 80.55n {vdd} 90.5n {vdd} 90.55n 0 95.5n 0
+ 95.55n {vdd} 105.5n {vdd} 105.55n 0 110.5n 0 110.55n {vdd})
vsd8     sd8     0 pwl(0 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 15.5n 0 15.55n {vdd} 20.5n {vdd}
+ 20.55n 0 25.5n 0 25.55n {vdd} 30.5n {vdd} 30.55n 0 35.5n 0 35.55n {vdd} 40.5n {vdd} 40.55n 0
+ 45.5n 0 45.55n {vdd} 50.5n {vdd} 50.55n 0 55.5n 0 55.55n {vdd} 60.5n {vdd} 60.55n 0 65.5n 0
+ 65.55n {vdd} 70.5n {vdd} 70.55n 0 75.5n 0 75.55n {vdd} 80.5n {vdd} 80.55n 0 85.5n 0 85.55n {vdd}
+ 90.5n {vdd} 90.55n 0 95.5n 0 95.55n {vdd} 100.5n {vdd} 100.55n 0 105.5n 0 105.55n {vdd}
+ 110.5n {vdd} 110.55n 0 115.5n 0 115.55n {vdd})
vsd9     sd9     0 pwl(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0 10.5n 0 10.55n {vdd} 20.5n {vdd}
+ 20.55n 0 25.5n 0 25.55n {vdd} 30.5n {vdd} 30.55n 0 35.5n 0 35.55n {vdd} 40.5n {vdd} 40.55n 0
+ 50.5n 0 50.55n {vdd} 55.5n {vdd} 55.55n 0 60.5n 0 60.55n {vdd} 65.5n {vdd} 65.55n 0 70.5n 0
+ 70.55n {vdd} 80.5n {vdd} 80.55n 0 85.5n 0 85.55n {vdd} 90.5n {vdd} 90.55n 0 95.5n 0 95.55n {vdd}
+ 100.5n {vdd} 100.55n 0 110.5n 0 110.55n {vdd} 115.5n {vdd} 115.55n 0)
vsd10    sd10    0 pwl(0 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0 20.5n 0 20.55n {vdd} 25.5n {vdd}
+ 25.55n 0 35.5n 0 35.55n {vdd} 40.5n {vdd} 40.55n 0 50.5n 0 50.55n {vdd} 55.5n {vdd} 55.55n 0
+ 60.5n 0 60.55n {vdd} 65.5n {vdd} 65.55n 0 70.5n 0 70.55n {vdd} 80.5n {vdd} 80.55n 0 85.5n 0
+ 85.55n {vdd} 95.5n {vdd} 95.55n 0 100.5n 0 100.55n {vdd} 110.5n {vdd} 110.55n 0 115.5n 0
+ 115.55n {vdd})
vsd11    sd11    0 pwl(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0 10.5n 0 10.55n {vdd} 20.5n {vdd}
+ 20.55n 0 25.5n 0 25.55n {vdd} 35.5n {vdd} 35.55n 0 40.5n 0 40.55n {vdd} 50.5n {vdd} 50.55n 0
+ 55.5n 0 55.55n {vdd} 65.5n {vdd} 65.55n 0 70.5n 0 70.55n {vdd} 80.5n {vdd} 80.55n 0 85.5n 0
+ 85.55n {vdd} 95.5n {vdd} 95.55n 0 100.5n 0 100.55n {vdd} 110.5n {vdd} 110.55n 0 115.5n 0
+ 115.55n {vdd})
vsd12    sd12    0 pwl(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0 20.5n 0 20.55n {vdd} 35.5n {vdd}
+ 35.55n 0 50.5n 0 50.55n {vdd} 65.5n {vdd} 65.55n 0 80.5n 0 80.55n {vdd} 95.5n {vdd} 95.55n 0
+ 110.5n 0 110.55n {vdd})
vsd13    sd13    0 pwl(0 0 5.5n 0 5.55n {vdd} 15.5n {vdd} 15.55n 0 20.5n 0 20.55n {vdd} 35.5n {vdd}
+ 35.55n 0 45.5n 0 45.55n {vdd} 50.5n {vdd} 50.55n 0 65.5n 0 65.55n {vdd} 75.5n {vdd} 75.55n 0
+ 80.5n 0 80.55n {vdd} 95.5n {vdd} 95.55n 0 105.5n 0 105.55n {vdd} 110.5n {vdd} 110.55n 0)
vsd14    sd14    0 pwl(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0 15.5n 0 15.55n {vdd} 20.5n {vdd}
+ 20.55n 0 30.5n 0 30.55n {vdd} 35.5n {vdd} 35.55n 0 45.5n 0 45.55n {vdd} 50.5n {vdd} 50.55n 0
+ 65.5n 0 65.55n {vdd} 75.5n {vdd} 75.55n 0 80.5n 0 80.55n {vdd} 90.5n {vdd} 90.55n 0 95.5n 0
+ 95.55n {vdd} 105.5n {vdd} 105.55n 0 110.5n 0 110.55n {vdd})
vsd15    sd15    0 pwl(0 0 5.5n 0 5.55n {vdd} 15.5n {vdd} 15.55n 0 20.5n 0 20.55n {vdd} 30.5n {vdd}
+ 30.55n 0 35.5n 0 35.55n {vdd} 45.5n {vdd} 45.55n 0 50.5n 0 50.55n {vdd} 60.5n {vdd} 60.55n 0
+ 65.5n 0 65.55n {vdd} 75.5n {vdd} 75.55n 0 80.5n 0 80.55n {vdd} 90.5n {vdd} 90.55n 0 95.5n 0
+ 95.55n {vdd} 105.5n {vdd} 105.55n 0 110.5n 0 110.55n {vdd})

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Each code runs a read, a write and a read. The clock is high for 1 ns at
* even codes and 4 ns at odd codes, so duty cycle is exercised as well.
vref     ref     0 {vdd/2}

.save v(ref) v(clk) v(wle) v(pch_b) v(iso_b) v(sae) v(wde) v(xctl.rwl)
.tran 20p 123n

.control
run
let half      = v(ref)[0]
let end_max   = 0
let sae_min   = 1
let isor_max  = 0
let isof_min  = 1
let pchr_min  = 1
let pchf_min  = 1
let lead_min  = 1
let lag_min   = 1
let wde_min   = 1
let wpch_min  = 1
let isow_max  = 0
let wder_max  = 0
let saew_max  = 0
let index     = 0
compose codes values 0 1 2 3 4 5 6 7
while index < 8
  let code = codes[index]
  let read1 = 3e-9 + 15e-9 * index - 1e-9
  let write = read1 + 5e-9
  let read2 = read1 + 10e-9

  * first read
  meas tran clkwle trig v(clk) val=$&half rise=1 td=$&read1 targ v(wle) val=$&half rise=1 td=$&read1
  meas tran rwlsae trig v(xctl.rwl) val=$&half rise=1 td=$&read1 targ v(sae) val=$&half rise=1 td=$&read1
  meas tran saewid trig v(sae) val=$&half rise=1 td=$&read1 targ v(sae) val=$&half fall=1 td=$&read1
  meas tran isorise trig v(sae) val=$&half rise=1 td=$&read1 targ v(iso_b) val=$&half rise=1 td=$&read1
  meas tran isofall trig v(sae) val=$&half fall=1 td=$&read1 targ v(iso_b) val=$&half fall=1 td=$&read1
  meas tran pchrise trig v(wle) val=$&half rise=1 td=$&read1 targ v(pch_b) val=$&half rise=1 td=$&read1
  meas tran pchfall trig v(sae) val=$&half fall=1 td=$&read1 targ v(pch_b) val=$&half fall=1 td=$&read1
  meas tran endr1 trig v(clk) val=$&half rise=1 td=$&read1 targ v(pch_b) val=$&half fall=1 td=$&read1
  meas tran isowait find v(iso_b) when v(wle)=$&half rise=1 td=$&read1
  meas tran wdeup max v(wde) from=$&read1 to=$&write
  let clk_to_wle = clkwle * 1e12
  let rwl_to_sae = rwlsae * 1e12
  let sae_width  = saewid * 1e12
  echo "clk_to_wle_ps_code$&code = $&clk_to_wle"
  echo "rwl_to_sae_ps_code$&code = $&rwl_to_sae"
  echo "sae_width_ps_code$&code = $&sae_width"

  * write
  meas tran wpulse trig v(wle) val=$&half rise=1 td=$&write targ v(wle) val=$&half fall=1 td=$&write
  meas tran isolead trig v(iso_b) val=$&half rise=1 td=$&write targ v(wde) val=$&half rise=1 td=$&write
  meas tran isolag trig v(wde) val=$&half fall=1 td=$&write targ v(iso_b) val=$&half fall=1 td=$&write
  meas tran wdewle trig v(wle) val=$&half rise=1 td=$&write targ v(wde) val=$&half rise=1 td=$&write
  meas tran pchwle trig v(wle) val=$&half fall=1 td=$&write targ v(pch_b) val=$&half fall=1 td=$&write
  meas tran endw trig v(clk) val=$&half rise=1 td=$&write targ v(pch_b) val=$&half fall=1 td=$&write
  meas tran saeup max v(sae) from=$&write to=$&read2
  let write_pulse = wpulse * 1e12
  echo "write_pulse_ps_code$&code = $&write_pulse"

  * second read
  meas tran saewid2 trig v(sae) val=$&half rise=1 td=$&read2 targ v(sae) val=$&half fall=1 td=$&read2
  meas tran endr2 trig v(clk) val=$&half rise=1 td=$&read2 targ v(pch_b) val=$&half fall=1 td=$&read2

  * worst cases over the codes
  if endr1 > end_max
    let end_max = endr1
  end
  if endw > end_max
    let end_max = endw
  end
  if endr2 > end_max
    let end_max = endr2
  end
  if saewid < sae_min
    let sae_min = saewid
  end
  if saewid2 < sae_min
    let sae_min = saewid2
  end
  if isorise > isor_max
    let isor_max = isorise
  end
  if isofall < isof_min
    let isof_min = isofall
  end
  if pchrise < pchr_min
    let pchr_min = pchrise
  end
  if pchfall < pchf_min
    let pchf_min = pchfall
  end
  if isolead < lead_min
    let lead_min = isolead
  end
  if isolag < lag_min
    let lag_min = isolag
  end
  if wdewle < wde_min
    let wde_min = wdewle
  end
  if pchwle < wpch_min
    let wpch_min = pchwle
  end
  if isowait > isow_max
    let isow_max = isowait
  end
  if wdeup > wder_max
    let wder_max = wdeup
  end
  if saeup > saew_max
    let saew_max = saeup
  end
  let index = index + 1
end

* summary
let access_end      = end_max * 1e9
let sae_width_min   = sae_min * 1e12
let iso_after_sae   = isor_max * 1e12
let iso_fall_after  = isof_min * 1e12
let pch_after_wle   = pchr_min * 1e12
let pch_after_sae   = pchf_min * 1e12
let iso_before_wde  = lead_min * 1e12
let iso_after_wde   = lag_min * 1e12
let wde_after_wle   = wde_min * 1e12
let pch_after_write = wpch_min * 1e12
echo "access_end_ns_max = $&access_end"
echo "sae_width_ps_min = $&sae_width_min"
echo "iso_b_rise_after_sae_ps_max = $&iso_after_sae"
echo "iso_b_fall_after_sae_ps_min = $&iso_fall_after"
echo "iso_b_at_read_wle_v_max = $&isow_max"
echo "pch_b_rise_after_wle_ps_min = $&pch_after_wle"
echo "pch_b_fall_after_sae_ps_min = $&pch_after_sae"
echo "pch_b_fall_after_write_wle_ps_min = $&pch_after_write"
echo "iso_b_rise_before_wde_ps_min = $&iso_before_wde"
echo "iso_b_fall_after_wde_ps_min = $&iso_after_wde"
echo "wde_rise_after_wle_ps_min = $&wde_after_wle"
echo "wde_in_read_v_max = $&wder_max"
echo "sae_in_write_v_max = $&saew_max"
.endc
.end
