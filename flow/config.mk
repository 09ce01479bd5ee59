export DESIGN_NAME = lapis_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/lapis_seq.sv
export SDC_FILE      = $(DESIGN_DIR)/lapis_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The kit's nearest Liberty to ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C)
export LAPIS_LIB_DIR  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LAPIS_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LAPIS_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION       = 55
export CORE_ASPECT_RATIO      = 1
export CORE_MARGIN            = 2
export PLACE_DENSITY_LB_ADDON = 0.2

# REPAIR
# Timing repair after the tree runs in post_cts.tcl, so that the port delays
# can refer to the clock arrival at the registers.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export LAPIS_SDC              = $(SDC_FILE)

# PLACEMENT PADDING
export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL          = $(DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/padding.tcl

export OR_SEED = 7
