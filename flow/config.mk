# Kudra logic through the stock OpenROAD flow; flow/run.tcl passes FLOW_BUILD and writes its hooks there

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
FLOW_BUILD ?= $(PROJECT_ROOT)/build/flow
HOOKS := $(FLOW_BUILD)/hooks

export DESIGN_NAME = kudra_logic
export PLATFORM = ihp-sg13g2

# design
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
# ABC is timed at the core period, since only the gearbox runs on CLK200. The
# platform would read the first -period of SDC_FILE, which is empty here.
export ABC_CLOCK_PERIOD_IN_PS = 10000
export ABC_AREA = 1

# The SDC names the core clock's root buffer, which the synthesis hook adds. The
# flow starts from an empty SDC, and the hook reads ours once the buffer is in.
export SDC_FILE = $(HOOKS)/empty.sdc
export LOGIC_SDC = $(FLOW_DIR)/constraint.sdc
export PRE_SYNTH_TCL = $(HOOKS)/core_clock_root.tcl

# corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# A small setup margin, since the flow times both corners in one session and
# run.tcl then times each corner alone (doc/notes/flow-word-setup.md).
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
# The power ring's via stacks reach down to Metal1 at every row. With the
# platform's 17.5 um margin the outer ring lies 1.3 um inside the die edge,
# beside the pins, and the router spent a dozen passes on one pin next to a stack.
export CORE_MARGIN = 25
export PLACE_DENSITY = 0.6
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
# The timer aborts in timing-driven global placement on this design (RequiredCmp assertion).
export GPL_TIMING_DRIVEN = 0
export MAKE_TRACKS = $(HOOKS)/make_tracks.tcl
export FASTROUTE_TCL = $(HOOKS)/fastroute.tcl
export POST_GLOBAL_ROUTE_TCL = $(HOOKS)/antenna_margin.tcl

# clock tree, with timing repaired once the port budgets follow the tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HOOKS)/post_cts.tcl

# route and finish, with fillers but no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export SKIP_REPORT_METRICS = 1
