# Domino ORs against the kit's static ORs

Written by `make compare` (`python -m char.compare`); every number is measured by the benches of `char/orbench.py` on netlists extracted from the GDS (kit cells from the kit GDS, ours from `build/gds/csr_cells.gds`; klayout-pex 2.5D), except where the source column says schematic.

Conditions: input and CLK ramps 50 ps 20-80 % (83 ps 0-100 %); load 4 x sg13g2_inv_1 (extracted, own supply); clock 0.5 GHz (period 2 ns, CLK high in the second half). Delays 50-50 %. Domino: CLK-to-Z on evaluation (A0 rising with CLK) and precharge (CLK fall), worst input-to-Z with the input rising 0.4 ns into evaluation; static: worst input edge (rise or fall, other inputs low). Energy per cycle: VDD x charge from VDD plus VDD x charge pushed into the input and CLK pins; A0 active = A0 high during every evaluation. UNG: a pulse on all inputs at once during evaluation, 30 % of the clock period wide; the amplitude at which the disturbance of Z equals it, by bisection to 1 mV. Kit OR8 / OR16 are two / four sg13g2_nor4_1 into sg13g2_nand2_1 / sg13g2_nand4_1, the wires between them not modelled, area = sum of the cells.

## typ (mos_tt, 1.20 V, 25 C)

| cell | source | area um2 | CLK-to-Z ps | precharge ps | worst input-to-Z ps | E/cycle A0 fJ | E/cycle idle fJ | UNG V | UNG / fl |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| csr_dor4_fl_1 | extracted (kpex) | 12.70 | 116.5 | 161.4 | 115.5 (A1 rise) | 48.56 | 1.70 | 0.6041 | 1.000 |
| csr_dor4_ft_1 | extracted (kpex) | 19.96 | 145.1 | 182.3 | 137.7 (A0 rise) | 57.35 | 7.32 | 0.6067 | 1.004 |
| csr_dor4_hs_1 | extracted (kpex) | 29.03 | 110.0 | 165.7 | 115.8 (A0 rise) | 65.09 | 22.49 | 0.6025 | 0.997 |
| csr_dor4_ck_1 | extracted (kpex) | 25.40 | 132.4 | 196.5 | 156.6 (A3 rise) | 66.85 | 18.59 | 0.6689 | 1.107 |
| sg13g2_or4_1 | extracted (kpex) | 14.52 | - | - | 255.7 (A0 fall) | 56.07 | 0.4 aJ | 0.5234 | 0.866 |
| csr_dor8_fl_1 | extracted (kpex) | 19.96 | 129.3 | 183.7 | 128.2 (A5 rise) | 54.03 | 1.78 | 0.5471 | 1.000 |
| csr_dor8_ft_1 | extracted (kpex) | 27.22 | 169.4 | 215.6 | 161.4 (A0 rise) | 66.05 | 8.07 | 0.5577 | 1.019 |
| csr_dor8_hs_1 | extracted (kpex) | 38.10 | 129.4 | 203.1 | 135.9 (A0 rise) | 71.88 | 20.10 | 0.5471 | 1.000 |
| csr_dor8_ck_1 | extracted (kpex) | 41.73 | 152.2 | 232.1 | 177.7 (A0 rise) | 76.19 | 21.12 | 0.5999 | 1.096 |
| kit_or8 | extracted (kpex) | 29.03 | - | - | 284.9 (A4 fall) | 60.82 | 1.0 aJ | 0.4986 | 0.911 |
| csr_dor16_fl_1 | extracted (kpex) | 36.29 | 156.4 | 229.3 | 155.0 (A1 rise) | 65.77 | 1.90 | 0.5023 | 1.000 |
| csr_dor16_ft_1 | extracted (kpex) | 43.55 | 215.8 | 278.2 | 206.7 (A0 rise) | 82.88 | 9.33 | 0.5223 | 1.040 |
| csr_dor16_hs_1 | extracted (kpex) | 52.62 | 154.6 | 232.6 | 160.8 (A0 rise) | 89.81 | 19.91 | 0.5018 | 0.999 |
| csr_dor16_ck_1 | extracted (kpex) | 56.25 | 178.1 | 277.4 | 207.6 (A0 rise) | 87.90 | 21.37 | 0.5445 | 1.084 |
| kit_or16 | extracted (kpex) | 54.43 | - | - | 368.6 (A12 fall) | 64.03 | 1.9 aJ | 0.4928 | 0.981 |

## slow (mos_ss, 1.08 V, 125 C)

