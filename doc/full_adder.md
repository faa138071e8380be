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
same recipe adds the inverters to any DCVSPG cell, in one of the two arrangements of section 5,
and each drive-2 cell has its own hand CDL.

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

## 5. Drive-2 arrangement

*ebpass architecture*, section 3, places the inverters' pMOS fingers in the NWell half over the
network, their nMOS beside the pair's drains, and F and F_N within the cell's own width. The
recipe (`src/ebpass/layout/stack.py`) searches that compact arrangement first and routes the
whole cell at once. Each inverter's three pMOS fingers and the pair device on the same gate form
one strip from the output to the pair drain, such as Z, VDD, Z, VDD, F with F_N on all four
gates, so that one GatPoly comb joins them. The two strips stand side by side in the pMOS row.
The inverters' nMOS stand at the ends of the nMOS row, as one strip Z, VSS, Z_N at one end or as
one piece at each end, because a VSS column inside the row cuts the gate track that the
network's gates need. This departs from the plan, which puts them beside the pair's drains,
and stands as the row `drive2:compact:nmos_beside_drains` of signoff/pending. The placements
are tried in order of the span of F and F_N, then of Z and Z_N, then of width, for 1000
placements. Where none routes, the recipe falls back on the end
arrangement of the earlier release. There the routed drive-1 cell is kept whole, and the
inverters stand past its ends.

The arrangement that each drive-2 cell takes from `make cells` of this release is given in the
table below.

| Cell | Arrangement | Inverters' nMOS | Inverters' pMOS |
|------|-------------|-----------------|-----------------|
| `dcvspg_xor2_x2` | compact | one at each row end | two strips over the network |
| `dcvspg_mux2_x2` | compact | one at each row end | two strips over the network |
| `dcvspg_fa_sum_x2` | end | past the drive-1 cell | past the drive-1 cell |
| `dcvspg_fa_carry_x2` | end | past the drive-1 cell | past the drive-1 cell |

The full-adder cells find no compact placement (finding R22 of *ebpass design review*). Their
networks hold four gate nets, B, B_N, CI and CI_N, that run the length of the row. At drive 1
their gate contacts use the tracks over the network where the pMOS row is empty. Under a pMOS
strip the comb holds those tracks, and only the Metal1 track at y = 1.68 um is left for the gate
contacts there, against two to four nets that need it. Both cells therefore keep the end
arrangement, and each stands as a row of signoff/pending (`drive2:compact:*`).

## 6. Widths and wiring

Each drive-2 cell is held to at most 4 sites more than its drive-1 cell, and
`dcvspg_fa_sum_x2` to 6 (finding R17), by `tests/test_widths.py`, whose check is
`src/ebpass/layout/widths.py`. The test cases include a cell one site past each limit and a
missing cell, which fail. The widths of `make cells` of this release are given below against
those limits.

| Cell | Size (um) | Area (um2) | Sites | Drive 1 (sites) | Added | Limit | Kit's nearest cell |
|------|-----------|------------|-------|-----------------|-------|-------|--------------------|
| `dcvspg_xor2_x2` | 6.72 x 3.36 | 22.58 | 14 | 9 | 5 | 4 | `sg13g2_xor2_1`, 3.84 x 3.78 um, 14.52 um2 |
| `dcvspg_mux2_x2` | 6.72 x 3.36 | 22.58 | 14 | 9 | 5 | 4 | `sg13g2_mux2_2`, 5.28 x 3.78 um, 19.96 um2 |
| `dcvspg_fa_sum_x2` | 14.88 x 3.36 | 50.00 | 31 | 21 | 10 | 6 | none |
| `dcvspg_fa_carry_x2` | 16.32 x 3.36 | 54.84 | 34 | 21 | 13 | 4 | none |

All four miss. The compact `dcvspg_xor2_x2` and `dcvspg_mux2_x2` are 14 sites wide, against 18
in the end arrangement, and each is a listed miss of the test and a row of signoff/pending
(`drive2:width:*`). The kit has no drive-2 xor2, and its `sg13g2_mux2_2` still holds 2.62 um2
less than `dcvspg_mux2_x2`.

