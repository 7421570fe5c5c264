* Test-only footed domino OR2 (schematic, no layout): precharge pMOS, two parallel nMOS,
* clocked foot, output inverter, weak keeper. Exercises the domino path of char/ (CLK arcs,
* setup constraints, OpenSTA timing); it is not a library cell.
.subckt csr_test_dom_or2 CLK A B Z VDD VSS
XP1 dyn CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 dyn A foot VSS sg13_lv_nmos w=0.74u l=0.13u
XN2 dyn B foot VSS sg13_lv_nmos w=0.74u l=0.13u
XN3 foot CLK VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XP2 Z dyn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN4 Z dyn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP3 dyn Z VDD VDD sg13_lv_pmos w=0.3u l=0.5u
.ends
