ebpass carry chain, drive 1
* ------------------------------------------------------------------------------
* carry_chain_x1.sp  Ripple carry through eight dcvspg_fa_carry
* ------------------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0

* A = 1 and B = 0, so every carry follows its carry-in
va   a    0 {vdd}
van  a_n  0 0
vb   b    0 0
vbn  b_n  0 {vdd}

* carry-in pair, 20 ps edges, rising at 1 ns and falling at 5 ns
vci  c0   0 pwl(0 0 1n 0 1.02n {vdd} 5n {vdd} 5.02n 0)
vcin c0_n 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 5n 0 5.02n {vdd})

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------

* Stage 9 and sum 9 are load only, so stage 8 has the same fan-out as the
* stages before it.
xcarry1 a a_n b b_n c0 c0_n c1 c1_n vdd vss dcvspg_fa_carry
xcarry2 a a_n b b_n c1 c1_n c2 c2_n vdd vss dcvspg_fa_carry
xcarry3 a a_n b b_n c2 c2_n c3 c3_n vdd vss dcvspg_fa_carry
xcarry4 a a_n b b_n c3 c3_n c4 c4_n vdd vss dcvspg_fa_carry
xcarry5 a a_n b b_n c4 c4_n c5 c5_n vdd vss dcvspg_fa_carry
xcarry6 a a_n b b_n c5 c5_n c6 c6_n vdd vss dcvspg_fa_carry
xcarry7 a a_n b b_n c6 c6_n c7 c7_n vdd vss dcvspg_fa_carry
xcarry8 a a_n b b_n c7 c7_n c8 c8_n vdd vss dcvspg_fa_carry
xcarry9 a a_n b b_n c8 c8_n c9 c9_n vdd vss dcvspg_fa_carry

* sum cell on every carry-in
xsum1   a a_n b b_n c0 c0_n s1 s1_n vdd vss dcvspg_fa_sum
xsum2   a a_n b b_n c1 c1_n s2 s2_n vdd vss dcvspg_fa_sum
xsum3   a a_n b b_n c2 c2_n s3 s3_n vdd vss dcvspg_fa_sum
xsum4   a a_n b b_n c3 c3_n s4 s4_n vdd vss dcvspg_fa_sum
xsum5   a a_n b b_n c4 c4_n s5 s5_n vdd vss dcvspg_fa_sum
xsum6   a a_n b b_n c5 c5_n s6 s6_n vdd vss dcvspg_fa_sum
xsum7   a a_n b b_n c6 c6_n s7 s7_n vdd vss dcvspg_fa_sum
xsum8   a a_n b b_n c7 c7_n s8 s8_n vdd vss dcvspg_fa_sum
xsum9   a a_n b b_n c8 c8_n s9 s9_n vdd vss dcvspg_fa_sum

* wiring on both rails
cwire1  c1   0 1f
cwire1n c1_n 0 1f
cwire2  c2   0 1f
cwire2n c2_n 0 1f
cwire3  c3   0 1f
cwire3n c3_n 0 1f
cwire4  c4   0 1f
cwire4n c4_n 0 1f
cwire5  c5   0 1f
cwire5n c5_n 0 1f
cwire6  c6   0 1f
cwire6n c6_n 0 1f
cwire7  c7   0 1f
cwire7n c7_n 0 1f
cwire8  c8   0 1f
cwire8n c8_n 0 1f
cwire9  c9   0 1f
cwire9n c9_n 0 1f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.tran 2p 9n

* Timing starts at stage 1 because the ideal carry-in edge is faster than any
* carry output.
.meas tran chain_rise trig v(c1) val={vdd/2} rise=1 targ v(c8) val={vdd/2} rise=1
.meas tran chain_fall trig v(c1) val={vdd/2} fall=1 targ v(c8) val={vdd/2} fall=1

* per stage, seven stages
.meas tran stage_rise_ps param='chain_rise / 7 * 1e12'
.meas tran stage_fall_ps param='chain_fall / 7 * 1e12'
.meas tran stage_ps      param='max(stage_rise_ps, stage_fall_ps)'

.end
