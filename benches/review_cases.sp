* review_cases.sp  Review cases 1 and 2 on dcvspg_mux2
*
* Cases 1 and 2 of the second plan review. Select is held low, so Z follows A and Z_N
* follows A_N. Figures are delays from the input edge at vdd/2 to Z at vdd/2, in ps.

vdd vdd 0 {vdd}
vss vss 0 0
vs  s   0 0
vsn s_n 0 {vdd}
vb  b   0 0
vbn b_n 0 {vdd}

* ideal input pair with 20 ps edges: A falls at 1 ns and rises at 3 ns
va  a   0 pwl(0 {vdd} 1n {vdd} 1.02n 0 3n 0 3.02n {vdd})
van a_n 0 pwl(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0)

* case 2: 2 fF on both outputs, then 50 fF on Z_N only
xequal   s s_n a a_n b b_n z_equal   zn_equal   vdd vss dcvspg_mux2
cequal   z_equal   0 2f
cequaln  zn_equal  0 2f
xheavy   s s_n a a_n b b_n z_heavy   zn_heavy   vdd vss dcvspg_mux2
cheavy   z_heavy   0 2f
cheavyn  zn_heavy  0 50f

* case 1: 50 fF on Z, A driven straight and through 3 kohm
xstiff   s s_n a a_n b b_n z_stiff   zn_stiff   vdd vss dcvspg_mux2
cstiff   z_stiff   0 50f
cstiffn  zn_stiff  0 2f
rdrive   a a_weak 3k
rdriven  a_n a_n_weak 3k
xweak    s s_n a_weak a_n_weak b b_n z_weak zn_weak vdd vss dcvspg_mux2
cweak    z_weak    0 50f
cweakn   zn_weak   0 2f

.tran 1p 5n

.meas tran equal_fall  trig v(a) val={vdd/2} fall=1 targ v(z_equal) val={vdd/2} fall=1
.meas tran heavy_fall  trig v(a) val={vdd/2} fall=1 targ v(z_heavy) val={vdd/2} fall=1
.meas tran equal_rise  trig v(a) val={vdd/2} rise=1 targ v(z_equal) val={vdd/2} rise=1
.meas tran heavy_rise  trig v(a) val={vdd/2} rise=1 targ v(z_heavy) val={vdd/2} rise=1
.meas tran stiff_fall  trig v(a) val={vdd/2} fall=1 targ v(z_stiff) val={vdd/2} fall=1
.meas tran weak_fall   trig v(a) val={vdd/2} fall=1 targ v(z_weak)  val={vdd/2} fall=1

.meas tran other_load_fall_ps  param='equal_fall * 1e12'
.meas tran other_load_heavy_ps param='heavy_fall * 1e12'
.meas tran other_load_rise_ps  param='equal_rise * 1e12'
.meas tran other_load_heavy_rise_ps param='heavy_rise * 1e12'
.meas tran other_load_ratio    param='max(heavy_fall / equal_fall, heavy_rise / equal_rise)'
.meas tran driver_stiff_ps     param='stiff_fall * 1e12'
.meas tran driver_weak_ps      param='weak_fall * 1e12'
.meas tran driver_added_ps     param='(weak_fall - stiff_fall) * 1e12'

.end
