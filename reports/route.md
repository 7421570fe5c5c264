# Routability: every library cell routed by OpenROAD among kit cells

Written by `make route-check` (`flow/route_check.py`); `tests/test_route_check.py` regenerates it and compares everything above the last section (the CPU ratios within 3x). Each block: the abutment sequence of its cells (every ordered pair of them, a cell with itself too, side by side once) cut into runs of 8 abutted cells, each run in one orientation (N, FS, FN, S), and single instances until every cell has 3 in each orientation; placed and fixed before global placement in rows of kit cells (`flow/route_check_place.tcl`), a run's left edge at Metal2 track phase 0 (N), 2 (FS), 4 (FN), 6 (S) (phase p: p x 0.06 um past a 0.42 um track); every signal pin on a net of its own to a kit inverter (`sg13g2_inv_1`) or flip-flop (`sg13g2_dfrbpq_1`), with `sg13g2_nand2_1` between the flip-flop and the next cell's inverters. ORFS to detailed route (5_route) with OR_SEED 1 and at most 20 DRT iterations; a DRT marker counts for a cell when its box touches one of the cell's instances. Access points: DRT `pin_access`, the cell alone in an N row at x = p x 0.48 um, p = 0..6; the fewest valid access points of any pin at each phase, and each pin's fewest over the phases.

| cell | block | kit reference | DRT violations at the end | 0 from iteration | fewest access points, phase 0..6 | per pin, fewest over phases | pin-access CPU, ratio to the kit's |
|---|---|---|---|---|---|---|---|
| `csr_a21oi_1` | static | `sg13g2_a21oi_1` | 0 | 4 | 3 3 3 3 3 3 3 | A1 3, A2 4, B1 3, Y 3 | 1.1x |
| `csr_a21oi_2` | static | `sg13g2_a21oi_2` | 0 | 4 | 3 3 3 3 3 3 3 | A1 3, A2 3, B1 3, Y 4 | 2.5x |
| `csr_a221oi_1` | static | `sg13g2_a221oi_1` | 0 | 4 | 3 3 3 3 3 3 3 | A1 3, A2 3, B1 3, B2 4, C1 3, Y 3 | 0.3x |
| `csr_a221oi_2` | static | `sg13g2_a221oi_1` | 0 | 3 | 3 3 3 3 3 3 3 | A1 3, A2 3, B1 3, B2 3, C1 3, Y 3 | 0.1x |
| `csr_a22oi_1` | static | `sg13g2_a22oi_1` | 0 | 4 | 3 3 3 3 3 3 3 | A1 4, A2 3, B1 3, B2 4, Y 5 | 2.0x |
| `csr_a22oi_2` | static | `sg13g2_a22oi_1` | 0 | 3 | 3 3 3 3 3 3 3 | A1 3, A2 3, B1 3, B2 3, Y 4 | 1.8x |
| `csr_nand4_1` | static | `sg13g2_nand4_1` | 0 | 3 | 3 3 3 3 3 3 3 | A 3, B 4, C 3, D 3, Y 3 | 0.8x |
| `csr_nor4_1` | static | `sg13g2_nor4_1` | 0 | 4 | 3 3 3 3 3 3 3 | A 3, B 4, C 3, D 4, Y 3 | 1.1x |
| `csr_nor8_1` | static | `sg13g2_nor4_1` | 0 | 4 | 3 3 3 3 3 3 3 | A 3, B 3, C 4, D 3, E 3, F 4, G 6, H 4, Y 3 | 3.0x |
| `csr_o21ai_1` | static | `sg13g2_o21ai_1` | 0 | 3 | 4 3 3 3 3 3 3 | A1 4, A2 3, B1 3, Y 3 | 0.9x |
| `csr_o21ai_2` | static | `sg13g2_o21ai_1` | 0 | 3 | 3 3 3 3 3 3 3 | A1 3, A2 3, B1 3, Y 3 | 1.0x |
| `csr_o22ai_1` | static | `sg13g2_a22oi_1` | 0 | 4 | 3 3 3 3 3 3 3 | A1 3, A2 4, B1 3, B2 3, Y 3 | 1.2x |
| `csr_o22ai_2` | static | `sg13g2_a22oi_1` | 0 | 3 | 3 3 3 3 3 3 3 | A1 3, A2 3, B1 3, B2 3, Y 4 | 1.2x |
| `csr_or4_1` | static | `sg13g2_or4_1` | 0 | 4 | 3 3 3 3 3 3 3 | A 3, B 6, C 3, D 4, X 4 | 1.6x |

