* csr_dor16_ft_1: footed domino OR16; Z = A0|...|A15 while CLK high, 0 while CLK low
.SUBCKT csr_dor16_ft_1 CLK A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 Z VDD VSS
* precharge
MP0  dyn  CLK VDD  VDD sg13_lv_pmos W=0.55U L=0.13U
* pull-down network and footer
MN0  dyn  A0  foot VSS sg13_lv_nmos W=0.55U L=0.13U
MN1  dyn  A1  foot VSS sg13_lv_nmos W=0.55U L=0.13U
MN2  dyn  A2  foot VSS sg13_lv_nmos W=0.55U L=0.13U
MN3  dyn  A3  foot VSS sg13_lv_nmos W=0.55U L=0.13U
MN4  dyn  A4  foot VSS sg13_lv_nmos W=0.55U L=0.13U
MN5  dyn  A5  foot VSS sg13_lv_nmos W=0.55U L=0.13U
MN6  dyn  A6  foot VSS sg13_lv_nmos W=0.55U L=0.13U
MN7  dyn  A7  foot VSS sg13_lv_nmos W=0.55U L=0.13U
MN8  dyn  A8  foot VSS sg13_lv_nmos W=0.55U L=0.13U
MN9  dyn  A9  foot VSS sg13_lv_nmos W=0.55U L=0.13U
MN10 dyn  A10 foot VSS sg13_lv_nmos W=0.55U L=0.13U
MN11 dyn  A11 foot VSS sg13_lv_nmos W=0.55U L=0.13U
MN12 dyn  A12 foot VSS sg13_lv_nmos W=0.55U L=0.13U
MN13 dyn  A13 foot VSS sg13_lv_nmos W=0.55U L=0.13U
MN14 dyn  A14 foot VSS sg13_lv_nmos W=0.55U L=0.13U
MN15 dyn  A15 foot VSS sg13_lv_nmos W=0.55U L=0.13U
MNF  foot CLK VSS  VSS sg13_lv_nmos W=1.48U L=0.13U
* keeper
MP1  dyn  Z   VDD  VDD sg13_lv_pmos W=0.30U L=0.26U
* output inverter
MN16 Z    dyn VSS  VSS sg13_lv_nmos W=0.42U L=0.13U
MP2  Z    dyn VDD  VDD sg13_lv_pmos W=1.12U L=0.13U
.ENDS
