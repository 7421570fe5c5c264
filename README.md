# cellstickrouter

A cell generator and cell library for the IHP SG13G2 open PDK: wide dynamic (domino) and static
gates built from parameters, in 3.78 um rows on the 0.48 um `CoreSite`, Metal1 rails and pins,
abutting the kit's `sg13g2_stdcell`.

## Set-up commands (fresh machine)

```sh
make          # main job: installs what is missing, builds the engine, writes every cell into build/gds/
make test     # tests: installs what is missing, builds, runs CTest and pytest (what .ci/run calls)
```

Both run `scripts/setup.sh` first, which is idempotent: it installs the Debian packages that are
missing (`cmake`, `g++`, `make`, `libboost-graph-dev`, `klayout`, `iverilog`, `ngspice`, `python3-venv`) and creates
`build/venv` with the Python packages of `requirements.txt` (`klayout` — the `klayout.db` module that
the kit's `run_drc.py` and our checks import —, `pytest`, `pytest-xdist`, `matplotlib` for the PNG plots of `make compare`), and `build/kpex-venv`
(Python 3.12 from pyenv, `klayout-pex==0.6.12`) for parasitic extraction, the only extractor
(`char/extract.py` stops with an error when it is missing).

Set-up does not install these, which the tests use; it checks each one and, if any is missing,
stops with one message naming all of them and how to get each: the IHP kit at
`$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`); OpenSTA `sta` (Liberty checks); OpenROAD
`openroad` (DRT pin access, block flow and timing); Yosys `yosys` with `read_slang` (block
synthesis); OpenROAD-flow-scripts at `$FLOW_HOME` (default `/opt/orfs/flow`, with
`platforms/ihp-sg13g2`). The Debian packages above give KLayout `klayout`, ngspice `ngspice` and
Icarus `iverilog`/`vvp`. Python 3.12 for klayout-pex is looked up without `$HOME` (CI runs with an
empty one): `$PYENV_ROOT`, the pyenv install of the `pyenv` on `PATH`, `/root/.pyenv`, then
`python3.12` on `PATH`; without it set-up stops too. `make bench` prints timings (separate from the tests); `make sizing` re-runs the
domino sizing bench (`char/sizing/`, figures in `cells/SIZING.md`).

## What is not met yet

[`UNMET.md`](UNMET.md) is the one list of the figures the library does not meet yet and of the
items of the brief not built yet (id, what, target, measured now, how measured). `make test` prints
it last, under `unmet figures (N)`; `make unmet` prints it alone. The suite holds it against what it
measures both ways (`tests/test_unmet.py`, figures in `checks/figures.py`): a row whose figure is
met fails the run until it is removed, a measured gap without a row fails it until it is listed.
`make release VERSION=x.y.z` (tag `v<VERSION>`, views packed into `build/release/`) refuses while
the list holds a row. `python -m checks.indep` holds the plain ngspice decks, independent of
`char/`, that measured the Liberty rows.

## Layout of the repository

| folder | what |
|---|---|
| `tech/sg13g2/` | `rules.tsv` (every value the generator uses, in nm, with its kit rule and source) and `layers.tsv` (kit layer numbers); read by the engine and by Python |
| `engine/` | C++17: geometry, rule table, row frame, DRC probes, GDS writer; `libcsr` (C ABI, `engine/include/csr/csr.h`) and the `csr` CLI from the same code; CTest tests in `engine/tests/` |
| `pcells/` | the KLayout PCell library `cellstickrouter` (`csr_pcells/pcell.py`, one PCell per primitive) over `libcsr` through ctypes (`csr_pcells/abi.py`): `klayout -zz -r pcells/csr_library.py` registers it in batch, `KLAYOUT_PATH=<repo>/pcells klayout` in the GUI (autorun macro) |
| `char/` | characterization engine: ngspice benches → NLDM Liberty (see below) |
| `cells/` | the library cells' source views: `<cell>.cell` (topology and sizes, `cells/FORMAT.md`), `<cell>.cdl`, `verilog/<cell>.v`; `SIZING.md` |
| `char/sizing/` | the ngspice bench that chose the domino widths |
| `checks/` | runs the kit's own decks (`run_drc.py`, `run_lvs.py`) and reads their result databases; `cdl.py` (CDL and `.cell` readers, cross-check), `spice.py` (CDL in ngspice against the Verilog model) |
| `flow/` | the routed block `csr_block` (OpenROAD-flow-scripts): `config.mk`, `rtl/`, `constraint.sdc`, `block.py` (flow, kit DRC/LVS, timing, `reports/block.md`), `timing.tcl`, `sim.py` + `tb/`, `shuttle.py`; `csr_lib.mk` (our library in any ORFS design); `make route-check`: `route_check.py`, `route_check.mk`, `route_check.sdc`, `route_check_place.tcl`, `odb_insts.py` (`reports/route.md`) |
| `tests/` | pytest; inputs the project writes are in `tests/cases/` |
| `scripts/` | set-up and benchmarks (`bench_probes.py`, `bench_place_route.py`) |

