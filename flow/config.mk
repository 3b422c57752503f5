FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = chanctl
export DESIGN_NICKNAME = chanctl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/chanctl.sv
export SDC_FILE           = $(FLOW_DIR)/chanctl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The kit has no views at 1.62 or 1.98 V. The 1.8 V-class corners nearest the channel's
# supply range are taken: ss at 1.60 V (20 mV under its floor) and ff at 1.95 V, the
# fastest 1.8 V-class view, which is 30 mV short of 1.98 V. The 5 % early derate is taken
# to cover that.
# Their 100 C and -40 C bracket the 0 to 70 C range.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# flow/run times the routed design one corner at a time, extracted again with the
# kit's maximum RC at the slow corner and its minimum RC at the fast one
RCX_DIR = $(PDK_ROOT)/sky130A/libs.tech/openlane

export SLOW_RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.min.calibre

export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65
