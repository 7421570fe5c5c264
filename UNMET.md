# Unmet figures

The one list of the figures the library does not meet yet and of the items of the brief not built
yet. CI prints it at the end of the test run (`unmet figures (N)`); `make release` refuses while it
holds a row. Every row names the test of the suite that measures it; the suite fails when such a
figure is met and its row still stands, when it measures a gap that has no row, when the row's
"measured now" is not what it measured, or when a row names no test (`tests/test_unmet.py`). The
notes below the table give the rows' detail and the commands that print the same figures.

| id | what | target | measured now | how measured |
|---|---|---|---|---|
| route-check-domino | the 12 domino cells in the suite's `make route-check` (each routed among kit cells in every orientation, its DRT pin access against a kit cell) | 12 of 12 | 0 of 12 | `tests/test_route_check.py::test_figure_domino` |
| pacpu-csr_a21oi_2 | DRT pin-access CPU per placement of csr_a21oi_2 against sg13g2_a21oi_2 | <= 2x | over 2x | `tests/test_route_check.py::test_figures` |
| pacpu-csr_nor8_1 | DRT pin-access CPU per placement of csr_nor8_1 against sg13g2_nor4_1 | <= 2x | over 2x | `tests/test_route_check.py::test_figures` |
| landing-csr_dor4_ck_1 | signal pins of csr_dor4_ck_1 with a legal Via1 at the centre of one of their LEF rectangles (`checks/pin_access.check_landings`, the LEF alone) | every pin | none on Z | `tests/test_pin_access.py::test_every_pin_has_a_via1_landing` |
| landing-csr_dor4_hs_1 | signal pins of csr_dor4_hs_1 with a legal Via1 at the centre of one of their LEF rectangles (`checks/pin_access.check_landings`, the LEF alone) | every pin | none on CLK | `tests/test_pin_access.py::test_every_pin_has_a_via1_landing` |
| landing-csr_dor8_hs_1 | signal pins of csr_dor8_hs_1 with a legal Via1 at the centre of one of their LEF rectangles (`checks/pin_access.check_landings`, the LEF alone) | every pin | none on CLK | `tests/test_pin_access.py::test_every_pin_has_a_via1_landing` |
| landing-csr_dor16_hs_1 | signal pins of csr_dor16_hs_1 with a legal Via1 at the centre of one of their LEF rectangles (`checks/pin_access.check_landings`, the LEF alone) | every pin | none on CLK | `tests/test_pin_access.py::test_every_pin_has_a_via1_landing` |
| area-csr_dor4_ck_1 | width of the conditional-keeper domino OR4 wired on GatPoly, Cont and Metal1 (domino floorplan), no more than its Metal1/Metal2 layout of main c0f5a0a | <= 17 sites | 19 sites | `tests/test_unmet.py::test_figures[area]` |
| area-csr_dor8_ck_1 | width of the conditional-keeper domino OR8 wired on GatPoly, Cont and Metal1 (domino floorplan), no more than its Metal1/Metal2 layout of main c0f5a0a | <= 18 sites | 24 sites | `tests/test_unmet.py::test_figures[area]` |
| or8-speed | domino OR8 worst input-to-Z against the kit OR8 (2 x sg13g2_nor4_1 into sg13g2_nand2_1), typ, same extraction and bench | >= 2.6x faster | 2.19x (csr_dor8_fl_1 129.9 ps, kit 284.9 ps) | `tests/test_unmet.py::test_figures[speed]` |
| or16-speed | domino OR16 worst input-to-Z against the kit OR16 (4 x sg13g2_nor4_1 into sg13g2_nand4_1), typ, same extraction and bench | >= 2.8x faster | 2.37x (csr_dor16_fl_1 155.8 ps, kit 368.6 ps) | `tests/test_unmet.py::test_figures[speed]` |
| char-time | characterization of the whole library (extraction, typ, slow, fast) on 2 cores | <= 10 min | over 10 min | `tests/test_char_library.py::test_figure_char_time` |
| ci-time | the whole CI (`.ci/run`: make test) on 2 cores, a clean clone | <= 60 min | 62.0 min (tests/test_char_library.py 60.2 min of it on one xdist worker) | `git clone . ../ci-clone && cd ../ci-clone && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` |
| build-hscd | high-speed clock-delay (HSCD) domino ORs at 4, 8 and 16 inputs (csr_dor4_hscd_1, csr_dor8_hscd_1, csr_dor16_hscd_1) | 3 of 3 built | 0 of 3 built | `tests/test_unmet.py::test_figures[built]` |
| build-sp | split domino ORs at 4, 8 and 16 inputs (csr_dor4_sp_1, csr_dor8_sp_1, csr_dor16_sp_1) | 3 of 3 built | 0 of 3 built | `tests/test_unmet.py::test_figures[built]` |
| build-or32 | 32-input domino ORs with their sizing (fl, ft, ck, hs) | 4 of 4 built | 0 of 4 built | `tests/test_unmet.py::test_figures[built]` |
| reader-lvsdb | the .lvsdb read by KLayout's LayoutVsSchematic alone (no reader of the project's own) | no reader of the project's own | the compare log's entries read by `checks/lvs.py` compare_log (KLayout's NetlistCrossReference has no each_log_entry) | `tests/test_lvs_check.py::test_figure_lvsdb_reader` |
| extract-lvs | cells whose extraction LVS (klayout-pex, devices not combined) matches the CDL written from the topology itself | 26 of 26 | 18 of 26 (8 against their CDL split into fingers by the generator's folding rule: csr_a21oi_2, csr_a221oi_2, csr_a22oi_2, csr_dor16_ft_1, csr_dor4_ft_1, csr_dor8_ft_1, csr_o21ai_2, csr_o22ai_2; 0 decided by the kit LVS) | `tests/test_char_library.py::test_figure_extraction_lvs` |
| func-hs-pulse | domino cells whose functional check after extraction includes an input pulse that ends inside the evaluation (Z held) | 12 of 12 | 9 of 12 (without it: csr_dor16_hs_1, csr_dor4_hs_1, csr_dor8_hs_1) | `tests/test_char_library.py::test_figure_hs_pulse` |
| kitproof-sg13g2_inv_1-cell_rise | the kit proof: cell_rise of sg13g2_inv_1 at every point of its 7 x 7 tables (every arc) against the kit's Liberty, typ | all within 10% | 2 of 49 points outside: A->Y (5,0) +10.6 %, A->Y (6,0) +11.0 % | `tests/test_char_engine.py::test_kit_proof_figures` |
| kitproof-sg13g2_inv_1-cell_fall | the kit proof: cell_fall of sg13g2_inv_1 at every point of its 7 x 7 tables (every arc) against the kit's Liberty, typ | all within 10% | 12 of 49 points outside: A->Y (1,1) -11.4 %, A->Y (1,2) -10.7 %, A->Y (2,2) -11.2 %, A->Y (2,3) -11.2 %, A->Y (3,3) -10.4 %, A->Y (3,4) -11.5 %, A->Y (4,0) +11.0 %, A->Y (4,5) -11.6 %, A->Y (4,6) -10.5 %, A->Y (5,0) +12.0 %, A->Y (5,6) -11.4 %, A->Y (6,0) +12.1 % | `tests/test_char_engine.py::test_kit_proof_figures` |
| kitproof-sg13g2_inv_1-rise_transition | the kit proof: rise_transition of sg13g2_inv_1 at every point of its 7 x 7 tables (every arc) against the kit's Liberty, typ | all within 10% | 10 of 49 points outside: A->Y (2,1) -12.0 %, A->Y (3,1) -10.4 %, A->Y (3,2) -12.9 %, A->Y (3,3) -10.2 %, A->Y (4,3) -12.9 %, A->Y (4,4) -12.0 %, A->Y (5,4) -11.8 %, A->Y (5,5) -13.0 %, A->Y (6,0) +10.1 %, A->Y (6,6) -13.2 % | `tests/test_char_engine.py::test_kit_proof_figures` |
| kitproof-sg13g2_inv_1-fall_transition | the kit proof: fall_transition of sg13g2_inv_1 at every point of its 7 x 7 tables (every arc) against the kit's Liberty, typ | all within 10% | 19 of 49 points outside: A->Y (0,0) -11.7 %, A->Y (1,1) -13.1 %, A->Y (2,1) -18.2 %, A->Y (2,2) -15.2 %, A->Y (3,1) -12.8 %, A->Y (3,2) -18.1 %, A->Y (3,3) -16.9 %, A->Y (3,4) -10.7 %, A->Y (4,2) -10.8 %, A->Y (4,3) -16.7 %, A->Y (4,4) -18.1 %, A->Y (4,5) -13.1 %, A->Y (5,0) +11.1 %, A->Y (5,4) -14.3 %, A->Y (5,5) -18.5 %, A->Y (5,6) -15.3 %, A->Y (6,0) +13.0 %, A->Y (6,5) -12.1 %, A->Y (6,6) -17.8 % | `tests/test_char_engine.py::test_kit_proof_figures` |
| kitproof-sg13g2_inv_1-cap | the kit proof: input capacitance of sg13g2_inv_1 against the kit's Liberty, typ | all within 10% | 1 of 1 pins outside: A +10.8 % | `tests/test_char_engine.py::test_kit_proof_figures` |
| kitproof-sg13g2_inv_1-energy | the kit proof: internal energy (rise + fall) of sg13g2_inv_1 at every point of every related pin against the kit's Liberty, typ | all within 15% | 28 of 49 points outside, worst A (3,6) +61.4 % | `tests/test_char_engine.py::test_kit_proof_figures` |
| kitproof-sg13g2_inv_1-leakage | the kit proof: cell leakage of sg13g2_inv_1 against the kit's Liberty, typ | within 15% | -24.8 % | `tests/test_char_engine.py::test_kit_proof_figures` |
| kitproof-sg13g2_nand2_1-cell_rise | the kit proof: cell_rise of sg13g2_nand2_1 at every point of its 7 x 7 tables (every arc) against the kit's Liberty, typ | all within 10% | 4 of 98 points outside: A->Y (3,0) +10.7 %, A->Y (4,0) +12.3 %, A->Y (5,0) +13.7 %, A->Y (6,0) +14.5 % | `tests/test_char_engine.py::test_kit_proof_figures` |
| kitproof-sg13g2_nand2_1-cell_fall | the kit proof: cell_fall of sg13g2_nand2_1 at every point of its 7 x 7 tables (every arc) against the kit's Liberty, typ | all within 10% | 7 of 98 points outside: A->Y (3,0) +10.5 %, A->Y (4,0) +12.3 %, A->Y (5,0) +13.5 %, A->Y (6,0) +14.3 %, B->Y (4,0) +10.2 %, B->Y (5,0) +12.2 %, B->Y (6,0) +13.5 % | `tests/test_char_engine.py::test_kit_proof_figures` |
| kitproof-sg13g2_nand2_1-rise_transition | the kit proof: rise_transition of sg13g2_nand2_1 at every point of its 7 x 7 tables (every arc) against the kit's Liberty, typ | all within 10% | 19 of 98 points outside: A->Y (2,1) -11.5 %, A->Y (3,1) -10.4 %, A->Y (3,2) -12.8 %, A->Y (4,3) -12.9 %, A->Y (4,4) -11.8 %, A->Y (5,0) +10.1 %, A->Y (5,4) -11.8 %, A->Y (5,5) -12.9 %, A->Y (6,0) +10.7 %, A->Y (6,6) -13.2 %, B->Y (2,1) -11.3 %, B->Y (3,1) -10.8 %, B->Y (3,2) -12.6 %, B->Y (4,3) -12.8 %, B->Y (4,4) -11.7 %, B->Y (5,4) -11.7 %, B->Y (5,5) -13.0 %, B->Y (6,0) +10.1 %, B->Y (6,6) -13.1 % | `tests/test_char_engine.py::test_kit_proof_figures` |
| kitproof-sg13g2_nand2_1-fall_transition | the kit proof: fall_transition of sg13g2_nand2_1 at every point of its 7 x 7 tables (every arc) against the kit's Liberty, typ | all within 10% | 14 of 98 points outside: A->Y (2,1) -10.4 %, A->Y (3,1) -13.4 %, A->Y (3,2) -12.7 %, A->Y (4,2) -12.3 %, A->Y (4,3) -13.8 %, A->Y (5,3) -10.6 %, A->Y (5,4) -14.3 %, A->Y (5,5) -11.8 %, A->Y (6,0) +11.6 %, A->Y (6,5) -13.8 %, A->Y (6,6) -13.4 %, B->Y (0,0) +12.6 %, B->Y (5,4) -10.3 %, B->Y (6,0) +10.1 % | `tests/test_char_engine.py::test_kit_proof_figures` |
| kitproof-sg13g2_nand2_1-cap | the kit proof: input capacitance of sg13g2_nand2_1 against the kit's Liberty, typ | all within 10% | 1 of 2 pins outside: B +15.6 % | `tests/test_char_engine.py::test_kit_proof_figures` |
| kitproof-sg13g2_nand2_1-energy | the kit proof: internal energy (rise + fall) of sg13g2_nand2_1 at every point of every related pin against the kit's Liberty, typ | all within 15% | 56 of 98 points outside, worst A (3,6) +69.7 % | `tests/test_char_engine.py::test_kit_proof_figures` |
| kitproof-sg13g2_nand2_1-leakage | the kit proof: cell leakage of sg13g2_nand2_1 against the kit's Liberty, typ | within 15% | -27.9 % | `tests/test_char_engine.py::test_kit_proof_figures` |
| kitproof-sg13g2_or4_1-cell_rise | the kit proof: cell_rise of sg13g2_or4_1 at every point of its 7 x 7 tables (every arc) against the kit's Liberty, typ | all within 10% | 6 of 196 points outside: B->X (6,0) +10.6 %, C->X (6,0) +11.8 %, D->X (4,0) +10.1 %, D->X (5,0) +12.0 %, D->X (6,0) +14.6 %, D->X (6,1) +10.5 % | `tests/test_char_engine.py::test_kit_proof_figures` |
| kitproof-sg13g2_or4_1-cell_fall | the kit proof: cell_fall of sg13g2_or4_1 at every point of its 7 x 7 tables (every arc) against the kit's Liberty, typ | all within 10% | 5 of 196 points outside: A->X (0,0) +10.6 %, C->X (0,0) +10.9 %, D->X (0,0) +12.3 %, D->X (5,0) +10.4 %, D->X (6,0) +10.8 % | `tests/test_char_engine.py::test_kit_proof_figures` |
| kitproof-sg13g2_or4_1-rise_transition | the kit proof: rise_transition of sg13g2_or4_1 at every point of its 7 x 7 tables (every arc) against the kit's Liberty, typ | all within 10% | 4 of 196 points outside: A->X (0,0) +13.1 %, B->X (0,0) +13.3 %, C->X (0,0) +13.2 %, D->X (0,0) +14.3 % | `tests/test_char_engine.py::test_kit_proof_figures` |
| kitproof-sg13g2_or4_1-fall_transition | the kit proof: fall_transition of sg13g2_or4_1 at every point of its 7 x 7 tables (every arc) against the kit's Liberty, typ | all within 10% | 11 of 196 points outside: A->X (0,0) +13.7 %, A->X (1,0) +14.8 %, A->X (2,0) +11.5 %, A->X (3,0) +11.4 %, B->X (0,0) +13.9 %, B->X (1,0) +14.2 %, B->X (2,0) +11.3 %, C->X (0,0) +14.0 %, C->X (1,0) +13.2 %, D->X (0,0) +14.4 %, D->X (1,0) +13.4 % | `tests/test_char_engine.py::test_kit_proof_figures` |
| kitproof-sg13g2_or4_1-cap | the kit proof: input capacitance of sg13g2_or4_1 against the kit's Liberty, typ | all within 10% | 4 of 4 pins outside: A +15.9 %, B +14.6 %, C +16.0 %, D +12.8 % | `tests/test_char_engine.py::test_kit_proof_figures` |
| kitproof-sg13g2_or4_1-energy | the kit proof: internal energy (rise + fall) of sg13g2_or4_1 at every point of every related pin against the kit's Liberty, typ | all within 15% | 73 of 196 points outside, worst D (3,6) +27.1 % | `tests/test_char_engine.py::test_kit_proof_figures` |
| kitproof-sg13g2_or4_1-leakage | the kit proof: cell leakage of sg13g2_or4_1 against the kit's Liberty, typ | within 15% | -33.0 % | `tests/test_char_engine.py::test_kit_proof_figures` |
| shuttle-drc | the routed block filled (the kit's filler.py) through the kit's full DRC with density (`make shuttle-check`, reports/shuttle.md) | PASS | FAIL: 5 markers (M1.j 1, M2.j 1, M3.j 1, M4.j 1, M5.j 1) | `tests/test_unmet.py::test_figures[shuttle]` |

(end of the list)

## Notes

- route-check-domino: the suite's `make route-check` routes the static cells only
  (`tests/test_route_check.py`). `python -m flow.route_check --cores 2 --cells domino --work /tmp/w17/rc`
  (taskset -c 4,5, branch metal1-domino after the views of the 12 Metal1-only domino cells,
  2026-12-17; another worker's route check ran on other cores): 183 domino instances; DRT's pin
  access in global route 4.4 min (6.8 CPU-min) for 409 unique instance patterns (main ccfad57 with
  the Metal2 cells: 50.6 min, then GRT-0116), global route with 0 overflow on Metal2-Metal5
  (20 % used); detailed route 6091 violations after iteration 0 (Metal2 spacing 2459, Metal2
  shorts 2480, Metal3 shorts 454, Metal4 shorts 271), 6415 after iteration 1, stopped during
  iteration 2 at 19.5 min: not within CI's budget, so the domino block stays out of CI.
  Smaller blocks, `python -m flow.route_check --cores 2 --iterations 3 --copies 1` (taskset -c 0,1,
  main 404f983 and later, 2026-12-17): `--cells csr_dor4_fl_1,csr_dor4_ck_1` routed to 0 (DRT
  25/6/1/0 after iterations 0-3, kit block 16/2/0, 2.3 min); `--cells domino` (the 12 cells, one
  instance per orientation and the abutment runs) 6993/7126/7129 violations after iterations 0-2,
  iteration 3 unfinished when the run was stopped after 60 min. Its iteration-2 report: 5684 of
  7129 markers on Metal2 (shorts 4476 and spacing 2649 over all layers), many between two input
  pins of one instance (A3-A4, A0-A1, A0-A2 ...) or an input pin and a kit cell's net;
  markers touch every domino cell (csr_dor16_fl_1 1675 ... csr_dor4_fl_1 292) while global route
  uses 25 % of Metal2 with no overflow. On-track Via1 landings from the LEF
  (`checks.pin_access.check`, same day) do not set the domino cells apart: 66-71 % of their
  (signal pin, track phase) pairs have none, as have 71 % of csr_nor4_1's (which routes to 0) and
  54-57 % of sg13g2_a21oi_1's, sg13g2_nor4_1's and sg13g2_or4_1's (6 % of sg13g2_nor4_2's). Not
  tested: the density of input pins (16 in 16-20 sites, each on a net of its own) against the
  Metal2 tracks over them. Pin-access CPU per placement against the kit cell
  (`python -m checks.drt_access --against`, same day): 0.3x-1.5x for the 12 cells
  (docs/domino-floorplan.md), against 6.3x-161x with the Metal2 option.
- pacpu-<cell>: ratio of the median CPU of DRT's `pin_access` over the 7 track phases, ours / the
  kit cell in the same run. `make route-check CELLS=static ROUTE_CORES=2` (taskset -c 2,3, branch
  metal1-static3 at 031404c, 2026-12-17, other runs on the machine): a21oi_2 2.5x, nor8_1 3.0x
  (`reports/route.md`); the run before it (adcc7d6, the Liberty of c0f5a0a): 1.8x and 3.4x; 3
  repeated `checks.drt_access.phase_access` runs each (loaded): a21oi_2 2.0x, nor8_1 3.3x. Before
  (main, two runs): a21oi_2 1.7x and 3.0x, nor8_1 111x and 169x (then with the Metal2 option, up
  to 24 access points per pin; on Metal1 alone now 3-6). csr_nor8_1 (9 pins, 16 sites) is held
  against the 5-pin sg13g2_nor4_1. csr_a22oi_2, whose row is gone, measured 1.8x, 1.7x, 1.5x and
  1.4x in those four runs (2.0x and 3.0x on main, before its Y bar at the edge left its LEF pin).
  What csr_a21oi_2's CPU goes to: docs/route-check.md (Y and A1, pins with long minimum-width
  straps). CPU on a loaded machine moves one cell's ratio by up to 2.6x from run to run: a ratio
  within 3x of the limit (0.67x-6x) keeps the list's verdict; the suite decides the rest.
- landing-<cell>: the LEF-only landing check (docs/gates.md, `landing`) tries a Via1 at the centre
  of each LEF rectangle of a pin, with its Metal1 land a Metal1 space (corners included) from other
  Metal1 and its minimum-area Metal2 land clear. The hs cells' CLK is one 0.16 um Metal1 bar (the
  Via1 cut, 0.19 um, does not fit in it). csr_dor4_ck_1's Z pad lies at the right edge; since the
  pins' edge margin (0.235 um, checks/pin_edge.py) its LEF rectangle ends at x = 8.885 and its centre
  landing's Metal1 comes 0.175 um from the Metal1 of another net (rule 0.18). DRT's own pin access
  finds at least 2 valid access points on these pins at each of the 7 track phases
  (`tests/test_metal1_cells.py::test_two_valid_access_points_per_pin_at_every_phase`, the suite's
  run of 2026-12-17), and the full block routes them to 0 DRC markers (reports/block.md). Not
  changed: the generator's output pad and the hs CLK bar (a new layout means new views).
- area-csr_dor4_ck_1 / area-csr_dor8_ck_1: the ck form's block left of the pull-down holds 6 PMOS
  gates (clock delay 2, NAND 2, precharge, PK1) over 4 NMOS gates, in up to 3 diffusion strips
  per row; the floorplan keeps the precharge and PK1 in the block, not over the inputs' columns as
  the fl form's keeper (CLK and k1 would cross the dynamic node's riser). Measured with the recorded attempt
  100:0:1:all+dom28 (2026-12-17); csr_dor16_ck_1 is 32 sites against 33.
