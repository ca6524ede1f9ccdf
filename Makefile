# arutrim_csa: the main job and the tests.
#   make signoff   the main job: signoff run of the channel (every row, every corner, every sample)
#   make test      the tests: pytest, then the same signoff run
#   make rtl       lint and synthesise the trim search (Verilator, Yosys)
#   make flow      place and route the trim search with the kit's cells (OpenROAD flow scripts in
#                  $FLOW_HOME, flow/config.mk); a fresh run, its work folders under build/flow
CONFIG := signoff/arutrim_csa.toml
PYTHON ?= python3
FLOW_WORK := build/flow
FLOW_CORES ?= 2

.PHONY: signoff test pytest rtl flow sim-% clean

signoff:
	signoff run $(CONFIG)

pytest:
	$(PYTHON) -m pytest -q tests

test: pytest signoff

rtl:
	verilator --lint-only -Wall rtl/trim_search.sv
	yosys -q -p "read_verilog -sv rtl/trim_search.sv; synth -top trim_search; stat"

flow:
	rm -rf $(FLOW_WORK)/results $(FLOW_WORK)/logs $(FLOW_WORK)/reports $(FLOW_WORK)/objects
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK) \
		NUM_CORES=$(FLOW_CORES)

# one bench at the typical corner while designing: make sim-pulse
sim-%:
	signoff sim $(CONFIG) $* --corner tt

clean:
	rm -rf build
