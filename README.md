# cellstickrouter

A cell generator and a cell library for the IHP SG13G2 open PDK: wide dynamic (domino) OR gates
and static AOI/OAI/NOR/NAND gates built from parameters, in 3.78 um rows on the 0.48 um
`CoreSite`, Metal1 rails and pins, abutting the kit's `sg13g2_stdcell`. The generator (C++17) is
one engine behind a command line (`csr`), a C ABI and a KLayout PCell library; the library's
views (GDS, LEF, Liberty at three corners, Verilog, CDL) are written from the cells' topology
files and their extracted layout.

## Set-up commands

```sh
make          # main job: installs what is missing, builds the engine, writes every cell into build/gds/
make test     # the tests: CTest and pytest (what .ci/run calls), then the list of unmet figures
```

Both install what is missing on a fresh Debian machine and stop with one message naming what
they cannot install (the kit under `$PDK_ROOT`, OpenROAD, OpenSTA, Yosys, OpenROAD-flow-scripts):
[docs/setup.md](docs/setup.md), which also lists the other make targets.

## The cells

Static cells use the kit's pin names for their function; domino cells have `CLK`,
`A0`..`A(N-1)` and `Z` (`Z` = OR of the inputs while `CLK` is high, low while it is low). Each
name links to its datasheet (pins, area, delays and set-up at typ and slow, leakage; the layout
picture it shows is drawn by `make` into build/datasheets/).

| static cell | function | | static cell | function |
|---|---|---|---|---|
| [csr_nor4_1](docs/datasheets/csr_nor4_1.md) | Y = !(A\|B\|C\|D) | | [csr_a22oi_1](docs/datasheets/csr_a22oi_1.md) | Y = !(A1&A2 \| B1&B2) |
| [csr_nand4_1](docs/datasheets/csr_nand4_1.md) | Y = !(A&B&C&D) | | [csr_a22oi_2](docs/datasheets/csr_a22oi_2.md) | the same, drive 2 |
| [csr_or4_1](docs/datasheets/csr_or4_1.md) | X = A\|B\|C\|D | | [csr_a221oi_1](docs/datasheets/csr_a221oi_1.md) | Y = !(A1&A2 \| B1&B2 \| C1) |
| [csr_nor8_1](docs/datasheets/csr_nor8_1.md) | Y = !(A\|B\|...\|H) | | [csr_a221oi_2](docs/datasheets/csr_a221oi_2.md) | the same, drive 2 |
| [csr_a21oi_1](docs/datasheets/csr_a21oi_1.md) | Y = !(A1&A2 \| B1) | | [csr_o21ai_1](docs/datasheets/csr_o21ai_1.md) | Y = !((A1\|A2) & B1) |
| [csr_a21oi_2](docs/datasheets/csr_a21oi_2.md) | the same, drive 2 | | [csr_o21ai_2](docs/datasheets/csr_o21ai_2.md) | the same, drive 2 |
| | | | [csr_o22ai_1](docs/datasheets/csr_o22ai_1.md), [csr_o22ai_2](docs/datasheets/csr_o22ai_2.md) | Y = !((A1\|A2) & (B1\|B2)) |

| domino OR form | 4 inputs | 8 inputs | 16 inputs |
|---|---|---|---|
| `fl` footless | [csr_dor4_fl_1](docs/datasheets/csr_dor4_fl_1.md) | [csr_dor8_fl_1](docs/datasheets/csr_dor8_fl_1.md) | [csr_dor16_fl_1](docs/datasheets/csr_dor16_fl_1.md) |
| `ft` footed | [csr_dor4_ft_1](docs/datasheets/csr_dor4_ft_1.md) | [csr_dor8_ft_1](docs/datasheets/csr_dor8_ft_1.md) | [csr_dor16_ft_1](docs/datasheets/csr_dor16_ft_1.md) |
| `ck` conditional keeper | [csr_dor4_ck_1](docs/datasheets/csr_dor4_ck_1.md) | [csr_dor8_ck_1](docs/datasheets/csr_dor8_ck_1.md) | [csr_dor16_ck_1](docs/datasheets/csr_dor16_ck_1.md) |
| `hs` high-speed | [csr_dor4_hs_1](docs/datasheets/csr_dor4_hs_1.md) | [csr_dor8_hs_1](docs/datasheets/csr_dor8_hs_1.md) | [csr_dor16_hs_1](docs/datasheets/csr_dor16_hs_1.md) |

The cells' sources are `cells/<cell>.cell` (topology and sizes, [cells/FORMAT.md](cells/FORMAT.md);
the domino sizes from the bench of [cells/SIZING.md](cells/SIZING.md)). Their widths:
[reports/area.md](reports/area.md); against the kit's ORs: [reports/compare.md](reports/compare.md).

## Using the library in an OpenROAD flow

