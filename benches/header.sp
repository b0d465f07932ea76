header bench, sleep entry, sleep and wake of the periphery supply
* ----------------------------------------------------------------------------
* header.sp  power header alone, sleep current and wake timing
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* VDD through 1 ohm, current read from its source
vvdd     vdds    0 {vdd}
rvdd     vdds    vdd 1
vvddb    vddb    0 {vdd}
vvss     vss     0 0

* ----------------------------------------------------------------------------
* Header under test
* ----------------------------------------------------------------------------
xhead    sleep vddp clamp qclamp vdd vss header

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Periphery on VDDP: 32 precharged bitlines of 25 fF (0.8 pF) are refilled
* through the precharge devices, and about 2000 periphery devices add near
* 1 pF of gate and junction, plus wiring, so 2 pF in all.
cperi    vddp    vss 2p
* About five times the average active current at 100 MHz (0.2 mA), to cover
* crowbar current while VDDP ramps through mid-rail.
rperi    vddp    vss 1.2k
* Clamp inputs as nMOS gates at 1.69 fF/um: 16 row clamps and the control
* on CLAMP (13 fF), 16 output latches on QCLAMP (27 fF).
xlclamp  vss clamp  vss vss sg13_lv_nmos w=8u  l=0.13u ng=2
xlqclamp vss qclamp vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* ----------------------------------------------------------------------------
* Input through a kit buffer
* ----------------------------------------------------------------------------
* Awake for 2 ns, asleep until 200 ns so that the stacked nodes settle, then
* awake again.
xbsleep  sleep   ssleep  vddb vss sg13g2_buf_2
vssleep  ssleep  0 pwl(0 0 2n 0 2.05n {vdd} 200n {vdd} 200.05n 0)

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.save v(sleep) v(vddp) v(clamp) v(qclamp) i(vvdd)
.tran 10p 212n

.meas tran sleep_on      when v(sleep)='vdd/2' rise=1
.meas tran clamp_on      when v(clamp)='vdd/2' rise=1
.meas tran qclamp_on     when v(qclamp)='vdd/2' rise=1
.meas tran vddp_low      when v(vddp)='0.1*vdd' fall=1
.meas tran sleep_off     when v(sleep)='vdd/2' fall=1
.meas tran vddp_up       when v(vddp)='0.95*vdd' rise=1
.meas tran clamp_off     when v(clamp)='vdd/2' fall=1
.meas tran qclamp_off    when v(qclamp)='vdd/2' fall=1
.meas tran vddp_release  find v(vddp) when v(clamp)='vdd/2' fall=1
.meas tran vddp_asleep   avg v(vddp) from=180n to=199n
.meas tran idd_asleep    avg par('-i(vvdd)') from=180n to=199n
.meas tran idd_peak      max par('-i(vvdd)') from=199n to=212n

.meas tran clamp_lead_ps       param='(clamp_on - sleep_on) * 1e12'
.meas tran qclamp_lead_ps      param='(qclamp_on - sleep_on) * 1e12'
.meas tran discharge_ns        param='(vddp_low - sleep_on) * 1e9'
.meas tran vddp_95_ns          param='(vddp_up - sleep_off) * 1e9'
.meas tran clamp_release_ns    param='(clamp_off - sleep_off) * 1e9'
.meas tran qclamp_release_ns   param='(qclamp_off - sleep_off) * 1e9'
.meas tran vddp_at_release_pct param='vddp_release / vdd * 100'
.meas tran vddp_asleep_mv      param='vddp_asleep * 1e3'
.meas tran sleep_current_na    param='idd_asleep * 1e9'
.meas tran inrush_peak_ma      param='idd_peak * 1e3'
.end
