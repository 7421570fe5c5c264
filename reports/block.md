# csr_block: a routed block with OpenROAD

Made by `make block` (`python -m flow.block`); `tests/test_block.py` regenerates it and compares it with this file, every line but the two wall-time lines, which name the run that measured them.

`flow/block.py`: OpenROAD-flow-scripts on ihp-sg13g2 (`flow/config.mk`), then the kit's `run_drc.py --no_density` and `run_lvs.py --run_mode=deep` (against the flow's netlist with our CDL written from the topology) on the merged GDS, OpenSTA at typ, slow and fast, each with our Liberty and the kit's of the corner and the SPEF of its RC corner (OpenRCX with the kit's rules: typ nom, slow max, fast min).

## Full design `all` (every library cell)

| | |
|---|---|
| clock | 7.000 ns (core_clock on `clk`) |
| setup / hold worst slack, typ, RC nom (`IHP_rcx_patterns.rules`) | 1.956 ns / 0.226 ns (0 / 0 violations) |
| setup / hold worst slack, slow, RC max (`ihp-sg13g2.max.magic.rules`) | 0.103 ns / 0.420 ns (0 / 0 violations) |
| setup / hold worst slack, fast, RC min (`ihp-sg13g2.min.magic.rules`) | 2.171 ns / 0.150 ns (0 / 0 violations) |
| die / core area | 9025 / 3375 um² |
| cell area, utilization | 2264.4 um², 67.1 % |
| instances | 36 of our cells (26 kinds), 67 kit cells (fill cells not counted) |
| DRC `run_drc.py --no_density` | 0 markers |
| LVS `run_lvs.py --run_mode=deep` | PASS (log Status PASS, 31 circuits matched in the .lvsdb) |
| domino timing | 20 cells, CLK a register clock on 20; worst launched from CLK 1.956 ns, at data set-up checks 2.276 ns; footed inputs change 0.120 ns after the footer turns off |
| detailed route | 4 iterations (bound 20), violations after each: 201, 64, 51, 0 |
| flow time (2 cores, run at 404f983-dirty, 2026-12-17) | 248 s: synth 1, floorplan 2, place 3, cts 5, grt 43, route 152, fill 1, finish 8 |
| DRC / LVS time (run at 404f983-dirty, 2026-12-17) | 82 s / 12 s |

Our cells: `csr_a21oi_1` 1, `csr_a21oi_2` 1, `csr_a221oi_1` 1, `csr_a221oi_2` 1, `csr_a22oi_1` 2, `csr_a22oi_2` 1, `csr_dor16_ck_1` 1, `csr_dor16_fl_1` 1, `csr_dor16_ft_1` 1, `csr_dor16_hs_1` 1, `csr_dor4_ck_1` 1, `csr_dor4_fl_1` 1, `csr_dor4_ft_1` 8, `csr_dor4_hs_1` 1, `csr_dor8_ck_1` 1, `csr_dor8_fl_1` 1, `csr_dor8_ft_1` 2, `csr_dor8_hs_1` 1, `csr_nand4_1` 1, `csr_nor4_1` 1, `csr_nor8_1` 1, `csr_o21ai_1` 2, `csr_o21ai_2` 1, `csr_o22ai_1` 1, `csr_o22ai_2` 1, `csr_or4_1` 1.
Kit cells: `sg13g2_buf_1` 30, `sg13g2_buf_2` 14, `sg13g2_dfrbpq_1` 22, `sg13g2_nor2_2` 1.
