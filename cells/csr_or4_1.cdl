* csr_or4_1: X = A | B | C | D  (NOR4 x0, inverter)
.SUBCKT csr_or4_1 A B C D X VDD VSS
* NOR4
MN0 x0 A  VSS VSS sg13_lv_nmos W=0.55U L=0.13U
MN1 x0 B  VSS VSS sg13_lv_nmos W=0.55U L=0.13U
MN2 x0 C  VSS VSS sg13_lv_nmos W=0.55U L=0.13U
MN3 x0 D  VSS VSS sg13_lv_nmos W=0.55U L=0.13U
MP0 p0 A  VDD VDD sg13_lv_pmos W=1.00U L=0.13U
MP1 p1 B  p0  VDD sg13_lv_pmos W=1.00U L=0.13U
MP2 p2 C  p1  VDD sg13_lv_pmos W=1.00U L=0.13U
MP3 x0 D  p2  VDD sg13_lv_pmos W=1.00U L=0.13U
* output inverter
MN4 X  x0 VSS VSS sg13_lv_nmos W=0.74U L=0.13U
MP4 X  x0 VDD VDD sg13_lv_pmos W=1.12U L=0.13U
.ENDS
