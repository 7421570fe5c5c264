# csr_block on ihp-sg13g2 with OpenROAD-flow-scripts: our cells from the repository's build
# (never from a copy), kit cells for the rest: the two-stage domino pipeline with every library
# cell (flow/rtl/csr_block.v). Run through `make block` (flow/block.py), or from the repository:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/block NUM_CORES=2
export BLOCK_CELLS     ?= all
ifneq ($(BLOCK_CELLS),all)
$(error BLOCK_CELLS must be 'all' (the full design), not '$(BLOCK_CELLS)')
endif
export FLOW_VARIANT    = $(BLOCK_CELLS)
export DESIGN_NAME     = csr_block
export DESIGN_NICKNAME = csr_block
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(DESIGN_DIR)/rtl/csr_block.v
export SDC_FILE        = $(DESIGN_DIR)/constraint.sdc

include $(dir $(DESIGN_CONFIG))csr_lib.mk

# Smallest core the power grid allows: TopMetal stripes need >= ~54 um after snapping to
# sites/rows (else PDN-0185); 17.5 um around it for the TopMetal ring.
export DIE_AREA        = 0 0 95 95
export CORE_AREA       = 17.5 17.5 77.5 77.5
export PLACE_DENSITY  ?= 0.60

# CTS without dummy loads (floating inverters for skew balancing): a floating output has no
# layout pin in a hierarchical (deep) LVS, which our strict LVS reading would count against the
# cell; the block is small enough that CTS balances it without them.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# Reproducible by construction: fixed seeds, limits by count (never by seconds).
# OR_SEED: the detailed router's seed (ORFS passes it as `detailed_route -or_seed`; the only
# seed the flow's stages take).
# DETAILED_ROUTE_END_ITERATION: DRT's iteration bound (`-droute_end_iter`; ORFS's default and
# DRT's maximum is 64); a route not at 0 by the bound ends there and the kit DRC of the merged GDS
# reports what is left. flow/block.py records the violations after each iteration (summary.json
# "drt").
# GPL_TIMING_DRIVEN = 0: timing-driven global placement inserts buffers, and not the same ones
# from run to run (flow/route_check.mk measured it); off, as there.
export OR_SEED = 42
export DETAILED_ROUTE_END_ITERATION = 20
export GPL_TIMING_DRIVEN = 0
