export PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = adc_ctrl
export DESIGN_NICKNAME = adc_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/adc_ctrl.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# ss at 1.6 V, below the supply's 1.7 V minimum, where the -40 C file is slower than the 100 C one
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6

# timing repair
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# repair after the tree in post_cts.tcl, with the constraints read again on the propagated clock
export SKIP_CTS_REPAIR_TIMING = 1
export FLOW_SDC_FILE = $(SDC_FILE)
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl
