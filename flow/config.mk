# ikatrim_logic on sky130hd, for the stock OpenROAD-flow-scripts Makefile
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ikatrim_logic
export DESIGN_NICKNAME = ikatrim_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(RTL_DIR)/ikatrim_logic.sv $(RTL_DIR)/ikatrim_ctrl.sv $(RTL_DIR)/ikatrim_decode.sv
export SDC_FILE = $(FLOW_DIR)/ikatrim_logic.sdc

# The SDC is read again after the tree, when SDC_FILE is no longer set
export IKATRIM_SDC = $(SDC_FILE)

# Corners. At 1.60 V the ss cells are slower cold than hot on this logic (setup slack
# 2.03 ns at -40 C against 2.42 ns at 100 C, routed, 5 % derate), and the ff cells are
# fastest cold at 1.95 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Branch and power drivers, and input buffers in place of the delay cell that buffer_ports picks
export SYNTH_KEEP_MODULES = ikatrim_decode_drive ikatrim_ctrl_enable
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_drivers.tcl
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# Timing repair after the tree, with port budgets from its mean arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/repair_after_tree.tcl
export HOLD_SLACK_MARGIN = 0.05

# Slack by corner
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