## The rule table and its probes

Each design-rule row of `tech/sg13g2/rules.tsv` has a one-rule DRC probe pair, written by
`csr gds --out F.gds --index F.tsv`: the probe drawn at the value must be clean in the kit's
`run_drc.py --no_density` (full deck, extra rules on), the probe one 5 nm step tighter must be
flagged by exactly the kit rules named in the table. The row values (height, rails, ties, wells,
implants) are proved by an empty row template, alone and in abutted, mirrored rows; it is not a
library cell. `tests/test_probes_drc.py` runs all probes in one DRC run and shows that moving a
table value by one grid step makes its probe check fail.

Built artefacts (GDS, DRC runs, the venv) stay in `build/`, which git ignores.

## The generator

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

`make` builds the cells listed in `cells/library.list` (all 26 library cells).

**Cells wired on Metal1 alone** (issue 16). A library cell is wired like the kit's, on GatPoly,
Cont and Metal1 only, unless its `.cell` file says `metal2 on` (`cells/FORMAT.md`; PCell parameter
`metal2` of both families, on for `domino_or`, off for `static_gate`): Metal2 is the block's first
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
(the Metal2-option gate pads) DRT's `pin_access` found 10-24 valid access points per pin and spent
3.4x the kit cell's CPU on csr_a21oi_1; the same LEF with the input pins 0.42-0.58 um tall: 4-5
points and 0.06-0.10 s against the kit's 0.08 s (a LEF experiment, `checks.drt_access.phase_access`,
2026-12-17, branch metal1-static). 13 of the 14 static cells are built this way; csr_nor8_1 and
the domino cells keep the Metal2 option (UNMET.md `cells-metal2`).

**The kit floorplan** (`+kitR` attempts, cells/FORMAT.md; `placer.cpp` `matched_trails`,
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

**Pin access with the Metal2 option** (`cellgen.cpp` `ensure_landings`, `checks/pin_access.py`, `checks/drt_access.py`).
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
How that was found: DRT-0073 in the routed block, one cause at a time. 19 cells' pins had no
legal via at all (the router's Metal2 over the pads); then a pad whose only legal via was off
its centre (`csr_dor4_ck_1/A0`); then pads whose 0.20 x 0.72 land did not fit (`csr_o22ai_2/A1`
and three more: removing the nearby Metal2 in the LEF let DRT in); then a land 0.225 um from a
0.54 um wide Metal2 line (`csr_o22ai_2/A1` again). `checks/pin_access.check_landings()` checks the
same landing from the LEF alone (a pin rectangle whose centre takes a legal via: cut inside the
pin, Metal1 land a space from every other Metal1, the 0.20 x 0.72 Metal2 land the wide-line space
from every other Metal2); it passes the kit's cells of our functions (its one failure in the
whole kit, SET_B of sg13g2_sdfbbp_1, DRT reaches elsewhere) and named each of those pins.
`python -m checks.drt_access F.lef [--cells ..]` runs DRT's own `pin_access` on each macro at 28
placements (four orientations x the seven Metal2 track phases a cell at x = m * 0.48 um sees
against the 0.42 um tracks: 0, 0.06 .. 0.36 um). It is slow on wide cells (csr_dor16_fl_1: 77 s
for one placement on one core: 445 valid access points over its 18 pins, and DRT checks each
pair of neighbouring pins' points), so CI runs it on csr_a21oi_1 and its planted fault, and the
routed block (`tests/test_block.py`) is where DRT reaches every pin of every cell.
`make route-check` (below) measures each cell's DRT pin access alone at the seven phases
(`drt_access.phase_access`) against a kit cell, and routes the cells in every orientation, abutted.
The stricter older mode `csr cells --pin-access` (Via1 landings on two distinct tracks at each of
the seven phases, on-track only; `python checks/pin_access.py F.lef`; it builds a cell with the Metal2
option) stays for the three cells it builds; the kit's own cells do not meet it (223 of its 283 signal pins have no on-track landing
at some phase).

**Search and recorded attempt.** A cell the router cannot complete is retried in a fixed order:
fingers folded to 100 then 70 % of the row, 0..3 extra sites, six router variants (column
pairing, reversed net order, the failed net first), and for a routed cell whose pin lacks a
landing the repair from all / the first / the last pad of each pin; all of that first with the
landing above, then with the via's own land (`+any`). `csr cells --report` names
the attempt that built each cell; a cell's `attempt` statement (`cells/FORMAT.md`, PCell
parameter `attempt`) starts there, so `make` builds the 26 cells in 10 s on 8 threads instead of
the search's minutes (`csr cells` builds cells on one thread per CPU, `CSR_JOBS`; the output does
not depend on the count). `tests/test_pcell_cells.py` shows that a PCell without the attempt
searches and finds the same layout.
`CSR_DEBUG_MAP=1` prints the router's grid, `CSR_DEBUG_PLACE=1` the placer's candidate costs, `CSR_DEBUG_GDS=F.gds` writes an unfinished layout
when routing fails.

