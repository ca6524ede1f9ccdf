# arutrim_csa

arutrim_csa is analog IP in IHP SG13G2: the trimmed SiGe-HBT charge-sensitive front end of one
channel of a monolithic timing pixel sensor. The detector's charge goes in; a time-of-arrival edge
and a time-over-threshold (ToT) pulse come out on `hit`. A 4-bit trimmed current-mirror feedback,
whose bias a binary-weighted current DAC sets, keeps the ToT of a 1600-electron hit inside a window
around 35 ns over corners and mismatch; a slow servo feeds the HBT's base current, so the mirror
carries no DC current. The blocks are hand-written SPICE on the kit's devices (npn13G2, sg13_lv
MOS, rppd, rhigh, cap_cmim); the trim search is synthesisable SystemVerilog, simulated with the
transistors under ngspice's d_cosim.

Status: SIGNOFF OPEN, not signed off (the run named in the results below): every row of the
specification is built and judged, at the five corners with 20 mismatch samples where a row asks,
the rows marked "extracted layout" on the drawn and extracted core (csa, fb and trimdac as one cell,
`layout/core.py`, 26,173 um2, DRC and LVS clean). Every row of the specification is met there.
Still missed, each on `signoff/pending` (which CI prints) with its best figure and attempts: two of
the project's own rows, the model's worst ToT error over 1000 to 8000 e at codes 0, 8 and 15
(18.8 %, own bound 15 %; at 1600 e and code 8 the locked row is met) and the architecture's 1.2 ns
rise budget at `din` (1.28 to 1.48 ns; the estimated jitter it serves is met). The Verilog-A
model (`model/arutrim_tot.va`) is compared with the transistors at every corner, the trim search is
placed and routed with the kit's cells at its 500 MHz bench clock (`flow/`), and the datasheet is
`doc/datasheet.md`.

Release: `signoff run signoff/arutrim_csa.toml --release` on a clean clone of commit 47dd372 (the
design of the run named in the results; 2026-12-22 22:35 UTC, 19.7 min), after the core's own
`signoff run signoff/core.toml --release` (SIGNOFF PASS), ended SIGNOFF FAIL: at a release no item
may be open, and the two pending rows (din_rise, model_tot_range) failed spec with the same figures;
every other row of spec passed, and faults caught 4 of 4.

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
Run: whole sign-off run of 2ab99b4 (make layout, signoff run signoff/core.toml, then signoff run signoff/arutrim_csa.toml; 2026-12-22 21:50 UTC, 20.0 min, 8,041 core-seconds (user + sys) on 8 cores). Generated by doc/results.py from that run's logs and report.json;
'error' is a row with a run that printed no figure; 'pending' marks a row on signoff/pending.

