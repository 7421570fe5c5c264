* Deliberately wrong: pins B and C swapped in the port list (tests/test_cells_views.py).
.SUBCKT csr_nor4_1 A C B D Y VDD VSS
MN0 Y  A VSS VSS sg13_lv_nmos W=0.74U L=0.13U
MN1 Y  B VSS VSS sg13_lv_nmos W=0.74U L=0.13U
MN2 Y  C VSS VSS sg13_lv_nmos W=0.74U L=0.13U
MN3 Y  D VSS VSS sg13_lv_nmos W=0.74U L=0.13U
MP0 p0 A VDD VDD sg13_lv_pmos W=1.12U L=0.13U
MP1 p1 B p0  VDD sg13_lv_pmos W=1.12U L=0.13U
MP2 p2 C p1  VDD sg13_lv_pmos W=1.12U L=0.13U
MP3 Y  D p2  VDD sg13_lv_pmos W=1.12U L=0.13U
.ENDS
