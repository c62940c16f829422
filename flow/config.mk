# ORFS configuration of the back end on sky130hd, run by flow/backend_flow.py
export DESIGN_NAME     = lestrel_backend
export DESIGN_NICKNAME = lestrel_backend
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(LESTREL_ROOT)/rtl/lestrel_backend.sv
export SDC_FILE           = $(LESTREL_ROOT)/flow/lestrel_backend.sdc
export ABC_CLOCK_PERIOD_IN_PS = 5000

# Timing corners
# The slow Liberty nearest 1.71 V and 85 C is ss_100C_1v60, and the fast one nearest 1.89 V
# and -20 C is ff_n40C_1v95, so both are a little pessimistic.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# Timing repair
# The stock flow repairs timing before the port delays know the clock tree, so we repair
# after the tree in POST_CTS_TCL instead, with the SDC sourced again (its name is passed in
# LESTREL_SDC because SDC_FILE is unset by then).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = $(LESTREL_ROOT)/flow/post_cts.tcl
export LESTREL_SDC       = $(SDC_FILE)
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
