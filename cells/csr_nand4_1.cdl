* csr_nand4_1: Y = !(A & B & C & D)
.SUBCKT csr_nand4_1 A B C D Y VDD VSS
MN0 Y  A n0  VSS sg13_lv_nmos W=0.74U L=0.13U
MN1 n0 B n1  VSS sg13_lv_nmos W=0.74U L=0.13U
MN2 n1 C n2  VSS sg13_lv_nmos W=0.74U L=0.13U
MN3 n2 D VSS VSS sg13_lv_nmos W=0.74U L=0.13U
MP0 Y  A VDD VDD sg13_lv_pmos W=1.12U L=0.13U
MP1 Y  B VDD VDD sg13_lv_pmos W=1.12U L=0.13U
MP2 Y  C VDD VDD sg13_lv_pmos W=1.12U L=0.13U
MP3 Y  D VDD VDD sg13_lv_pmos W=1.12U L=0.13U
.ENDS
