* csr_nor8_1: Y = !(A | B | C | D | E | F | G | H)
* two NOR4 (y0, y1) into a NAND2 (o = OR8), then an inverter
.SUBCKT csr_nor8_1 A B C D E F G H Y VDD VSS
* y0 = !(A | B | C | D)
MN0  y0 A  VSS VSS sg13_lv_nmos W=0.42U L=0.13U
MN1  y0 B  VSS VSS sg13_lv_nmos W=0.42U L=0.13U
MN2  y0 C  VSS VSS sg13_lv_nmos W=0.42U L=0.13U
MN3  y0 D  VSS VSS sg13_lv_nmos W=0.42U L=0.13U
MP0  p0 A  VDD VDD sg13_lv_pmos W=1.00U L=0.13U
MP1  p1 B  p0  VDD sg13_lv_pmos W=1.00U L=0.13U
MP2  p2 C  p1  VDD sg13_lv_pmos W=1.00U L=0.13U
MP3  y0 D  p2  VDD sg13_lv_pmos W=1.00U L=0.13U
* y1 = !(E | F | G | H)
MN4  y1 E  VSS VSS sg13_lv_nmos W=0.42U L=0.13U
MN5  y1 F  VSS VSS sg13_lv_nmos W=0.42U L=0.13U
MN6  y1 G  VSS VSS sg13_lv_nmos W=0.42U L=0.13U
MN7  y1 H  VSS VSS sg13_lv_nmos W=0.42U L=0.13U
MP4  p3 E  VDD VDD sg13_lv_pmos W=1.00U L=0.13U
MP5  p4 F  p3  VDD sg13_lv_pmos W=1.00U L=0.13U
MP6  p5 G  p4  VDD sg13_lv_pmos W=1.00U L=0.13U
MP7  y1 H  p5  VDD sg13_lv_pmos W=1.00U L=0.13U
* o = !(y0 & y1)
MN8  o  y0 n0  VSS sg13_lv_nmos W=0.55U L=0.13U
MN9  n0 y1 VSS VSS sg13_lv_nmos W=0.55U L=0.13U
MP8  o  y0 VDD VDD sg13_lv_pmos W=0.55U L=0.13U
MP9  o  y1 VDD VDD sg13_lv_pmos W=0.55U L=0.13U
* Y = !o
MN10 Y  o  VSS VSS sg13_lv_nmos W=0.74U L=0.13U
MP10 Y  o  VDD VDD sg13_lv_pmos W=1.12U L=0.13U
.ENDS
