# ebpass full-adder pair and drive 2

## 1. Design

`dcvspg_fa_sum` and `dcvspg_fa_carry` add A, B and CI in dual rail. A is the pass input, and B
and CI are control inputs, so that b xor sub and the carry of lu8 reach gates only. Each network
is a binary tree of stack height 2 with CI at the root, next to the output, so that a late carry
switches one device into inner nodes that have already settled. The networks are the BTS forms
that `ebpass synth --vars A,B,CI` gives for the two functions, and the cells take them from
synth as `dcvspg_xor2` and `dcvspg_mux2` do.

The networks of both cells are given in the table below.

| Cell | f network (Z) | f-bar network (Z_N) |
|------|---------------|---------------------|
| `dcvspg_fa_carry` | CI'(B'(0) + B(A)) + CI(B'(A) + B(1)) | CI'(B'(1) + B(A')) + CI(B'(A') + B(0)) |
| `dcvspg_fa_sum` | CI'(B'(A) + B(A')) + CI(B'(A') + B(A)) | CI'(B'(A') + B(A)) + CI(B'(A) + B(A')) |

Every DCVSPG cell also comes at drive 2 (`ebpass cell NAME --drive 2` writes `NAME_x2`). The
network outputs become the inner nets F and F_N, and Z is driven by an inverter on F_N and Z_N
by one on F, so the polarity is kept and either output can drive a pass input or a port. The
same recipe adds the inverters to any DCVSPG cell, and each drive-2 cell has its own hand CDL.

## 2. Pins

The role of every input is recorded once, with the cell's function in
`src/ebpass/passnet/cells.py`. The LEF writes it as a comment in each PIN, the Verilog model as
the attribute `ebpass_role` on each input, and `tests/test_passnet.py` checks it against the
networks. The roles are listed in the table below.

| Cell | Pass inputs | Control inputs |
|------|-------------|----------------|
| `dcvspg_xor2`, `dcvspg_xor2_x2` | A, A_N | B, B_N |
| `dcvspg_mux2`, `dcvspg_mux2_x2` | A, A_N, B, B_N | S, S_N |
| `dcvspg_fa_sum`, `dcvspg_fa_sum_x2` | A, A_N | B, B_N, CI, CI_N |
| `dcvspg_fa_carry`, `dcvspg_fa_carry_x2` | A, A_N | B, B_N, CI, CI_N |

## 3. Transistor counts

The counts of the cells' networks are given below beside the BTS and minimal forms that synth
prints for the same functions. The synth figures come from
`ebpass synth --vars A,B,CI --minterms 3,5,6,7 --style both` (carry) and `--minterms 1,2,4,7`
(sum), run at commit ffec92c, and the cell figures from the same networks in the cells' CDL.

| Function | Form | f | f-bar | Gate with its pMOS pair | Stack height |
|----------|------|---|-------|-------------------------|--------------|
| carry | `dcvspg_fa_carry` | 6 | 6 | 14 | 2 |
| carry | synth BTS | 6 | 6 | 14 | 2 |
| carry | synth minimal | 8 | 8 | 18 | 2 |
| sum | `dcvspg_fa_sum` | 6 | 6 | 14 | 2 |
| sum | synth BTS | 6 | 6 | 14 | 2 |
| sum | synth minimal | 8 | 8 | 18 | 2 |

The minimal carry, A'B'(0) + AB'(CI) + B CI'(A) + B CI(1), also passes CI as a pass variable,
which would put the carry on a pass input and break the pin roles of section 2. Drive 2 adds
one nMOS and three pMOS fingers for each output, 8 transistors in all, so each drive-2
full-adder cell holds 22.

## 4. Drive-2 inverters

The inverters were sized on a chain of eight carries at schematic level, each carry loaded by
the next carry, one sum cell and 1 fF on each rail, with A = 1 and B = 0 so that every carry
follows its carry-in (`benches/carry_chain.sp`). One nMOS finger of 0.65 um and three pMOS
fingers of 0.40 um were chosen. A wider nMOS only loads F and F_N, and a fourth pMOS finger
gains 0.4 ps. The sweep ran with `signoff sim ... --schematic` on variant CDL files that are
not kept in the project. Its figures for the sizes near the choice are given below, as the
worse edge per stage.

| nMOS fingers | pMOS fingers | Typical (ps) | Slow (ps) |
|--------------|--------------|--------------|-----------|
| 1 | 2 | 102.1 | 163.4 |
| 1 | 3 | 95.6 | 153.6 |
| 1 | 4 | 95.2 | 153.2 |
| 2 | 3 | 103.7 | 166.2 |

## 5. Carry stage

The carry stage of each drive is held to a limit of the library's own, given in the rows
`carry_stage_typ`, `carry_stage_slow`, `carry_stage_x1_typ` and `carry_stage_x1_slow` of the
sign-off configuration. *ebpass architecture*, section 5, sets them from its schematic chains of
eight carries, each loaded by the next carry, one sum cell and 1 fF: 103 ps a stage at the typical
corner and 163 ps at the slow corner at drive 2, and 157 ps and 252 ps at drive 1. Those chains
were not run in this project. The same bench on the committed CDL (`signoff sim
signoff/ebpass.toml carry_chain --schematic`) gives 95.6 ps and 153.6 ps at drive 2, within both
limits. The drawn cells were measured on the netlists that `signoff extract` writes, by the spec
rows of `signoff run` on the cells of this release. The results are listed in the table below.

| Chain | Typical (ps) | Slow (ps) | Limit (ps) |
|-------|--------------|-----------|------------|
| `dcvspg_fa_carry_x2`, extracted | 148.2 | 244.8 | 103 and 163 |
| `dcvspg_fa_carry`, extracted | 201.8 | 333.2 | 157 and 252, printed only |

Both chains miss, and the rows of drive 2 stand in signoff/pending with these values. The
wiring of the drawn cells is the cause. At drive 1 each network keeps its two output switches
as a strip of their own, so that Z and Z_N meet in the middle of the row under the pair, and
Z and Z_N rise straight into its drains. At drive 2 that arrangement leaves no lane for F and
F_N to reach inverters past the cell's ends, because the four gate nets take the Metal2 lanes
across the middle. Drive 2 therefore takes a wider arrangement with the pair at one end, where
F_N carries 4.6 fF of wiring and F 2.3 fF, against about 0.8 to 1.3 fF on each inner node.

## 6. Areas

The sizes of the drawn cells, from `make cells` of this release, are given below.

| Cell | Size (um) | Area (um2) |
|------|-----------|------------|
| `dcvspg_fa_sum` | 10.08 x 3.36 | 33.87 |
| `dcvspg_fa_carry` | 10.08 x 3.36 | 33.87 |
| `dcvspg_fa_sum_x2` | 14.88 x 3.36 | 50.00 |
| `dcvspg_fa_carry_x2` | 16.32 x 3.36 | 54.84 |
| `dcvspg_xor2_x2` | 8.64 x 3.36 | 29.03 |
| `dcvspg_mux2_x2` | 8.64 x 3.36 | 29.03 |

The kit has no full-adder cell. `dcvspg_mux2_x2` is larger than `sg13g2_mux2_2` (5.28 x 3.78 um,
19.96 um2), because the two inverters are placed past the ends of the drive-1 cell rather than
over its network.
