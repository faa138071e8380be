# ebpass synth and the Radhakrishnan examples

## 1. Design

`ebpass synth` turns a truth table into an nMOS pass function and proves the DCVSPG gate built
from it. The first variable of `--vars` is the most significant bit of the minterm number. Two
forms are offered, and `--style both` prints them side by side.

The BTS form is a binary tree whose internal nodes are control variables and whose leaves are pass
values (0, 1, a variable or its complement). A node costs two nMOS. The tree is chosen per subtree
for the fewest transistors and then the lowest stack, with every cofactor of the table searched
once, so the result is exact up to the limit of 8 variables. On a tie the control is taken from
the end of `--vars`, so the leading variables stay pass inputs. This is how `dcvspg_xor2` gets B as
its control and A as its pass input.

The minimal form is a flat sum of pass implicants P(V). Its candidates come from the modified
Quine-McCluskey method: for each pass value V, the vectors on which f equals V (or does not matter)
are merged pairwise into cubes. Without don't-cares the survivors are the pass prime implicants.
With don't-cares a smaller cube is kept where the larger one would take in more don't-care
vectors, because a larger cube can join two sources of different value on such a vector. A branch
and bound then picks the cover with the fewest transistors and then the lowest stack, in which no
two implicants pass different values on any vector. It stops after a given number of nodes
(`--node-limit`, 100000 by default), and a cover found by then is printed as "best found, not
proved minimal".

Every form is judged by an exhaustive switch-level evaluation of the f network against the table
and of the f-bar network (every pass variable complemented) against its complement. A form passes
only if every care vector is driven to the right value and no vector, don't-cares included, joins
two sources of different value. The counts below are of the f network. The whole DCVSPG gate holds
twice that number of nMOS and the two cross-coupled `sg13_lv_pmos`.

The cells take their networks from synth. `dcvspg_xor2` and `dcvspg_mux2` use the BTS form of their
tables (B'(A) + B(A') and S'(A) + S(B)), so a change in synth reaches their layout and shows in LVS.

## 2. Reading the printed expressions

The copy of *Formal design procedures for differential cascode voltage switch with pass gate
(DCVSPG) logic* (Radhakrishnan) lost most of its complement marks. Each printed expression was read
under the placement of marks that makes it a consistent pass function of the example's table,
because a pass function is consistent only if every pair of conducting paths agrees. Every
placement of marks on the printed letters was tried against the table by the switch-level
evaluation, and the results are listed below. The table of each example comes from the text:
Example 1 from its pass function, which keeps its marks, Example 2 from its BTS form, the only
printed expression of that example that is consistent as it stands, and Example 3 from its
minterms.

| Example | Printed | Placements tried | Consistent | Reading |
|---------|---------|------------------|------------|---------|
| 1 | `C'(A) + B(A) + B'C(A')` | 128 | 1 | as printed |
| 2 | `C(B) + C'A(B) + AB(1) + AB'C(D)` | 2048 | 1 | `C(B) + C'A'(B) + AB(1) + AB'C'(D)` |
| 2 | `C(B) + C'A(B) + A(B'(1) + BC'(D))` | 1024 | 1 | `C(B) + C'A'(B) + A(B(1) + B'C'(D))` |
| 2 | `C(B) + C'(A'(B) + A(B(1) + B'(D)))` | 512 | 1 | as printed |
| 3 | `D'(B) + B(D) + AD(1) + A'BD(C)` | 1024 | 1 | `D'(B') + B(D) + AD(1) + A'B'D(C)` |
| 3 | `D'(B) + D(A'(1) + A'(B'(C) + B(1)))` | 256 | 1 | `D'(B') + D(A(1) + A'(B'(C) + B(1)))` |

Example 2 also says that B̄C(A) in place of AB(1) brings f down to 6 transistors. No placement of
marks on that term gives a consistent function of Example 2 in either printed form. The only
consistent one, BC'(A) under the factored A, needs 8 transistors. The figure of 6 is therefore
shown without a reading, beside the 6-transistor covers that synth finds.

## 3. Example 1

Example 1 is the three-variable map f = Σm(1, 4, 6, 7) of the paper's section 2. The forms below
were made by `ebpass synth --vars A,B,C --minterms 1,4,6,7`. The paper states no count for this
example.

| Form | Pass function | Hand count | Transistors | Stack | Paper |
|------|---------------|------------|-------------|-------|-------|
| paper | `C'(A) + B(A) + B'C(A')` | 1 + 1 + 2 = 4 | 4 | 2 | not stated |
| ebpass BTS | `C'(A) + C(B'(A') + B(A))` | 1 + 3 = 4 | 4 | 2 | |
| ebpass minimal | `B(A) + C'(A) + B'C(A')` | 1 + 1 + 2 = 4 | 4 | 2 | |

The minimal form is the paper's cover in another order, proved minimal in 11 nodes. The BTS form
costs the same, because the pass variable A serves every leaf.

