export DESIGN_NAME = vco_ctrl
export PLATFORM = sky130hd
export SYNTH_HDL_FRONTEND = slang

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PDK_ROOT ?= /opt/pdk

export VERILOG_FILES = $(FLOW_DIR)/../../rtl/vco_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The flow repairs only the corners it is given, so both extremes are loaded.
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The stock grid puts met4 and met5 straps every 27 um from 13.6 um, so a 40 um core
# holds one of each.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.35

export NUM_CORES = 1
