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
worktree metal1-domino, 2026-12-17; today's figures are main c0f5a0a's (Metal1 and Metal2):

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
least 3 valid access points per pin at each of the 7 Metal2 track phases.
