# arutrim_csa: the main job and the tests.
#   make signoff   the main job: signoff run of the channel (every row, every corner, every sample)
#   make test      the tests: pytest, then the same signoff run
#   make rtl       lint and synthesise the trim search (Verilator, Yosys)
CONFIG := signoff/arutrim_csa.toml
PYTHON ?= python3

.PHONY: signoff test pytest rtl sim-% clean

signoff:
	signoff run $(CONFIG)

pytest:
	$(PYTHON) -m pytest -q tests

test: pytest signoff

rtl:
	verilator --lint-only -Wall rtl/trim_search.sv
	yosys -q -p "read_verilog -sv rtl/trim_search.sv; synth -top trim_search; stat"

# one bench at the typical corner while designing: make sim-pulse
sim-%:
	signoff sim $(CONFIG) $* --corner tt

clean:
	rm -rf build
