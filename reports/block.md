# csr_block: a routed block with OpenROAD

Written by `make block` (`flow/block.py`): OpenROAD-flow-scripts on ihp-sg13g2 (`flow/config.mk`), then the kit's `run_drc.py --no_density` and `run_lvs.py --run_mode=deep` (against the flow's netlist with our CDL written from the topology) on the merged GDS, OpenSTA at typ, slow and fast, each with our Liberty and the kit's of the corner and the SPEF of its RC corner (OpenRCX with the kit's rules: typ nom, slow max, fast min).

## Variant `access` (cells whose pins the router reaches today)

| | |
|---|---|
| clock | 5.000 ns (core_clock on `clk`) |
| setup / hold worst slack, typ, RC nom (`IHP_rcx_patterns.rules`) | 3.463 ns / 0.132 ns (0 / 0 violations) |
| setup / hold worst slack, slow, RC max (`ihp-sg13g2.max.magic.rules`) | 3.120 ns / 0.278 ns (0 / 0 violations) |
| setup / hold worst slack, fast, RC min (`ihp-sg13g2.min.magic.rules`) | 3.590 ns / 0.056 ns (0 / 0 violations) |
| die / core area | 9025 / 3375 um² |
| cell area, utilization | 1371.7 um², 40.6 % |
| instances | 6 of our cells (6 kinds), 52 kit cells (fill cells not counted) |
| DRC `run_drc.py --no_density` | 0 markers |
| LVS `run_lvs.py --run_mode=deep` | PASS (log Status PASS, 10 circuits matched in the .lvsdb) |
| detailed route | 3 iterations (bound 20), violations after each: 12, 1, 0 |
| flow time (2 cores) | 359 s: synth 5, floorplan 7, place 46, cts 16, grt 63, route 76, fill 2, finish 17 |
| DRC / LVS time | 152 s / 30 s |

Our cells: `csr_a21oi_1` 1, `csr_a21oi_2` 1, `csr_nand4_1` 1, `csr_nor4_1` 1, `csr_o21ai_1` 1, `csr_or4_1` 1.
Kit cells: `sg13g2_buf_1` 25, `sg13g2_buf_2` 5, `sg13g2_dfrbpq_1` 22.
