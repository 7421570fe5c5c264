# Test cells for the placer/router (not library cells): topology files beside their CDL.
.SUBCKT t_nand4 A B C D Y VDD VSS
MN0 Y A n0 VSS sg13_lv_nmos W=0.74U L=0.13U
MN1 n0 B n1 VSS sg13_lv_nmos W=0.74U L=0.13U
MN2 n1 C n2 VSS sg13_lv_nmos W=0.74U L=0.13U
MN3 n2 D VSS VSS sg13_lv_nmos W=0.74U L=0.13U
MP0 Y A VDD VDD sg13_lv_pmos W=1.12U L=0.13U
MP1 Y B VDD VDD sg13_lv_pmos W=1.12U L=0.13U
MP2 Y C VDD VDD sg13_lv_pmos W=1.12U L=0.13U
MP3 Y D VDD VDD sg13_lv_pmos W=1.12U L=0.13U
.ENDS
.SUBCKT t_nor4 A B C D Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos W=0.74U L=0.13U
MN1 Y B VSS VSS sg13_lv_nmos W=0.74U L=0.13U
MN2 Y C VSS VSS sg13_lv_nmos W=0.74U L=0.13U
MN3 Y D VSS VSS sg13_lv_nmos W=0.74U L=0.13U
MP0 p0 A VDD VDD sg13_lv_pmos W=1.12U L=0.13U
MP1 p1 B p0 VDD sg13_lv_pmos W=1.12U L=0.13U
MP2 p2 C p1 VDD sg13_lv_pmos W=1.12U L=0.13U
MP3 Y D p2 VDD sg13_lv_pmos W=1.12U L=0.13U
.ENDS
.SUBCKT t_a221oi A1 A2 B1 B2 C1 Y VDD VSS
MN0 Y A1 n0 VSS sg13_lv_nmos W=0.74U L=0.13U
MN1 n0 A2 VSS VSS sg13_lv_nmos W=0.74U L=0.13U
MN2 Y B1 n1 VSS sg13_lv_nmos W=0.74U L=0.13U
MN3 n1 B2 VSS VSS sg13_lv_nmos W=0.74U L=0.13U
MN4 Y C1 VSS VSS sg13_lv_nmos W=0.74U L=0.13U
MP0 p0 A1 VDD VDD sg13_lv_pmos W=1.12U L=0.13U
MP1 p0 A2 VDD VDD sg13_lv_pmos W=1.12U L=0.13U
MP2 p1 B1 p0 VDD sg13_lv_pmos W=1.12U L=0.13U
MP3 p1 B2 p0 VDD sg13_lv_pmos W=1.12U L=0.13U
MP4 Y C1 p1 VDD sg13_lv_pmos W=1.12U L=0.13U
.ENDS
.SUBCKT t_dor16 CLK A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 Z VDD VSS
MPRE dyn CLK VDD VDD sg13_lv_pmos W=0.5U L=0.13U
MN0 dyn A0 VSS VSS sg13_lv_nmos W=0.5U L=0.13U
MN1 dyn A1 VSS VSS sg13_lv_nmos W=0.5U L=0.13U
MN2 dyn A2 VSS VSS sg13_lv_nmos W=0.5U L=0.13U
MN3 dyn A3 VSS VSS sg13_lv_nmos W=0.5U L=0.13U
MN4 dyn A4 VSS VSS sg13_lv_nmos W=0.5U L=0.13U
MN5 dyn A5 VSS VSS sg13_lv_nmos W=0.5U L=0.13U
MN6 dyn A6 VSS VSS sg13_lv_nmos W=0.5U L=0.13U
MN7 dyn A7 VSS VSS sg13_lv_nmos W=0.5U L=0.13U
MN8 dyn A8 VSS VSS sg13_lv_nmos W=0.5U L=0.13U
MN9 dyn A9 VSS VSS sg13_lv_nmos W=0.5U L=0.13U
MN10 dyn A10 VSS VSS sg13_lv_nmos W=0.5U L=0.13U
MN11 dyn A11 VSS VSS sg13_lv_nmos W=0.5U L=0.13U
MN12 dyn A12 VSS VSS sg13_lv_nmos W=0.5U L=0.13U
MN13 dyn A13 VSS VSS sg13_lv_nmos W=0.5U L=0.13U
MN14 dyn A14 VSS VSS sg13_lv_nmos W=0.5U L=0.13U
MN15 dyn A15 VSS VSS sg13_lv_nmos W=0.5U L=0.13U
MK dyn Z VDD VDD sg13_lv_pmos W=0.3U L=0.13U
MNO Z dyn VSS VSS sg13_lv_nmos W=0.5U L=0.13U
MPO Z dyn VDD VDD sg13_lv_pmos W=1U L=0.13U
.ENDS
