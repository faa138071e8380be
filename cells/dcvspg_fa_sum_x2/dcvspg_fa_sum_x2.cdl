* ------------------------------------------------------------------------------
* dcvspg_fa_sum_x2.cdl  DCVSPG full-adder sum, dual rail, drive 2
* ------------------------------------------------------------------------------

.SUBCKT dcvspg_fa_sum_x2 A A_N B B_N CI CI_N Z Z_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CI:I CI_N:I Z:O Z_N:O VDD:B VSS:B

* f network, F = CI'(B'(A) + B(A')) + CI(B'(A') + B(A))
MN0  F   CI_N F0  VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN1  F0  B_N  A   VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN2  F0  B    A_N VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN3  F   CI   F1  VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN4  F1  B_N  A_N VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN5  F1  B    A   VSS sg13_lv_nmos m=1 w=650n l=130n ng=1

* f-bar network, F_N = CI'(B'(A') + B(A)) + CI(B'(A) + B(A'))
MN6  F_N CI_N G0  VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN7  G0  B_N  A_N VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN8  G0  B    A   VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN9  F_N CI   G1  VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN10 G1  B_N  A   VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN11 G1  B    A_N VSS sg13_lv_nmos m=1 w=650n l=130n ng=1

* cross-coupled restoring pair
MP0  F   F_N  VDD VDD sg13_lv_pmos m=1 w=400n l=130n ng=1
MP1  F_N F    VDD VDD sg13_lv_pmos m=1 w=400n l=130n ng=1

* output inverters, Z from F_N and Z_N from F
* Sized as in dcvspg_fa_carry_x2, whose carry edges both travel through a rising
* output, so the pull-down is one finger against four.
MN12 Z   F_N  VSS VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MP2  Z   F_N  VDD VDD sg13_lv_pmos m=1 w=1200n l=130n ng=3
MN13 Z_N F    VSS VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MP3  Z_N F    VDD VDD sg13_lv_pmos m=1 w=1200n l=130n ng=3
.ENDS
