# Domino ORs against the kit's static ORs

Written by `make compare` (`python -m char.compare`); every number is measured by the benches of `char/orbench.py` on netlists extracted from the GDS (kit cells from the kit GDS, ours from `build/gds/csr_cells.gds`; klayout-pex 2.5D, Magic when kpex is missing), except where the source column says schematic.

Conditions: input and CLK ramps 50 ps 20-80 % (83 ps 0-100 %); load 4 x sg13g2_inv_1 (extracted, own supply); clock 0.5 GHz (period 2 ns, CLK high in the second half). Delays 50-50 %. Domino: CLK-to-Z on evaluation (A0 rising with CLK) and precharge (CLK fall), worst input-to-Z with the input rising 0.4 ns into evaluation; static: worst input edge (rise or fall, other inputs low). Energy per cycle: VDD x charge from VDD plus VDD x charge pushed into the input and CLK pins; A0 active = A0 high during every evaluation. UNG: a pulse on all inputs at once during evaluation, 30 % of the clock period wide; the amplitude at which the disturbance of Z equals it, by bisection to 1 mV. Kit OR8 / OR16 are two / four sg13g2_nor4_1 into sg13g2_nand2_1 / sg13g2_nand4_1, the wires between them not modelled, area = sum of the cells.

## typ (mos_tt, 1.20 V, 25 C)

| cell | source | area um2 | CLK-to-Z ps | precharge ps | worst input-to-Z ps | E/cycle A0 fJ | E/cycle idle fJ | UNG V | UNG / fl |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| csr_dor4_fl_1 | extracted (kpex) | 12.70 | 118.8 | 164.6 | 118.1 (A3 rise) | 49.27 | 1.63 | 0.6046 | 1.000 |
| csr_dor4_ft_1 | extracted (kpex) | 19.96 | 145.1 | 182.3 | 137.7 (A0 rise) | 57.35 | 7.32 | 0.6067 | 1.003 |
| csr_dor4_hs_1 | extracted (kpex) | 29.03 | 113.7 | 172.5 | 118.5 (A0 rise) | 66.89 | 22.41 | 0.6041 | 0.999 |
| csr_dor4_ck_1 | schematic (hand CDL) | - | 113.6 | 162.7 | 131.1 (A0 rise) | 53.26 | 10.70 | 0.6637 | 1.098 |
| sg13g2_or4_1 | extracted (kpex) | 14.52 | - | - | 255.7 (A0 fall) | 56.07 | 0.4 aJ | 0.5234 | 0.866 |
| csr_dor8_fl_1 | extracted (kpex) | 19.96 | 132.8 | 188.4 | 131.9 (A7 rise) | 55.20 | 1.69 | 0.5476 | 1.000 |
| csr_dor8_ft_1 | extracted (kpex) | 27.22 | 169.4 | 215.6 | 161.4 (A0 rise) | 66.05 | 8.07 | 0.5577 | 1.018 |
| csr_dor8_hs_1 | extracted (kpex) | 38.10 | 125.1 | 193.7 | 130.8 (A0 rise) | 72.11 | 22.53 | 0.5455 | 0.996 |
| csr_dor8_ck_1 | schematic (hand CDL) | - | 124.8 | 183.6 | 144.5 (A4 rise) | 58.18 | 10.80 | 0.5935 | 1.084 |
| kit_or8 | extracted (kpex) | 29.03 | - | - | 284.9 (A4 fall) | 60.82 | 1.0 aJ | 0.4986 | 0.910 |
| csr_dor16_fl_1 | extracted (kpex) | 36.29 | 160.3 | 234.7 | 159.2 (A15 rise) | 67.18 | 1.80 | 0.5033 | 1.000 |
| csr_dor16_ft_1 | extracted (kpex) | 43.55 | 215.8 | 278.2 | 206.7 (A0 rise) | 82.88 | 9.33 | 0.5223 | 1.038 |
| csr_dor16_hs_1 | extracted (kpex) | 52.62 | 147.6 | 233.6 | 155.2 (A0 rise) | 83.27 | 22.70 | 0.4997 | 0.993 |
| csr_dor16_ck_1 | schematic (hand CDL) | - | 146.8 | 224.2 | 170.5 (A4 rise) | 68.05 | 10.93 | 0.5387 | 1.070 |
| kit_or16 | extracted (kpex) | 54.43 | - | - | 368.6 (A12 fall) | 64.03 | 1.9 aJ | 0.4928 | 0.979 |

