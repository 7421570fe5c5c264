# Domino ORs against the kit's static ORs

Written by `make compare` (`python -m char.compare`); every number is measured by the benches of `char/orbench.py` on netlists extracted from the GDS (kit cells from the kit GDS, ours from `build/gds/csr_cells.gds`; klayout-pex 2.5D), except where the source column says schematic.

Conditions: input and CLK ramps 50 ps 20-80 % (83 ps 0-100 %); load 4 x sg13g2_inv_1 (extracted, own supply); clock 0.5 GHz (period 2 ns, CLK high in the second half). Delays 50-50 %. Domino: CLK-to-Z on evaluation (A0 rising with CLK) and precharge (CLK fall), worst input-to-Z with the input rising 0.4 ns into evaluation; static: worst input edge (rise or fall, other inputs low). Energy per cycle: VDD x charge from VDD plus VDD x charge pushed into the input and CLK pins; A0 active = A0 high during every evaluation. UNG: a pulse on all inputs at once during evaluation, 30 % of the clock period wide; the amplitude at which the disturbance of Z equals it, by bisection to 1 mV. Kit OR8 / OR16 are two / four sg13g2_nor4_1 into sg13g2_nand2_1 / sg13g2_nand4_1, the wires between them not modelled, area = sum of the cells.

## typ (mos_tt, 1.20 V, 25 C)

| cell | source | area um2 | CLK-to-Z ps | precharge ps | worst input-to-Z ps | E/cycle A0 fJ | E/cycle idle fJ | UNG V | UNG / fl |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| csr_dor4_fl_1 | extracted (kpex) | 16.33 | 118.7 | 164.5 | 117.9 (A3 rise) | 49.44 | 1.59 | 0.6046 | 1.000 |
| csr_dor4_ft_1 | extracted (kpex) | 21.77 | 146.1 | 183.4 | 137.8 (A3 rise) | 57.50 | 7.60 | 0.6072 | 1.004 |
| csr_dor4_hs_1 | extracted (kpex) | 29.03 | 111.9 | 169.0 | 117.8 (A0 rise) | 65.96 | 22.73 | 0.6035 | 0.998 |
| csr_dor4_ck_1 | extracted (kpex) | 30.84 | 132.1 | 196.8 | 158.6 (A0 rise) | 65.83 | 19.89 | 0.6710 | 1.110 |
| sg13g2_or4_1 | extracted (kpex) | 14.52 | - | - | 255.7 (A0 fall) | 56.07 | 0.4 aJ | 0.5234 | 0.866 |
| csr_dor8_fl_1 | extracted (kpex) | 25.40 | 132.4 | 188.0 | 131.3 (A7 rise) | 54.72 | 1.57 | 0.5476 | 1.000 |
| csr_dor8_ft_1 | extracted (kpex) | 30.84 | 168.9 | 214.3 | 159.3 (A2 rise) | 65.84 | 8.51 | 0.5566 | 1.016 |
| csr_dor8_hs_1 | extracted (kpex) | 38.10 | 128.7 | 202.0 | 137.1 (A0 rise) | 71.89 | 20.21 | 0.5461 | 0.997 |
| csr_dor8_ck_1 | extracted (kpex) | 32.66 | 146.8 | 223.3 | 170.7 (A0 rise) | 74.91 | 20.98 | 0.5983 | 1.092 |
| kit_or8 | extracted (kpex) | 29.03 | - | - | 284.9 (A4 fall) | 60.82 | 1.0 aJ | 0.4986 | 0.910 |
| csr_dor16_fl_1 | extracted (kpex) | 39.92 | 156.8 | 229.7 | 155.6 (A15 rise) | 65.24 | 1.67 | 0.5028 | 1.000 |
| csr_dor16_ft_1 | extracted (kpex) | 45.36 | 209.9 | 269.8 | 199.5 (A15 rise) | 80.43 | 9.39 | 0.5202 | 1.035 |
| csr_dor16_hs_1 | extracted (kpex) | 54.43 | 151.7 | 242.7 | 161.9 (A0 rise) | 82.53 | 20.40 | 0.5007 | 0.996 |
| csr_dor16_ck_1 | extracted (kpex) | 59.88 | 182.8 | 284.9 | 213.3 (A0 rise) | 89.40 | 22.27 | 0.5455 | 1.085 |
| kit_or16 | extracted (kpex) | 54.43 | - | - | 368.6 (A12 fall) | 64.03 | 1.9 aJ | 0.4928 | 0.980 |

## slow (mos_ss, 1.08 V, 125 C)

