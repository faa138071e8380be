# ebpass logic-unit slice dpl_lu

## 1. Design

`dpl_lu` is the logic half of an lu8 bit. It follows *A differential double pass transistor
logic unit* (Khedhiri, Karmani and Hamdi), section 2. Two pass networks, one for the function
(node F) and one for its complement (node F_N), are built of nMOS and pMOS pass devices in
parallel, so that a high and a low level both pass without a threshold drop. Two inverters
restore and drive the outputs: Z from F_N and Z_N from F, so Z carries the function. Every input
comes in true and complement form.

The function is selected by S0 and S1 as in Table 1 of the paper, given below.

| S0 | S1 | Z | Z_N |
|----|----|---|-----|
| 0 | 0 | A xor B | A xnor B |
| 0 | 1 | A or B | A nor B |
| 1 | 0 | A nand B | A and B |
| 1 | 1 | 0 (VSS) | 1 (VDD) |

The caption of the paper's Fig. 7 gives the opposite levels for S0 S1 = 11 (out at VDD, outb at
VSS). The cell follows Table 1, because the table is the statement of the function and the
caption is the only place that differs from it. An input pair whose rails are equal makes the
Verilog model drive x on both outputs.

## 2. Circuit

Each network is a tree of three 2:1 multiplexers. Every switch is a transmission gate, an nMOS
on the select beside a pMOS on its complement. The f-bar tree is the f tree with every leaf
complemented. The trees are given below, with `s ? one : zero` for a multiplexer.

| Node | Tree | Inner nets |
|------|------|------------|
| F | B ? (S1 ? S0_N : A_N) : (S0 ? S1_N : A) | f1 (S1 multiplexer), f2 (S0 multiplexer) |
| F_N | B ? (S1 ? S0 : A) : (S0 ? S1 : A_N) | fb1, fb2 |

A and B are a first-level pass input and the select of the output multiplexers. S0 and S1
select the leaf multiplexers and are also passed by them, so their pins have the pass role. The
roles, recorded with the other cells' in `src/ebpass/passnet/cells.py`, are listed below.

| Pin | Direction | Role | Drives |
|-----|-----------|------|--------|
| A, A_N | input | pass | leaf sources |
| B, B_N | input | control | gates of the output multiplexers |
| S0, S0_N | input | pass | gates of the S0 multiplexers, sources of the S1 multiplexers |
| S1, S1_N | input | pass | gates of the S1 multiplexers, sources of the S0 multiplexers |
| Z, Z_N | output | | inverter outputs |

The device counts are given below beside the paper's. The paper's figures are not in the copy of
the paper kept with the project, so its 16 devices are compared by count only.

| Item | dpl_lu | Paper |
|------|--------|-------|
| Pass devices | 24 (12 nMOS, 12 pMOS) | 12 |
| Inverter devices | 4 | 4 |
| Total | 28 | 16 |
| Worst series path, pass source to inverter input | 2 transmission gates | not stated |

Twelve pass devices can form the six multiplexers only if each one passes one branch through an
nMOS and the other through a pMOS, which leaves a threshold drop on one level of every branch.
The transmission gates double the pass devices and hold both levels at the rails, which the
full-swing rows of the specification require at the inverter inputs. The longest path from a
pass source (A, A_N, S0, S0_N, S1 or S1_N) to F or F_N crosses two transmission gates, within
family rule 3 (at most 4 series devices). Every pass device is 0.65/0.13 um (nMOS) or
0.40/0.13 um (pMOS), the full width of its row, and each inverter has one nMOS and one pMOS of
the same sizes. The hand CDL is `cells/dpl_lu/dpl_lu.cdl`.

## 3. Layout

Each multiplexer is one tile of three diffusion columns (one source, the output, the other
source). A column holds the same net in both rows, so one Metal1 riser joins its nMOS and pMOS
contacts. The select that gates the nMOS beside the left column also gates the pMOS beside the
right one, and crosses between them in GatPoly above the nMOS gates. Its complement gates the
other two devices and crosses on Metal1 under the nMOS row, from a gate contact below the row
to a pMOS gate contact in the gap. The gate columns are 0.415 um from the risers, so that a Via1
landing on a riser keeps M1.b from a gate contact. Neighbouring leaf tiles that share a source
(A or A_N) share its column. The inverters share one supply column and take F and F_N on
straight gates.

