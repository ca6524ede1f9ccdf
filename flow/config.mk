# arutrim_csa trim search: OpenROAD-flow-scripts configuration for the kit's standard cells
# (ihp-sg13g2). Run from the project's root with `make flow`; the work folders go under build/flow.
export DESIGN_NAME     = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# SystemVerilog through Yosys's built-in slang front end; the typical ToT comes from the header
export VERILOG_FILES        = $(ROOT_DIR)/rtl/trim_search.sv
export VERILOG_INCLUDE_DIRS = $(ROOT_DIR)/rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(FLOW_DIR)/constraint.sdc

# both corners repaired (signoff help closing: the stock flow repairs one corner)
export CORNERS          = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.10

# a small block: a counter, a comparator, a 4-bit code register
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

# the kit's cell grid and the router's layer adjustment (signoff help closing, ihp-sg13g2)
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# synthesis maps against the slow corner, where the flow must close, for a period shorter than the
# clock's (2 ns): room for the wires and the clock tree
export LIB_FILES = $(SLOW_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 1400
# the bench clock and the typical ToT from the one header that the benches read (constraint.sdc
# states the same period; the flow bench fails when the two differ); a system decides on 64
# injections a step (second review, case 1): the widest sum, the one built
HEADER := $(ROOT_DIR)/rtl/tot_typical.svh
CLK_PS := $(shell sed -n 's/^`define ARUTRIM_CLK_PS \([0-9]*\).*/\1/p' $(HEADER))
TOT_NS := $(shell sed -n 's/^`define ARUTRIM_TOT_TYP_NS \([0-9]*\).*/\1/p' $(HEADER))
export VERILOG_TOP_PARAMS = CLK_PS $(CLK_PS) TOT_TYP_NS $(TOT_NS) N_SUM 64
