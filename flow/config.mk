# haytank-clock control logic on sky130hd, for the stock OpenROAD flow
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pll_logic
export PLATFORM = sky130hd

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraints.sdc

# Adders are left to ABC. The kit's full-adder chain on the window count's
# path left 0.7 ns of setup slack at the slow corner, against 2.9 ns without it.
export ADDER_MAP_FILE :=

# Corners, the slowest and fastest Liberty of the kit
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# Spreading the cells, with two free sites between neighbours, cut the
# router's first-pass violations from 712 to 333 and its CPU time by a third.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 3
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# Pin access once, in the detailed router
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/global_route_first.tcl

# The router's own arguments, with one access point a pin in place of three.
# Pin access then took 39 CPU-seconds in place of 106, and each routing pass
# about half as long, with four passes to no violation in place of five.
export DETAILED_ROUTE_ARGS = -min_access_points 1 -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5

# Slack of each corner, after extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
