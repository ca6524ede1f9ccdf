# arutrim_csa

arutrim_csa is analog IP in IHP SG13G2: the trimmed SiGe-HBT charge-sensitive front end of one
channel of a monolithic timing pixel sensor. The detector's charge goes in; a time-of-arrival edge
and a time-over-threshold (ToT) pulse come out on `hit`. A 4-bit trimmed current-mirror feedback,
whose bias a binary-weighted current DAC sets, keeps the ToT of a 1600-electron hit inside a window
around 35 ns over corners and mismatch; a slow servo feeds the HBT's base current, so the mirror
carries no DC current. The blocks are hand-written SPICE on the kit's devices (npn13G2, sg13_lv
MOS, rppd, rhigh, cap_cmim); the trim search is synthesisable SystemVerilog, simulated with the
transistors under ngspice's d_cosim.

Status: SIGNOFF OPEN, not signed off: every row of the specification is built and judged, at the
five corners with 20 mismatch samples where a row asks, the rows marked "extracted layout" on the
drawn and extracted core (csa, fb and trimdac as one cell, `layout/core.py`); the rows still missed
are on `signoff/pending`, which CI prints, each with its best figure and attempts. The Verilog-A
model (`model/arutrim_tot.va`) is compared with the transistors at every corner, the trim search is
placed and routed with the kit's cells at its 500 MHz bench clock (`flow/`), and the datasheet is
`doc/datasheet.md`.

## Block diagram

```
 detector (bench)   in (npn13G2 base)  +--------------------------+  amp  +------+  din  +------+
 80 fF, 0-100 pA, --------------------| csa: cascode, PMOS load  |-------| sfhp |-------| disc |-- hit
 1600 e pulse        |   +--- Cf -----|                          |   |   +------+       +------+
                     |   |            +--------------------------+   |   follower,   vth --^
          inj --[inj]+   |                                           |   C_hp + rhigh
                     |   +-- fb: s = amp + dV (rhigh level shift) ---+   to vbl
                     +------ mirror output (PMOS pair on s) -- ifb --[trimdac]-- t3..t0 <-- trim search
                     +------ DC servo: nulls V(s) - V(in), sources the base current
                             bias (rppd reference, start-up; PTAT and base-current iref): vpl vcas vnsf vndi vpb iref
                     [ csa + fb + trimdac: the drawn core, netlist/core.spice, layout/core.py ]
```

| block | file | what it is |
|---|---|---|
| csa | netlist/csa.spice | npn13G2 common emitter (32 uA), NMOS cascode, PMOS load, collector bleed, Cf |
| fb | netlist/fb.spice | level shift, PMOS mirror feedback (ratio 15), DC servo into `in` |
| trimdac | netlist/trimdac.spice | fixed 17 units plus binary 1 2 4 8, each unit its own instance |
| bias | netlist/bias.spice | V_GS/R rppd reference with a DC-acting start-up, its mirrors; the DAC's reference with the temperature slope that ToT needs |
| sfhp | netlist/sfhp.spice | NMOS source follower (13 uA), high pass (cap_cmim, rhigh) to `vbl` |
| disc | netlist/disc.spice | PMOS differential stages, inverter to `hit`; hysteresis on the falling edge |
| inj | netlist/inj.spice | Cinj, 2.5 fF |
| core | netlist/core.spice | csa, fb and trimdac as one drawn cell (layout/core.py), so its extraction holds the routes of `in`, `amp`, `s` and `ifb` |
| arutrim_csa | netlist/arutrim_csa.spice | the channel: wires the blocks |
| trim search | rtl/trim_search.sv | successive approximation on the ToT count at 500 MHz; typical ToT and clock in rtl/tot_typical.svh; placed and routed by flow/ |
| model | model/arutrim_tot.va | Verilog-A (OpenVAF) model of ToT against charge and code, fitted at each corner from block runs by the `model` bench |

## Results

