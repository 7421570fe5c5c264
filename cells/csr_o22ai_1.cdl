* csr_o22ai_1: Y = !((A1 | A2) & (B1 | B2))
.SUBCKT csr_o22ai_1 A1 A2 B1 B2 Y VDD VSS
MN0 Y  A1 n0  VSS sg13_lv_nmos W=0.74U L=0.13U
MN1 Y  A2 n0  VSS sg13_lv_nmos W=0.74U L=0.13U
MN2 n0 B1 VSS VSS sg13_lv_nmos W=0.74U L=0.13U
MN3 n0 B2 VSS VSS sg13_lv_nmos W=0.74U L=0.13U
MP0 p0 A1 VDD VDD sg13_lv_pmos W=1.12U L=0.13U
MP1 Y  A2 p0  VDD sg13_lv_pmos W=1.12U L=0.13U
MP2 p1 B1 VDD VDD sg13_lv_pmos W=1.12U L=0.13U
MP3 Y  B2 p1  VDD sg13_lv_pmos W=1.12U L=0.13U
.ENDS