- or8-speed / or16-speed: read from `reports/compare.md` (written by `make compare`), the fastest form
  (footless) of each width.
- ci-time: the suite cannot time itself; the command in the row, on main 62cb123 (2026-12-17, the
  machine's other 6 cores idle): 62.0 min from clone to exit, pytest 1947 passed in 60.2 min.
  `tests/test_char_library.py` (the views' regeneration, about 54 CPU-min of extraction and ngspice
  on 2 slots, then its checks) took 60.2 min on one xdist worker; the other worker's tests ran
  beside it (route-check 22.1 min, the routed block 10.8 min, the rest under 5 min each). The two
  runs before it: 25f5c57, 57.6 min with other runs on the machine's other cores (4 failed, the
  landing rows since); 2371fee, 60.7 min (1 failed, fixed in d677e67). Since 25f5c57 the suite
  gained the functional check and a re-simulation at fast, the sf/fs case, the primitives' cases
  and the Liberty and CDL readers of the field.
- char-time: `make views JOBS=2` under `taskset -c 6,7` (branch liberty-truth, 2026-12-17; the other
  6 cores busy with other runs): 1518 s, CPU of all child processes 2989 s. Before the state-dependent
  arcs (every side vector of the AOI/OAI pins: 130 static arcs instead of 58), the footless set-up
  from the evaluated state, the hs window and the CLK energy it was 29.0 min with 26.4 CPU-min on
  2 shared cores.
  The suite measures the CPU time of its regeneration (`test_char_library`'s children) halved:
  the wall time on 2 idle cores at best, over the target while above 10 min.
- reader-lvsdb: KLayout (0.30 in the project's venv, 2026-12-17) reads the .lvsdb's netlists and
  cross-reference (circuit, net, device and pin pairs with their status); its Python API gives no
  access to the compare log's entries (`NetlistCrossReference` has no `each_log_entry`;
  `LayoutVsSchematic.each_log_entry` holds the extraction log only). A pin label renamed in the
  layout leaves its pair "Match" and shows only as a "Port mismatch" error entry, and a cell's
  swapped `.SUBCKT` ports fail the top circuit the same way, so `checks/lvs.py` keeps a reader of
  those entries alone (`compare_log`, about 40 lines).
- extract-lvs: klayout-pex runs the kit's LVS deck with parallel devices not combined (it keeps
  every finger for the extraction), so a cell whose wide devices the generator folds into fingers
  cannot match its CDL there; char/extract.py then compares it with a copy of the CDL in which each
  device is split by the generator's folding rule (the finger limit that reproduces the layout's
  device count), and only if that fails lets the kit's own LVS (parallel devices joined) decide.
  The kit's LVS compares every cell's layout with its CDL itself (`tests/test_library_cells.py`). Counted by the suite's regeneration (2026-12-17, main 404f983,
  `python -m char.library views`).
