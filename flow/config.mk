# csr_block on ihp-sg13g2 with OpenROAD-flow-scripts: our cells from the repository's build
# (never from a copy), kit cells for the rest. Run through `make block` (flow/block.py), or by
# hand from the repository:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/block \
#        BLOCK_CELLS=access NUM_CORES=2
# BLOCK_CELLS=all (default): every library cell (flow/rtl/csr_block.v);
# BLOCK_CELLS=access: only the cells whose pins the detailed router reaches today
# (flow/rtl/csr_block_access.v). The variant is also the FLOW_VARIANT, so both live side by side.
export BLOCK_CELLS     ?= all
export FLOW_VARIANT    = $(BLOCK_CELLS)
export DESIGN_NAME     = csr_block
export DESIGN_NICKNAME = csr_block
export PLATFORM        = ihp-sg13g2

CSR_REPO := $(abspath $(dir $(DESIGN_CONFIG))/..)
ifeq ($(BLOCK_CELLS),all)
export VERILOG_FILES   = $(DESIGN_DIR)/rtl/csr_block.v
else ifeq ($(BLOCK_CELLS),access)
export VERILOG_FILES   = $(DESIGN_DIR)/rtl/csr_block_access.v
else
$(error BLOCK_CELLS must be 'all' or 'access', not '$(BLOCK_CELLS)')
endif
export SDC_FILE        = $(DESIGN_DIR)/constraint.sdc

# Our library, as `make` builds it (build/gds/) and as char/ characterizes it (char/lib/).
CSR_CELLS := $(shell grep -v '^\#' $(CSR_REPO)/cells/library.list)
export ADDITIONAL_LEFS      = $(CSR_REPO)/build/gds/csr_cells.lef
export ADDITIONAL_GDS       = $(CSR_REPO)/build/gds/csr_cells.gds
export ADDITIONAL_LIBS      = $(CSR_REPO)/char/lib/cellstickrouter_typ.lib
# The platform builds LIB_FILES from TYP_LIB_FILES + ADDITIONAL_TYP_LIBS: this one is read.
export ADDITIONAL_TYP_LIBS  = $(CSR_REPO)/char/lib/cellstickrouter_typ.lib
export ADDITIONAL_SLOW_LIBS = $(CSR_REPO)/char/lib/cellstickrouter_slow.lib
export ADDITIONAL_FAST_LIBS = $(CSR_REPO)/char/lib/cellstickrouter_fast.lib
# Hand-instanced only: synthesis and the resizer never choose them.
export DONT_USE_CELLS      += $(CSR_CELLS)
# LVS schematic masters: the kit's CDL and our hand CDL of each cell.
export CDL_FILE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl \
                  $(addprefix $(CSR_REPO)/cells/,$(addsuffix .cdl,$(CSR_CELLS)))

# Smallest core the power grid allows: TopMetal stripes need >= ~54 um after snapping to
# sites/rows (else PDN-0185); 17.5 um around it for the TopMetal ring.
export DIE_AREA        = 0 0 95 95
export CORE_AREA       = 17.5 17.5 77.5 77.5
export PLACE_DENSITY  ?= 0.60

# Fill cells only: the kit's decap_4/8 are CLASS CORE SPACER with transistors, which the flow's
# write_cdl skips (LVS would miss them).
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2

# CTS without dummy loads (floating inverters for skew balancing): a floating output has no
# layout pin in a hierarchical (deep) LVS, which our strict LVS reading would count against the
# cell; the block is small enough that CTS balances it without them.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# Reproducible by construction: fixed seeds, limits by count (never by seconds).
# OR_SEED: the detailed router's seed (ORFS passes it as `detailed_route -or_seed`; the only
# seed the flow's stages take). With OR_K unset, the access variant's 5_2_route.odb is
# bit-identical with and without it, and across runs.
# DETAILED_ROUTE_END_ITERATION: DRT's iteration bound (`-droute_end_iter`; ORFS's default and
# DRT's maximum is 64). The access variant reaches 0 violations after its 4th iteration (23, 2,
# 4, 0); a route not at 0 by the bound ends there and the kit DRC of the merged GDS reports what
# is left. flow/block.py records the violations after each iteration (summary.json "drt").
export OR_SEED = 42
export DETAILED_ROUTE_END_ITERATION = 20