| row | limit | worst (or range) | where | runs with a figure | verdict |
|---|---|---|---|---|---|
| estimated jitter at 1600 e (an estimate), code 8 | max 150 ps | 130.4 ps | slow_hot | 5 of 5 | pass |
| ENC from .noise, code 8 | max 160 e | 139.5 e | slow_hot | 5 of 5 | pass |
| CSA output amplitude, 1600 e, 20 samples | min 40 mV | 44.17 mV | slow_hot_sample_16 | 105 of 105 | pass |
| ToT after trim, distance from 35 ns, 20 samples | max 20 % | 6.22 % | slow_hot_sample_15 | 105 of 105 | pass |
| ToT at code 8 before trim, distance from 35 ns (printed) | printed % | 22.4 % | slow_sample_19 | 105 of 105 | stretch |
| undershoot, every code, both leakages, tt | max 10 % | 1.705 % | tt_code_0_ileak_1e-10 | 32 of 32 | pass |
| return to 5%, every code, both leakages, tt | max 200 ns | 123.9 ns | tt_code_0_ileak_1e-10 | 32 of 32 | pass |
| undershoot at the searched code | max 10 % | 2.672 % | fast_cold | 5 of 5 | pass |
| return to 5% at the searched code | max 200 ns | 151.6 ns | fast_cold | 5 of 5 | pass |
| supply current, 1.2 V 27 C | max 75 uA | 70.73 uA | tt | 1 of 1 | pass |
| model ToT against the transistors | max 10 % | 5.846 % | fast_cold | 5 of 5 | pass |
| 3200 e / 1600 e amplitude (R1) | min 1.9  | 1.995 | slow | 5 of 5 | pass |
| hit pulses per 1600 e hit (case 3) | max 1  | 1 | fast | 5 of 5 | pass |
| estimated jitter at 1600 e (an estimate), codes 0 and 15 (R18) | max 150 ps | 135.3 ps | slow_hot_code_0 | 10 of 10 | pass |
| ENC from .noise, codes 0 and 15 (R18) | max 160 e | 143.8 e | slow_hot_code_0 | 10 of 10 | pass |
| hit pulses per hit, 20 noisy hits (case 3) | max 1  | 1 | slow_hot | 2 of 2 | pass |
| noisy hits without a hit pulse (case 3) | max 0  | 0 | slow_hot | 2 of 2 | pass |
| hit pulses from noise alone (case 3) | max 0  | 0 | slow_hot | 2 of 2 | pass |
| rise at din (R7 budget) | max 1.2 ns | 1.478 ns | slow_hot | 5 of 5 | fail, pending |
| operating point against the supply ramp (case 4) | max 5 % | 0.005414 % | slow_hot_code_15 | 10 of 10 | pass |
| servo crossover, codes 0 and 15 (R13) | min 20 and max 200 kHz | 22.08 to 188.6 kHz | slow_hot_code_15, fast_cold_code_0 | 10 of 10 | pass |
| servo phase margin, codes 0 and 15 (R13) | min 60 deg | 61.32 deg | fast_cold_code_0 | 10 of 10 | pass |
| start-up after the supply ramp (R10, R16) | max 50 us | 40.34 us | slow_hot_code_15 | 10 of 10 | pass |
| baseline error 2 us after 1600 e (R16) | max 2 % | 1.094 % | slow_code_0 | 10 of 10 | pass |
| recovery after 8000 e (R16, R23) | max 5 us | 4.29 us | slow_code_0 | 10 of 10 | pass |
| mirror DC current, codes 0 and 15 (R2, R15) | max 0.5 nA | 0.2917 nA | fast_code_15 | 10 of 10 | pass |
| ToT(0) / ToT(8) from transients, -20 / 27 / 60 C (R5, R24) | max 1.5  | 1.326 | tt_temp_60 | 3 of 3 | pass |
| ToT(15) / ToT(8) from transients (printed) | printed  | 0.8667 | tt_temp_-20 | 3 of 3 | stretch |
| ToT step of one LSB from transients (R5, R24) | max 6 % | 5.035 % | tt_temp_60 | 3 of 3 | pass |
| ToT at code 8, tt, -20 / 27 / 60 C (R17) | min 31.5 and max 38.5 ns | 33.35 to 36.98 ns | tt_temp_60, tt_temp_-20 | 3 of 3 | pass |
| searched code at each nominal corner (R17) | min 2 and max 13  | 2 to 11 | slow_hot, slow | 5 of 5 | pass |
| the search's own in_window, 20 samples | min 1  | 1 | fast | 105 of 105 | pass |
| search logic bench failures (R6) | max 0  | 0 | tt | 1 of 1 | pass |
| searches off by more than an LSB, 5 ns rms, 64 a decision (case 1) | max 10 % | 0 % | tt | 1 of 1 | pass |
| the search's routed setup slack, slow Liberty corner | min 0 ns | 0.12 ns | tt | 1 of 1 | pass |
| the search's routed hold slack, fast Liberty corner | min 0 ns | 0.08 ns | tt | 1 of 1 | pass |
| the search's routed layout, the kit's DRC deck | max 0  | 0 | tt | 1 of 1 | pass |
| the search's router DRC | max 0  | 0 | tt | 1 of 1 | pass |
| the search's antenna violations | max 0  | 0 | tt | 1 of 1 | pass |
| the search's routed layout, the kit's LVS | max 0  | 0 | tt | 1 of 1 | pass |
| the search's die area (printed) | printed um2 | 2.908e+04 um2 | tt | 1 of 1 | stretch |
| model ToT, worst of 1000-8000 e at codes 0, 8, 15 (case 2) | max 15 % | 18.78 % | fast | 5 of 5 | fail, pending |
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
