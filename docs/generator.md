# The generator (`engine/`)

`csr cells --out F.gds --lef F.lef --report F.tsv CELL.cell...` builds library cells from their
topology files (`cells/FORMAT.md`); `csr prim --kind K --name N --params "w=0.42u ..."` builds one
primitive (nmos_network, precharge, footer, keeper, inverter, nand2). The pipeline, in
`engine/src/`:

| stage | file | what it does |
|---|---|---|
| topology | `topology.cpp` | gate expressions, dynamic stages and single devices to a transistor netlist |
| fold | `placer.cpp` | devices wider than the row allows become equal fingers |
| place | `placer.cpp` | Euler trails per diffusion row (Boost Graph multigraph; odd nets paired by virtual edges, so the trail count is minimal and contacts are shared), NMOS and PMOS gates paired into poly columns by sequence alignment, x on the 85 nm routing grid. Several trail seeds, trail orders and orientations per row are scored (x span of every signal net, width, and a penalty for a row-private net whose contacts enclose another signal contact); coordinate descent over the two rows keeps the cheapest (deterministic, ties keep the first) |
| stick geometry | `cellgen.cpp` | Activ, poly, contacts, row frame (`row.cpp`); Metal1-only cells: GatPoly keep-outs, gate terminals on GatPoly, input pin pads reserved in the channel; cells with the Metal2 option: gate pads in the channel |
| route | `router.cpp` | A* on a two-layer grid, Metal1 with GatPoly below it joined by Cont (Metal1-only cells) or with Metal2 above it joined by Via1 (the Metal2 option), with via, bend and cross-direction costs; halos derived from the rule table keep spacing; rip-up and reroute with PathFinder-style history costs (nodes a ripped-up net needed cost more for everyone afterwards); a path whose own vias come too close is searched again without that via site; notch filling (wide fills keep the M1.e/M2.e wide-line spacing), minimum-area growth, same-net bridges (repeated until none is added) |
| pin access | `cellgen.cpp` | Metal1-only cells: reserved before routing (below); cells with the Metal2 option: every signal pin keeps a legal Via1 landing for the flow's router, repaired after routing (below) |
| views | `gds.cpp`, `lef.cpp` | GDS (byte-identical from run to run), LEF (CORE, CoreSite, Metal1 pins with the pin nets' Via1 and Metal2, merged rectangles, OBS with the other nets' Metal1, Via1 and Metal2: every drawn Metal1, Via1 and Metal2 shape in a pin or the OBS, as the kit's LEF lists its Via1) |

In `cellgen.cpp`, `generate_cell` searches the attempts (`cells/FORMAT.md`, `attempt`); one
attempt, `generate_once`, runs these stage functions in order on one shared state (`CellBuild`):

1. `frame_rows`: the rows' vertical frame from the rule table (the NMOS row raised for a footed domino stage), every device's W and L checked;
2. `fold_for_pads`: fingers, their limit narrowed until the gate pads fit between the rows;
3. `place_devices`: the domino floorplan's chains, or the placer's search;
4. `frame_cell`: the width in sites, the row frame drawn;
5. `set_up_router`: the routing grid, the rails as terminals, the keep-outs along the edges;
6. `draw_diffusion`: Activ, the gates' poly, the contacts' Conts and Metal1 strips as terminals;
7. Metal1-only cells: `keep_poly_clear` (GatPoly keep-outs), `draw_gate_lines` (gate terminals on GatPoly), `reserve_input_pads`, `reserve_output_pads`; cells with the Metal2 option: `draw_gate_pads`;
8. `route_cell`: routing, then the Metal2 option's Via1 landings (`ensure_landings`) and the strict mode's track landings (`add_pin_access`);
9. `draw_metal`: supply wires joined to the rails, the routed metal drawn, the short strips' Conts;
10. `add_signal_pins`, `add_supply_pins_and_obstructions`: pin shapes and labels, the abstract view (LEF pins, OBS);
11. `fill_report`: the figures of `csr cells --report`.

`make` builds the cells listed in `cells/library.list` (all 26 library cells).

## Cells wired on Metal1 alone

A library cell is wired like the kit's, on GatPoly,
Cont and Metal1 only, unless its `.cell` file says `metal2 on` (`cells/FORMAT.md`; PCell parameter
`metal2` of both families, off by default for both): Metal2 is the block's first
vertical routing layer, with tracks every 0.42 um while cells sit on the 0.48 um site. The router's
second layer is then GatPoly, joined to Metal1 by Cont: no poly node within Gat.d of any Activ or
within a poly space of another column's gate, no Cont on poly within Cnt.e of Activ; a gate's poly
reaches the first routing node past its end cap on the channel side (an NMOS and a PMOS gate of one
net in one column are one poly line across the channel), and the router joins gates, pins and
contact strips on GatPoly and Metal1. Pin access is a property of the placement, not a repair:
before routing, each input pin gets one Metal1 pad of 0.33 x 0.50 um (the kit's pins: 0.365 x 0.48
at the median) over one of its gate columns in the channel, in a low or a high tier (the plan is the
attempt's ACCESS word), the column of its pin farthest from the pads placed before; the LEF lists
the pad as a rectangle of its own. An output pin is reserved too: its NMOS contact strip nearest the
cell's middle is 0.33 um wide over its top 0.415 um (the kit's outputs have such a segment; a
rectangle whose centre takes a Via1 with its land inside). One pass: place, reserve the pins, route. With pads 0.33 um tall
(the Metal2-option gate pads) DRT's `pin_access` found several times the kit's valid access points
per pin on csr_a21oi_1 and spent several times the kit cell's CPU; the same LEF with the input
pins 0.42-0.58 um tall, about as many points as the kit's and about its CPU (LEF copies edited by
hand, `checks.drt_access.phase_access` called from Python, 2026-12-17, branch metal1-static,
written in 1d23722; no command of the repository repeats them, so their figures are left out). The static cells are built this way; the 12 domino cells are built with the domino floorplan
([domino-floorplan.md](domino-floorplan.md), `+domR` attempts).
In the LEF a signal pin is only its net's Metal1 at least 0.235 um inside the cell's side edges
(M1.b/2 + V1.a/2 + V1.c1 of the rule table), the rest of that Metal1 an obstruction, so that a
Via1 land the detailed router puts on a pin never comes within a Metal1 space of an abutted
neighbour; `python -m checks.pin_edge` checks it over every library cell (docs/route-check.md).

