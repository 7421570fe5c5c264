# csr_block: a routed block with OpenROAD

Written by `make block` (`flow/block.py`): OpenROAD-flow-scripts on ihp-sg13g2 (`flow/config.mk`), then the kit's `run_drc.py --no_density` and `run_lvs.py --run_mode=deep` (against the flow's netlist with our CDL written from the topology) on the merged GDS, OpenSTA with our Liberty (typ) and the flow's SPEF.

## Variant `access` (cells whose pins the router reaches today)

| | |
|---|---|
| clock | 5.000 ns (core_clock on `clk`) |
| setup / hold worst slack | 3.516 ns / 0.258 ns (0 / 0 violations) |
| die / core area | 9025 / 3375 um² |
| cell area, utilization | 1380.8 um², 40.9 % |
| instances | 6 of our cells (6 kinds), 53 kit cells (fill cells not counted) |
| DRC `run_drc.py --no_density` | 0 markers |
| LVS `run_lvs.py --run_mode=deep` | PASS (log Status PASS, 10 circuits matched in the .lvsdb) |
| detailed route | 4 iterations (bound 20), violations after each: 23, 2, 4, 0 |
| flow time (4 cores) | 73 s: synth 1, floorplan 2, place 3, cts 4, grt 9, route 14, fill 0, finish 5 |
| DRC / LVS time | 35 s / 7 s |

Our cells: `csr_a21oi_1` 1, `csr_a21oi_2` 1, `csr_nand4_1` 1, `csr_nor4_1` 1, `csr_o21ai_1` 1, `csr_or4_1` 1.
Kit cells: `sg13g2_buf_1` 26, `sg13g2_buf_2` 5, `sg13g2_dfrbpq_1` 22.
