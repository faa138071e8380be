# ebpass usage rules

## 1. Design

The Liberty tables of the library are made under the conditions of signoff's re-simulation.
Every input pair is driven by an ideal straight ramp, and Z and Z_N carry the same load, the
table's load index. Two uses of a cell leave those conditions. A drive-1 DCVSPG output is a
pass-network node held by the cross-coupled pMOS pair, so its delay depends on the load of the
other output. A pass input reaches a pass-transistor source, so its driver carries the charge
that the network passes to the outputs. The usage rules bound both, so that static timing with
the tables stays within signoff's tolerance of 5 % or 2 ps, whichever is larger.

The rules are held in `ebpass.char.usage`. `check(cell, loads, drivers)` returns the rules that
one use breaks, and `describe(cell)` gives them as sentences for the cell's datasheet. The
numbers were set by the study of sections 3 and 4, and `benches/usage/rule.py` derives them
again from its run records. A test fails when the two disagree.

## 2. Rules

The rules of each cell are given in the table below. Loads are per output, and a load below the
table's least load (0.5 fF at drive 1, 1 fF otherwise) counts as that load. The other-load ratio
is the heavier output load over the lighter one.

| Cell | Max load per output | Other-load ratio | Least driver of each pass input |
|------|---------------------|------------------|---------------------------------|
| `dcvspg_xor2` | 16 fF | 1.1 | A: `sg13g2_buf_4` |
| `dcvspg_mux2` | 16 fF | 1.1 | A, B: `sg13g2_buf_8` |
| `dcvspg_fa_sum` | 16 fF | 1.07 | A: `sg13g2_buf_4` |
| `dcvspg_fa_carry` | 16 fF | 1.1 | A: `sg13g2_buf_8` |
| `dcvspg_xor2_x2` | 50 fF | any | A: any listed driver |
| `dcvspg_mux2_x2` | 50 fF | any | A, B: any listed driver |
| `dcvspg_fa_sum_x2` | 50 fF | any | A: any listed driver |
| `dcvspg_fa_carry_x2` | 50 fF | any | A: any listed driver |
| `dpl_lu` | 50 fF | any | A, S0, S1: any listed driver |

Each rail of a pass input is judged on its own. A driver is allowed when its drive resistance is
at most that of the least driver. The drive resistance is the larger slope of `cell_rise` and
`cell_fall` over load between 1 fF and 21 fF at an input slew of 18.6 ps, read from the
typical-corner Liberty of the kit or of ebpass. The listed drivers are those of the table below,
and any other driver is refused.

| Driver | Resistance (kohm) | Driver | Resistance (kohm) |
|--------|-------------------|--------|-------------------|
| `sg13g2_inv_16` | 0.186 | `sg13g2_inv_2` | 1.450 |
| `sg13g2_buf_16` | 0.198 | `sg13g2_buf_2` | 1.531 |
| `sg13g2_inv_8` | 0.367 | `sg13g2_inv_1` | 2.872 |
| `sg13g2_buf_8` | 0.391 | `sg13g2_buf_1` | 2.929 |
| `sg13g2_inv_4` | 0.731 | `dcvspg_mux2_x2` | 3.135 |
| `sg13g2_buf_4` | 0.817 | `dcvspg_xor2_x2` | 3.137 |
| | | `dcvspg_fa_sum_x2` | 3.301 |
| | | `dcvspg_fa_carry_x2` | 3.641 |
| | | `dpl_lu` | 7.924 |

Three further rules hold for every cell. The transition at a pass input must not exceed 300 ps
(section 3.2). Control inputs drive gates only and take any driver. An unbuffered DCVSPG output
never drives a pass input, which is family rule 1. `check` refuses an unknown cell, pin or
driver, a negative or non-numeric load, a missing output load and a pass-input rail without a
driver. It does not see transitions, so the 300 ps limit must be checked by static timing.

On the pass inputs of drive-1 cells the allowed drivers keep the transition limit by themselves,
even at the largest input slew of the kit's tables. At 2.507 ns and 8.5 fF the kit's Liberty
gives at most 267 ps for `sg13g2_inv_4` at the slow corner and 136 ps for `sg13g2_buf_4`. The
weaker drivers allowed on the other cells need the limit checked.

## 3. Other-output load

### 3.1 Method

`benches/usage/other_load.py` runs the characterisation deck of `ebpass.char.deck` on the
extracted netlist with its own load on Z_N at every point, so that the arcs, side states,
options and measures are those of the tables. For each own load of the table (0.5 to 16 fF)
the other output is loaded at ratios of 1.05 to 4 and at steps of 0.25 to 2 fF either way,
within the table's load range. Both orders are run, so that each point gives Z with Z_N off its
load and Z_N with Z off its load. Input slews are 5, 35, 150, 300 and 600 ps. A point is out of
tolerance when the slowest side state's delay or its output transition moves by more than 5 %
or 2 ps from the same run at equal loads.

