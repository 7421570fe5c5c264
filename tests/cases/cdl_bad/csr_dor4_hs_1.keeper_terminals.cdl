* Deliberately wrong: the keeper is gated by Z instead of k, and MP4's source is VDD instead of
* CLK (tests/test_cells_views.py).
.SUBCKT csr_dor4_hs_1 CLK A0 A1 A2 A3 Z VDD VSS
MP0  dyn  CLK  VDD VDD sg13_lv_pmos W=0.55U L=0.13U
MN0  dyn  A0   VSS VSS sg13_lv_nmos W=0.55U L=0.13U
MN1  dyn  A1   VSS VSS sg13_lv_nmos W=0.55U L=0.13U
MN2  dyn  A2   VSS VSS sg13_lv_nmos W=0.55U L=0.13U
MN3  dyn  A3   VSS VSS sg13_lv_nmos W=0.55U L=0.13U
MN4  Z    dyn  VSS VSS sg13_lv_nmos W=0.42U L=0.13U
MP1  Z    dyn  VDD VDD sg13_lv_pmos W=1.12U L=0.13U
MN5  clkb CLK  VSS VSS sg13_lv_nmos W=0.30U L=0.13U
MP2  clkb CLK  VDD VDD sg13_lv_pmos W=0.30U L=0.13U
MN6  clkd clkb VSS VSS sg13_lv_nmos W=0.30U L=0.13U
MP3  clkd clkb VDD VDD sg13_lv_pmos W=0.30U L=0.13U
MP4  k    clkd VDD VDD sg13_lv_pmos W=0.42U L=0.13U
MN7  k    dyn  VSS VSS sg13_lv_nmos W=0.30U L=0.13U
MP5  dyn  Z    VDD VDD sg13_lv_pmos W=0.30U L=0.26U
.ENDS
