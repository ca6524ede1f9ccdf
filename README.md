# arutrim_csa

arutrim_csa is analog IP in IHP SG13G2: the trimmed SiGe-HBT charge-sensitive front end of one
channel of a monolithic timing pixel sensor. The detector's charge goes in; a time-of-arrival edge
and a time-over-threshold (ToT) pulse come out on `hit`. A 4-bit trimmed current-mirror feedback,
whose bias a binary-weighted current DAC sets, keeps the ToT of a 1600-electron hit inside a window
around 35 ns over corners and mismatch; a slow servo feeds the HBT's base current, so the mirror
carries no DC current. The blocks are hand-written SPICE on the kit's devices (npn13G2, sg13_lv
MOS, rppd, rhigh, cap_cmim); the trim search is synthesisable SystemVerilog, simulated with the
transistors under ngspice's d_cosim.

Status: the whole channel works on transistors at the typical corner and is judged at every corner.
Several limits are not met yet (estimated jitter, ENC at slow 60 C, ToT after trim on some mismatch
samples); the core is not drawn yet. `signoff/pending` lists every open row and part.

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
```

| block | file | what it is |
|---|---|---|
| csa | netlist/csa.spice | npn13G2 common emitter, NMOS cascode, PMOS load, Cf (cap_cmim) |
| fb | netlist/fb.spice | rppd level shift, PMOS mirror feedback (ratio 20), DC servo into `in` |
| trimdac | netlist/trimdac.spice | fixed 17 units plus binary 1 2 4 8, each unit its own instance |
| bias | netlist/bias.spice | V_GS/R rppd reference with a DC-acting start-up, its mirrors |
| sfhp | netlist/sfhp.spice | NMOS source follower, high pass (cap_cmim, rhigh) to `vbl` |
| disc | netlist/disc.spice | PMOS differential stages, inverter to `hit`; hysteresis on the falling edge |
| inj | netlist/inj.spice | Cinj, 2.5 fF |
| arutrim_csa | netlist/arutrim_csa.spice | the channel: wires the blocks |
| trim search | rtl/trim_search.sv | successive approximation on the ToT count; typical ToT in rtl/tot_typical.svh |

## Results

Every figure below is the worst that one whole `signoff run signoff/arutrim_csa.toml` judged over
the three corners (tt; slow: ss, wcs, 1.14 V, -20 C; fast: ff, bcs, 1.26 V, 60 C), the noise rows at
-20 and 60 C at each, and 20 mismatch samples where the row asks. All are on the schematic: no
layout is extracted yet. Jitter is an estimate: the .noise sigma_V at `din` over the slope where the
1600 e edge crosses the threshold.

<!-- results:begin -->
<!-- results:end -->

## Commands

The main job, the sign-off of the channel (every row, every corner, every sample; about 9 minutes on
8 cores):

    make signoff          # signoff run signoff/arutrim_csa.toml

The tests (pytest on the measuring package, then the same sign-off run); CI runs this through
`.ci/run`:

    make test

One bench at the typical corner while designing: `make sim-pulse` (or noise, supply, servo, fbdc,
trim, logic).

## Tools the project needs

- `signoff`, the sign-off command on this machine (`signoff help`). Its last line is the verdict,
  and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed is on
  `signoff/pending`.
- ngspice 45 with the kit's OSDI models (IHP SG13G2 under `$PDK_ROOT`), Icarus Verilog (the trim
  search under d_cosim, and its own bench), Verilator and Yosys (`make rtl`), Python 3 with numpy
  and pytest.

## Layout of the project

`netlist/` the blocks and the channel; `bench/` the decks, the detector model and the bench
fixture; `arutrim/` the Python that reads ngspice raw files and measures, and the trim command
bench; `tests/` its pytest cases and the planted faults; `rtl/` the trim search and its own bench;
`signoff/` the locked limits copy, the project's configuration and `pending`; `doc/` the review
tables (`review.md`, `design_review.rst`) and the design failures (`failures.md`).
