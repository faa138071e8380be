* ------------------------------------------------------------------------------
* dcvspg_xor2_x2.cdl  DCVSPG two-input XOR, dual rail, drive 2
* ------------------------------------------------------------------------------

.SUBCKT dcvspg_xor2_x2 A A_N B B_N Z Z_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Z:O Z_N:O VDD:B VSS:B

* f network, F = B'(A) + B(A')
MN0  F   B_N  A   VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN1  F   B    A_N VSS sg13_lv_nmos m=1 w=650n l=130n ng=1

* f-bar network, F_N = B'(A') + B(A)
MN2  F_N B_N  A_N VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN3  F_N B    A   VSS sg13_lv_nmos m=1 w=650n l=130n ng=1

* cross-coupled restoring pair
MP0  F   F_N  VDD VDD sg13_lv_pmos m=1 w=400n l=130n ng=1
MP1  F_N F    VDD VDD sg13_lv_pmos m=1 w=400n l=130n ng=1

* output inverters, Z from F_N and Z_N from F
MN4  Z   F_N  VSS VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MP2  Z   F_N  VDD VDD sg13_lv_pmos m=1 w=1200n l=130n ng=3
MN5  Z_N F    VSS VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MP3  Z_N F    VDD VDD sg13_lv_pmos m=1 w=1200n l=130n ng=3
.ENDS
