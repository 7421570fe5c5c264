# Domino ORs against the kit's static ORs

Made by `python -m char.compare --keeper` at f756937-dirty, 2026-12-17 (`make compare` runs `python -m char.compare --keeper`; the test suite does not regenerate this file).

Every number is measured by the benches of `char/orbench.py` on netlists extracted from the GDS (kit cells from the kit GDS, ours from `build/gds/csr_cells.gds`; klayout-pex 2.5D), except where the source column says schematic.

Conditions: input and CLK ramps 50 ps 20-80 % (83 ps 0-100 %); load 4 x sg13g2_inv_1 (extracted, own supply); clock 0.5 GHz (period 2 ns, CLK high in the second half). Delays 50-50 %. Domino: CLK-to-Z on evaluation (A0 rising with CLK) and precharge (CLK fall), worst input-to-Z with the input rising 0.4 ns into evaluation; static: worst input edge (rise or fall, other inputs low). Energy per cycle: VDD x charge from VDD plus VDD x charge pushed into the input and CLK pins; A0 active = A0 high during every evaluation. UNG: a pulse on all inputs at once during evaluation, 30 % of the clock period wide; the amplitude at which the disturbance of Z equals it, by bisection to 1 mV. Kit OR8 / OR16 are two / four sg13g2_nor4_1 into sg13g2_nand2_1 / sg13g2_nand4_1, the wires between them not modelled, area = sum of the cells.

## typ (mos_tt, 1.20 V, 25 C)

| cell | source | area um2 | CLK-to-Z ps | precharge ps | worst input-to-Z ps | E/cycle A0 fJ | E/cycle idle fJ | UNG V | UNG / fl |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| csr_dor4_fl_1 | extracted (kpex) | 14.52 | 118.0 | 164.5 | 116.8 (A0 rise) | 49.17 | 1.71 | 0.6041 | 1.000 |
| csr_dor4_ft_1 | extracted (kpex) | 21.77 | 135.4 | 167.9 | 129.3 (A0 rise) | 53.73 | 5.82 | 0.6025 | 0.997 |
| csr_dor4_hs_1 | extracted (kpex) | 29.03 | 112.8 | 169.8 | 118.9 (A3 rise) | 61.54 | 17.05 | 0.6041 | 1.000 |
| csr_dor4_ck_1 | extracted (kpex) | 34.47 | 126.6 | 185.7 | 149.8 (A3 rise) | 63.09 | 17.88 | 0.6684 | 1.107 |
| sg13g2_or4_1 | extracted (kpex) | 14.52 | - | - | 255.7 (A0 fall) | 56.07 | 0.4 aJ | 0.5234 | 0.866 |
| csr_dor8_fl_1 | extracted (kpex) | 21.77 | 131.3 | 187.3 | 129.9 (A0 rise) | 54.89 | 1.80 | 0.5471 | 1.000 |
| csr_dor8_ft_1 | extracted (kpex) | 29.03 | 152.2 | 191.0 | 145.6 (A0 rise) | 59.84 | 6.10 | 0.5508 | 1.007 |
| csr_dor8_hs_1 | extracted (kpex) | 36.29 | 124.3 | 191.0 | 131.8 (A7 rise) | 67.00 | 17.17 | 0.5455 | 0.997 |
| csr_dor8_ck_1 | extracted (kpex) | 43.55 | 139.1 | 208.6 | 164.8 (A7 rise) | 68.69 | 18.01 | 0.5977 | 1.093 |
| kit_or8 | extracted (kpex) | 29.03 | - | - | 284.9 (A4 fall) | 60.82 | 1.0 aJ | 0.4986 | 0.911 |
| csr_dor16_fl_1 | extracted (kpex) | 36.29 | 157.4 | 231.5 | 155.8 (A0 rise) | 66.35 | 1.93 | 0.5023 | 1.000 |
| csr_dor16_ft_1 | extracted (kpex) | 45.36 | 184.3 | 235.2 | 176.9 (A0 rise) | 71.77 | 6.46 | 0.5118 | 1.019 |
| csr_dor16_hs_1 | extracted (kpex) | 52.62 | 147.1 | 227.7 | 156.8 (A15 rise) | 80.12 | 17.34 | 0.5002 | 0.996 |
| csr_dor16_ck_1 | extracted (kpex) | 58.06 | 163.5 | 252.7 | 193.8 (A15 rise) | 79.87 | 18.20 | 0.5424 | 1.080 |
| kit_or16 | extracted (kpex) | 54.43 | - | - | 368.6 (A12 fall) | 64.03 | 1.9 aJ | 0.4928 | 0.981 |

