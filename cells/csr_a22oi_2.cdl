* csr_a22oi_2: Y = !((A1 & A2) | (B1 & B2))
.SUBCKT csr_a22oi_2 A1 A2 B1 B2 Y VDD VSS
MN0 Y  A1 n0  VSS sg13_lv_nmos W=1.48U L=0.13U
MN1 n0 A2 VSS VSS sg13_lv_nmos W=1.48U L=0.13U
MN2 Y  B1 n1  VSS sg13_lv_nmos W=1.48U L=0.13U
MN3 n1 B2 VSS VSS sg13_lv_nmos W=1.48U L=0.13U
MP0 p0 A1 VDD VDD sg13_lv_pmos W=2.24U L=0.13U
MP1 p0 A2 VDD VDD sg13_lv_pmos W=2.24U L=0.13U
MP2 Y  B1 p0  VDD sg13_lv_pmos W=2.24U L=0.13U
MP3 Y  B2 p0  VDD sg13_lv_pmos W=2.24U L=0.13U
.ENDS
