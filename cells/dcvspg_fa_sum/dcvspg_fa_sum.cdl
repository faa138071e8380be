* ------------------------------------------------------------------------------
* dcvspg_fa_sum.cdl  DCVSPG full-adder sum, dual rail
* ------------------------------------------------------------------------------

.SUBCKT dcvspg_fa_sum A A_N B B_N CI CI_N Z Z_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CI:I CI_N:I Z:O Z_N:O VDD:B VSS:B

* f network, Z = CI'(B'(A) + B(A')) + CI(B'(A') + B(A))
MN0  Z   CI_N F0  VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN1  F0  B_N  A   VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN2  F0  B    A_N VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN3  Z   CI   F1  VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN4  F1  B_N  A_N VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN5  F1  B    A   VSS sg13_lv_nmos m=1 w=650n l=130n ng=1

* f-bar network, Z_N = CI'(B'(A') + B(A)) + CI(B'(A) + B(A'))
MN6  Z_N CI_N G0  VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN7  G0  B_N  A_N VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN8  G0  B    A   VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN9  Z_N CI   G1  VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN10 G1  B_N  A   VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN11 G1  B    A_N VSS sg13_lv_nmos m=1 w=650n l=130n ng=1

* cross-coupled restoring pair
MP0  Z   Z_N  VDD VDD sg13_lv_pmos m=1 w=400n l=130n ng=1
MP1  Z_N Z    VDD VDD sg13_lv_pmos m=1 w=400n l=130n ng=1
.ENDS