## slow (mos_ss, 1.08 V, 125 C)

| cell | source | area um2 | CLK-to-Z ps | precharge ps | worst input-to-Z ps | E/cycle A0 fJ | E/cycle idle fJ | UNG V | UNG / fl |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| csr_dor4_fl_1 | extracted (kpex) | 14.52 | 175.2 | 250.4 | 172.9 (A0 rise) | 38.71 | 1.36 | 0.5823 | 1.000 |
| csr_dor4_ft_1 | extracted (kpex) | 21.77 | 203.8 | 255.5 | 194.3 (A0 rise) | 42.39 | 4.51 | 0.5852 | 1.005 |
| csr_dor4_hs_1 | extracted (kpex) | 29.03 | 165.8 | 259.5 | 178.0 (A3 rise) | 48.88 | 14.22 | 0.5909 | 1.015 |
| csr_dor4_ck_1 | extracted (kpex) | 34.47 | 188.3 | 282.9 | 229.6 (A3 rise) | 49.83 | 14.36 | 0.6251 | 1.073 |
| sg13g2_or4_1 | extracted (kpex) | 14.52 | - | - | 391.0 (A0 fall) | 43.73 | 1.7 aJ | 0.5150 | 0.884 |
| csr_dor8_fl_1 | extracted (kpex) | 21.77 | 198.9 | 287.3 | 196.4 (A0 rise) | 43.52 | 1.44 | 0.5273 | 1.000 |
| csr_dor8_ft_1 | extracted (kpex) | 29.03 | 233.5 | 292.7 | 223.2 (A0 rise) | 47.48 | 4.76 | 0.5358 | 1.016 |
| csr_dor8_hs_1 | extracted (kpex) | 36.29 | 185.9 | 295.1 | 200.7 (A7 rise) | 53.26 | 14.32 | 0.5301 | 1.005 |
| csr_dor8_ck_1 | extracted (kpex) | 43.55 | 210.4 | 320.1 | 256.7 (A7 rise) | 54.46 | 14.48 | 0.5681 | 1.077 |
| kit_or8 | extracted (kpex) | 29.03 | - | - | 439.1 (A4 fall) | 47.35 | 4.0 aJ | 0.4827 | 0.915 |
| csr_dor16_fl_1 | extracted (kpex) | 36.29 | 245.0 | 359.3 | 242.2 (A0 rise) | 52.99 | 1.55 | 0.4846 | 1.000 |
| csr_dor16_ft_1 | extracted (kpex) | 45.36 | 290.2 | 364.5 | 278.6 (A0 rise) | 57.28 | 5.08 | 0.5007 | 1.033 |
| csr_dor16_hs_1 | extracted (kpex) | 52.62 | 224.9 | 361.3 | 245.0 (A15 rise) | 62.36 | 14.46 | 0.4846 | 1.000 |
| csr_dor16_ck_1 | extracted (kpex) | 58.06 | 252.8 | 391.9 | 308.4 (A15 rise) | 63.59 | 14.63 | 0.5187 | 1.071 |
| kit_or16 | extracted (kpex) | 54.43 | - | - | 571.8 (A12 fall) | 49.02 | 8.1 aJ | 0.4751 | 0.980 |

## Ratios to the footless form (typ) beside the survey's

Ours: worst input-to-Z, UNG and energy per cycle (A0 active) over those of csr_dor{N}_fl_1. The survey columns: survey Table I (8 inputs) / survey Table II (16 inputs) of the comparison of domino topologies for wide OR gates (its section III, 1 V, 2 GHz), printed for reference only (not a target).

| N | form | delay ours | delay survey | UNG ours | UNG survey | energy ours | power survey |
|---:|---|---:|---:|---:|---:|---:|---:|
| 8 | ft (SFD) | 1.121 | 1.07 | 1.007 | 1.01 | 1.090 | 0.85 |
| 8 | ck (CKD) | 1.269 | 1.01 | 1.093 | 0.92 | 1.251 | 1.02 |
| 8 | hs (HS) | 1.014 | 0.94 | 0.997 | 1.04 | 1.221 | 1.11 |
| 16 | ft (SFD) | 1.136 | 1.09 | 1.019 | 1.03 | 1.082 | 0.77 |
| 16 | ck (CKD) | 1.244 | 1.05 | 1.080 | 0.9 | 1.204 | 1.05 |
| 16 | hs (HS) | 1.007 | 0.951 | 0.996 | 0.95 | 1.208 | 1.13 |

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

Run time: 380 s on 2 CPUs (extraction included).