## PCell library `cellstickrouter` (`pcells/`)

One KLayout PCell per engine primitive: `nmos_network` (n 1..32, depth 1..4, w), `precharge` (w),
`footer` (w), `keeper` (w, l), `inverter` (wn, wp), `nand2` (wn, wp); and the two cell families
of the library: `domino_or` (n 2..32, form fl/ft/ck/hs, wpre, wn, winvn, winvp, wkeep, lkeep; ft
wfoot; ck/hs wdly; ck wk1; hs wkp, wkn) and `static_gate` (function nor4, nand4, or4, nor8, a21oi,
a22oi, a221oi, o21ai, o22ai; wn, wp; or4/nor8 wn_in, wp_in; nor8 wn_mid, wp_mid); both take `metal2`
(on/off, the cell's Metal2 option: on for `domino_or`, off for `static_gate` by default). With the sizes
of a library cell's `.cell` file a family PCell gives exactly that cell's shapes and labels
(`tests/test_pcell_cells.py`); other sizes give the keeper variants a designer compares. Counts are integers, lengths
strings as in the kit's PCells (`'0.42u'`, `'420n'`); the declarations carry defaults, units and
the ranges. `produce_impl` runs libcsr (a private engine library per call) and copies the cell's
boxes and labels; no geometry is computed in Python.

```sh
klayout -zz -r pcells/csr_library.py           # batch: registers the library
KLAYOUT_PATH=$PWD/pcells klayout               # GUI: autorun macro pcells/macros/cellstickrouter.lym
```
From Python (`klayout` module): `from csr_pcells import pcell; pcell.register()` (with `pcells/` on
`sys.path`), then `layout.create_cell("keeper", "cellstickrouter", {"w": "0.42u", "l": "0.13u"})`, or
`pcell.create_cell(layout, "keeper", w=..., l=...)`, which raises `CsrError` on bad parameters.
Bad parameters: the engine's message names the parameter and its range (`parameter 'l': 0.1u is out
of range 0.13u..10u`); the PCell raises it before drawing anything, so KLayout keeps an empty cell
with the message on its error layer (`pcell.pcell_error(cell)` reads it back). libcsr comes from
`build/engine/engine/libcsr.so` (`make engine`) or `$CSR_LIB`.

`batch.py` instantiates many PCells in parallel worker processes (one per CPU this process may use,
so `taskset` is honoured; no time limit: the engine bounds each generation by count, and a worker
that dies is an error naming its cell) and places them apart in one GDS. `checks/lvs.py` runs the kit's `run_lvs.py` and reads the verdict from the log line *and* the
`.lvsdb` (circuit/net/device/pin pairs, error entries such as `Port mismatch`; never the exit code);
`run_hierarchical()` checks many cells in one `--run_mode=deep` run, verdict per cell (subcircuit
pins are paired by topology there, so paired pin names are compared too).

`tests/test_primitives.py`: the grid (nmos_network n 1..16 x depth 1..4 x w 0.15u/0.42u/0.96u, plus
5u folded at depth 1; precharge, footer, keeper W/L pairs, inverter and nand2 sizes) and 60 seeded
random combinations, one GDS, one kit DRC run (full deck, `--run_mode=flat`), one hierarchical LVS
run against netlists written from the parameters; per cell: generated, DRC-clean, LVS match.
Its summary (errors, markers per rule, times) is written to `build/test/primitives/summary.json`.
`make bench` prints the PCell regeneration
time of an N=16 network (`scripts/bench_pcells.py`).

## Characterization (`char/`)

`python -m char.characterize --netlist N --cell C --spec SPEC.toml --corner typ --out F.lib`
(or `--gds G --cdl D` to extract first) writes an NLDM Liberty of one cell; the Python API
(`char.engine.characterize`, `char.liberty.write_library`) writes several cells into one file.

| module | what |
|---|---|
| `corners.py` | typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C, fast = mos_ff 1.32 V -40 C, each tied to the kit Liberty of the same PVT |
| `spec.py` | cell description (TOML: inputs, outputs with Liberty functions, footprint, area, `kind = "domino"` + `clock`); arcs, unateness and sensitizing side inputs derived from the functions |
| `netlist.py` | port order read from the netlist's own `.subckt` line (kpex has its own) |
| `bench.py` | ngspice decks: one instance, one PWL source per input, `.control` loop of `alter` + `tran` + `meas` (many table points per start-up, each transient with its own length, each starting from the DC point of its input state; only the sources that change are altered); time steps from ngspice's truncation-error control (see below); `Session`: one ngspice in pipe mode (`ngspice -p`) for batches that depend on each other (set-up bisection); at most `nproc` ngspice processes (honours `taskset`), one OpenMP thread each; every run in a folder of its own, `<workdir>/<cell>/<corner>/<deck id>/` (deck, log, `.spiceinit`; deterministic names, a second run given a folder in use is an error) |
| `engine.py` | the 7x7 grid of the kit templates per arc: 50 % delay, 20-80 % transition, internal energy, input capacitance; leakage per input state (static cells: one instance, an operating point per state) |
| `domino.py` | `setup_rising` constraints of domino data inputs (bisection per 4x4 point) |
| `liberty.py` | deterministic writer: kit header, units, thresholds and templates mirrored, fixed order, `%.6g` numbers |
| `extract.py` | klayout-pex 2.5D with `--schematic` = CDL (LVS must match; its cache is cleared so each run is checked; kpex's LVS keeps folded fingers apart, so when it does not match the kit's `run_lvs.py`, which joins parallel devices, decides); without kpex (build/kpex-venv) extraction is an error naming `make setup`, there is no other extractor |
| `sta.py` | OpenSTA load check: any `Warning`/`Error` line fails |
| `libdiff.py` | value-by-value comparison of two Liberty files (`python -m char.libdiff OLD NEW`): per quantity the largest relative and absolute differences and where |
| `verify.py`, `kitproof.py` | comparison with a reference Liberty, independent one-point re-simulation; `make char-kit` proves the engine on kit cells |

Conventions: input = linear ramp whose 20-80 % time is the table slew; delay 50 %-50 %;
transition 20-80 %. Internal energy per output edge = VDD x (Q from VDD + Q into VSS)/2 minus
C_L VDD^2 / 2 (same formula on both edges; rise + fall = cycle energy less C_L VDD^2). Input
capacitance = charge delivered while the input crosses 20-80 % over 0.6 VDD, at slew 0.0966 ns
and load 0.0234 pF. Leakage `when` strings name the inputs only.

Domino cells: CLK has `clock : true`; CLK->Z has two timing groups, `rising_edge` (evaluate,
cell_rise / rise_transition) and `falling_edge` (precharge, cell_fall / fall_transition), so
OpenSTA treats CLK as a register clock (a CTS sink), launches Z rise on the rising edge and
Z fall on the falling edge; data->Z arcs are combinational, rise only; each data input has a
`setup_rising` group to CLK (rise_constraint: pushout of CLK->Z by 10 %; fall_constraint: a
late falling input must not glitch Z above 10 % VDD). Function written with the clock, e.g.
`CLK&(A+B)`.

Measured on kit cells (`make char-kit`, `make bench-char`): see `tests/test_char_engine.py` for
the points asserted within 10 %; inv_1 takes ~1.3 s and or4_1 ~6.5 s of characterization on two
cores (plus ~5.5 s of klayout-pex extraction each).

### Noise, keeper and comparison benches (`make compare`)

`char/orbench.py` wraps each wide OR into one bench: our domino cells extracted from
`build/gds/csr_cells.gds` (cells without layout, e.g. the `ck` form until it routes, from their
CDL written from the topology, marked *schematic*), the kit ORs extracted from the kit GDS (`sg13g2_or4_1`; OR8 = two
`sg13g2_nor4_1` into `sg13g2_nand2_1`; OR16 = four `nor4_1` into `nand4_1`), 50 ps (20-80 %)
input and CLK ramps, load 4 x `sg13g2_inv_1` (extracted, own supply), 500 MHz clock.

| command | what |
|---|---|
| `python -m char.noise [--n 8 --forms fl --corner typ --sweep 0.05]` | unit noise gain: the same pulse on all inputs during evaluation, 30 % of the clock period wide; the amplitude where the output disturbance equals it, by bisection to 1 mV (12 runs); ratio to the footless form; `--sweep` checks the point against a coarse linear sweep |
| `python -m char.keeper [--cell 8,fl --w ... --l ...]` (`make keeper`) | keeper W x L sweep of one cell (its CDL with the keeper's W/L replaced, in `build/keeper/`): CLK-to-Z, standby leakage (CLK high, inputs low), UNG; table and `build/keeper_tradeoff.png` |
| `make compare` (`python -m char.compare --keeper`) | every domino cell against the kit OR of its width, typ and slow: CLK-to-Z, precharge, worst input-to-Z / worst static edge, energy per cycle (A0 active, idle), area, UNG; the ratios of survey Table I/Table II printed beside ours for reference; writes `reports/compare.md`, `build/compare.png`, `build/keeper_tradeoff.png` |

The full comparison with the keeper sweep takes 340 s on two idle cores (`taskset -c 0,1`,
extraction included; 590 s when other jobs share those cores). `tests/test_or_benches.py` runs a CI-sized form (typ, OR8 footless against
the kit OR8, three keeper widths; ~70 s on two cores).

## The library's views (`make views`)

`make views` regenerates, deterministically, from the cells of `cells/library.list`:

1. `build/gds/csr_cells.gds` and `.lef` (`make cells`);
2. extraction of every cell with klayout-pex 2.5D (`char/library.py`, in parallel), its
   LVS against `cells/<cell>.cdl` checked in its log. The engine folds wide devices into
   fingers and kpex compares without combining devices, so for a folded cell the schematic is
   rewritten with the layout's fingers (`char/extract.py fingered_schematic`: the finger limit
   that reproduces the layout's device list, then a real LVS of the connectivity; if kpex still does not match, the kit's `run_lvs.py`, which joins parallel devices, decides). Each netlist
   is rewritten in a canonical order (`build/views/extract/<cell>.spice`);
3. `char/lib/cellstickrouter_{typ,slow,fast}.lib`: one library per corner, all cells, from our
   ngspice runs on the extracted netlists; a Liberty is written only when the whole corner is
   done (temporary file, then renamed). Extraction and the three corners share one pool of
   `nproc` CPU slots (`char/library.py regenerate`, honours `taskset`; a kpex or ngspice process
   takes one): a cell's corners start as soon as its netlist is written, biggest cells first;
4. `cells/lef/cellstickrouter.lef`: the engine's LEF, copied;
5. the Verilog models' `specify` delays (`cells/verilog/*.v`) and `docs/datasheets/<cell>.md`
   from the typ/slow tables at input slew 0.0966 ns, load 0.0234 pF (`char/views.py`; domino
   datasheets add CLK->Z evaluate and precharge, the set-up times and the UNG of
   `reports/compare.md`); layout pictures rendered by KLayout into `build/datasheets/` (not
   committed).

Cell functions are in `char/cells.toml` (pins and their order come from the Verilog model;
`footless = true` marks domino cells without a clocked footer). Footprints are the cell names.

Before the tables, probe transients per arc edge measure the output transition per pF (largest
load) and the settling time at the smallest load; they set each point's window (a NOR4 rise at
0.3 pF takes 5 ns, a light load settles in a fraction of the default 0.6 ns). Time steps come
from ngspice's truncation-error control with `chgtol` 1e-17 C and `trtol` 1: the default
`chgtol` (10 fC) is more than a cell's nodes hold, so the control never acted and every step
was the fixed maximum (1000 steps for a 30 ps edge in a 0.7 ns window, yet 1.5 steps on a
25 ps output edge at a slow input). The maximum step is 1/200 of the input ramp plus 1/50 of
the rest of the window (the measurements interpolate linearly between points, and a slow
input's smooth output edge is crossed in long steps). Against 10x finer fixed steps, over every
typ table point: delay within 0.28 %, transition 3.3 %, internal energy 3.1 % (the former fixed
steps: 0.82 %, 21 %, 7.7 %), with 30 % fewer Newton iterations. `reltol` is ngspice's default
1e-3 (1e-4 changed delays by < 0.25 % and leakage not at all, at 20 % more time). The set-up
bisection of a (pin, edge) runs in one ngspice session, its 16 points per step in one batch.
Domino cells: the data inputs are parallel pull-down transistors of one size; each
is simulated once at the reference point (its capacitance and delay), the full tables and the
set-up constraints of the slowest are measured and written for every data input. CLK->Z
`rising_edge` starts from the precharged state with the sensitizing data input rising with CLK;
`falling_edge` starts evaluated, the data falls, then CLK. Footless cells have a
`fall_constraint` set-up only (a data input must be low while CLK is low; a data rise after CLK
is timed by its data->Z arc), and no leakage state "CLK low with a data input high" (a
precharge fight, outside the contract).

Bad input stops the run with a message naming the cell, corner and arc (no CDL, no Verilog
model, no function, ngspice failing, a transient that does not converge — every transient
carries a `ran` measurement that exists only when it reached its end, and the message quotes
ngspice's complaint, e.g. `singular matrix` —, a measurement that does not trigger). The first
failure stops the run (what has not started is not run); a Liberty is written to a temporary
file and renamed only when every cell of its corner is done, so a failure leaves the previous
file as it was and no temporary file behind.

**Functional check after extraction** (`make func`, `python -m checks.spice [--cells ..]
[--corners typ,slow]`): every extracted netlist in ngspice at typ (mos_tt, 1.20 V, 25 C) and
slow (mos_ss, 1.08 V, 125 C) against an Icarus run of its Verilog model on the same stimulus
(static cells: every input vector in Gray order; domino cells: precharge/evaluate cycles with
no input, each input alone, all inputs, plus an input pulse inside the evaluation for the forms
that latch), one ngspice per CPU. A mismatch reads `csr_x (slow): at t=12.500 ns, A=1 B=0: SPICE
Y=0.61 V (x), Verilog model 0`. All 26 cells pass at typ and slow (52 runs, 37 s on two cores).

**Measured** (`taskset -c 0,1`, 26 cells, 10788 transients and operating points per corner; the
machine's 8 cores ran other jobs, load 6-12, and the former code ran beside on two other cores
at the same time): `make views` 14.2 min (extraction done after 147 s, the three corners after
823 s; ngspice CPU typ 445 s, slow 422 s, fast 455 s; kpex and ngspice together 1600 s of CPU);
the former code extraction 138 s, typ 348 s, slow 300 s (ngspice CPU 682, 580 s). Where the
ngspice CPU of the typ corner goes (both at once, load 12; former -> now): tables 453 -> 337 s,
set-up bisection 166 -> 136 s, edge and data probes 77 -> 28 s, leakage 37 -> 10 s, in all
732 -> 511 s. About 80 % of it is the PSP model (`psp103.osdi` and `libm`, `perf`), Python
well under 1 %; each transient needs ~110 accepted steps of ~3 Newton iterations, the
operating point and the lead before the edge ~10 %. The extracted netlists get canonical inner
net names (kpex numbers them differently from run to run, which reordered the netlist and moved
a fast-corner power value in its 6th digit) and the decks do not depend on the number of CPUs
or on the order the pool runs them, so the regenerated Liberty is byte-equal on any machine
with the same ngspice. `tests/test_char_library.py` alone (`taskset -c 0,1 pytest
tests/test_char_library.py`): 20.9 min, the former code beside it 26.4 min (98 passed each;
load 8-12 falling to 4). `make test` on two cores (`taskset -c 0,1 make test JOBS=2`, load 3-14):
25.6 min (1473 passed, 26 xfailed), the regeneration test the longest (25 min beside the other
worker's tests; the regeneration itself 23.7 min); it was 39 min. Before this change `.ci/run`
on a clean clone took 58 min on two shared cores (the regeneration test 55 min of it; budget
60 min); not measured again.

`tests/test_char_library.py` regenerates everything (engine GDS and LEF, extraction, the three
corners) and compares the Liberty files and the LEF byte for byte with the committed ones, runs
OpenSTA on each Liberty (no warning, no error; domino CLK a register clock with set-up checks
between kit flip-flops), the functional check of all 26 cells at typ and slow (in parallel;
planted fault: an inner node cut in a static and a domino cell), re-simulates one arc per cell
with an independent deck within 10 % of its table value (all cells in parallel; planted fault:
a Liberty copy with that delay halved), checks the specify values and the datasheets against the
tables, and the bad inputs above.

## The routed block (`make block`, `flow/`)

```sh
make block                    # BLOCK_CELLS=access (default) | all; BLOCK_CORES (NUM_CORES) = nproc
make block-sim                # the full design's pipeline in Icarus against a word-level reference
make shuttle-check            # after make block: fill, full kit DRC with density -> reports/shuttle.md
```

`csr_block` goes through OpenROAD-flow-scripts (`$FLOW_HOME`, default `/opt/orfs/flow`; ORFS,
OpenROAD and Yosys come with the machine, `scripts/setup.sh` does not install them and
`flow/block.py` names `FLOW_HOME` when it is missing) on the ihp-sg13g2 platform in
`build/block/` (FLOW_VARIANT = the cell set). `flow/config.mk` takes our
cells from the build, never from a copy: `build/gds/csr_cells.{lef,gds}` (`make cells`),
`char/lib/cellstickrouter_{typ,slow,fast}.lib` (`ADDITIONAL_TYP_LIBS`: the platform reads only
that one for `LIB_FILES`) and `cells/<cell>.cdl` of every cell of `cells/library.list` beside the
kit's CDL for LVS; our cells are `DONT_USE` (hand instances only). Die 95 um, core 60 um: the
smallest the TopMetal power grid takes. Fill cells only (the kit's decaps are spacers with
transistors, which the flow's CDL leaves out). CTS runs without dummy loads: a floating
inverter output has no layout pin in a deep LVS and our LVS reading counts that against the cell.
The flow writes pins on the kit's pin datatype (`x/2`, labels `x/25`), where the kit's DRC
and LVS read them, so no datatype copy is needed (the 16 -> 20 copy of the machine notes is
sky130's).

`flow/block.py` then runs the kit's `run_drc.py --no_density` on `6_final.gds` (markers counted
in the `.lyrdb`), `run_lvs.py --run_mode=deep` against `6_final_concat.cdl` (the flow's netlist,
the kit CDL and ours; match = the log's `Status | PASS` *and* every circuit pair of the `.lvsdb`
a match without error entries, `checks/lvs.py`), and OpenSTA (`flow/timing.tcl`, in openroad) on
`6_final.odb` with the flow's SPEF and our typ Liberty: worst set-up/hold slack, violations, and
for domino cells that CLK is a register clock (the `rising_edge`/`falling_edge` arcs) with
set-up checks at the data pins. It writes `build/block/<variant>/summary.json` and
`reports/block.md`, and exits 1 unless DRC is 0, LVS matches and timing is met. A design whose
pins the detailed router cannot reach stops with every DRT-0073 of the logs named by cell, pin
and instance.

**The design** (`flow/rtl/csr_block.v`; the reasoning is in its header): 16 kit flip-flops (R1)
-> stage 1, footed domino ORs (`ft`) of the rows, columns, bytes and word of the 4x4 bit
matrix -> positive-unate static logic (level A: NOR4/AOI of stage-1 outputs only, level B:
NAND4/OAI of level-A outputs only; one OR4) -> stage 2, footless domino ORs (`fl`, `ck`, `hs`,
4/8/16 inputs) -> AOI/OAI/NOR8 -> 6 kit flip-flops (R2). Flip-flops take `clk`; both domino
stages take `clk_dom = !(clk | dom_stop)` (one kit NOR2; an inverter would be cloned next to
every domino by the flow's `repair_clock_inverters`, after which OpenROAD 26Q2's CTS crashes).
So R1 changes when the dominos start precharging, the dominos evaluate while `clk` is low, and R2
captures at the end of the evaluation. Footed gates tolerate the flop inputs changing during
precharge; footless gates see only domino outputs or two-level inverting logic of them, which are
low in precharge and only rise in evaluation. OpenSTA times it: R1 -> stage 1 and stage 1 ->
R2 are half-cycle paths, R2's hold is against the precharge (`falling_edge`) arcs. One condition
no Liberty arc covers is measured by `flow/timing.tcl`: a footed gate's input must change only
after its footer is off (`footed_input_margin`). `flow/tb/csr_block_tb.v` checks the function
against a word-level reference, that every footless input is low in precharge and never falls in
evaluation, and each output toggling (`tests/test_block.py` plants an inverting gate before a
footless input, a non-inverted domino clock and two swapped pins: each is caught).

**Pin access reached, full route not finished.** With the generator's pin access (above) the
detailed router reaches every pin of every cell of the full design (no DRT-0073 in global or
detailed routing). Its detailed route does not converge yet: `make block BLOCK_CELLS=all` on 4
cores counted 274, 150, 186, 110, 73, 45, 45, 35, 31, 25, 25 violations after iterations 0-10
(mostly Metal2 spacing and shorts over the footed domino cells) and was stopped after 90 minutes
in iteration 11; the flow bounds DRT at 20 iterations (`DETAILED_ROUTE_END_ITERATION`, with
`OR_SEED` fixed, in `flow/config.mk`). So the test suite routes `BLOCK_CELLS=access` (the
default), the static-only variant (`flow/rtl/csr_block_access.v`, 6 of the 26 cells), and takes
the full design to CTS; UNMET.md lists both gaps (`block-all`, `block-cells`).

**Measured** (2 cores shared with other jobs, NUM_CORES=2): access variant at 5 ns: set-up WS
3.57 ns, hold WS 0.26 ns, DRC 0, LVS PASS (10 circuits); flow 82-118 s (synth 1, floorplan 1-2,
place 2-3, CTS 3-5, global route 18-30, detailed route 22-37, finish 5 s), DRC 35-57 s, LVS
5-9 s. Full design up to CTS at 5 ns: set-up WS 1.14 ns (the half-cycle evaluation path), hold
WS 0.21 ns, 20 domino cells all CTS sinks, 148 set-up checks at domino data pins, footed inputs
change 0.13 ns after the footer is off; its global route then spends ~3 min in pin access before
the DRT-0073 stop. `make shuttle-check` (4 s fill, 57 s DRC): FAIL, not fatal, only the global
density rules `M1.j`..`M5.j` (Metal1-5 at 21-30 % after fill, 35 % required; Activ, GatPoly and
TopMetal pass), LVS still PASS after fill: on a shuttle the chip-level fill decides those.
`tests/test_block.py` (routed access run, full design to CTS, simulation, faults: swapped CDL
pins -> LVS FAIL, an added Metal1 square -> DRC `M1.a`/`M1.d`, a 0.5 ns clock -> set-up
violations, DRT-0073 lines -> named pins; 18 tests) takes 3.8-4.4 min on `taskset -c 0,1` with other jobs on
the machine (3.8 on a clean clone, after `make cells`): 3.0 min the routed run with its DRC and LVS, 0.8 min the DRC of the planted fault,
0.5 min the full design to CTS. With the faster characterization `make test` took 25.6 min on
two cores without this test; the whole `.ci/run` with it (and with the new cells) is not measured
on two cores yet.


## Routability (`make route-check`, `flow/route_check.py`)

```sh
make route-check                     # the 14 static cells and their kit references: reports/route.md
make route-check CELLS=domino        # the 12 domino cells: reports/route-domino.md (not in CI, see UNMET.md)
make route-check CELLS=csr_a21oi_1,csr_nor4_1   # named cells: reports/route-csr_a21oi_1-csr_nor4_1.md
```

Each cell routed by OpenROAD's detailed router in an ORFS block among kit cells: abutted on both
sides by every other cell of its family, at least 3 times in each orientation (N, FS, FN, S), every
signal pin wired to a kit cell placed at a distance; the kit cells of the same functions through
the same harness (they must route to 0, else the test fails). Per cell, `reports/route.md` gives
the DRT violations at the end, the DRT iteration from which they stayed 0, the fewest valid access
points of DRT's `pin_access` at each of the seven Metal2 track phases, and the pin-access CPU as a
ratio to the kit cell measured in the same run. `ROUTE_CORES` (default `nproc`, which honours
`taskset`) is shared by the blocks and the pin-access runs; each block runs in its own folder under
`build/route-check/`. `python -m flow.route_check --lef F.lef --gds F.gds` runs it on other views.
The test suite runs the static cells (`tests/test_route_check.py`, about 20 min of 2 cores),
compares the report with the committed one (CPU ratios within 3x: CPU time moves with the load) and holds UNMET.md's
`route-<cell>` and `pacpu-<cell>` rows both ways. How it is built and what it measured:
[`docs/route-check.md`](docs/route-check.md).