### 3.2 Results at drive 1

The table below gives, for each cell and corner, the largest ratio kept at every own load with
input slews up to 300 ps. The next ratio tried was out of tolerance in each case. It is from
the runs `PYTHONPATH=src python3 benches/usage/other_load.py --corner CORNER` on the extracted
netlists read by the records `usage_other_load_CORNER.txt`.

| Cell | typ_1p20V_25C | slow_1p08V_125C | Rule |
|------|---------------|-----------------|------|
| `dcvspg_xor2` | 1.149 | 1.100 | 1.1 |
| `dcvspg_mux2` | 1.100 | 1.100 | 1.1 |
| `dcvspg_fa_sum` | 1.091 | 1.071 | 1.07 |
| `dcvspg_fa_carry` | 1.100 | 1.100 | 1.1 |

Inside the ratios kept, the largest delay change is 5.0 %. An absolute difference would have to
be 0.46 fF to hold at every load, which a ratio of 1.1 exceeds from 4.6 fF on, so the ratio is
the simpler and looser rule. A smaller max_capacitance would loosen the ratio only a little
(1.15 with a limit of 4 fF), so the table's full range is kept.

At the typical corner and 600 ps, a rising pass input of `dcvspg_mux2` and `dcvspg_xor2` leaves
the output near vdd - Vth, which is about half of vdd, until the pMOS pair pulls it up, so the
50 % point lies on that plateau. There, 1.05 fF against 1.00 fF on the other output moved the
Z_N delay of `dcvspg_mux2` from input B from 137.5 ps to 125.0 ps, so even the smallest ratio
tried, 1.05, was not safe. The slow corner, where vdd - Vth lies above half of vdd (0.610 V in
*ebpass full-swing bench*, section 4), shows no such case. This sets the 300 ps limit on pass
inputs.

### 3.3 Results at drive 2 and `dpl_lu`

The five cells with inverter outputs were run in the same way with own loads of 1 to 50 fF,
other loads of 1, 10 and 50 fF and input slews of 5, 150 and 600 ps (records
`usage_other_load_buffered_CORNER.txt`). Up to 150 ps every delay and transition stayed within
tolerance at both corners, with a largest delay change of 3.6 %. At 600 ps the output transition
of the four drive-2 DCVSPG cells with 1 or 2 fF on the own output moved by up to 8.7 % (6.5 ps,
`dcvspg_mux2_x2` at the typical corner) with 10 or 50 fF on the other, which the 300 ps limit
excludes. `dpl_lu` stayed within tolerance at 600 ps as well.

## 4. Pass-input drivers

### 4.1 Method

`benches/usage/drivers.py` drives both rails of one pass input from real gates: two kit cells
fed by a complementary ideal pair, or one drive-2 cell or `dpl_lu` whose Z and Z_N drive the two
rails. Kit cells come from the kit's SPICE netlist and ebpass cells from their extracted
netlists. Each pin carries 1 fF of wire. The other inputs of the cell under test are held at
every sensitising side state, and Z and Z_N carry the table's least and largest loads. The
driver's input slew is 18.6 ps or 96.6 ps, two index points of the kit's tables. The delay is
measured from the driver's input at 50 % to each output at 50 %, and the slowest side state of
each output edge is taken.

The same deck holds the driver alone, loaded by the Liberty capacitance of the pin plus the
wire. Static timing is then formed in four ways, by bilinear lookup in the tables.

| Name | Driver delay and transition | Arcs of the cell |
|------|-----------------------------|------------------|
| liberty | the driver's Liberty at the pin's Liberty load | from the true rail, as the library has them |
| liberty_both | the driver's Liberty | from both rails, the later counting |
| matched | the driver alone, simulated | from the true rail |
| matched_both | the driver alone, simulated | from both rails |

The rule is judged on matched_both. Matched takes out the kit's own Liberty error, which is not
the library's (section 4.4). Both rails are needed because the rail that carries an edge is not
always the true rail (section 6). A driver is allowed when the measured delay is never later than
static timing by more than the tolerance at either corner, and when every stronger driver is
allowed as well. Earlier delays are reported but do not set the rule (section 4.3).

### 4.2 Results

The least drivers and the next weaker drivers are given in the table below with their latest
difference from matched_both over both loads, both input slews and every output edge. The
figures are from the runs `PYTHONPATH=src python3 benches/usage/drivers.py --corner CORNER`
(records `usage_drivers_CORNER.txt`), gathered by `benches/usage/rule.py` (record
`usage_rule.txt`).

