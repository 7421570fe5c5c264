# Our library in an ORFS design on ihp-sg13g2, as `make` builds it (build/gds/) and as char/
# characterizes it (char/lib/), never from a copy: included by each design config of flow/
# (config.mk: csr_block; route_check.mk: make route-check's blocks).
CSR_REPO := $(abspath $(dir $(DESIGN_CONFIG))/..)
CSR_CELLS := $(shell grep -v '^\#' $(CSR_REPO)/cells/library.list)
# The views `make cells` writes; CSR_LEF and CSR_GDS name others (make route-check takes a LEF
# given on its command line, as its tests give a damaged copy).
CSR_LEF ?= $(CSR_REPO)/build/gds/csr_cells.lef
CSR_GDS ?= $(CSR_REPO)/build/gds/csr_cells.gds
export ADDITIONAL_LEFS      = $(CSR_LEF)
export ADDITIONAL_GDS       = $(CSR_GDS)
export ADDITIONAL_LIBS      = $(CSR_REPO)/char/lib/cellstickrouter_typ.lib
# The platform builds LIB_FILES from TYP_LIB_FILES + ADDITIONAL_TYP_LIBS: this one is read.
export ADDITIONAL_TYP_LIBS  = $(CSR_REPO)/char/lib/cellstickrouter_typ.lib
export ADDITIONAL_SLOW_LIBS = $(CSR_REPO)/char/lib/cellstickrouter_slow.lib
export ADDITIONAL_FAST_LIBS = $(CSR_REPO)/char/lib/cellstickrouter_fast.lib
# Hand-instanced only: synthesis and the resizer never choose them.
export DONT_USE_CELLS      += $(CSR_CELLS)
# LVS schematic masters: the kit's CDL and each cell's CDL written from its topology (cells/).
export CDL_FILE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl \
                  $(addprefix $(CSR_REPO)/cells/,$(addsuffix .cdl,$(CSR_CELLS)))

# Fill cells only: the kit's decap_4/8 are CLASS CORE SPACER with transistors, which the flow's
# write_cdl skips (LVS would miss them).
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2
