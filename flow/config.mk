# ------------------------------------------------------------------------------------------
# config.mk : ORFS configuration of the dhow_seq sequencer
# ------------------------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = dhow_seq
export DESIGN_NICKNAME = dhow_seq
export PLATFORM        = ihp-sg13g2

# rtl/dhow_seq.sv at its default parameters
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/dhow_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/dhow_seq.sdc
# SDC_FILE is unset after synthesis; the CTS hook reads this one
export SEQ_SDC            = $(FLOW_DIR)/dhow_seq.sdc

# Repair at both corners, hold to 0.1 ns beyond the SDC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.70

# Clock tree: Liberty's fanout limit of 8; repair after the tree, with port budgets from it
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Routing: tracks on the cells' grid, layer adjustment 0.3
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# No decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
