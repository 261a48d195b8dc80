FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = ginzq_logic
export DESIGN_NICKNAME = ginzq
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The kit's full and half adder cells ripple at about 1 ns a bit at the slow corner, so
# adders are left to abc, which builds faster carry logic.
export ADDER_MAP_FILE =

# kit corners
HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# a site of padding each side for pin access, and an even spread over the core
export CORE_UTILIZATION ?= 45
export PLACE_DENSITY_LB_ADDON ?= 0.1
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT ?= 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT ?= 1

export HOLD_SLACK_MARGIN ?= 0.15
export SETUP_SLACK_MARGIN ?= 0.05

export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/antenna.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
