# cellstickrouter — top-level build.
#   make        the main job: set-up, engine, every cell into build/gds/
#   make area   reports/area.md, each cell's width against the kit's
#   make test   set-up, engine, CTest and pytest
#   make bench  timings (separate from the tests)
#   make char-kit    char/ proof: kit cells extracted, characterized, compared with the kit Liberty
#   make bench-char  per-cell characterization time on 2 cores (taskset -c 0,1)
#   make sizing the domino sizing bench (cells/SIZING.md)
#   make views  extraction -> Liberty typ/slow/fast (char/lib) -> LEF copy (cells/lef) -> datasheets
#   make char-corners  Liberty at every model corner (typ/slow/fast/sf/fs) into build/char-corners/
#   make func   functional check of the extracted netlists (typ, slow) against the Verilog models
#   make compare    domino ORs against the kit ORs, noise and keeper benches: reports/compare.md, build/*.png
#   make block      csr_block through OpenROAD-flow-scripts, kit DRC/LVS, timing: reports/block.md
#   make block-sim  the block's pipeline in Icarus against a word-level reference
#   make shuttle-check   the routed block filled, full kit DRC with density: reports/shuttle.md
#   make route-check     every library cell routed by OpenROAD among kit cells, in every orientation,
#                   and its DRT pin access against a kit cell: reports/route.md (ROUTE_CORES)
#   make unmet      prints UNMET.md, the one list of unmet figures
#   make release VERSION=x.y.z   tags v<VERSION> and packs the views into build/release/; refused
#                   (the list printed) while UNMET.md holds a row
SHELL := /bin/bash
JOBS ?= $(shell nproc)
PY := build/venv/bin/python
CSR := build/engine/engine/csr
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup engine cells area views test ctest pytest bench char-kit bench-char sizing compare noise keeper func block block-sim shuttle-check route-check unmet release-check release clean

all: cells

setup:
	@bash scripts/setup.sh

engine: setup
	@cmake -S . -B build/engine -DCMAKE_BUILD_TYPE=Release >/dev/null
	@cmake --build build/engine -j $(JOBS)

# Every GDS the project generates: the rule probes and the library cells of cells/library.list
# (with their LEF and a placement report).
LIB_CELLS := $(addprefix cells/,$(addsuffix .cell,$(shell grep -v '^\#' cells/library.list)))
cells: engine
	@mkdir -p build/gds
	$(CSR) gds --out build/gds/csr_probes.gds --index build/gds/csr_probes.tsv
	$(CSR) cells --out build/gds/csr_cells.gds --lef build/gds/csr_cells.lef --report build/gds/csr_cells.tsv $(LIB_CELLS)
	$(PY) -m char.views --only-pictures
	@echo "cells: wrote $$(ls build/gds/*.gds | wc -l) GDS file(s) into build/gds/"

# reports/area.md from the cells' widths (tests/test_figure_runs.py regenerates it and compares)
area: cells
	$(PY) scripts/area_report.py build/gds/csr_cells.tsv reports/area.md

# The library's views from its layout (deterministic; tests/test_char_library.py regenerates them
# and compares byte for byte): klayout-pex of every cell of cells/library.list, NLDM Liberty at
# typ/slow/fast from ngspice (char/lib/cellstickrouter_<corner>.lib), the engine's LEF copied to
# cells/lef/cellstickrouter.lef, Verilog specify delays and docs/datasheets/ (their pictures in
# build/datasheets/ come from `make cells`).
views: cells
	$(PY) -m char.library views
	$(PY) -m char.views --pictures

# Every corner of the kit's models (char/corners.py: typ, slow, fast and the skewed sf and fs at
# 1.20 V, 25 C): build/char-corners/cellstickrouter_<corner>.lib, not committed (char/lib holds
# typ, slow and fast); the whole library, about 90 CPU-min.
char-corners: cells
	$(PY) -m char.library liberty --corner typ,slow,fast,sf,fs --lib-dir build/char-corners --work build/char-corners/work

# after `make views` (or `python -m char.library extract`): build/views/extract/<cell>.spice
func: setup
	$(PY) -m checks.spice

ctest: engine
	ctest --test-dir build/engine --output-on-failure

pytest: cells
	$(PY) -m pytest -n $(JOBS) tests

test: ctest pytest

bench: engine
	$(PY) scripts/bench_probes.py $(CSR)
	$(PY) scripts/bench_place_route.py $(CSR)
	$(PY) scripts/bench_pcells.py

