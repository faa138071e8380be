# ebpass lu8 macro

## 1. Design

lu8 is the 8-bit datapath slice of the radar chip team, built from ebpass cells 1 to 4 as a
bit-sliced array with one bit a row. It computes the function of rtl/lu8.v, given in *ebpass
comparison with the kit*, section 1, on dual-rail ports. The first macro uses the ripple
structure, in which the carry of each bit enters the next bit's carry and sum cells on their
control inputs. The carry-path study chooses the final adder, and its structure will replace the
ripple netlist in the same flow.

Each bit holds the five cells below, placed in this order from the left edge of its row.

| Cell | Inputs | Output |
|------|--------|--------|
| `dcvspg_xor2` | A = b, B = sub | b xor sub, on control inputs only |
| `dcvspg_fa_carry_x2` | A = a, B = b xor sub, CI = carry in | carry out |
| `dcvspg_fa_sum_x2` | A = a, B = b xor sub, CI = carry in | sum |
| `dpl_lu` | A = a, B = b, S0 = s0, S1 = s1 | logic result |
| `dcvspg_mux2_x2` | S = m, A = logic result, B = sum | y |

Bit 0 takes ci as its carry in, and the carry out of bit 7 is co. y, y_n, co and co_n leave from
the inverters of drive-2 cells, so a second lu8 can take them on its pass inputs. Every pass input
is driven by a port or by a restoring output (the inverters of a drive-2 cell or of `dpl_lu`).

## 2. Ports

Every signal has a true and a complement port, and the complement ports carry the suffix `_n`.

| Port | Direction | Width | Function |
|------|-----------|-------|----------|
| a, a_n | input | 8 | first operand |
| b, b_n | input | 8 | second operand |
| ci, ci_n | input | 1 | carry in |
| sub, sub_n | input | 1 | inverts b in the adder |
| m, m_n | input | 1 | selects the adder (1) or the logic unit (0) |
| s0, s0_n, s1, s1_n | input | 1 each | logic function (Khedhiri Table 1) |
| y, y_n | output | 8 | result |
| co, co_n | output | 1 | carry out of the adder |
| VDD, VSS | supply | | 1.2 V and ground |

The outputs follow the cell models and are unknown while any input pair has equal rails.

## 3. Netlist and tiling

`ebpass macro lu8 --bits N --out DIR` writes the netlist from a structure name (`--structure`,
`ripple` by default) and the bit count, and places the cells. The output folder holds the files
below.

| File | Contents |
|------|----------|
| lu8_dual.v | structural netlist of the macro, module `lu8_dual` |
| lu8_dual_place.tcl | its placement, as OpenROAD commands relative to the core origin |
| lu8_dual.json | the same placement and the size of the tile |
| lu8_block.v, lu8_block_place.tcl, lu8_block.json | the same for lu8 with one more row of the cells that lu8 does not use |

The macro's module has the name of the dual-rail wrapper of the RTL (rtl/lu8_dual.v), so the
netlist takes the wrapper's place in the testbench and in sign-off, and no module of the netlist
shares a name with a module of the RTL.

Bit i is placed in row i. Odd rows are flipped about their lower rail, so that neighbouring rows
share a rail, and every row is packed from its left end with no gap, so the block needs no fill
cell. The cell widths are read from the cell LEFs (`--lef`, lef/ by default).

The extra row of lu8_block holds `dcvspg_fa_carry`, `dcvspg_fa_sum`, `dcvspg_mux2` and
`dcvspg_xor2_x2`, so that the routed block of the library's `routed` check uses every library
cell and drive. It is a chain in which each output enters the next cell on a control input. Its
other inputs come from the ports spare_a, spare_b, spare_ci and spare_s with their complements,
and `dcvspg_xor2_x2` drives the ports spare_z and spare_z_n.