Every net is joined on one Metal2 lane at 0.42, 0.84, 1.26, 1.68, 2.11, 2.52 or 2.94 um by Via1
landings on its risers and gate posts. The lane at 2.11 um sits at the gate contacts of the
tiles, because no lane fits between 1.68 and 2.52 um at the contacts' height otherwise. Every
pin holds a Via1 landing on the Metal2 and Metal1 track grid. A router must be able to reach
each pin from Metal3, and this is done in one of two ways, given below.

| Pin | Access from Metal3 |
|-----|--------------------|
| with a lane of its own (two or more posts) | Via2 on its own lane, which stays on a Metal1 track (never at 2.11 um) |
| of one post (a shared column or an inverter output) | Metal2 exit reserved while the cell is routed: the Via1 pad and 0.72 um of its Metal2 track above or below it, inside the outline by half of M2.b |

An exit crosses two or three lane levels, so a pin of one post needs a column, within a site of
its post, that leaves two levels free of other nets' lanes. In a row of two shared leaf pairs
the second pair's column carries six other lanes, which is why the leaf tiles are placed one by
one. The recipe (`src/ebpass/layout/dpl.py`) tries the four leaf tiles in every order and
mirror, followed by the two output tiles and the inverters in every order, each output tile
moved so that one of its gate posts lies on a Metal2 track. The rows are searched with no
crowded pin first, then least dense and narrowest. The row that routed is recorded in the hints
file as its index among the arrangements, so that a build routes it directly. The built row
holds, from left to right, the A_N pair, the two A tiles apart, the F and F_N output tiles and
the inverters, so A has a lane and A_N, Z and Z_N keep exits.

The built cell is 15.36 um wide (32 sites) and 51.61 um2, from `ebpass cell dpl_lu` at commit
c019827. It routes over its flipped copy with no violation in the per-cell flow
(`flow/cells/route.tcl`). It is two sites wider than the rows of two shared leaf pairs, because
no narrower arrangement that the recipe tries leaves every pin of one post a column with room
for an exit. The kit has no logic-unit cell. Its nearest single-rail form is a `sg13g2_mux4_1`
selecting among `sg13g2_xor2_1`, `sg13g2_or2_1` and `sg13g2_nand2_1` (and a tie-low cell for the
11 row), with a `sg13g2_inv_1` for the complement output. The areas below add up the SIZE of
each MACRO in the kit's LEF, with the tie cell left out.

| Form | Area (um2) |
|------|------------|
| `dpl_lu` | 51.61 |
| mux4_1 + xor2_1 + or2_1 + nand2_1 | 68.95 |
| the same with inv_1 for Z_N | 74.39 |

Note that `dpl_lu` also needs both rails of every input, which the kit form does not. Each
output inverter has a pMOS of the pMOS row's 0.40 um against an nMOS of 0.65 um, so the rising
output edge is the slower one; characterisation will give both edges.

## 4. Verification

The checks of the cell are listed below.

| Check | Run | Result |
|-------|-----|--------|
| Switch-level proof of both networks against Table 1, on all 16 vectors, with full swing (a pMOS path for every high, an nMOS path for every low) | `ebpass check`, `tests/test_dpl.py` | pass |
| drc, lvs, pex, lef, original and logic at both corners, abutment with every cell | `signoff run signoff/ebpass.toml` | pass |
| Routing of the cell over its flipped copy, every pin on a block pin at the die edge | `flow/cells/route.tcl` | 0 violations |
| Full swing at slow_1p08V_125C on F and F_N | swing bench (*ebpass full-swing bench*, section 3), commit c1e3168 | lowest high 99.9996 %, highest low 0.0001 %, both at A = B = S0 = S1 = 0 |

Two deliberate bugs stand against the cell. `dpl_lu_s0_s1_recipe` swaps S0 and S1 on the gates
of the tiles and must fail `lvs:dpl_lu`. `dpl_lu_s0_s1_model` swaps them in the function of the
Verilog model and must fail `logic:dpl_lu`. The lu8 testbench entry of the model swap comes with
the macro.
