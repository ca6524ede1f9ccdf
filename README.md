# arutrim_csa

arutrim_csa is analog IP in IHP SG13G2: the trimmed SiGe-HBT charge-sensitive front end of one
channel of a monolithic timing pixel sensor. The detector's charge goes in; a time-of-arrival edge
and a time-over-threshold (ToT) pulse come out on `hit`. A 4-bit trimmed current-mirror feedback,
whose bias a binary-weighted current DAC sets, keeps the ToT of a 1600-electron hit inside a window
around 35 ns over corners and mismatch; a slow servo feeds the HBT's base current, so the mirror
carries no DC current. The blocks are hand-written SPICE on the kit's devices (npn13G2, sg13_lv
MOS, rppd, rhigh, cap_cmim); the trim search is synthesisable SystemVerilog, simulated with the
transistors under ngspice's d_cosim.

Status: see the results below and `signoff/pending`, which CI prints: every row of the
specification is judged at the five corners, the rows marked "extracted layout" on the drawn and
extracted core (csa, fb and trimdac as one cell, `layout/core.py`). The trim search is placed and
routed with the kit's cells at its 500 MHz bench clock (`make flow`, the `flow` bench; the routed
block: `doc/trim_search_routed.png`, from the flow bench's run of commit a91956d). The Verilog-A
model and the datasheet are not built yet.

## Block diagram

```
 detector (bench)   in (npn13G2 base)  +--------------------------+  amp  +------+  din  +------+
 80 fF, 0-100 pA, --------------------| csa: cascode, PMOS load  |-------| sfhp |-------| disc |-- hit
 1600 e pulse        |   +--- Cf -----|                          |   |   +------+       +------+
                     |   |            +--------------------------+   |   follower,   vth --^
          inj --[inj]+   |                                           |   C_hp + rhigh
                     |   +-- fb: s = amp + dV (rppd level shift) ----+   to vbl
                     +------ mirror output (PMOS pair on s) -- ifb --[trimdac]-- t3..t0 <-- trim search
                     +------ DC servo: nulls V(s) - V(in), sources the base current
                             bias (rppd reference, start-up): vpl vcas vnsf vndi vpb iref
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
| trim search | rtl/trim_search.sv | successive approximation on the ToT count; typical ToT in rtl/tot_typical.svh |

## Results

Every figure below is the worst that one whole `signoff run signoff/arutrim_csa.toml` judged over
the three corners (tt; slow: ss, wcs, 1.14 V, -20 C; fast: ff, bcs, 1.26 V, 60 C), the noise rows at
-20 and 60 C at each, and 20 mismatch samples where the row asks. All are on the schematic: no
layout is extracted yet. Jitter is an estimate: the .noise sigma_V at `din` over the slope where the
1600 e edge crosses the threshold.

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

The main job, the sign-off (`make signoff`): it draws the core (`make layout`, KLayout with the kit's
PCells; the GDS is built, never committed), signs the core's layout off (`signoff run
signoff/core.toml`: DRC, LVS, C extraction, one row on the core alone), then the channel
(`signoff run signoff/arutrim_csa.toml`: every row, every corner, every sample, on the extracted
core, and the planted faults):

    make signoff

The tests (pytest on the measuring package, then the same sign-off); CI runs this through `.ci/run`:

    make test

One bench at the typical corner while designing: `make sim-pulse` (or noise, supply, servo, codes,
noisyhit, trim, logic). The trim search's place and route (OpenROAD flow scripts in `$FLOW_HOME`,
`flow/config.mk`; work folders under build/flow, never committed): `make flow`; the `flow` bench
runs it and judges the routed block (slack, the kit's DRC and LVS, antennas). The time of the whole run and its sum of run times are stated with the
results above.

## Tools the project needs

- `signoff`, the sign-off command on this machine (`signoff help`). Its last line is the verdict,
  and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed is on
  `signoff/pending`.
- ngspice 45 with the kit's OSDI models (IHP SG13G2 under `$PDK_ROOT`), KLayout (the core's layout
  script), Icarus Verilog (the trim search under d_cosim, and its own bench), Verilator and Yosys
  (`make rtl`), the OpenROAD flow scripts with OpenROAD and Yosys (`make flow`, `$FLOW_HOME`), the
  kit's KLayout DRC and LVS decks, Python 3 with numpy and pytest.

## Layout of the project

`netlist/` the blocks, the drawn core and the channel; `bench/` the decks, the detector model and the
bench fixture; `arutrim/` the Python that reads ngspice raw files and measures, and the command
benches (trim, codes, noisyhit, flow); `tests/` its pytest cases and the planted faults; `rtl/` the
trim search and its own bench; `flow/` the search's OpenROAD flow configuration and constraints; `layout/` the core's klayout.db script and its picture's generator;
`signoff/` the locked limits copy, the project's configurations (the channel, the core) and `pending`;
`doc/` the review tables (`review.md`, `design_review.rst`), the design failures (`failures.md`), the
results table's generator and the core's picture.
