# Areflip sequencer on the stock OpenROAD flow, sky130hd
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = areflip_sequencer
export DESIGN_NICKNAME = areflip_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/areflip_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/areflip_sequencer.sdc

# Liberty corners just beyond both ends of the converter's supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The setup margin is more than repair reaches on the enable outputs. With 0.2 ns the routed
# block kept 0.17 ns of setup slack at slow, with 0.5 ns it keeps 0.25 ns.
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.5

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5 5 75 75
export PLACE_DENSITY = 0.6
