# ftr_sar or ftr_bank_sar on sky130hd

FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# Refuse a run without its own folder, so that nothing lands in the kit's
# flow or among the sources.
ifeq ($(strip $(WORK_HOME)),)
  $(error WORK_HOME must name the run folder)
endif
ifeq ($(strip $(PDK_ROOT)),)
  $(error PDK_ROOT is not set)
endif

# top module, ftr_sar (one column) unless the caller names ftr_bank_sar
FLOW_TOP ?= ftr_sar
ifeq ($(filter $(FLOW_TOP),ftr_sar ftr_bank_sar),)
  $(error FLOW_TOP must be ftr_sar or ftr_bank_sar)
endif

export DESIGN_NAME     = $(FLOW_TOP)
export DESIGN_NICKNAME = $(FLOW_TOP)
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/ftr_sar.sv $(PROJECT_DIR)/rtl/ftr_bank_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Slow and fast ends of 1.62 to 1.98 V over -20 to 85 C. At 1.60 V the cells
# are slower at -40 C than at 100 C on this design's worst paths, so the flow
# repairs at the cold end, and flow/run.py times the hot end as well. The
# fastest Liberty is at 1.95 V, so the hold margin also covers 1.98 V.
CELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Repair hold with room for the 5% derate, which the flow does not apply
export HOLD_SLACK_MARGIN = 0.15
export TNS_END_PERCENT   = 100

export OR_SEED   = 42
export NUM_CORES = 2