| cell | source | area um2 | CLK-to-Z ps | precharge ps | worst input-to-Z ps | E/cycle A0 fJ | E/cycle idle fJ | UNG V | UNG / fl |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| csr_dor4_fl_1 | extracted (kpex) | 16.33 | 175.8 | 250.1 | 174.4 (A3 rise) | 38.85 | 1.25 | 0.5833 | 1.000 |
| csr_dor4_ft_1 | extracted (kpex) | 21.77 | 223.6 | 282.0 | 210.5 (A3 rise) | 45.68 | 5.98 | 0.5937 | 1.018 |
| csr_dor4_hs_1 | extracted (kpex) | 29.03 | 163.8 | 256.8 | 175.8 (A0 rise) | 52.36 | 19.01 | 0.5899 | 1.011 |
| csr_dor4_ck_1 | extracted (kpex) | 30.84 | 197.5 | 300.3 | 245.7 (A0 rise) | 52.06 | 16.00 | 0.6118 | 1.049 |
| sg13g2_or4_1 | extracted (kpex) | 14.52 | - | - | 391.0 (A0 fall) | 43.73 | 1.7 aJ | 0.5150 | 0.883 |
| csr_dor8_fl_1 | extracted (kpex) | 25.40 | 200.4 | 287.9 | 198.6 (A7 rise) | 43.30 | 1.24 | 0.5282 | 1.000 |
| csr_dor8_ft_1 | extracted (kpex) | 30.84 | 264.9 | 333.1 | 249.7 (A2 rise) | 52.73 | 6.76 | 0.5472 | 1.036 |
| csr_dor8_hs_1 | extracted (kpex) | 38.10 | 192.7 | 310.1 | 209.5 (A0 rise) | 57.29 | 16.74 | 0.5311 | 1.005 |
| csr_dor8_ck_1 | extracted (kpex) | 32.66 | 223.8 | 343.8 | 267.9 (A0 rise) | 59.63 | 16.98 | 0.5681 | 1.075 |
| kit_or8 | extracted (kpex) | 29.03 | - | - | 439.1 (A4 fall) | 47.35 | 4.0 aJ | 0.4827 | 0.914 |
| csr_dor16_fl_1 | extracted (kpex) | 39.92 | 243.9 | 355.9 | 241.9 (A15 rise) | 52.03 | 1.33 | 0.4855 | 1.000 |
| csr_dor16_ft_1 | extracted (kpex) | 45.36 | 338.3 | 425.1 | 322.6 (A15 rise) | 64.86 | 7.48 | 0.5159 | 1.063 |
| csr_dor16_hs_1 | extracted (kpex) | 54.43 | 232.0 | 376.4 | 253.3 (A0 rise) | 65.95 | 16.90 | 0.4855 | 1.000 |
| csr_dor16_ck_1 | extracted (kpex) | 59.88 | 285.0 | 444.2 | 342.1 (A0 rise) | 71.35 | 18.00 | 0.5159 | 1.063 |
| kit_or16 | extracted (kpex) | 54.43 | - | - | 571.8 (A12 fall) | 49.02 | 8.1 aJ | 0.4751 | 0.978 |

## Ratios to the footless form (typ) beside the survey's

Ours: worst input-to-Z, UNG and energy per cycle (A0 active) over those of csr_dor{N}_fl_1. The survey columns: survey Table I (8 inputs) / survey Table II (16 inputs) of the comparison of domino topologies for wide OR gates (its section III, 1 V, 2 GHz), printed for reference only (not a target).

| N | form | delay ours | delay survey | UNG ours | UNG survey | energy ours | power survey |
|---:|---|---:|---:|---:|---:|---:|---:|
| 8 | ft (SFD) | 1.213 | 1.07 | 1.016 | 1.01 | 1.203 | 0.85 |
| 8 | ck (CKD) | 1.300 | 1.01 | 1.092 | 0.92 | 1.369 | 1.02 |
| 8 | hs (HS) | 1.044 | 0.94 | 0.997 | 1.04 | 1.314 | 1.11 |
| 16 | ft (SFD) | 1.282 | 1.09 | 1.035 | 1.03 | 1.233 | 0.77 |
| 16 | ck (CKD) | 1.371 | 1.05 | 1.085 | 0.9 | 1.370 | 1.05 |
| 16 | hs (HS) | 1.040 | 0.951 | 0.996 | 0.95 | 1.265 | 1.13 |

## Keeper trade-off (csr_dor8_fl_1, typ)

The CDL written from the topology with the keeper W/L replaced (schematic, no parasitics); plot in build/keeper_tradeoff.png.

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

Run time: 173 s on 4 CPUs (extraction included).
