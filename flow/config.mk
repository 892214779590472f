# pll_ctrl on sky130hd

export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = sky130hd

FLOW_SOURCE := $(realpath $(dir $(DESIGN_CONFIG)))

# sources and constraints
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_SOURCE)/../rtl/*.sv))
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Map adders after synthesis instead of in ABC, because ABC turns them into slow ripple chains on sky130hd.
export SYNTH_ARGS = -noabc

# slow and fast library corners
LIBRARY_DIR           = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Repair setup and hold with some margin, which routing then takes back.
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# Repair after the tree once the constraints have been read again on it. SDC_FILE is gone by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_SOURCE)/post_cts.tcl
export PLL_CTRL_SDC           = $(SDC_FILE)

# Report the worst slack of each corner, which the final metrics merge.
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/corner_report.tcl

# The router's seed is the flow's only seed.
export OR_SEED ?= 1