Kit reference cells, the same harness (block `kit`; each must end with 0 violations, else the harness is unfair and the test fails):

| cell | DRT violations at the end | 0 from iteration | fewest access points, phase 0..6 | per pin, fewest over phases |
|---|---|---|---|---|
| `sg13g2_a21oi_1` | 0 | 3 | 4 4 4 4 3 3 3 | A1 4, A2 6, B1 4, Y 3 |
| `sg13g2_a21oi_2` | 0 | 3 | 3 3 3 3 3 3 3 | A1 8, A2 3, B1 3, Y 3 |
| `sg13g2_a221oi_1` | 0 | 3 | 4 4 4 4 4 4 3 | A1 4, A2 10, B1 9, B2 8, C1 4, Y 3 |
| `sg13g2_a22oi_1` | 0 | 3 | 3 3 3 3 3 3 3 | A1 3, A2 3, B1 4, B2 5, Y 3 |
| `sg13g2_nand4_1` | 0 | 3 | 3 3 3 3 3 3 4 | A 3, B 5, C 4, D 5, Y 3 |
| `sg13g2_nor4_1` | 0 | 4 | 4 3 3 3 3 3 3 | A 6, B 5, C 4, D 3, Y 3 |
| `sg13g2_o21ai_1` | 0 | 3 | 4 5 3 4 4 3 3 | A1 4, A2 5, B1 6, Y 3 |
| `sg13g2_or4_1` | 0 | 3 | 3 3 3 4 3 5 3 | A 7, B 3, C 4, D 3, X 3 |

| block | cells | instances under test | rows x sites | DRT iteration:violations | markers on no instance under test |
|---|---|---|---|---|---|
| kit | 8 | 106 | 40 x 315 | 0:590 1:248 2:254 3:12 4:0 | 0 |
| static | 14 | 229 | 58 x 457 | 0:1633 1:999 2:1022 3:81 4:0 | 0 |

## Not compared (CPU and wall time)

Pin-access CPU per placement (median of the 7 phases, one thread, the reference measured in the same run); route-check took 9.9 min on 2 cores (blocks: kit 6.6 min, static 9.9 min), the run at 031404c, 2026-12-17 (`make route-check CELLS=static ROUTE_CORES=2`, taskset -c 2,3).

| cell | kit reference | CPU per placement | reference |
|---|---|---|---|
| `csr_a21oi_1` | `sg13g2_a21oi_1` | 0.14 s | 0.14 s |
| `csr_a21oi_2` | `sg13g2_a21oi_2` | 0.26 s | 0.10 s |
| `csr_a221oi_1` | `sg13g2_a221oi_1` | 0.22 s | 0.89 s |
| `csr_a221oi_2` | `sg13g2_a221oi_1` | 0.13 s | 0.89 s |
| `csr_a22oi_1` | `sg13g2_a22oi_1` | 0.41 s | 0.20 s |
| `csr_a22oi_2` | `sg13g2_a22oi_1` | 0.36 s | 0.20 s |
| `csr_nand4_1` | `sg13g2_nand4_1` | 0.34 s | 0.46 s |
| `csr_nor4_1` | `sg13g2_nor4_1` | 0.35 s | 0.32 s |
| `csr_nor8_1` | `sg13g2_nor4_1` | 0.94 s | 0.32 s |
| `csr_o21ai_1` | `sg13g2_o21ai_1` | 0.11 s | 0.12 s |
| `csr_o21ai_2` | `sg13g2_o21ai_1` | 0.12 s | 0.12 s |
| `csr_o22ai_1` | `sg13g2_a22oi_1` | 0.24 s | 0.20 s |
| `csr_o22ai_2` | `sg13g2_a22oi_1` | 0.23 s | 0.20 s |
| `csr_or4_1` | `sg13g2_or4_1` | 0.43 s | 0.27 s |
