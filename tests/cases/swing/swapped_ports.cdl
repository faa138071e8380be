* ------------------------------------------------------------------------------
* swapped_ports.cdl  dcvspg_xor2 with A_N and B swapped in its ports
* ------------------------------------------------------------------------------

.SUBCKT dcvspg_xor2 A B A_N B_N Z Z_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Z:O Z_N:O VDD:B VSS:B

* f network, Z = B'(A) + B(A')
MN0 Z   B_N A   VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN1 Z   B   A_N VSS sg13_lv_nmos m=1 w=650n l=130n ng=1

* f-bar network, Z_N = B'(A') + B(A)
MN2 Z_N B_N A_N VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MN3 Z_N B   A   VSS sg13_lv_nmos m=1 w=650n l=130n ng=1

* cross-coupled restoring pair
MP0 Z   Z_N VDD VDD sg13_lv_pmos m=1 w=400n l=130n ng=1
MP1 Z_N Z   VDD VDD sg13_lv_pmos m=1 w=400n l=130n ng=1
.ENDS
