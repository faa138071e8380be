* ------------------------------------------------------------------------------
* dcvspg_mux2_x2.cdl  DCVSPG two-input multiplexer, dual rail, drive 2
* ------------------------------------------------------------------------------

.SUBCKT dcvspg_mux2_x2 S S_N A A_N B B_N Z Z_N VDD VSS
*.PININFO S:I S_N:I A:I A_N:I B:I B_N:I Z:O Z_N:O VDD:B VSS:B

* f network, F = S'(A) + S(B)
MN0  F   S_N  A   VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN1  F   S    B   VSS sg13_lv_nmos m=1 w=650n l=130n ng=1

* f-bar network, F_N = S'(A') + S(B')
MN2  F_N S_N  A_N VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN3  F_N S    B_N VSS sg13_lv_nmos m=1 w=650n l=130n ng=1

* cross-coupled restoring pair
MP0  F   F_N  VDD VDD sg13_lv_pmos m=1 w=400n l=130n ng=1
MP1  F_N F    VDD VDD sg13_lv_pmos m=1 w=400n l=130n ng=1

* output inverters, Z from F_N and Z_N from F
MN4  Z   F_N  VSS VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MP2  Z   F_N  VDD VDD sg13_lv_pmos m=1 w=1200n l=130n ng=3
MN5  Z_N F    VSS VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MP3  Z_N F    VDD VDD sg13_lv_pmos m=1 w=1200n l=130n ng=3
.ENDS
