* csr_dor8_ck_1: conditional-keeper domino OR8 (footless)
.SUBCKT csr_dor8_ck_1 CLK A0 A1 A2 A3 A4 A5 A6 A7 Z VDD VSS
* precharge
MP0  dyn  CLK  VDD VDD sg13_lv_pmos W=0.55U L=0.13U
* pull-down network
MN0  dyn  A0   VSS VSS sg13_lv_nmos W=0.55U L=0.13U
MN1  dyn  A1   VSS VSS sg13_lv_nmos W=0.55U L=0.13U
MN2  dyn  A2   VSS VSS sg13_lv_nmos W=0.55U L=0.13U
MN3  dyn  A3   VSS VSS sg13_lv_nmos W=0.55U L=0.13U
MN4  dyn  A4   VSS VSS sg13_lv_nmos W=0.55U L=0.13U
MN5  dyn  A5   VSS VSS sg13_lv_nmos W=0.55U L=0.13U
MN6  dyn  A6   VSS VSS sg13_lv_nmos W=0.55U L=0.13U
MN7  dyn  A7   VSS VSS sg13_lv_nmos W=0.55U L=0.13U
* output inverter
MN8  Z    dyn  VSS VSS sg13_lv_nmos W=0.42U L=0.13U
MP1  Z    dyn  VDD VDD sg13_lv_pmos W=1.12U L=0.13U
* PK2, small keeper
MP2  dyn  Z    VDD VDD sg13_lv_pmos W=0.30U L=0.50U
* clock delay: clkb = !CLK, clkd = !clkb
MN9  clkb CLK  VSS VSS sg13_lv_nmos W=0.30U L=0.13U
MP3  clkb CLK  VDD VDD sg13_lv_pmos W=0.30U L=0.13U
MN10 clkd clkb VSS VSS sg13_lv_nmos W=0.30U L=0.13U
MP4  clkd clkb VDD VDD sg13_lv_pmos W=0.30U L=0.13U
* k1 = !(clkd & dyn)
MN11 k1   clkd n0  VSS sg13_lv_nmos W=0.30U L=0.13U
MN12 n0   dyn  VSS VSS sg13_lv_nmos W=0.30U L=0.13U
MP5  k1   clkd VDD VDD sg13_lv_pmos W=0.30U L=0.13U
MP6  k1   dyn  VDD VDD sg13_lv_pmos W=0.30U L=0.13U
* PK1, the stronger keeper
MP7  dyn  k1   VDD VDD sg13_lv_pmos W=0.30U L=0.13U
.ENDS
