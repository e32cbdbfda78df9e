# keyread_ctrl through the stock flow on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = keyread_ctrl
export DESIGN_NICKNAME = keyread_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/keyread_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)/keyread_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# At 1.6 V the cold ss table is slower than the hot one, and it sits next to the specification's
# ss corner (1.62 V, -40 C). The typical corner is only there for the final power report.
export CORNERS = slow fast typical
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYPICAL_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export NUM_CORES = 2
