* ------------------------------------------------------------------------------
* dpl_lu.cdl  Double pass-transistor logic-unit slice, dual rail
* ------------------------------------------------------------------------------

.SUBCKT dpl_lu A A_N B B_N S0 S0_N S1 S1_N Z Z_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I S0:I S0_N:I S1:I S1_N:I Z:O Z_N:O VDD:B VSS:B

* f network, F = B ? (S1 ? S0' : A') : (S0 ? S1' : A)
* each switch a transmission gate, nMOS on the select and pMOS on its complement
MN0  f1  S1   S0_N VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MP0  f1  S1_N S0_N VDD sg13_lv_pmos m=1 w=400n l=130n ng=1
MN1  f1  S1_N A_N  VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MP1  f1  S1   A_N  VDD sg13_lv_pmos m=1 w=400n l=130n ng=1
MN2  f2  S0   S1_N VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MP2  f2  S0_N S1_N VDD sg13_lv_pmos m=1 w=400n l=130n ng=1
MN3  f2  S0_N A    VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MP3  f2  S0   A    VDD sg13_lv_pmos m=1 w=400n l=130n ng=1
MN4  F   B    f1   VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MP4  F   B_N  f1   VDD sg13_lv_pmos m=1 w=400n l=130n ng=1
MN5  F   B_N  f2   VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MP5  F   B    f2   VDD sg13_lv_pmos m=1 w=400n l=130n ng=1

* f-bar network, F_N = B ? (S1 ? S0 : A) : (S0 ? S1 : A')
MN6  fb1 S1   S0   VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MP6  fb1 S1_N S0   VDD sg13_lv_pmos m=1 w=400n l=130n ng=1
MN7  fb1 S1_N A    VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MP7  fb1 S1   A    VDD sg13_lv_pmos m=1 w=400n l=130n ng=1
MN8  fb2 S0   S1   VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MP8  fb2 S0_N S1   VDD sg13_lv_pmos m=1 w=400n l=130n ng=1
MN9  fb2 S0_N A_N  VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MP9  fb2 S0   A_N  VDD sg13_lv_pmos m=1 w=400n l=130n ng=1
MN10 F_N B    fb1  VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MP10 F_N B_N  fb1  VDD sg13_lv_pmos m=1 w=400n l=130n ng=1
MN11 F_N B_N  fb2  VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MP11 F_N B    fb2  VDD sg13_lv_pmos m=1 w=400n l=130n ng=1

* restoring output inverters, Z from F_N and Z_N from F
MN12 Z   F_N  VSS  VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MP12 Z   F_N  VDD  VDD sg13_lv_pmos m=1 w=400n l=130n ng=1
MN13 Z_N F    VSS  VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MP13 Z_N F    VDD  VDD sg13_lv_pmos m=1 w=400n l=130n ng=1
.ENDS
