# Unmet figures

The one list of the figures the library does not meet yet and of the items of the brief not built
yet. CI prints it at the end of the test run (`unmet figures (N)`); `make release` refuses while it
holds a row. A row whose "how measured" names a test is measured by the suite, which fails when
such a figure is met and its row still stands, when it measures a gap that has no row, or when the
row's "measured now" is not what it measured (`tests/test_unmet.py`). The other rows name the
command that measures them; the notes below the table give their detail.

| id | what | target | measured now | how measured |
|---|---|---|---|---|
| block-all | routed block with every library cell (`flow/rtl/csr_block.v`): kit DRC (--no_density) and kit LVS (deep) | DRC 0, LVS match | detailed route unfinished: 25 violations after 11 DRT iterations (stopped at 90 min on 4 cores); DRC and LVS not reached | `make block BLOCK_CELLS=all` |
| block-cells | library cells proven in a routed block (kit DRC 0, LVS match) | 26 of 26 | 6 of 26 | `tests/test_block.py::test_figure_cells_proven` |
| block-corners | block timing at typ, slow and fast, each Liberty corner with its own RC | 3 corners, each with its RC | typ only, with the flow's one RC set (OpenRCX rcx_patterns.rules); no corner has RC of its own | `make block` |
| route-check-domino | the 12 domino cells in the suite's `make route-check` (each routed among kit cells in every orientation, its DRT pin access against a kit cell) | 12 of 12 | 0 of 12: the domino block spends 50 min of 2 cores in DRT's pin access, then global route fails with congestion (GRT-0116); see the note | `make route-check CELLS=domino` |
| pacpu-csr_a21oi_2 | DRT pin-access CPU per placement of csr_a21oi_2 against sg13g2_a21oi_2 | <= 2x | over 2x | `tests/test_route_check.py::test_figures` |
| pacpu-csr_nor8_1 | DRT pin-access CPU per placement of csr_nor8_1 against sg13g2_nor4_1 | <= 2x | over 2x | `tests/test_route_check.py::test_figures` |
| cells-metal2 | library cells with Metal2 or Via1 in their GDS (Metal2 is the block's) | 0 of 26 | 12 of 26 | `tests/test_unmet.py::test_figures[metal2]` |
| lib-side-vectors | Liberty: pins with several sensitizing side vectors have one arc per vector (`when`) and the worst in the default arc (3 corners) | 90 of 90 | 0 of 90 | `tests/test_unmet.py::test_figures[liberty]` |
| lib-footless-setup | Liberty: footless set-up (data fall before CLK rise) of the fl, ck and hs data pins, by the library's criterion | within 10 % of an independent deck | csr_dor8_fl_1 A0 typ at (0.0186, 0.0186) ns: Liberty 0.120 ns, deck 0.329 ns | `python -m checks.indep setup csr_dor8_fl_1 A0` |
| lib-clk-power | Liberty: internal power on the domino CLK pin (3 corners) | 36 of 36 | 0 of 36 | `tests/test_unmet.py::test_figures[liberty]` |
| lib-hs-window | Liberty: the hs late-input window as a constraint from CLK on every hs data pin (3 corners) | 84 of 84 | 0 of 84 | `tests/test_unmet.py::test_figures[liberty]` |
| area-csr_dor4_fl_1 | width of the footless domino OR4 | <= 8 sites | 9 sites | `tests/test_unmet.py::test_figures[area]` |
| area-csr_dor8_fl_1 | width of the footless domino OR8 | <= 12 sites | 14 sites | `tests/test_unmet.py::test_figures[area]` |
| area-csr_dor16_fl_1 | width of the footless domino OR16 | <= 20 sites | 22 sites | `tests/test_unmet.py::test_figures[area]` |
| or8-speed | domino OR8 worst input-to-Z against the kit OR8 (2 x sg13g2_nor4_1 into sg13g2_nand2_1), typ, same extraction and bench | >= 2.6x faster | 2.17x (csr_dor8_fl_1 131.3 ps, kit 284.9 ps) | `make compare` |
| or16-speed | domino OR16 worst input-to-Z against the kit OR16 (4 x sg13g2_nor4_1 into sg13g2_nand4_1), typ, same extraction and bench | >= 2.8x faster | 2.37x (csr_dor16_fl_1 155.6 ps, kit 368.6 ps) | `make compare` |
| gen-time | the whole library (26 cells) from its topology files to GDS and LEF on one core | <= 3 s | 17.5 s | `taskset -c 0 build/engine/engine/csr cells --out x.gds --lef x.lef cells/*.cell` |
| char-time | characterization of the whole library (extraction, typ, slow, fast) on 2 cores | <= 10 min | 29.0 min (26.4 CPU-min of extraction and ngspice) | `taskset -c 0,1 python -m char.library views -j 2` |
| build-hscd | high-speed clock-delay (HSCD) domino ORs at 4, 8 and 16 inputs (csr_dor4_hscd_1, csr_dor8_hscd_1, csr_dor16_hscd_1) | 3 of 3 built | 0 of 3 built | `tests/test_unmet.py::test_figures[built]` |
| build-sp | split domino ORs at 4, 8 and 16 inputs (csr_dor4_sp_1, csr_dor8_sp_1, csr_dor16_sp_1) | 3 of 3 built | 0 of 3 built | `tests/test_unmet.py::test_figures[built]` |
| build-or32 | 32-input domino ORs with their sizing (fl, ft, ck, hs) | 4 of 4 built | 0 of 4 built | `tests/test_unmet.py::test_figures[built]` |
| build-char-corners | a make target that characterizes every corner of the kit's models (mos_tt/ss/ff/sf/fs at their voltages and temperatures) | built | not built | `tests/test_unmet.py::test_figures[built]` |

## Notes

- lib-side-vectors: the default table holds the first vector (other inputs low), the fastest.
  Measured with `python -m checks.indep vectors` on the extracted netlists, typ, at (0.0966 ns,
  0.0234 pF): csr_a221oi_1 C1 falling, Y rising 199.5 ps in the Liberty and at the all-low vector,
  309.8 ps at A1 B1 high (rise transition 219.6 vs 359.2 ps); csr_a21oi_2 B1 108.0 vs 139.4 ps.
- lib-footless-setup: with the data falling at the Liberty's 0.120 ns before the CLK rise, Z of
  csr_dor8_fl_1 reaches 1.03 V.
- block-all: violations after DRT iterations 0-10: 274, 150, 186, 110, 73, 45, 45, 35, 31, 25,
  25; at iteration 5, 38 Metal2 spacing and 7 shorts, most over the footed domino cells.
- block-corners: slow and fast timed by separate OpenSTA runs with the typ RC (Liberty files swapped): access
  variant routed, set-up / hold worst slack typ 3.516 / 0.258 ns, slow 3.238 / 0.405, fast
  3.682 / 0.170; full design after CTS typ 1.062 / 0.234, slow 0.254 / 0.386, fast 1.538 / 0.155.
- route-check-domino: `python -m flow.route_check --cores 2 --cells domino` (taskset -c 2,3, main
  ccfad57 views, 2026-12-17, 52.9 min): 183 domino instances under test, 415 unique instance
  patterns; DRT's pin access in global route took 50.6 min (68 CPU-min), then global route left 10
  overflows (GRT-0116) and the flow stopped before detailed routing (0 DRT iterations). The kit block
  of the references (sg13g2_or4_1, sg13g2_mux4_1) routed to 0 after iteration 3. Pin-access CPU per
  placement: dor4 fl/ft/ck/hs 29x/37x/161x/49x sg13g2_or4_1 (0.16 s); dor8 6.3x/15x/18x/15x and dor16
  20x/39x/21x/22x sg13g2_mux4_1 (1.58 s). CI's 60 min on 2 cores, of which the static block takes
  ~22, leave no room for it.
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
- cells-metal2: the 12 domino cells (the next issue's) keep the Metal2 option (`metal2 on` in
  their .cell file). The 14 static cells are wired on GatPoly, Cont and Metal1 alone: csr_a21oi_1,
  csr_nand4_1, csr_nor4_1, csr_o21ai_1 and csr_or4_1 with the stick floorplan, csr_a21oi_2,
  csr_a221oi_1, csr_a221oi_2, csr_a22oi_1, csr_a22oi_2, csr_o21ai_2, csr_o22ai_1, csr_o22ai_2 and
  csr_nor8_1 with the kit floorplan (cells/FORMAT.md); csr_nor8_1 in the gate order of its
  `columns` statement, 16 sites (17 with the Metal2 option).
- or8-speed / or16-speed: `reports/compare.md`, the fastest form (footless) of each width.
- char-time: measured with 2 cores of 8 that other runs shared (the output byte-equal to the
  committed Liberty); its CPU alone, 26.4 min, is 13.2 min on 2 idle cores, still over the target.
- gen-time: the engine already built, the recorded attempt of each cell (`attempt` statements);
  the search without them takes minutes for the large cells.
