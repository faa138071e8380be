* review_cases.sp  Review cases 1 and 2 on dcvspg_mux2 under the usage rule
*
* S is held low, so Z follows A and Z_N follows A_N. Delays run from an input at vdd/2 to an
* output at vdd/2. The rule's numbers (OTHER_LOAD_RATIO and LEAST_DRIVER in
* src/ebpass/char/usage.py) are repeated below and must be changed with them.

.param ratio = 1.1
.param ramp  = 8.33p
.param pin   = 6.5f

vdd vdd 0 {vdd}
vss vss 0 0

* ------------------------------------------------------------------------------
* Case 2: other-output load at the edges of the allowed band
* ------------------------------------------------------------------------------

* ideal pair with a 5 ps (20 to 80 %) slew: A falls at 1 ns and rises at 3 ns
va  a   0 pwl(0 {vdd} 1n {vdd} {1n + ramp} 0 3n 0 {3n + ramp} {vdd})
van a_n 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 3n {vdd} {3n + ramp} 0)

* the study's largest delay changes inside the band: Z_N heavier at 11 fF on Z, lighter at 16 fF
xequal  vss vdd a a_n vss vdd z_equal zn_equal vdd vss dcvspg_mux2
cequal  z_equal  0 11f
cequaln zn_equal 0 11f
xheavy  vss vdd a a_n vss vdd z_heavy zn_heavy vdd vss dcvspg_mux2
cheavy  z_heavy  0 11f
cheavyn zn_heavy 0 {11f * ratio}
xfull   vss vdd a a_n vss vdd z_full zn_full vdd vss dcvspg_mux2
cfull   z_full  0 16f
cfulln  zn_full 0 16f
xlight  vss vdd a a_n vss vdd z_light zn_light vdd vss dcvspg_mux2
clight  z_light  0 16f
clightn zn_light 0 {16f / ratio}

* outside the rule: 2 fF on Z against 16 fF on Z_N, both within max_capacitance
xsplit  vss vdd a a_n vss vdd z_split zn_split vdd vss dcvspg_mux2
csplit  z_split  0 2f
csplitn zn_split 0 16f
xsmall  vss vdd a a_n vss vdd z_small zn_small vdd vss dcvspg_mux2
csmall  z_small  0 2f
csmalln zn_small 0 2f

* ------------------------------------------------------------------------------
* Case 1: pass input A driven by real gates
* ------------------------------------------------------------------------------

* driver inputs: a pair with a 20 ps (20 to 80 %) slew, rising at 1 ns and falling at 3 ns
vd  d   0 pwl(0 0 1n 0 1.033n {vdd} 3n {vdd} 3.033n 0)
vdn d_n 0 pwl(0 {vdd} 1n {vdd} 1.033n 0 3n 0 3.033n {vdd})

* Each driven instance has its own driver pair and 1 fF of wire on each pin. A replay
* instance sees the waveform of a driver pair loaded by the Liberty capacitance of A (5.5 fF)
* and the same wire, through ideal sources, so the difference between the two is the load
* that the pass network puts on the driver.
xalone   r_least d vdd vss sg13g2_buf_8
xalonen  rn_least d_n vdd vss sg13g2_buf_8
calone   r_least 0 {pin}
calonen  rn_least 0 {pin}
ereplay  q_least 0 r_least 0 1
ereplayn qn_least 0 rn_least 0 1

* least driver, 16 fF on Z and Z_N
xleast   p_least d vdd vss sg13g2_buf_8
xleastn  pn_least d_n vdd vss sg13g2_buf_8
cwleast  p_least 0 1f
cwleastn pn_least 0 1f
xdriven  vss vdd p_least pn_least vss vdd z_driven zn_driven vdd vss dcvspg_mux2
cdriven  z_driven  0 16f
cdrivenn zn_driven 0 16f
xreplay  vss vdd q_least qn_least vss vdd z_replay zn_replay vdd vss dcvspg_mux2
creplay  z_replay  0 16f
creplayn zn_replay 0 16f

* least driver, 0.5 fF on Z and Z_N
xsleast  p_small d vdd vss sg13g2_buf_8
xsleastn pn_small d_n vdd vss sg13g2_buf_8
cwsleast p_small 0 1f
cwsleastn pn_small 0 1f
xsdriven vss vdd p_small pn_small vss vdd z_sdriven zn_sdriven vdd vss dcvspg_mux2
csdriven  z_sdriven  0 0.5f
csdrivenn zn_sdriven 0 0.5f
xsreplay vss vdd q_least qn_least vss vdd z_sreplay zn_sreplay vdd vss dcvspg_mux2
csreplay  z_sreplay  0 0.5f
csreplayn zn_sreplay 0 0.5f