| cell | source | area um2 | CLK-to-Z ps | precharge ps | worst input-to-Z ps | E/cycle A0 fJ | E/cycle idle fJ | UNG V | UNG / fl |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| csr_dor4_fl_1 | extracted (kpex) | 12.70 | 172.2 | 245.0 | 170.4 (A1 rise) | 38.15 | 1.34 | 0.5814 | 1.000 |
| csr_dor4_ft_1 | extracted (kpex) | 19.96 | 221.9 | 280.2 | 210.1 (A0 rise) | 45.49 | 5.75 | 0.5937 | 1.021 |
| csr_dor4_hs_1 | extracted (kpex) | 29.03 | 160.6 | 251.3 | 172.3 (A0 rise) | 51.63 | 18.80 | 0.5880 | 1.011 |
| csr_dor4_ck_1 | extracted (kpex) | 25.40 | 197.9 | 300.3 | 241.0 (A3 rise) | 52.90 | 14.94 | 0.6279 | 1.080 |
| sg13g2_or4_1 | extracted (kpex) | 14.52 | - | - | 391.0 (A0 fall) | 43.73 | 1.7 aJ | 0.5150 | 0.886 |
| csr_dor8_fl_1 | extracted (kpex) | 19.96 | 195.4 | 281.2 | 193.3 (A1 rise) | 42.75 | 1.42 | 0.5263 | 1.000 |
| csr_dor8_ft_1 | extracted (kpex) | 27.22 | 265.6 | 335.0 | 252.9 (A0 rise) | 52.73 | 6.39 | 0.5472 | 1.040 |
| csr_dor8_hs_1 | extracted (kpex) | 38.10 | 194.3 | 312.8 | 208.1 (A0 rise) | 57.34 | 16.65 | 0.5330 | 1.013 |
| csr_dor8_ck_1 | extracted (kpex) | 41.73 | 232.1 | 358.0 | 279.1 (A0 rise) | 60.62 | 17.02 | 0.5577 | 1.060 |
| kit_or8 | extracted (kpex) | 29.03 | - | - | 439.1 (A4 fall) | 47.35 | 4.0 aJ | 0.4827 | 0.917 |
| csr_dor16_fl_1 | extracted (kpex) | 36.29 | 243.1 | 355.4 | 241.0 (A1 rise) | 52.48 | 1.52 | 0.4846 | 1.000 |
| csr_dor16_ft_1 | extracted (kpex) | 43.55 | 348.2 | 438.6 | 333.8 (A0 rise) | 66.68 | 7.45 | 0.5187 | 1.071 |
| csr_dor16_hs_1 | extracted (kpex) | 52.62 | 237.1 | 371.6 | 253.0 (A0 rise) | 68.00 | 16.52 | 0.4874 | 1.006 |
| csr_dor16_ck_1 | extracted (kpex) | 56.25 | 277.1 | 431.9 | 332.3 (A0 rise) | 70.16 | 17.25 | 0.5178 | 1.069 |
| kit_or16 | extracted (kpex) | 54.43 | - | - | 571.8 (A12 fall) | 49.02 | 8.1 aJ | 0.4751 | 0.980 |

## Ratios to the footless form (typ) beside the survey's

Ours: worst input-to-Z, UNG and energy per cycle (A0 active) over those of csr_dor{N}_fl_1. The survey columns: survey Table I (8 inputs) / survey Table II (16 inputs) of the domino survey in ../shared/seeds (its section III, 1 V, 2 GHz), printed for reference only (not a target).

| N | form | delay ours | delay survey | UNG ours | UNG survey | energy ours | power survey |
|---:|---|---:|---:|---:|---:|---:|---:|
| 8 | ft (SFD) | 1.259 | 1.07 | 1.019 | 1.01 | 1.222 | 0.85 |
| 8 | ck (CKD) | 1.386 | 1.01 | 1.096 | 0.92 | 1.410 | 1.02 |
| 8 | hs (HS) | 1.060 | 0.94 | 1.000 | 1.04 | 1.330 | 1.11 |
| 16 | ft (SFD) | 1.333 | 1.09 | 1.040 | 1.03 | 1.260 | 0.77 |
| 16 | ck (CKD) | 1.339 | 1.05 | 1.084 | 0.9 | 1.337 | 1.05 |
| 16 | hs (HS) | 1.037 | 0.951 | 0.999 | 0.95 | 1.366 | 1.13 |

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

Run time: 159 s on 8 CPUs (extraction included).