char-kit: setup
	$(PY) -m char.kitproof

# extraction (klayout-pex, one process) and characterization of two kit cells, 2 cores
KIT_SC := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
bench-char: setup
	@mkdir -p build/bench-char
	@for c in sg13g2_inv_1 sg13g2_or4_1; do \
	  taskset -c 0,1 $(PY) -m char.characterize --gds $(KIT_SC)/gds/sg13g2_stdcell.gds \
	    --cdl $(KIT_SC)/cdl/sg13g2_stdcell.cdl --cell $$c --spec tests/cases/char/$$c.toml \
	    --corner typ --out build/bench-char/$$c.lib --workdir build/bench-char || exit 1; \
	done
# The domino sizing bench (ngspice, several minutes); figures in cells/SIZING.md.
sizing: setup
	$(PY) char/sizing/dor_bench.py

# The comparison after extraction (char/compare.py): every domino cell of cells/ against the kit
# ORs at typ and slow, plus the keeper sweep; ~6 min on 2 cores.
compare: cells
	$(PY) -m char.compare --keeper

# The UNG bench alone (char/noise.py) and the keeper sweep alone (char/keeper.py)
noise: cells
	$(PY) -m char.noise --corner typ,slow

keeper: setup
	$(PY) -m char.keeper

# The routed block (flow/): the full design with every library cell through OpenROAD-flow-scripts
# in build/block/ with our cells from build/gds/ and char/lib/, then the kit's DRC and LVS, timing
# at typ, slow and fast (docs/block.md); NUM_CORES from nproc. flow/block.py names every pin DRT
# cannot reach.
BLOCK_CORES ?= $(shell nproc)
block: cells
	$(PY) -m flow.block --cores $(BLOCK_CORES) --report reports/block.md

# The full design's function in Icarus with our cells' Verilog models (flow/tb/csr_block_tb.v)
block-sim: setup
	$(PY) -m flow.sim

# Shuttle readiness of the routed block (after `make block`): kit filler.py, then the kit's full
# DRC with density; a failure is reported in reports/shuttle.md, not fatal.
shuttle-check: setup
	$(PY) -m flow.shuttle --cores $(BLOCK_CORES) --report reports/shuttle.md

# Routability (flow/route_check.py): blocks in which each cell of CELLS sits several times in each
# orientation among kit cells, through ORFS to detailed route (fixed seed, DRT iterations bounded by
# count), DRT's markers per cell; each cell's DRT pin access at the 7 Metal2 track phases against
# its kit reference. CELLS: static (the test suite's run, reports/route.md), domino, or library cells
# by name (reports/route-<CELLS>.md). The blocks and the pin-access runs share ROUTE_CORES (nproc:
# honours taskset).
ROUTE_CORES ?= $(shell nproc)
CELLS ?= static
ROUTE_REPORT ?= reports/route$(if $(filter static,$(CELLS)),,-$(subst $(COMMA),-,$(CELLS))).md
COMMA := ,
route-check: cells
	$(PY) -m flow.route_check --cores $(ROUTE_CORES) --cells $(CELLS) --report $(ROUTE_REPORT)

unmet: setup
	@$(PY) -m checks.unmet

# The views of a release: LEF, Liberty (3 corners), Verilog models, CDL, GDS and datasheets.
RELEASE_DIR := build/release
# The list read is HEAD's UNMET.md (the commit the tag names), and the work tree must be clean.
release-check: setup
	@$(PY) -m checks.unmet --release
	@test -z "$$(git status --porcelain)" || { echo "release: the work tree has uncommitted changes" >&2; exit 2; }
	@test -n "$(VERSION)" || { echo "release: give the version, make release VERSION=x.y.z" >&2; exit 2; }

release: release-check
	$(MAKE) --no-print-directory cells
	@mkdir -p $(RELEASE_DIR)
	tar -czf $(RELEASE_DIR)/cellstickrouter-$(VERSION).tar.gz --transform 's,^,cellstickrouter-$(VERSION)/,' \
	  cells/lef/cellstickrouter.lef char/lib/*.lib cells/verilog cells/*.cdl docs/datasheets \
	  -C build/gds csr_cells.gds
	git tag -a v$(VERSION) -m "cellstickrouter $(VERSION)"
	@echo "release: v$(VERSION), $(RELEASE_DIR)/cellstickrouter-$(VERSION).tar.gz"

clean:
	rm -rf build