* outside the rule: the weakest kit inverter, fed from d_n so that A still follows d
xwalone  r_weak d_n vdd vss sg13g2_inv_1
xwalonen rn_weak d vdd vss sg13g2_inv_1
cwalone  r_weak 0 {pin}
cwalonen rn_weak 0 {pin}
ewreplay  q_weak 0 r_weak 0 1
ewreplayn qn_weak 0 rn_weak 0 1

xweak    p_weak d_n vdd vss sg13g2_inv_1
xweakn   pn_weak d vdd vss sg13g2_inv_1
cwweak   p_weak 0 1f
cwweakn  pn_weak 0 1f
xwdriven vss vdd p_weak pn_weak vss vdd z_wdriven zn_wdriven vdd vss dcvspg_mux2
cwdriven  z_wdriven  0 16f
cwdrivenn zn_wdriven 0 16f
xwreplay vss vdd q_weak qn_weak vss vdd z_wreplay zn_wreplay vdd vss dcvspg_mux2
cwreplay  z_wreplay  0 16f
cwreplayn zn_wreplay 0 16f

* outside the rule: the 3 kohm source of the review against the ideal pair of case 2
rseries  a a_series 3k
rseriesn a_n an_series 3k
xseries  vss vdd a_series an_series vss vdd z_series zn_series vdd vss dcvspg_mux2
cseries  z_series  0 16f
cseriesn zn_series 0 16f
xstiff   vss vdd a a_n vss vdd z_stiff zn_stiff vdd vss dcvspg_mux2
cstiff   z_stiff  0 16f
cstiffn  zn_stiff 0 16f

.tran 1p 5n

* ------------------------------------------------------------------------------
* Case 2 figures
* ------------------------------------------------------------------------------

.meas tran equal_fall trig v(a) val={vdd/2} fall=1 targ v(z_equal) val={vdd/2} fall=1
.meas tran equal_rise trig v(a) val={vdd/2} rise=1 targ v(z_equal) val={vdd/2} rise=1
.meas tran heavy_fall trig v(a) val={vdd/2} fall=1 targ v(z_heavy) val={vdd/2} fall=1
.meas tran heavy_rise trig v(a) val={vdd/2} rise=1 targ v(z_heavy) val={vdd/2} rise=1
.meas tran full_fall  trig v(a) val={vdd/2} fall=1 targ v(z_full)  val={vdd/2} fall=1
.meas tran full_rise  trig v(a) val={vdd/2} rise=1 targ v(z_full)  val={vdd/2} rise=1
.meas tran light_fall trig v(a) val={vdd/2} fall=1 targ v(z_light) val={vdd/2} fall=1
.meas tran light_rise trig v(a) val={vdd/2} rise=1 targ v(z_light) val={vdd/2} rise=1
.meas tran split_fall trig v(a) val={vdd/2} fall=1 targ v(z_split) val={vdd/2} fall=1
.meas tran split_rise trig v(a) val={vdd/2} rise=1 targ v(z_split) val={vdd/2} rise=1
.meas tran small_fall trig v(a) val={vdd/2} fall=1 targ v(z_small) val={vdd/2} fall=1
.meas tran small_rise trig v(a) val={vdd/2} rise=1 targ v(z_small) val={vdd/2} rise=1

* each ratio taken the larger way round, so that a faster output counts as well
.meas tran other_load_ratio param='max(max(max(heavy_fall / equal_fall, equal_fall / heavy_fall),
+ max(heavy_rise / equal_rise, equal_rise / heavy_rise)),
+ max(max(light_fall / full_fall, full_fall / light_fall),
+ max(light_rise / full_rise, full_rise / light_rise)))'
.meas tran other_load_ratio_outside param='max(max(split_fall / small_fall, small_fall / split_fall),
+ max(split_rise / small_rise, small_rise / split_rise))'

* ------------------------------------------------------------------------------
* Case 1 figures
* ------------------------------------------------------------------------------