- func-hs-pulse: the hs keeper is released only inside the delayed-clock window at the start of the
  evaluation; an input that rises later discharges the dynamic node against a keeper that stays on,
  so an input pulse that ends inside the evaluation lets the node recover and Z falls again. Such
  an input is outside the domino contract (inputs rise once and stay high until the precharge), so
  `checks/spice.py` checks the hs cells without that cycle (`holds_after_pulse`); the other cycles
  (no input, each input alone, all inputs) are checked at typ, slow and fast.
- kitproof-<cell>-<quantity>: `make char-kit` (`python -m char.kitproof`, 2026-12-17) prints the same
  figures. The kit cells extracted by klayout-pex and characterized by char/ against the kit's
  typ Liberty at every point; tolerances fixed by the method before the comparison (delays and
  transitions 10 %, input capacitance 10 %, internal energy and leakage 15 %). Delay and
  transition misses lie in the 1 fF column and along the diagonal where the input slew is close to
  the output transition (a linear input ramp against a kit characterizer that evidently used a
  smoother input waveform); energy rows give the count and the worst point.
- shuttle-drc: `make shuttle-check` on the full design (2026-12-17): the global density rules of Metal1-5 (21-31 % after
  fill, 35 % required; Activ, GatPoly and TopMetal pass); LVS still PASS after fill. The check is not
  fatal (`make shuttle-check` exits 0): on a shuttle the chip-level fill decides these rules.
