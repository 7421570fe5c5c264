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
the kit's `run_drc.py` and our checks import —, `pytest`, `pytest-xdist`). The IHP kit is expected at
`$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`); set-up stops with an error naming the path if
it is not there. `make bench` prints timings (separate from the tests); `make sizing` re-runs the
domino sizing bench (`char/sizing/`, figures in `cells/SIZING.md`).

## Layout of the repository

| folder | what |
|---|---|
| `tech/sg13g2/` | `rules.tsv` (every value the generator uses, in nm, with its kit rule and source) and `layers.tsv` (kit layer numbers); read by the engine and by Python |
| `engine/` | C++17: geometry, rule table, row frame, DRC probes, GDS writer; `libcsr` (C ABI, `engine/include/csr/csr.h`) and the `csr` CLI from the same code; CTest tests in `engine/tests/` |
| `pcells/csr_pcells/` | Python over `libcsr` through ctypes (the KLayout PCell library builds on it) |
| `cells/` | the library cells' hand-written views: `<cell>.cell` (topology and sizes, `cells/FORMAT.md`), `<cell>.cdl`, `verilog/<cell>.v`; `SIZING.md` |
| `char/sizing/` | the ngspice bench that chose the domino widths |
| `checks/` | runs the kit's own decks (`run_drc.py`) and reads their result databases; `cdl.py` (CDL and `.cell` readers, cross-check), `spice.py` (CDL in ngspice against the Verilog model) |
| `tests/` | pytest; inputs the project writes are in `tests/cases/` |
| `scripts/` | set-up and benchmarks |

## The rule table and its probes

Each design-rule row of `tech/sg13g2/rules.tsv` has a one-rule DRC probe pair, written by
`csr gds --out F.gds --index F.tsv`: the probe drawn at the value must be clean in the kit's
`run_drc.py --no_density` (full deck, extra rules on), the probe one 5 nm step tighter must be
flagged by exactly the kit rules named in the table. The row values (height, rails, ties, wells,
implants) are proved by an empty row template, alone and in abutted, mirrored rows; it is not a
library cell. `tests/test_probes_drc.py` runs all probes in one DRC run and shows that moving a
table value by one grid step makes its probe check fail.

Built artefacts (GDS, DRC runs, the venv) stay in `build/`, which git ignores.