Every figure below is the worst that one whole sign-off (`make signoff`: the core's own
configuration, then `signoff run signoff/arutrim_csa.toml`) judged over the five corners (tt;
slow: ss, wcs, 1.14 V, -20 C; slow_hot: ss, wcs, 1.14 V, 60 C; fast: ff, bcs, 1.26 V, 60 C;
fast_cold: ff, bcs, 1.26 V, -20 C) and 20 mismatch samples where the row asks. The core (csa, fb,
trimdac) is simulated as extracted from its layout (C only, Magic); bias, follower, discriminator
and injector from their schematics, with estimated wire loads to the core. Jitter is an estimate:
the .noise sigma_V at `din` over the slope where the 1600 e edge crosses the threshold.

<!-- results:begin -->
No whole run of this commit's design had finished when it was committed; CI's run is the first
(`doc/results.py RUN` writes this table from a finished run). Figures of runs made on the way, all
on the schematic (`signoff sim` and an unfinished `signoff run -j 8` of commit 9605ac6, 2026-12-22):
ToT at code 8, tt: 37.9 / 36.2 / 36.4 ns at -20 / 27 / 60 C (codes bench; before the new reference
28.1 / 36.6 / 43.4); ToT(0)/ToT(8) 1.37, largest LSB step 4.9 %; searched codes 1 to 15 over 80
mismatch samples at tt, slow, slow_hot and fast, all in the search's window, ToT after trim at most
6.9 % from 35 ns; amplitude 38.9 mV at slow_hot sample 17 (limit 40, pending); estimated jitter
(an estimate) at code 8 at most 108 ps, ENC at most 139 e (slow_hot). Rows not met are on
`signoff/pending`.
<!-- results:end -->

## Commands

The main job, the sign-off: it draws the core (`make layout`: KLayout with the kit's PCells; the GDS
is built, never committed), signs the core off alone (`signoff run signoff/core.toml`: DRC with the
kit's KLayout deck, LVS with Magic and Netgen, C extraction, one row on the core), then the channel
(`signoff run signoff/arutrim_csa.toml`: every row, every corner, every sample, on the extracted
core; the model bench; the trim search's flow; the planted faults):

    make signoff

The tests (pytest on the measuring and fitting package, then the same sign-off); CI runs this
through `.ci/run`:

    make test

While designing: one bench at the typical corner, `make sim-pulse` (or noise, supply, servo, codes,
noisyhit, trim, model, logic, flow); the search's place and route alone, `make flow` (OpenROAD flow
scripts in `$FLOW_HOME`, `flow/config.mk`, work folders under build/flow); the layout pictures,
`make plot`; the results tables of README and datasheet from a finished run, `python3 doc/results.py
RUN [FOLDER]`, and the datasheet's curves, `python3 doc/plots.py RUN [FOLDER]` (matplotlib).

## Tools the project needs

- `signoff`, the sign-off command on this machine (`signoff help`). Its last line is the verdict,
  and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed is on
  `signoff/pending`.
- ngspice 45 with the kit's OSDI models (IHP SG13G2 under `$PDK_ROOT`); OpenVAF (the model);
  KLayout with its Python module (`$PYTHON_EXE`: the core's layout script and pictures; the kit's
  DRC and LVS decks); Magic and Netgen (through signoff); Icarus Verilog (the trim search under
  d_cosim, and its own bench); Verilator and Yosys (`make rtl`); the OpenROAD flow scripts with
  OpenROAD and Yosys (`make flow`, `$FLOW_HOME`); Python 3 with numpy and pytest (matplotlib for the
  datasheet's curves).

## Layout of the project

`netlist/` the blocks, the drawn core and the channel; `bench/` the decks, the detector model and the
bench fixture; `arutrim/` the Python that reads ngspice raw files and measures, and the command
benches (trim, codes, noisyhit, model with its fits, flow); `tests/` its pytest cases and the
planted faults; `model/` the Verilog-A model; `rtl/` the trim search and its own bench; `flow/` the
search's OpenROAD flow configuration and constraints; `layout/` the core's klayout.db script and the
pictures' generator; `signoff/` the locked limits copy, the project's configurations (the channel,
the core) and `pending`; `doc/` the datasheet with its curves and their generators (`plots.py`,
`results.py`), the review tables (`review.md`, `design_review.rst`), the design failures
(`failures.md`) and the layout pictures.
