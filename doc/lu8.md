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
| lu8.v | structural netlist of the macro |
| lu8_block.v | the routed block: lu8 and one more row of the cells that lu8 does not use |
| lu8_block_place.tcl | the placement, as OpenROAD commands relative to the core origin |
| lu8_block.json | the same placement and the size of the tile |

Bit i is placed in row i. Odd rows are flipped about their lower rail, so that neighbouring rows
share a rail, and every row is packed from its left end with no gap, so the block needs no fill
cell. The cell widths are read from the cell LEFs (`--lef`, lef/ by default).

The extra row holds `dcvspg_fa_carry`, `dcvspg_fa_sum`, `dcvspg_mux2` and `dcvspg_xor2_x2`, so that
the routed block uses every library cell and drive. It is a chain in which each output enters the
next cell on a control input. Its other inputs come from the ports spare_a, spare_b, spare_ci and
spare_s with their complements, and `dcvspg_xor2_x2` drives the ports spare_z and spare_z_n.

Each netlist must keep the three family rules before it is written: a pass input is driven by a
port or a restoring output, a rippling signal enters on control inputs, and no conducting path
holds more than 4 series devices between a pass source and a restored node. A netlist that
breaks one is refused with exit status 1. A bad argument or an output folder that cannot be
written gives one line on stderr and exit status 2, and nothing is written.

## 4. Routing

`make block` writes the netlist with the cell LEFs of build/cells, then places and routes the
block with OpenROAD in build/block (flow/block/route.tcl, two threads) and merges the cell layouts
into the routed GDS with KLayout (flow/block/merge.py). The core is the tile, with a margin of
3.84 um at the sides and 3.36 um at the top and bottom for the supply ring and the pins. The run
reads the kit's technology LEF and writes its own tracks from the core origin: Metal1 and Metal3
on the 0.42 um row grid, and Metal2 and Metal4 on the 0.48 um site centres. The signal pins are
placed on Metal3 and Metal4 at the block's edge. The cells' rails are joined by Metal1 followpins
of their own width to a ring on Metal3 and Metal4, whose Metal4 sides are the VDD and VSS pins.
Signals and supply are routed on Metal1 to Metal4, which leaves Metal5 and above to the level
above. The target fails unless detailed routing ends with 0 violations in OpenROAD's own count,
and it reports every pin access point that lies off a track. The figures of the run are written
to build/block/figures.txt, and signoff's `routed` check runs DRC and LVS of the merged GDS on
the kit's decks.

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

The figures below come from `make block` in a `make test` run on the cells of this release,
with the other jobs of that target beside it on 8 cores. The reference figures are those of
*ebpass comparison with the kit*, section 3.

| Figure | lu8 | Reference, delay-driven | Reference, area-driven |
|--------|-----|-------------------------|------------------------|
| Tile size | 59.52 x 26.88 um (8 rows) | | |
| Cell area | 1599.9 um2 | 2110.1 um2 | 1152.1 um2 |
| Core area | 1599.9 um2 (rows fully abutted) | 4225.7 um2 | 1257.4 um2 |

The routed block holds lu8 and the extra row. Its figures are listed below.

| Figure | Value |
|--------|-------|
| Die | 67.20 x 36.96 um (2483.7 um2) |
| Core | 59.52 x 30.24 um (1799.9 um2) |
| Cells | 44, 1711.2 um2 |
| Utilisation | 95.1 % |
| Signal wire | 3804 um, 718 vias |
| Detailed routing | 0 violations after 6 iterations, 0 access points off a track |
| Run time of OpenROAD | 79.1 s wall, 1.8 core-minutes |

A bit of lu8 holds 200.0 um2 of cells, against the 157 um2 a bit that the reference's least
core area gives over eight bits. Three cells grew by one site for their pin exits
(`dcvspg_xor2`, `dcvspg_mux2` and `dcvspg_fa_carry`) and `dpl_lu` by two, which took the tile
from 1561.2 um2 to 1599.9 um2.

## 6. Verification

`make sim-gates` runs the lu8 testbench (tb/lu8_tb.v) on lu8.v with the cells' Verilog models
under Icarus, on every select code with 4096 fixed-seed vectors each (`+sampled`), and on the
workload of 4096 vectors. Each run must end with BENCH PASS, and `make sim` runs it with the RTL
runs. The fault entry `dpl_lu_s0_s1_model_lu8` swaps S0 and S1 in the `dpl_lu` model, and the
same run must then report mismatches. signoff cannot run this testbench itself, because a command
bench of a cell library must read a cell's SPICE netlist (the 'tool:' row
`ebpass:spec:lu8_gate_level`).

The family rules are checked on lu8.v and on the netlist that OpenROAD writes from the routed
block (build/block/lu8_block.v) by tests/test_macro.py, together with a planted netlist that
breaks each rule.
