FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = thuslope_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_DIR)/../rtl/thuslope_seq.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The slow and fast libraries are those nearest the slow_cold (ss, 1.62 V, -40 C) and fast_hot
# (ff, 1.98 V, 125 C) corners of the channel.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

export OR_SEED = 1