.meas tran driven_fall   trig v(d) val={vdd/2} fall=1 targ v(z_driven)   val={vdd/2} fall=1
.meas tran driven_rise   trig v(d) val={vdd/2} rise=1 targ v(z_driven)   val={vdd/2} rise=1
.meas tran replay_fall   trig v(d) val={vdd/2} fall=1 targ v(z_replay)   val={vdd/2} fall=1
.meas tran replay_rise   trig v(d) val={vdd/2} rise=1 targ v(z_replay)   val={vdd/2} rise=1
.meas tran drivenn_fall  trig v(d) val={vdd/2} rise=1 targ v(zn_driven)  val={vdd/2} fall=1
.meas tran drivenn_rise  trig v(d) val={vdd/2} fall=1 targ v(zn_driven)  val={vdd/2} rise=1
.meas tran replayn_fall  trig v(d) val={vdd/2} rise=1 targ v(zn_replay)  val={vdd/2} fall=1
.meas tran replayn_rise  trig v(d) val={vdd/2} fall=1 targ v(zn_replay)  val={vdd/2} rise=1

.meas tran sdriven_fall  trig v(d) val={vdd/2} fall=1 targ v(z_sdriven)  val={vdd/2} fall=1
.meas tran sdriven_rise  trig v(d) val={vdd/2} rise=1 targ v(z_sdriven)  val={vdd/2} rise=1
.meas tran sreplay_fall  trig v(d) val={vdd/2} fall=1 targ v(z_sreplay)  val={vdd/2} fall=1
.meas tran sreplay_rise  trig v(d) val={vdd/2} rise=1 targ v(z_sreplay)  val={vdd/2} rise=1
.meas tran sdrivenn_fall trig v(d) val={vdd/2} rise=1 targ v(zn_sdriven) val={vdd/2} fall=1
.meas tran sdrivenn_rise trig v(d) val={vdd/2} fall=1 targ v(zn_sdriven) val={vdd/2} rise=1
.meas tran sreplayn_fall trig v(d) val={vdd/2} rise=1 targ v(zn_sreplay) val={vdd/2} fall=1
.meas tran sreplayn_rise trig v(d) val={vdd/2} fall=1 targ v(zn_sreplay) val={vdd/2} rise=1

.meas tran wdriven_fall  trig v(d) val={vdd/2} fall=1 targ v(z_wdriven)  val={vdd/2} fall=1
.meas tran wdriven_rise  trig v(d) val={vdd/2} rise=1 targ v(z_wdriven)  val={vdd/2} rise=1
.meas tran wreplay_fall  trig v(d) val={vdd/2} fall=1 targ v(z_wreplay)  val={vdd/2} fall=1
.meas tran wreplay_rise  trig v(d) val={vdd/2} rise=1 targ v(z_wreplay)  val={vdd/2} rise=1

.meas tran series_fall   trig v(a) val={vdd/2} fall=1 targ v(z_series)   val={vdd/2} fall=1
.meas tran stiff_fall    trig v(a) val={vdd/2} fall=1 targ v(z_stiff)    val={vdd/2} fall=1

* largest difference at either load, in ps and in percent of the replayed delay
.meas tran added_full param='max(max(abs(driven_fall - replay_fall), abs(driven_rise - replay_rise)),
+ max(abs(drivenn_fall - replayn_fall), abs(drivenn_rise - replayn_rise)))'
.meas tran added_small param='max(max(abs(sdriven_fall - sreplay_fall), abs(sdriven_rise - sreplay_rise)),
+ max(abs(sdrivenn_fall - sreplayn_fall), abs(sdrivenn_rise - sreplayn_rise)))'
.meas tran driver_added_ps param='1e12 * max(added_full, added_small)'
.meas tran driver_added_pct param='100 * max(max(max(abs(driven_fall / replay_fall - 1),
+ abs(driven_rise / replay_rise - 1)), max(abs(drivenn_fall / replayn_fall - 1),
+ abs(drivenn_rise / replayn_rise - 1))), max(max(abs(sdriven_fall / sreplay_fall - 1),
+ abs(sdriven_rise / sreplay_rise - 1)), max(abs(sdrivenn_fall / sreplayn_fall - 1),
+ abs(sdrivenn_rise / sreplayn_rise - 1))))'

.meas tran driver_added_outside_ps param='1e12 * max(abs(wdriven_fall - wreplay_fall),
+ abs(wdriven_rise - wreplay_rise))'
.meas tran driver_added_3k_ps param='1e12 * (series_fall - stiff_fall)'

.end