| Pass input | Driver | typ_1p20V_25C | slow_1p08V_125C |
|------------|--------|---------------|-----------------|
| `dcvspg_xor2` A | `sg13g2_buf_4` | +2.64 ps, 1.3 % | +3.67 ps, 1.1 % |
| | `sg13g2_inv_2` | +12.96 ps, 7.8 % | +25.21 ps, 9.2 % |
| `dcvspg_mux2` A | `sg13g2_buf_8` | +3.02 ps, 2.6 % | +4.81 ps, 2.7 % |
| | `sg13g2_inv_4` | +2.86 ps, 3.7 % | +13.34 ps, 5.2 % |
| `dcvspg_mux2` B | `sg13g2_buf_8` | +3.03 ps, 2.6 % | +4.83 ps, 2.7 % |
| | `sg13g2_inv_4` | +2.85 ps, 3.7 % | +13.31 ps, 5.2 % |
| `dcvspg_fa_sum` A | `sg13g2_buf_4` | -2.59 ps, -1.2 % | -5.34 ps, -1.5 % |
| | `sg13g2_inv_2` | +15.08 ps, 5.0 % | +30.46 ps, 6.1 % |
| `dcvspg_fa_carry` A | `sg13g2_buf_8` | +2.79 ps, 1.5 % | +5.05 ps, 1.7 % |
| | `sg13g2_inv_4` | +6.21 ps, 4.3 % | +12.67 ps, 5.4 % |

On every pass input of the drive-2 cells and `dpl_lu`, every listed driver down to the output of
`dpl_lu` stayed within the tolerance on the late side, because the pass network there loads only
the cell's inner nodes and the output inverters. The drive-2 outputs themselves are too weak for
the pass inputs of drive-1 cells. From `dcvspg_xor2_x2`, the delay was later than static timing
by up to 29.0 ps (11.3 %) at the typical corner and 64.5 ps (9.9 %) at the slow corner, at 16 fF.

### 4.3 Both sides of the tolerance

Taken both ways, the tolerance is met by no driver threshold. Strong buffers come closest.
`sg13g2_buf_16` is within it on every pass input at both corners except `dpl_lu` S1 (8.14 ps,
5.1 % early at the typical corner), where only `sg13g2_inv_16` is within it, by 0.29 ps.
`sg13g2_buf_8` is within it everywhere except `dpl_lu` S0 and S1. Every inverter from
`sg13g2_inv_1` to `sg13g2_inv_16` misses on the early side on some pass input, `sg13g2_inv_16`
by 8.36 ps (9.6 %) at the typical corner.

The early misses are pessimistic. Two causes were seen, and their shares were not separated. A
non-unate table holds the slowest of both input edges, and static timing adds it to the later of
the driver's rise and fall. With `sg13g2_buf_16` on the control input B of `dcvspg_xor2` this
gives 6.4 ps early, about the 7 ps between the buffer's fall and rise. The pin capacitance of a
pass input is taken at 1 fF of output load, and in the review bench (section 5) `dcvspg_mux2`
with 0.5 fF loads its driver less than that capacitance does. The control inputs, driven in the
same way, show early misses as well (section 4.5).

### 4.4 Kit Liberty against the kit netlist

The kit's Liberty is slower than its SPICE netlist with no layout parasitics, so liberty and
liberty_both are 12 % to 20 % early with every buffer. The driver alone into the 5.5 fF pin of
`dcvspg_mux2` A plus wire, at 18.6 ps, is compared with its Liberty delay in the table below.

| Driver | Corner | Fall, alone / Liberty (ps) | Rise, alone / Liberty (ps) |
|--------|--------|---------------------------|---------------------------|
| `sg13g2_buf_8` | typ_1p20V_25C | 55.25 / 64.96 | 47.74 / 58.01 |
| `sg13g2_buf_8` | slow_1p08V_125C | 81.22 / 96.10 | 71.75 / 86.85 |
| `sg13g2_inv_4` | typ_1p20V_25C | 17.83 / 19.56 | 19.23 / 20.70 |
| `sg13g2_inv_4` | slow_1p08V_125C | 24.32 / 27.63 | 26.11 / 28.79 |

On the late side liberty_both gives least drivers no stronger than matched_both, so the rule also
holds for static timing with the kit's Liberty.

### 4.5 Control inputs as a baseline

The control inputs of every cell were run in the same way with six kit drivers (records
`usage_drivers_control_CORNER.txt`). On the late side `sg13g2_buf_4` and `sg13g2_buf_16` stayed
within tolerance, and `sg13g2_inv_1`, `sg13g2_inv_4`, `sg13g2_inv_16` and `sg13g2_buf_1` did not.
The worst case was B of `dcvspg_fa_carry`, 8.8 % late with `sg13g2_inv_4` at the typical corner
and 10.1 % late with `sg13g2_inv_1` at the slow corner. `sg13g2_buf_16` was up to 9.1 % early.
These inputs carry no charge of the network, so such misses are not caused by the pass inputs
and are not covered by these rules (section 6).