Each netlist must keep the three family rules before it is written: a pass input is driven by a
port or a restoring output, a rippling signal enters on control inputs, and no conducting path
holds more than 4 series devices between a pass source and a restored node. A netlist that
breaks one is refused with exit status 1. A bad argument or an output folder that cannot be
written gives one line on stderr and exit status 2, and nothing is written.

## 4. Routing

`make block` places and routes lu8_dual and lu8_block with OpenROAD, each in its own run folder
build/block/NAME (flow/block/route.tcl, two threads), and merges the cell layouts into the
routed GDS with KLayout (flow/block/merge.py). The core is the tile, with a margin of 3.84 um at
the sides and 3.36 um at the top and bottom for the supply ring and the pins. The run reads the
kit's technology LEF and writes its own tracks from the core origin: Metal1 and Metal3 on the
0.42 um row grid, and Metal2 and Metal4 on the 0.48 um site centres. The signal pins are placed
on Metal3 and Metal4 at the block's edge. The cells' rails are joined by Metal1 followpins of
their own width to a ring on Metal3 and Metal4, whose Metal4 sides are the VDD and VSS pins.
Signals and supply are routed on Metal1 to Metal4, which leaves Metal5 and above to the level
above. The target fails unless detailed routing ends with 0 violations in OpenROAD's own count,
and it reports every pin access point that lies off a track. Each run writes its figures to
figures.txt and the block's abstract to NAME.lef in its folder. signoff/lu8.toml judges
lu8_dual (section 6), and the `routed` check of the library runs DRC and LVS of lu8_block.

The block routes because every cell pin can be left on Metal2 to a Via2 (*ebpass row template*,
section 5). A pin on a Metal1 pad keeps a clear vertical Metal2 segment of at least 0.72 um above
or below its Via1 landing, inside the outline, and a pin whose own Metal2 lane lies on a Metal3
track takes a Via2 on that lane. `make route-cells` routes each cell over its own flipped copy,
every pin joined to the same pin of the copy and to a block pin on Metal3, with Metal1 to Metal3
(flow/cells/route.tcl), one OpenROAD run a cell in its own folder, and fails on any violation.
In the same `make test` run every cell ended with 0 violations, after 1 to 30 iterations of the
detailed router. Both targets are part of `make test`.

A Metal2 blockage over the whole cell but the exits, drawn as OBS in each cell LEF, was tried as
a way to steer the router. Because it also took away the vertical Metal2 that the flipped-copy
route needs, every cell so drawn ended that route with 13 to 38 violations, and it was dropped.

## 5. Figures

The figures below come from `make block` on the cells of this release, with both blocks routed
side by side on 8 cores.

| Figure | lu8_dual | lu8_block |
|--------|----------|-----------|
| Die | 65.28 x 33.60 um (2193.4 um2) | 65.28 x 36.96 um (2412.7 um2) |
| Core | 57.60 x 26.88 um (1548.3 um2) | 57.60 x 30.24 um (1741.8 um2) |
| Cells | 40, 1548.3 um2 | 44, 1653.1 um2 |
| Utilisation | 100.0 % | 94.9 % |
| Signal wire | 3533 um, 650 vias | 3798 um, 726 vias |
| Detailed routing | 0 violations after 8 iterations | 0 violations after 7 iterations |
| Access points off a track | 0 | 0 |
| Run time of OpenROAD | 149.1 s wall, 3.4 core-minutes | 72.7 s wall, 1.6 core-minutes |

A bit of lu8 holds 193.5 um2 of cells, against the 157 um2 a bit that the reference's least
core area gives over eight bits. Three cells grew by one site for their pin exits
(`dcvspg_xor2`, `dcvspg_mux2` and `dcvspg_fa_carry`) and `dpl_lu` by two, which took the tile
from 1561.2 um2 to 1599.9 um2. The compact `dcvspg_mux2_x2`, 14 sites against the 18 of the
earlier end arrangement (*ebpass full-adder pair and drive 2*, section 5), then took it to
1548.3 um2.

## 6. Sign-off