The wiring of F and F_N is the sum of every capacitor on the net in the netlist that `signoff
extract` writes, to any other net, as printed by `make wiring`
(`src/ebpass/char/wiring.py`, checked against a hand sum in `tests/test_wiring.py`). The
figures of this release are given below, with those of the end arrangement of the earlier
release for the two compact cells.

| Cell | F (fF) | F_N (fF) | Earlier, end arrangement (fF) |
|------|--------|----------|-------------------------------|
| `dcvspg_xor2_x2` | 1.18 | 2.14 | F 1.60, F_N 1.55 |
| `dcvspg_mux2_x2` | 1.29 | 2.16 | F 1.52, F_N 1.49 |
| `dcvspg_fa_sum_x2` | 2.83 | 3.32 | the same cell |
| `dcvspg_fa_carry_x2` | 2.29 | 4.63 | the same cell |

The compact arrangement does not shorten F and F_N in these two cells. Their drive-1 cells are
short, so the inverters past the ends were already close, and in the compact cells Z runs beside
F_N, with 0.79 fF between them in `dcvspg_mux2_x2`.

## 7. Chains

Two chains hold the drive-2 cells to their CDL. The carry chain is eight `dcvspg_fa_carry_x2`,
each loaded by the next carry, one `dcvspg_fa_sum_x2` and 1 fF on each rail, with A = 1 and
B = 0, so that every carry follows its carry-in. The multiplexer chain is eight
`dcvspg_mux2_x2`, each driving the next stage's A and A_N with 1 fF on each rail, and S = 0.
Each chain has a ninth stage as load, and the stage delay is the time from stage 1 to stage 8
over seven, at the worse edge. `make chain-decks` writes both decks
(`src/ebpass/char/chain.py`). Each holds the drawn chain, whose cells signoff supplies as it
extracts them, and the same chain on a copy of the committed CDL beside it, so that one run
gives both stage delays and their ratio. The deck's CDL copy gives the same 95.6 ps at the
typical corner as `signoff sim signoff/ebpass.toml carry_chain --schematic`.

The carry stage is held to the library's own limits of 103 ps and 163 ps (rows `carry_stage_typ`
and `carry_stage_slow`), which *ebpass architecture*, section 5, sets from schematic chains
that this project did not run. The ratio of each chain is held to 1.2 at both corners (rows
`carry_chain_ratio` and `mux_chain_ratio`). The figures of `signoff run signoff/ebpass.toml` on
the cells of this release are given below, the ratios from its spec rows and the stage delays
from the logs of its bench runs (build/signoff/ebpass/spec/NAME/CORNER/run.log).

| Chain | Corner | Extracted (ps) | CDL (ps) | Ratio | Limits |
|-------|--------|----------------|----------|-------|--------|
| carry, `dcvspg_fa_carry_x2` | typ_1p20V_25C | 148.2 | 95.6 | 1.550 | 103 ps, 1.2 |
| carry, `dcvspg_fa_carry_x2` | slow_1p08V_125C | 244.8 | 153.6 | 1.593 | 163 ps, 1.2 |
| multiplexer, `dcvspg_mux2_x2` | typ_1p20V_25C | 127.0 | 105.0 | 1.210 | 1.2 |
| multiplexer, `dcvspg_mux2_x2` | slow_1p08V_125C | 212.8 | 172.1 | 1.236 | 1.2 |
| carry, `dcvspg_fa_carry`, drive 1 | typ_1p20V_25C | 201.8 | | | 157 ps, printed only |
| carry, `dcvspg_fa_carry`, drive 1 | slow_1p08V_125C | 333.2 | | | 252 ps, printed only |

Every drive-2 row misses, and each stands in signoff/pending with these values. The carry cell
is unchanged from the earlier release, and its F_N and F carry 4.63 fF and 2.29 fF of wiring.
An experiment on the extracted netlist of this cell with the capacitors of F and F_N taken out
gave about 95 ps at the typical corner. That netlist is not kept. The compact
`dcvspg_mux2_x2` is 11 ps slower a stage than the earlier end arrangement (116.0 ps at the
typical corner, ratio 1.106, in `signoff sim signoff/ebpass.toml mux_chain` on the earlier
cells), for the coupling between Z and F_N named in section 6. It is kept for its
22 % smaller area, and the miss stands as the row `ebpass:spec:mux_chain_ratio`.