## The kit floorplan

(`+kitR` attempts, cells/FORMAT.md; `placer.cpp` `matched_trails`,
`cellgen.cpp`). The floorplan above (contact strips the full height of the diffusion) leaves the
channel as the only way across a cell, and an output with contacts in both rows could not pass the
pin pads of a drive-2 cell. The kit wires such cells with one net per height (sg13g2_nor4_2, its
a21oi_2): so the placer first searches, depth-first and with the fewest diffusion breaks first,
pairs of row orderings with the same gate sequence (every gate column one poly line, no column
with one device alone), ranked by its wiring estimate; each signal contact's terminal is then one
Cont, on the channel side for a net that leaves its row and on the rail side (or in the middle of a
row three Conts tall) for a net inside it, the level that leaves the fewest other contacts in the
way of its straps; the router extends that Metal1 along the contact column or across the row as a
strap, and a Cont is drawn wherever the routed Metal1 covers one of the column's Cont places with
its end caps. The output's reserved segment is 0.33 x 0.33 um there. The generator tries it first
for a Metal1-only cell without a recorded attempt (0..3 extra sites, row-pair ranks 0..15, the pin-pad
plans, router variants 0..5). csr_a21oi_2 (8 sites), csr_a221oi_1 (8), csr_a221oi_2 (13),
csr_a22oi_1 (6), csr_a22oi_2 (10), csr_o21ai_2 (8), csr_o22ai_1 (6) and csr_o22ai_2 (10) are built
this way (`make cells`, branch metal1-static2, 2026-12-17); csr_a21oi_1, csr_nand4_1, csr_nor4_1,
csr_o21ai_1 and csr_or4_1 keep the full-height strips (their recorded attempt). `tests/test_metal1_cells.py`: no
Metal2 or Via1 in their GDS (a cell built with `metal2 on` fails that check), and at least two
valid access points on each signal pin at each of the seven track phases (`phase_access`).
`python -m checks.drt_access F.lef --phases [--cells ..]` prints the fewest valid access points per
pin over the seven phases and that gate's verdict per macro.

## Pin access with the Metal2 option