`signoff run signoff/lu8.toml` judges lu8_dual as a block on a variant platform of the kit. The
platform is the kit's technology LEF with the cell LEFs and `ebpass_site`, the cell layouts of
build/cells and the hand CDL of each cell. Each corner reads the kit's Liberty and the project's
(`extra_lib`), and gate-level runs take the cells' Verilog models (`[sim] models`). The design
(designs/lu8.json) is rtl/lu8.v under the wrapper rtl/lu8_dual.v, the testbench is tb/lu8_tb.v
with the define `LU8_DUAL` and its three runs, and the SDC is the reference's
(flow/reference/lu8.sdc) at the reference's delay-driven period of 2.05 ns. The limits of the
clock and the ports (signoff/lu8.limits.toml) are those of the reference, so both designs are
measured under the constraints of *ebpass comparison with the kit*, section 1. `make test` runs
the configuration after `make block`.

The run of this release ended with `SIGNOFF OPEN`. The checks that passed are listed below.

| Check | Result |
|-------|--------|
| design, bench | the three runs end with BENCH PASS on the RTL |
| gatesim | every run passes on the generated and on the routed netlist, from three random starts and from all ones, with every adder vector |
| coverage | 100 % of lines and branches, the unknown arms of the wrapper left out (below) |
| mutants | 30 of 30 caught, and 5 of 5 in control logic |
| size, equiv, rtl | 40 cells; the routed netlist is proved equal to the generated one and to the RTL on all 18 outputs |
| placement, grid, routing | every cell placed, both supplies in one piece, 0 router violations, no open or short |
| drc, lvs | the kit's DRC deck finds nothing, and every pin of every cell is on the net of the database |
| power, ir | activity of 100 % of the pins, 0.255 mW on the workload run, 0.08 % drop |
| sdc, constrained, exceptions | the reference's constraints, every output timed, no exception |
| faults | both entries below are caught |

The checks below stay open, each as a row of signoff/pending with its reason.

| Check | What fails | Reason |
|-------|------------|--------|
| slack | setup at both corners, 5 of 18 outputs at typical and 12 at slow | the ripple adder, section 7 |
| electrical | every b xor sub stage drives up to 23.6 fF against 16 fF, and loads Z and Z_N 1.38 to 1 on pin capacitance against the other-load ratio of 1.1 of *ebpass usage rules*, section 2 | `dcvspg_xor2` at drive 1 feeds both full-adder cells, B from Z and B_N from Z_N, so its Liberty arcs do not hold there |
| electrical | no buffer at any port | the specification's buffer and inverter cells are not drawn yet |
| structure | the 21 complement inputs read as unread | the Liberty has arcs from the true rail of each pair only |
| antenna | no check | the cell LEFs give no antenna areas |
| corners | no fast corner | the cells are not characterised there |
| crossings | the check stops | 'tool:' row, see below |
| goals | 193.5 um2 a bit against 157 um2 | finding R21 |

Coverage leaves out the four lines of rtl/lu8_dual.v that give unknown outputs while a pair has
equal rails. They are the don't-care set that the equivalence proof reads, and the testbench runs
under Verilator, which has two states and cannot show an unknown value. The exclusion takes the
whole line, so the covered arm of each line is left out with it (8 of 15 points).

The crossings check stops with "no clock of the SDC reaches a register" on any design without a
register. tests/cases/crossings holds the smallest configuration that shows it (one inverter on
the virtual clock), and tests/test_signoff_cases.py runs it. In its place tests/test_macro.py
checks that the routed netlist holds only ebpass cells and that none has a register in the
project's Liberty.

The fault entries of the configuration are listed below. Each is planted in a copy of the project.

| Fault | Patch | Caught by |
|-------|-------|-----------|
| `dpl_lu_s0_s1_model_lu8` | S0 and S1 traded in the `dpl_lu` model | gatesim, run `+test=logic` |
| `fa_carry_x2_model_ci_n` | the `dcvspg_fa_carry_x2` model takes the majority of A, B and CI_N | gatesim, run `+test=adder` |

