# trim_reg through OpenROAD-flow-scripts on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = trim_reg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/trim_reg.sv
export SDC_FILE = $(FLOW_DIR)/trim_reg.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The stock power grid puts TopMetal1 and TopMetal2 straps across the core and
# a ring in the 17.5 um margin, and the straps need a core of at least 54 um a
# side, far more than the register's cells need.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 holds on the clock net too, so the leaves of the
# tree get at most 8 registers each.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# per-corner slack report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
