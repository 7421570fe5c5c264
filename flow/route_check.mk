# make route-check's blocks on ihp-sg13g2 (flow/route_check.py writes each block's inputs into
# its run folder RC_DIR: netlist, placement plan, areas in block.mk). One block alone, from the repository:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/route_check.mk \
#        RC_DIR=$PWD/build/route-check/static WORK_HOME=$PWD/build/route-check/static NUM_CORES=2 route
include $(dir $(DESIGN_CONFIG))csr_lib.mk
include $(RC_DIR)/block.mk

export DESIGN_NICKNAME = route_check
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(RC_DIR)/$(DESIGN_NAME).v
export SDC_FILE        = $(DESIGN_DIR)/route_check.sdc
export PLACE_DENSITY   = 0.60

# The block's five ports on the top and bottom edges: on the left and right ones the Metal1 rails
# reach the power ring through via stacks next to the pins, a spacing DRT cannot repair (a
# marker on no cell, left after every iteration).
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# The instances under test: placed and fixed by the plan before global placement.
export POST_FLOORPLAN_TCL = $(DESIGN_DIR)/route_check_place.tcl
export RC_PLAN            = $(RC_DIR)/plan.txt

# Routing is what is measured: no timing or antenna repair, the same for the kit reference block.
# Timing-driven global placement is off too: its repair_design inserts buffers, and not the same
# ones from run to run (two runs of one static block on identical inputs placed 1712 and 1713
# instances, 2026-12-17), which moved DRT's markers per iteration.
export GPL_TIMING_DRIVEN       = 0
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR     = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# Detailed route bounded by count: a fixed seed, at most RC_ITERATIONS iterations, DRT's marker
# report after every iteration (5_route_drc.rpt-<i>.rpt beside the final 5_route_drc.rpt). These
# are ORFS's own detailed-route arguments on this platform with the report step set to 1, and
# -no_pin_access: detailed route takes the access points global route's pin_access stored (no
# instance moves in between), instead of computing them a second time.
export OR_SEED                      = 1
export DETAILED_ROUTE_END_ITERATION = $(RC_ITERATIONS)
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter $(DETAILED_ROUTE_END_ITERATION) \
                             -drc_report_iter_step 1 -no_pin_access -verbose 1