The family rules are checked on the generated netlists and on the netlists that OpenROAD writes
from both routed blocks by tests/test_macro.py, together with a planted netlist that breaks each
rule.

## 7. Against the reference

The macro and the reference are measured under the same constraints (*ebpass comparison with
the kit*, section 1). The macro's figures come from the `signoff run signoff/lu8.toml` of this
release and from `make second-opinion-macro` on its outputs. The reference's come from `make
reference` and `signoff run signoff/lu8_ref.toml` (*ebpass comparison with the kit*, section 3).
Worst delay is given twice: as signoff times it, with 5 % derates (the reference's period less its
50 ps uncertainty and the setup slack), and by OpenSTA without derates or uncertainty
(src/ebpass/compare/sta.py), as section 3 of the comparison gives it. The area-driven reference
has no sign-off run, so its signoff figures are left blank.

| Figure | lu8 macro | Reference, delay-driven | Reference, area-driven |
|--------|-----------|-------------------------|------------------------|
| Worst path | sub to y[7] | b[4] to y[6] | sub to y[7] |
| Worst delay, signoff, typ_1p20V_25C (ns) | 2.296 | 1.219 | |
| Worst delay, signoff, slow_1p08V_125C (ns) | 3.876 | 1.960 | |
| Worst delay, OpenSTA, typ_1p20V_25C (ns) | 2.187 | 1.161 | 1.399 |
| Worst delay, OpenSTA, slow_1p08V_125C (ns) | 3.691 | 1.834 | 2.237 |
| Cell area (um2) | 1548.3 | 2110.1 | 1152.1 |
| Core area (um2) | 1548.3 | 4225.7 | 1257.4 |
| Die area (um2) | 2193.4 | 10206.1 | |
| Energy per operation, signoff power, typ_1p20V_25C (fJ) | 510.0 | 1201.3 | |

The ripple macro misses the target on delay at both corners, by a factor of 1.9 against the
delay-driven reference and 1.6 against the area-driven one at the typical corner. The seven
carries on the path take 1.81 ns of the 2.30 ns at the typical corner, about 0.26 ns each with
the routed loads and the derates, so the carry alone is slower than the reference's whole path. The core is 0.37 times the
delay-driven reference's and 1.23 times the area-driven reference's least core. The energy per
operation is 0.42 times the delay-driven reference's. It leaves out the inverters that would make
the complement inputs from single-rail signals (pending row `review:input_drive`), and both
figures leave out glitches, because signoff takes the activity from a run without delays.

The worst path of the macro was re-timed by ngspice on the extracted cells along it in the
previous release, with the routed netlist and each net's extracted capacitance from the
parasitics of the signoff run, every input port driven by a powered `sg13g2_buf_4` and 5 fF on
every output. The complement port of each pair has its own driver, fed with the inverted wave,
so every vector is legal, and the start switches both rails of its pair. The results
(benches/records/lu8_second.txt) are those of that release, whose worst path was b[0] to y[7],
and are listed below against its OpenSTA figures without derates, with the bound of the
reference's second opinion.

| Corner | OpenSTA (ns) | ngspice (ns) | Ratio | Bound |
|--------|--------------|--------------|-------|-------|
| typ_1p20V_25C | 2.1800 | 1.7961 | 0.824 | 0.7 to 1.4 |
| slow_1p08V_125C | 3.6809 | 3.0230 | 0.821 | 0.7 to 1.4 |

On this release `make second-opinion-macro` stops. OpenSTA's worst path is now sub rising to
y[7] falling through b xor sub of bit 0, the carries of bits 0 to 6, the sum of bit 7 and the
multiplexer, and none of 1052928 candidate vectors sensitises it. The path is false: sub flips
b xor sub in every bit, so when all the carries fall, the sum of bit 7 sees both its b xor sub
and its carry flip and keeps its level. The second opinion of this release's macro waits for a
search of the worst path that can be sensitised, which is a row of signoff/pending
(`review:second_opinion_macro`).
