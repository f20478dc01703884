# freq_counter on sky130hd, for OpenROAD-flow-scripts

export DESIGN_NAME = freq_counter
export DESIGN_NICKNAME = freq_counter
export PLATFORM = sky130hd

COUNTER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(COUNTER_DIR)/../rtl/freq_counter.sv)
export SDC_FILE = $(COUNTER_DIR)/freq_counter.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners
# These are signoff's default sky130hd corners, wider than the specification's
# slow (1.71 V, -40 C) and fast (1.89 V, 85 C) ones.
CORNER_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CORNER_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CORNER_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