(`cellgen.cpp` `ensure_landings`, `checks/pin_access.py`, `checks/drt_access.py`).
The block flow's router (OpenROAD DRT, routing layers Metal2-Metal5) reaches a Metal1 pin
through a Via1, on a Metal2 track or off it (it jogs to a track on Metal2), at points it derives
from the pin's rectangles (track crossings, half tracks, rectangle centres, enclosure edges), and
its access via carries a Metal2 land of the minimum area (the kit's `Via1_XY_s`, 0.20 x 0.72 um).
So every signal pin of a generated cell keeps a landing DRT finds at any track phase: a Via1 at
the centre of a 3 x 3 block of the pin's own Metal1 nodes (a gate pad, 0.33 x 0.33 um, or a
landing pad), its cut inside the pin, and no other net's Metal2 within the wide-line space
(0.24 um: the cell's Metal2 wires merge into lines wider than 0.39 um) of a 0.20 x 0.72 land
centred on it. After routing, a pin without one gets one of its gate pads cleared (the other
nets' Metal2 within that reach, 5 x 8 grid nodes, is ripped up and kept out, the cell routed
again; pads that displace the fewest nets first) or, failing that, a landing pad of its own
Metal1 in free room that the router joins to the pin; each landing is reserved before the next
pin is repaired, all are checked again at the end, and the LEF lists each landing block as a
rectangle of its own. The pin nets' Metal2 is part of the LEF pin (not an obstruction DRT would
keep its vias from); the other LEF rectangles are the merged union of the metal. The three
footed domino cells do not fit that landing in reasonable time and are built by the search's
second pass (`+any` in their `attempt`): a landing whose via's own 0.20 x 0.29 land keeps the
Metal2 space; DRT reaches them in the block.
`checks/pin_access.check_landings()` checks the
same landing from the LEF alone (a pin rectangle whose centre takes a legal via: cut inside the
pin, Metal1 land a space from every other Metal1, the 0.20 x 0.72 Metal2 land the wide-line space
from every other Metal2); it passes the kit's cells of our functions (its one failure in the
whole kit, SET_B of sg13g2_sdfbbp_1, DRT reaches elsewhere) and named each of those pins.
`python -m checks.drt_access F.lef [--cells ..]` runs DRT's own `pin_access` on each macro at 28
placements (four orientations x the seven Metal2 track phases a cell at x = m * 0.48 um sees
against the 0.42 um tracks: 0, 0.06 .. 0.36 um). It is slow on wide cells (DRT checks each
pair of neighbouring pins' points; csr_dor16_fl_1, 20 sites: 76 s for its 28 placements on one
core, `python -m checks.drt_access build/gds/csr_cells.lef --cells csr_dor16_fl_1`, taskset -c
6,7, 404f983, 2026-12-17), so CI runs it on csr_a21oi_1 and its planted fault
(`tests/test_pin_access.py`).
`make route-check` ([route-check.md](route-check.md)) measures each cell's DRT pin access alone at the seven phases
(`drt_access.phase_access`) against a kit cell, and routes the cells in every orientation, abutted.
The stricter mode `csr cells --pin-access` (Via1 landings on two distinct tracks at each of
the seven phases, on-track only; `python checks/pin_access.py F.lef`; it builds a cell with the Metal2
option) stays for the three cells it builds; the kit's own cells do not meet it (223 of its 283 signal pins have no on-track landing
at some phase).

## Search and recorded attempt

A cell the router cannot complete is retried in a fixed order:
fingers folded to 100 then 70 % of the row, 0..3 extra sites, six router variants (column
pairing, reversed net order, the failed net first), and for a routed cell whose pin lacks a
landing the repair from all / the first / the last pad of each pin; all of that first with the
landing above, then with the via's own land (`+any`). `csr cells --report` names
the attempt that built each cell; a cell's `attempt` statement (`cells/FORMAT.md`, PCell
parameter `attempt`) starts there, so `make` builds the 26 cells in 0.55 s on 2 cores instead of
the search's minutes (the `csr cells` step of `make cells`, taskset -c 6,7, 404f983, 2026-12-17;
`csr cells` builds cells on one thread per CPU, `CSR_JOBS`; the output does
not depend on the count). `tests/test_pcell_cells.py` shows that a PCell without the attempt
searches and finds the same layout.
`CSR_DEBUG_MAP=1` prints the router's grid, `CSR_DEBUG_PLACE=1` the placer's candidate costs, `CSR_DEBUG_GDS=F.gds` writes an unfinished layout
when routing fails.

