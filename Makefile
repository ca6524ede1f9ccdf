# arutrim_csa: the main job and the tests.
#   make signoff   the main job: draws the core (make layout), signs it off alone (signoff/core.toml:
#                  DRC, LVS, extraction, one row), then the channel on the extracted core (every row,
#                  every corner, every sample)
#   make test      the tests: pytest, then the same sign-off
#   make layout    the core's GDS, build/layout/core.gds (KLayout with the kit's PCells; never committed)
#   make plot      doc/core_layout.png and doc/trim_search_routed.png from the GDS of make layout
#                  and make flow
#   make rtl       lint and synthesise the trim search (Verilator, Yosys)
#   make flow      place and route the trim search with the kit's cells (OpenROAD flow scripts in
#                  $FLOW_HOME, flow/config.mk); a fresh run, its work folders under build/flow
CONFIG := signoff/arutrim_csa.toml
PYTHON ?= python3
FLOW_WORK := build/flow
FLOW_CORES ?= 2
# a Python with the klayout module (the machine's $PYTHON_EXE)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_GDS := build/layout/core.gds

.PHONY: signoff test pytest rtl flow layout plot sim-% clean

signoff: layout
	signoff run signoff/core.toml
	signoff run $(CONFIG)

layout: $(CORE_GDS)

$(CORE_GDS): layout/core.py
	mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp $(KLAYOUT_PYTHON) layout/core.py $@

plot: $(CORE_GDS)
	$(KLAYOUT_PYTHON) layout/plot.py $(CORE_GDS) doc/core_layout.png
	$(KLAYOUT_PYTHON) layout/plot.py $(FLOW_WORK)/results/ihp-sg13g2/trim_search/base/6_final.gds \
		doc/trim_search_routed.png 480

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
sim-%: layout
	signoff sim $(CONFIG) $* --corner tt

clean:
	rm -rf build
