# PICXO self-test on sky130hd, ORFS design configuration

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = picxo_selftest
export DESIGN_NICKNAME = picxo_selftest
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/picxo_selftest.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The CTS stage unsets SDC_FILE, so the post-CTS script reads the constraints
# under this name.
export PICXO_SDC = $(SDC_FILE)

# Slow and fast corners, as signoff times sky130hd
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ORFS would take the first period in the SDC (1000 ns) as picoseconds, so
# synthesis gets the clk_xo period here.
export ABC_CLOCK_PERIOD_IN_PS = 62500

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# The output budgets follow the built tree, so the CTS stage skips its own
# repair and the post-CTS script reads the SDC again before repairing.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Tie-cell padding before each legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# Worst slack of each corner in the final metrics
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# Fixed seed, two threads
export OR_SEED = 1
export NUM_CORES = 2
