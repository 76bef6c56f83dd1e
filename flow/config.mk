export DESIGN_NAME = rodwell_trim
export PLATFORM    = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/rodwell_trim.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair and timing at both ends of the library
# ss at -40 C and ff at -40 C are the slower and the faster of their 1.60 V and 1.95 V pairs
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA  = 0 0 65 65
export CORE_AREA = 5 5 60 60
export PLACE_DENSITY = 0.7

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
