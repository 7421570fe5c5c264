* csr_o21ai_2: Y = !((A1 | A2) & B1)
.SUBCKT csr_o21ai_2 A1 A2 B1 Y VDD VSS
MN0 Y  B1 n0  VSS sg13_lv_nmos W=1.48U L=0.13U
MN1 n0 A1 VSS VSS sg13_lv_nmos W=1.48U L=0.13U
MN2 n0 A2 VSS VSS sg13_lv_nmos W=1.48U L=0.13U
MP0 p0 A1 VDD VDD sg13_lv_pmos W=2.24U L=0.13U
MP1 Y  A2 p0  VDD sg13_lv_pmos W=2.24U L=0.13U
MP2 Y  B1 VDD VDD sg13_lv_pmos W=2.24U L=0.13U
.ENDS