## slow (mos_ss, 1.08 V, 125 C)

| cell | source | area um2 | CLK-to-Z ps | precharge ps | worst input-to-Z ps | E/cycle A0 fJ | E/cycle idle fJ | UNG V | UNG / fl |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| csr_dor4_fl_1 | extracted (kpex) | 12.70 | 176.1 | 250.3 | 174.7 (A3 rise) | 38.72 | 1.28 | 0.5833 | 1.000 |
| csr_dor4_ft_1 | extracted (kpex) | 19.96 | 221.9 | 280.2 | 210.1 (A0 rise) | 45.49 | 5.75 | 0.5937 | 1.018 |
| csr_dor4_hs_1 | extracted (kpex) | 29.03 | 167.2 | 262.9 | 177.1 (A0 rise) | 53.26 | 18.69 | 0.5909 | 1.013 |
| csr_dor4_ck_1 | schematic (hand CDL) | - | 166.6 | 246.3 | 197.6 (A0 rise) | 41.74 | 8.49 | 0.6308 | 1.081 |
| sg13g2_or4_1 | extracted (kpex) | 14.52 | - | - | 391.0 (A0 fall) | 43.73 | 1.7 aJ | 0.5150 | 0.883 |
| csr_dor8_fl_1 | extracted (kpex) | 19.96 | 201.0 | 288.8 | 199.4 (A7 rise) | 43.70 | 1.34 | 0.5282 | 1.000 |
| csr_dor8_ft_1 | extracted (kpex) | 27.22 | 265.6 | 335.0 | 252.9 (A0 rise) | 52.73 | 6.39 | 0.5472 | 1.036 |
| csr_dor8_hs_1 | extracted (kpex) | 38.10 | 187.1 | 297.8 | 199.0 (A0 rise) | 57.62 | 18.79 | 0.5301 | 1.004 |
| csr_dor8_ck_1 | schematic (hand CDL) | - | 186.9 | 281.2 | 222.6 (A4 rise) | 45.87 | 8.57 | 0.5643 | 1.068 |
| kit_or8 | extracted (kpex) | 29.03 | - | - | 439.1 (A4 fall) | 47.35 | 4.0 aJ | 0.4827 | 0.914 |
| csr_dor16_fl_1 | extracted (kpex) | 36.29 | 249.6 | 364.2 | 247.9 (A15 rise) | 53.62 | 1.43 | 0.4865 | 1.000 |
| csr_dor16_ft_1 | extracted (kpex) | 43.55 | 348.2 | 438.6 | 333.8 (A0 rise) | 66.68 | 7.45 | 0.5187 | 1.066 |
| csr_dor16_hs_1 | extracted (kpex) | 52.62 | 226.1 | 365.2 | 242.4 (A0 rise) | 66.41 | 18.93 | 0.4846 | 0.996 |
| csr_dor16_ck_1 | schematic (hand CDL) | - | 226.3 | 348.9 | 270.4 (A4 rise) | 54.10 | 8.68 | 0.5140 | 1.057 |
| kit_or16 | extracted (kpex) | 54.43 | - | - | 571.8 (A12 fall) | 49.02 | 8.1 aJ | 0.4751 | 0.977 |

## Ratios to the footless form (typ) beside the survey's

Ours: worst input-to-Z, UNG and energy per cycle (A0 active) over those of csr_dor{N}_fl_1. Survey: TABLE I (8 inputs) / TABLE II (16 inputs) of the survey in ../shared/seeds, 65 nm, 1 V, 2 GHz, printed for reference only (not a target).

