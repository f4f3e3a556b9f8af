# ----------------------------------------------------------------------------
# config.mk  stock sky130hd flow settings of the calibration controller
# ----------------------------------------------------------------------------

FLOW_DIR  := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT   := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME        = calib_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT)/rtl/calib_ctrl.sv
export VERILOG_TOP_PARAMS = WIDTH 32
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/calib_ctrl.sdc

# repair at both corners of the figures
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# The port buffers are plain buffers. Left to choose, the placer takes a
# delay cell, and the resizer keeps its footprint.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# The flow reads the period from the SDC's text, where a variable holds it.
export ABC_CLOCK_PERIOD_IN_PS = 10000
