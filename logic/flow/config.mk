# test_entry on sky130hd through the stock OpenROAD flow (logic/flow.sh)

export DESIGN_NAME = test_entry
export PLATFORM    = sky130hd

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(FLOW_CONFIG_DIR)/../test_entry.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_CONFIG_DIR)/test_entry.sdc

# slow and fast corners, repaired together
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 10 10 90 90

# conb_1 next to some cells breaks npc.2. It gets one site of padding on each side
# before every legalisation.
export PRE_DETAIL_PLACE_TCL             = $(FLOW_CONFIG_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_CONFIG_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(FLOW_CONFIG_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_CONFIG_DIR)/padding.tcl
