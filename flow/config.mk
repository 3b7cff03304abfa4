PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = controller
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/controller.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/controller.sdc

# CORNERS
# Slow is below the 1.62 V of VLOGIC at ss and hotter than 70 C. Fast is the
# kit's fastest view, at 1.95 V and -40 C, as no view reaches 1.98 V.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
