# csr_block: a routed block with OpenROAD

Written by `make block` (`flow/block.py`): OpenROAD-flow-scripts on ihp-sg13g2 (`flow/config.mk`), then the kit's `run_drc.py --no_density` and `run_lvs.py --run_mode=deep` (against the flow's netlist with our hand CDL) on the merged GDS, OpenSTA with our Liberty (typ) and the flow's SPEF.

## Variant `access` (cells whose pins the router reaches today)

| | |
|---|---|
| clock | 5.000 ns (core_clock on `clk`) |
| setup / hold worst slack | 3.572 ns / 0.255 ns (0 / 0 violations) |
| die / core area | 9025 / 3375 um² |
| cell area, utilization | 1373.5 um², 40.7 % |
| instances | 6 of our cells (6 kinds), 52 kit cells (fill cells not counted) |
| DRC `run_drc.py --no_density` | 0 markers |
| LVS `run_lvs.py --run_mode=deep` | PASS (log Status PASS, 10 circuits matched in the .lvsdb) |
| flow time (2 cores) | 98 s: synth 1, floorplan 2, place 3, cts 4, grt 24, route 26, fill 0, finish 5 |
| DRC / LVS time | 44 s / 6 s |

Our cells: `csr_a21oi_1` 1, `csr_a21oi_2` 1, `csr_nand4_1` 1, `csr_nor4_1` 1, `csr_o21ai_1` 1, `csr_or4_1` 1.
Kit cells: `sg13g2_buf_1` 25, `sg13g2_buf_2` 5, `sg13g2_dfrbpq_1` 22.

## Full design `all` (every library cell)

Blocked at pin access: DRT-0073 on 28 instances of 19 cells (the log names one pin per instance): `csr_a221oi_1` A1, `csr_a221oi_2` A1, `csr_a22oi_1` B1, `csr_dor16_ck_1` CLK, `csr_dor16_fl_1` CLK, `csr_dor16_ft_1` A0, `csr_dor16_hs_1` A0, `csr_dor4_ck_1` A1, `csr_dor4_fl_1` A1, `csr_dor4_ft_1` A0, `csr_dor4_hs_1` A0, `csr_dor8_ck_1` CLK, `csr_dor8_fl_1` A1, `csr_dor8_ft_1` A0, `csr_dor8_hs_1` A0, `csr_nor8_1` E, `csr_o21ai_2` A1, `csr_o22ai_1` A2, `csr_o22ai_2` B1.

Timing after CTS (placement parasitics), clock 5.000 ns: setup WS 1.135 ns, hold WS 0.212 ns; 20 domino cells, 20 with CLK as a register clock, 148 set-up checks at domino data pins; footed inputs change 0.130 ns after the footer turns off (worst: `g_rc[0].u_c/A3`).

Synthesized netlist: 36 instances of 26 of our 26 cells.