| N | form | delay ours | delay survey | UNG ours | UNG survey | energy ours | power survey |
|---:|---|---:|---:|---:|---:|---:|---:|
| 8 | ft (SFD) | 1.224 | 1.07 | 1.018 | 1.01 | 1.197 | 0.85 |
| 8 | ck (CKD) | 1.095 | 1.01 | 1.084 | 0.92 | 1.054 | 1.02 |
| 8 | hs (HS) | 0.991 | 0.94 | 0.996 | 1.04 | 1.306 | 1.11 |
| 16 | ft (SFD) | 1.298 | 1.09 | 1.038 | 1.03 | 1.234 | 0.77 |
| 16 | ck (CKD) | 1.071 | 1.05 | 1.070 | 0.9 | 1.013 | 1.05 |
| 16 | hs (HS) | 0.975 | 0.951 | 0.993 | 0.95 | 1.239 | 1.13 |

## Cells without layout

- csr_dor4_ck_1: no layout (not in cells/library.list); simulated from its hand CDL (schematic)
- csr_dor8_ck_1: no layout (not in cells/library.list); simulated from its hand CDL (schematic)
- csr_dor16_ck_1: no layout (not in cells/library.list); simulated from its hand CDL (schematic)

## Keeper trade-off (csr_dor8_fl_1, typ)

The hand CDL with the keeper W/L replaced (schematic, no parasitics); plot in build/keeper_tradeoff.png.

| keeper W um | L um | CLK-to-Z ps | late input-to-Z ps | standby leakage nA | UNG V |
|---:|---:|---:|---:|---:|---:|
| 0.15 | 0.13 | 116.8 | 115.7 | 0.145 | 0.5466 |
| 0.22 | 0.13 | 118.2 | 117.1 | 0.146 | 0.5487 |
| 0.30 | 0.13 | 123.4 | 122.4 | 0.147 | 0.5661 |
| 0.42 | 0.13 | 133.7 | 132.8 | 0.150 | 0.5914 |
| 0.55 | 0.13 | 148.2 | 147.3 | 0.152 | 0.6151 |
| 0.74 | 0.13 | 179.4 | 178.6 | 0.155 | 0.6447 |
| 1.00 | 0.13 | 270.2 | 269.3 | 0.160 | 0.6779 |
| 0.15 | 0.18 | 112.8 | 111.7 | 0.145 | 0.5197 |
| 0.22 | 0.18 | 115.1 | 113.9 | 0.147 | 0.5281 |
| 0.30 | 0.18 | 119.1 | 118.1 | 0.148 | 0.5445 |
| 0.42 | 0.18 | 126.3 | 125.3 | 0.151 | 0.5666 |
| 0.55 | 0.18 | 135.3 | 134.2 | 0.154 | 0.5872 |
| 0.74 | 0.18 | 151.4 | 150.4 | 0.158 | 0.6120 |
| 1.00 | 0.18 | 182.6 | 181.7 | 0.163 | 0.6405 |
| 0.15 | 0.26 | 111.2 | 110.0 | 0.146 | 0.5012 |
| 0.22 | 0.26 | 113.8 | 112.7 | 0.148 | 0.5128 |
| 0.30 | 0.26 | 117.6 | 116.4 | 0.150 | 0.5281 |
| 0.42 | 0.26 | 123.5 | 122.4 | 0.153 | 0.5476 |
| 0.55 | 0.26 | 130.6 | 129.5 | 0.157 | 0.5656 |
| 0.74 | 0.26 | 142.3 | 141.3 | 0.162 | 0.5877 |
| 1.00 | 0.26 | 162.1 | 161.1 | 0.169 | 0.6130 |
| 0.15 | 0.50 | 110.9 | 109.8 | 0.148 | 0.4780 |
| 0.22 | 0.50 | 114.0 | 112.9 | 0.151 | 0.4902 |
| 0.30 | 0.50 | 117.9 | 116.7 | 0.155 | 0.5028 |
| 0.42 | 0.50 | 123.7 | 122.5 | 0.160 | 0.5186 |
| 0.55 | 0.50 | 130.3 | 129.0 | 0.166 | 0.5334 |
| 0.74 | 0.50 | 140.5 | 139.2 | 0.175 | 0.5513 |
| 1.00 | 0.50 | 155.8 | 154.5 | 0.187 | 0.5724 |

Run time: 592 s on 2 CPUs (extraction included).
