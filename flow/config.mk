# Routed flow of the test-mode controller on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sram32x8_tmctl
export DESIGN_NICKNAME = tmctl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sram32x8_tmctl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Map for half a period, the budget of every path between the two clock edges.
# Left alone, the flow reads 7.0 from the SDC as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 3500

# Keep every result in the project's build tree
export WORK_HOME ?= $(PROJECT_DIR)/build/flow

# Run on one thread beside CI's simulations
export NUM_CORES = 1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Slow corner at -40 C, the slower end at 1.60 V, and the fastest fast corner
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair margins
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Write each corner's worst paths once the routed design is timed
# The stock report gives only the worst over both corners, and the bench shows each.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
