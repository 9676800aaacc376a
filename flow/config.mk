# Wake-up sequencer on sky130hd

export DESIGN_NAME = scaler_sequencer
export DESIGN_NICKNAME = scaler_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/scaler_sequencer.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# Repair and report at three corners
# The slow and fast libraries are at -40 C, because at that temperature the cells are slowest at
# 1.60 V and fastest at 1.95 V, the nearest supplies to the 1.62 V and 1.98 V ends of the logic
# supply. Hold is worst at the fast library of 100 C, so that corner is timed as well.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast fast_hot
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FAST_HOT_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Keep the tie cell clear of its neighbours before every legalisation
export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(DESIGN_DIR)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(DESIGN_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/tie_padding.tcl