## 5. Review bench

`benches/review_cases.sp` measures both cases on `dcvspg_mux2` with S low under the rules.

- `other_load_ratio` is the Z delay with Z_N at the edge of the band (11 fF on Z against 12.1 fF,
  and 16 fF against 14.5 fF) over the delay at equal loads, the larger way round, at an input
  slew of 5 ps. These are the points of largest change inside the band in section 3.
- `driver_added_ps` and `driver_added_pct` are the largest difference between A driven by a pair
  of `sg13g2_buf_8` and A driven by ideal sources that replay the waveform of the same pair loaded
  by the pin's Liberty capacitance and wire, with 0.5 fF and with 16 fF on both outputs. The
  difference is the load that the pass network puts on the driver.
- `other_load_ratio_outside` (2 fF against 16 fF), `driver_added_outside_ps` (`sg13g2_inv_1`,
  16 fF) and `driver_added_3k_ps` (the 3 kohm source of the review, 16 fF) are outside the rules.

The figures below are from the review bench of `signoff run signoff/ebpass.toml` on the
extracted netlist of `dcvspg_mux2` as drawn with its pin exits (4.32 um wide).

| Figure | typ_1p20V_25C | slow_1p08V_125C |
|--------|---------------|-----------------|
| `other_load_ratio` | 1.0341 | 1.0357 |
| `driver_added_ps` | 3.0023 | 5.4466 |
| `driver_added_pct` | 3.2539 | 3.3658 |
| `other_load_ratio_outside` | 1.9614 | 2.0419 |
| `driver_added_outside_ps` | 30.607 | 54.868 |
| `driver_added_3k_ps` | 102.91 | 111.06 |

The largest `driver_added_ps` lies at 16 fF, where it is 1.6 % (typical) and 1.7 % (slow) of the
delay. At 0.5 fF the driven pin is faster than the replay by 2.46 ps and 3.91 ps, because the pin
capacitance overstates the load there. The 2 ps bound of the `pass_input_driver` row is
therefore tighter than the tolerance that the rule keeps, and that row cannot be met with the
least driver. The percentage figure is the one to bind.

## 6. Open items

The following items were found and are not settled by these rules.

| Item | Evidence |
|------|----------|
| The Liberty arcs start at the true rail only, so static timing never sees a later edge on the complement rail. | `dcvspg_mux2` A with a pair of `sg13g2_buf_8` at 16 fF is 11.0 ps (10.2 %) late against matched, because Z_N falls on the fall of A_N, which the buffer makes 7 ps after the rise of A. Against matched_both its worst difference is 1.7 ps. The rules hold only with arcs from both rails. With the present arcs and the drivers simulated (matched), no driver is allowed on A of `dcvspg_fa_carry`, A and B of `dcvspg_mux2` and `dcvspg_mux2_x2` need `sg13g2_inv_16`, A of `dcvspg_xor2` `sg13g2_buf_8`, A of `dcvspg_fa_carry_x2` `sg13g2_buf_1` and S1 of `dpl_lu` `sg13g2_buf_2`. With the present arcs and the kit's Liberty (liberty), A and B of `dcvspg_mux2_x2` and A of `dcvspg_fa_carry_x2` need `sg13g2_buf_1`, and S1 of `dpl_lu` `sg13g2_buf_2`. |
| Both sides of the tolerance are not met by any driver threshold. | Section 4.3. |
| Control inputs driven by inverters are late by up to 10.1 %. | Section 4.5. |
| The `pass_input_driver` row (2 ps) is not met with the least driver. | Section 5. |
| At the typical corner, pass inputs slower than 300 ps leave the output on the vdd - Vth plateau. | Section 3.2, excluded by the 300 ps rule. |

The first three items are held in the usage tests as listed misses, which fail once the records
show them settled.

## 7. Not measured

The study did not measure the following.

- Own loads between the table's loads, and other loads between the ratios tried. The rule takes
  the last ratio kept, and the next one tried failed.
- Driver input slews other than 18.6 ps and 96.6 ps, wire other than 1 fF, output loads between
  0.5 fF and 16 fF (or 1 fF and 50 fF) with a real driver, and unequal drivers on the two rails.
- The drive-2 cells and `dpl_lu` as drivers with any switched input other than A.
- At drive 2 and for `dpl_lu`, input slews of 300 ps and other loads other than 1, 10 and 50 fF.
- Any corner other than the two above, and any run with OpenSTA. Static timing was formed by the
  same bilinear lookup that `ebpass.views.liberty` provides.