`make` writes the GDS and LEF into `build/gds/`; the Liberty files are committed in `char/lib/`,
the CDL in `cells/`. In an OpenROAD-flow-scripts design config on `ihp-sg13g2`, include
`flow/csr_lib.mk` (it sets the lines below from the repository), or set them yourself:

```make
export ADDITIONAL_LEFS      = $(CSR_REPO)/build/gds/csr_cells.lef
export ADDITIONAL_GDS       = $(CSR_REPO)/build/gds/csr_cells.gds
export ADDITIONAL_LIBS      = $(CSR_REPO)/char/lib/cellstickrouter_typ.lib
export ADDITIONAL_TYP_LIBS  = $(CSR_REPO)/char/lib/cellstickrouter_typ.lib
export ADDITIONAL_SLOW_LIBS = $(CSR_REPO)/char/lib/cellstickrouter_slow.lib
export ADDITIONAL_FAST_LIBS = $(CSR_REPO)/char/lib/cellstickrouter_fast.lib
```

The corners are typ (mos_tt, 1.20 V, 25 C), slow (mos_ss, 1.08 V, 125 C) and fast (mos_ff,
1.32 V, -40 C). `flow/csr_lib.mk` also marks the cells `DONT_USE` (they are instanced by name)
and adds their CDL to the kit's for LVS. `flow/config.mk` is a whole design that uses it (the
two-stage domino block, [docs/block.md](docs/block.md)); `make route-check` routes each cell among
kit cells in every orientation ([docs/route-check.md](docs/route-check.md), result
[reports/route.md](reports/route.md)).
<!-- stated -->

## Using the PCells in KLayout

The PCell library `cellstickrouter` holds the two cell families (`domino_or`: n, form and every
width; `static_gate`: function and widths) and the primitives they are built of (`nmos_network`,
`precharge`, `footer`, `keeper`, `inverter`, `nand2`). It needs the engine (`make`). In the GUI,
start KLayout as `KLAYOUT_PATH=$PWD/pcells klayout` from the repository: its autorun macro
registers the library, and the PCells are in the library browser. In batch:

```sh
klayout -zz -r pcells/csr_library.py
```

From Python (the `klayout` module, here the project's venv, `build/venv/bin/python`):

```python
import sys
import klayout.db as kdb
sys.path.insert(0, "pcells")
from csr_pcells import pcell

pcell.register()                                   # the library "cellstickrouter"
ly = kdb.Layout()
ly.dbu = 0.001
aoi = ly.create_cell("static_gate", "cellstickrouter", {"function": "a22oi", "wn": "0.74u", "wp": "1.12u"})
top = ly.create_cell("TOP")
top.insert(kdb.CellInstArray(aoi.cell_index(), kdb.Trans()))
ly.write("build/readme/a22oi.gds")
```

![static_gate a22oi from the snippet above](docs/images/pcell_static_gate_a22oi.png)

Bad parameters raise an error naming the parameter and its range before anything is drawn.
Parameters, ranges and the batch generator: [docs/pcells.md](docs/pcells.md).

## What is checked, and what is not met yet

`make test` runs the kit's own DRC (`run_drc.py`) and LVS (`run_lvs.py`) on every cell, alone and
abutted; extracts every cell (klayout-pex) and checks its function in ngspice against the Verilog
model; regenerates the Liberty at the three corners and compares it byte for byte with the
committed files; routes the static cells among kit cells with OpenROAD; and routes a small block
through the kit's flow to DRC, LVS and timing. [UNMET.md](UNMET.md) is the one list of the figures
the library does not meet yet and of the cells and checks not built yet; `make test` prints it
last, `make unmet` alone, and `make release` refuses while it holds a row.

## Layout of the repository

| folder | what |
|---|---|
| `engine/` | C++17 generator: topology, placer, router, GDS and LEF writers; `csr` CLI and `libcsr` (C ABI, `engine/include/csr/csr.h`); CTest in `engine/tests/` ([docs/generator.md](docs/generator.md)) |
| `tech/sg13g2/` | the rule table (`rules.tsv`, each value with its kit rule) and layer numbers ([docs/rules.md](docs/rules.md)) |
| `pcells/` | the KLayout PCell library over `libcsr` through ctypes ([docs/pcells.md](docs/pcells.md)) |
| `cells/` | the library cells' sources: `.cell`, CDL, Verilog models, the LEF copy |
| `char/` | extraction, characterization (ngspice) and the Liberty writer; `char/lib/` the Liberty files ([docs/characterization.md](docs/characterization.md)) |
| `checks/` | the kit's DRC and LVS decks run and read, pin access, the independent decks, the unmet list |
| `flow/` | OpenROAD-flow-scripts designs: the routed block and the routability harness |
| `tests/` | pytest; inputs the project writes in `tests/cases/` |
| `docs/` | design notes and measurements, one page per subject; the datasheets |
| `reports/` | area, comparison with the kit's ORs, routed block, routability |
| `scripts/` | set-up and benchmarks (`make bench`) |
