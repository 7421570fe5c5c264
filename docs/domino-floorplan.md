# The domino floorplan: domino ORs on GatPoly, Cont and Metal1 alone

Issue 17. A domino cell (a `.cell` file with a `dynamic` statement) without `metal2 on` is laid
out with the domino floorplan (`engine/src/domino.cpp`, `+domR` attempts in `cells/FORMAT.md`)
and wired like the kit's cells, on GatPoly, Cont and Metal1: no Metal2 or Via1 in its GDS, input
pins as 0.33 x 0.50 um Metal1 pads reserved in the channel before routing, the output as a
0.33 x 0.33 um segment of its NMOS contact, as the static cells of issue 16.

## Floorplan

- **NMOS row**: one diffusion strip for the pull-down that alternates the dynamic node and the
  bottom node, `VSS /A0 dyn /A1 VSS /A2 dyn ...`, at the contacted gate pitch (0.51 um), then the
  output inverter's NMOS (`VSS /dyn Z`) whose gate column is one poly line to the inverter's PMOS.
  The output's contacts sit one routing step (85 nm) farther from that column than the minimum, so
  that the dynamic node's Cont on it and the output's Metal1 riser keep their spacing.
- **The dynamic node** runs as a Metal1 bus one routing row above the NMOS contacts (a halo above
  the VSS contacts' Metal1, which drop to the rail), joins the inverter's gate column with a Cont,
  and rises to the PMOS row at the cell's left edge (85 nm of room there), where a strap under the
  short precharge and keeper PMOS reaches their drains.
- **PMOS row**: the precharge and the keeper as `dyn /CLK VDD /Zk dyn`, paired into columns with
  the first inputs' NMOS gates (one column, two gates of different nets), then the inverter's PMOS
  under its column. A PMOS gate's pad in such a column sits as low as the PMOS strips allow, a
  halo above the input's pad (`cellgen.cpp`, pads per column and tier).
- **GatPoly** runs only along the gate columns over the pull-down (no poly strap under the pads).
- **Footed cells (ft)**: the footer's fingers follow the pull-down (their CLK gates side by side,
  the precharge over one of them), the NMOS row starts higher (0.535 um instead of 0.48 um) and the
  footer node's Metal1 bus runs under the contacts, just clear of the VSS rail: the footer node's
  contacts keep one Cont low, the dynamic node's one Cont at the top of the diffusion. The
  dynamic node and the footer node alternate along one strip, so one of them must leave the strip
  downward: two buses above it would cross.
- **ck and hs forms** (clock delay, NAND or keeper-gate pair): a left block of those devices with
  the precharge and the keepers not gated by the output, the dynamic node's riser in the diffusion
  break between the block and the pull-down (a net from the block to the output's side would
  cross the riser). The block's rows are searched over orderings of its devices (`+domR`: bit 0
  the order of the precharge and keepers, the bits above the orderings of each row).

## Figures

`build/engine/engine/csr cells --report` on the `.cell` files (attempts recorded in them),
worktree metal1-domino, 2026-12-17 (the widths of reports/area.md); the last column gives main
c0f5a0a's, the cells wired on Metal1 and Metal2:

| form | 4 inputs | 8 inputs | 16 inputs | main c0f5a0a |
|---|---|---|---|---|
| fl | 8 | 12 | 20 | 9 / 14 / 22 |
| ft | 12 | 16 | 25 | 12 / 17 / 25 |
| ck | 19 | 24 | 32 | 17 / 18 / 33 |
| hs | 16 | 20 | 29 | 16 / 21 / 30 |

The ck form is wider than with Metal2 at 4 and 8 inputs (UNMET.md `area-csr_dor4_ck_1`,
`area-csr_dor8_ck_1`): its left block holds 6 PMOS gates over 4 NMOS gates in up to 3 diffusion
strips per row.

Kit DRC (`checks.drc`, no density) of the twelve cells in the abutment array of `checks.abut`: 0
markers; kit LVS against `cells/<cell>.cdl`: match; DRT `pin_access` (`checks.drt_access`): at
least 3 valid access points per pin at each of the 7 Metal2 track phases (branch metal1-domino,
written in 7019029, 2026-12-17). `make test` holds the first two for every library cell on every
run (tests/test_library_cells.py) and at least 2 access points per pin at each phase
(tests/test_metal1_cells.py).

## DRT pin access against the kit

`python -m checks.drt_access cells/lef/cellstickrouter.lef --against csr_dor4_<form>_1=sg13g2_or4_1,
csr_dor8_<form>_1=sg13g2_mux4_1,csr_dor16_<form>_1=sg13g2_mux4_1,...` (taskset -c 4,5, after the
views of this branch, 2026-12-17, 5.1 min): every pin of the 12 cells has at least 3 valid access
points at each of the 7 track phases (the kit cells: 3 and more), and DRT's pin-access CPU per
placement against the kit cell of the same run is (4 / 8 / 16 inputs):

| form | against sg13g2_or4_1 / sg13g2_mux4_1 / sg13g2_mux4_1 | with Metal2, main ccfad57 (UNMET.md) |
|---|---|---|
| fl | 0.9x / 0.3x / 0.5x | 29x / 6.3x / 20x |
| ft | 1.3x / 0.5x / 1.0x | 37x / 15x / 39x |
| ck | 1.5x / 0.3x / 0.7x | 161x / 18x / 21x |
| hs | 1.1x / 0.3x / 0.7x | 49x / 15x / 22x |

## The domino block in the route check

`python -m flow.route_check --cores 2 --cells domino` (taskset -c 4,5, 2026-12-17, written in 9c365a1; 183 domino
instances among kit cells): DRT's pin access in global route took 4.4 min (6.8 CPU-min) for 409
unique instance patterns, against 50.6 min with the Metal2 cells; global route ended without
overflow; detailed routing left 6091 violations after iteration 0 and 6415 after iteration 1,
mostly Metal2 spacing and shorts, and was stopped during iteration 2 at 19.5 min. The domino
block therefore stays out of CI (UNMET.md `route-check-domino`).
