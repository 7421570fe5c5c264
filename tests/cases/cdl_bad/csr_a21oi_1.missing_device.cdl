* Deliberately wrong: the B1 pull-up PMOS is missing (tests/test_cells_views.py).
.SUBCKT csr_a21oi_1 A1 A2 B1 Y VDD VSS
MN0 Y  A1 n0  VSS sg13_lv_nmos W=0.74U L=0.13U
MN1 n0 A2 VSS VSS sg13_lv_nmos W=0.74U L=0.13U
MN2 Y  B1 VSS VSS sg13_lv_nmos W=0.74U L=0.13U
MP0 p0 A1 VDD VDD sg13_lv_pmos W=1.12U L=0.13U
MP1 p0 A2 VDD VDD sg13_lv_pmos W=1.12U L=0.13U
.ENDS
