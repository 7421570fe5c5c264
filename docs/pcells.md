# The PCell library `cellstickrouter` (`pcells/`)

One KLayout PCell per engine primitive: `nmos_network` (n 1..32, depth 1..4, w), `precharge` (w),
`footer` (w), `keeper` (w, l), `inverter` (wn, wp), `nand2` (wn, wp); and the two cell families
of the library: `domino_or` (n 2..32, form fl/ft/ck/hs, wpre, wn, winvn, winvp, wkeep, lkeep; ft
wfoot; ck/hs wdly; ck wk1; hs wkp, wkn) and `static_gate` (function nor4, nand4, or4, nor8, a21oi,
a22oi, a221oi, o21ai, o22ai; wn, wp; or4/nor8 wn_in, wp_in; nor8 wn_mid, wp_mid); both take `metal2`
(on/off, the cell's Metal2 option: off by default for both). `static_gate` nor8 without the Metal2 option takes the
library cell's gate order (its `columns` statement, cells/FORMAT.md). With the sizes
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
`.lvsdb` (circuit/net/device/pin pairs read by KLayout's `LayoutVsSchematic`; error entries such as
`Port mismatch`, which KLayout's Python API does not give, by `compare_log()`; never the exit code);
`run_hierarchical()` checks many cells in one `--run_mode=deep` run, verdict per cell (subcircuit
pins are paired by topology there, so paired pin names are compared too).

`tests/test_primitives.py`: the grid (nmos_network n 1..16 x depth 1..4 x w 0.15u/0.42u/0.96u, plus
5u folded at depth 1; precharge, footer, keeper W/L pairs, inverter and nand2 sizes) and 60 seeded
random combinations, one GDS, one kit DRC run (full deck, `--run_mode=flat`), one hierarchical LVS
run against netlists written from the parameters; per cell: generated, DRC-clean, LVS match.
Its summary (errors, markers per rule, times) is written to `build/test/primitives/summary.json`.
`make bench` prints the PCell regeneration
time of an N=16 network (`scripts/bench_pcells.py`).