## 4. Example 2

Example 2 is f = Σm(4, 5, 6, 7, 9, 12, 13, 14, 15), the function of the paper's BTS form, in
section 4. The forms below were made by
`ebpass synth --vars A,B,C,D --minterms 4,5,6,7,9,12,13,14,15`.

| Form | Pass function | Hand count | Transistors | Stack | Paper |
|------|---------------|------------|-------------|-------|-------|
| paper k-map | `C(B) + C'A'(B) + AB(1) + AB'C'(D)` | 1 + 2 + 2 + 3 = 8 | 8 | 3 | not stated |
| paper k-map, factored | `C(B) + C'A'(B) + A(B(1) + B'C'(D))` | 1 + 2 + 4 = 7 | 7 | 3 | 7 |
| paper BTS | `C(B) + C'(A'(B) + A(B(1) + B'(D)))` | 1 + 5 = 6 | 6 | 3 | 6 |
| ebpass BTS | `D'(B) + D(C'(B'(A) + B(1)) + C(B))` | 1 + 5 = 6 | 6 | 3 | |
| ebpass minimal | `A'(B) + C(B) + D'(B) + AC'D(1)` | 1 + 1 + 1 + 3 = 6 | 6 | 3 | |

The ebpass BTS form equals the paper's in cost and stack. Its tree starts from D rather than C
because a tie goes to the last variable. The minimal cover needs 6 transistors, one fewer than the
paper's factored k-map form, and it was proved minimal in 31 nodes. Both forms agree with the
paper's conclusion that the BTS form reaches the least count.

## 5. Example 3

Example 3 is f = Σm(0, 2, 3, 5, 7, 8, 9, 10, 11, 13, 15) of the paper's section 4, the function of
the specification's first command. The forms below were made by
`ebpass synth --vars A,B,C,D --minterms 0,2,3,5,7,8,9,10,11,13,15`. The paper gives the two
expressions without counts, so their counts below are taken from the readings of section 2.

| Form | Pass function | Hand count | Transistors | Stack | Paper |
|------|---------------|------------|-------------|-------|-------|
| paper minimal | `D'(B') + B(D) + AD(1) + A'B'D(C)` | 1 + 1 + 2 + 3 = 7 | 7 | 3 | not stated |
| paper BTS | `D'(B') + D(A(1) + A'(B'(C) + B(1)))` | 1 + 5 = 6 | 6 | 3 | not stated |
| ebpass BTS | `D'(B') + D(C'(B'(A) + B(1)) + C(1))` | 1 + 5 = 6 | 6 | 3 | |
| ebpass minimal | `B(D) + D'(B') + B'C(1) + B'C'D(A)` | 1 + 1 + 2 + 3 = 7 | 7 | 3 | |

The BTS form was derived afresh. Its root is D, as in the paper, but its second level is C rather
than A. Both trees cost 6 transistors with a stack of 3. The minimal cover is proved minimal at 7
transistors in 40 nodes.

The paper's point is the stack that B(D) loses in the tree. The stack heights of the vectors with
B = 1, where the minimal form passes D through one device, are listed below for the same run.

| Vector ABCD | 0100 | 0101 | 0110 | 0111 | 1100 | 1101 | 1110 | 1111 |
|-------------|------|------|------|------|------|------|------|------|
| ebpass minimal | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| ebpass BTS | 1 | 3 | 1 | 2 | 1 | 3 | 1 | 2 |

The rise of Z at ABCD = 0101 and 1101 passes through three series nMOS in the BTS form and one in
the minimal form. The delay penalty of that stack is measured by the BTS-penalty bench, which is
not built yet.

## 6. Speed

The bench `benches/synth_speed.py` runs both forms on fixed-seed random tables (seed 1, five
tables of each size, each vector a 1 at even odds, no don't-cares) with the default node limit.
The figures below come from one run of `make synth-speed` at commit 2485111, on the 8-core
development machine with nothing else running.

| Variables | Form | Mean time | Longest | Mean transistors of f | Worst stack | Proved minimal |
|-----------|------|-----------|---------|-----------------------|-------------|----------------|
| 4 | BTS | 0.002 s | 0.002 s | 6.8 | 3 | |
| 4 | minimal | 0.002 s | 0.003 s | 8.8 | 3 | 5 of 5 |
| 6 | BTS | 0.013 s | 0.016 s | 30.8 | 5 | |
| 6 | minimal | 4.61 s | 7.16 s | 59.8 | 5 | 0 of 5 |
| 8 | BTS | 0.171 s | 0.174 s | 121.2 | 7 | |
| 8 | minimal | 11.0 s | 18.6 s | 344.0 | 7 | 0 of 5 |

Both forms stay well under a second at 4 variables and under a minute at 8. Above 5 variables the
minimal search stops at its node limit, so its covers are printed as best found. The flat covers
also grow faster than the trees, because a tree shares each control among the leaves below it.
