# arutrim_csa datasheet

Trimmed SiGe-HBT charge-sensitive front end for one channel of a monolithic timing pixel sensor,
IHP SG13G2 (kit ihp-sg13g2 0.3.0 models under ngspice 45). Detector charge in; a time-of-arrival
(ToA) edge and a time-over-threshold (ToT) pulse out on `hit`. A 4-bit trimmed current-mirror
feedback keeps the ToT of a 1600-electron hit inside +-10 % of 35 ns over the supply and temperature
box and mismatch, after a per-channel trim search (rtl/trim_search.sv).

Every figure here names the run that made it; the table is written by `doc/results.py` from one
whole sign-off (`make signoff`: the core's own configuration, then `signoff run
signoff/arutrim_csa.toml`), the core simulated as extracted from its layout. Jitter is an estimate throughout: the .noise sigma_V
at `din` over the slope where the 1600 e edge crosses the threshold.

## Function

```
 in --[csa: npn13G2 CE, cascode, PMOS load; Cf]-- amp --[sfhp: follower, high pass to vbl]-- din
  |        ^                                       |                                        |
  |        +--[fb: mirror output, s = amp + dV]----+                       vth --[disc]-- hit
  +--[fb: DC servo: sources the HBT base current, nulls V(s) - V(in)]
  +--[inj: Cinj 2.5 fF]-- inj          ifb --[trimdac: 17 + code units of iref]-- t3..t0
  bias: 1 uA V_GS/R reference (vpl vcas vnsf vndi vpb) and the DAC's reference iref (PTAT + base current)
```

A hit of Q electrons on `in` moves `amp` up by Q/Cf_eff (43.6 mV for 1600 e at tt on the extracted
core; Cf_eff is about 7 fF: the 2.1 fF MIM, the mirror's output unit and the wiring). The mirror's
output unit, whose source `s` follows `amp` through a level shift, returns the charge with the
current I_net(code) (1 - exp(-V_SD/U_T)): a nearly constant current while V_SD is over a few U_T,
so ToT grows with the charge and falls with the code. The DC servo feeds the HBT's base current
(17 to 80 nA over corners) into `in`, so the mirror carries no DC current and `amp`'s level is set by
the loop, clear of the load's headroom. The follower and the high pass (R_hp C_hp 1.2 to 2.9 us)
drive the discriminator, which compares `din` with `vth`.

## Ports (the channel, netlist/arutrim_csa.spice)

| port | dir | level | function |
|---|---|---|---|
| vdd | supply | 1.14 to 1.26 V | supply, 70.8 uA at 1.2 V 27 C (row supply_current below) |
| vss | supply | 0 V | ground and substrate |
| in | in | DC 0.72 to 0.81 V (the HBT's V_BE) | detector input: the npn13G2 base; 80 fF detector, 0 to 100 pA leakage drawn |
| inj | in | rest level V_inj, a falling step injects | test charge through Cinj (2.54 fF typ.): about 100 mV for 1600 e, calibrated per die (see Injection) |
| vbl | in | 0.5 V | baseline of `din`, from outside (a shared reference) |
| vth | in | vbl + about 17 mV (tt) | discriminator threshold: `din`'s baseline plus half the 1600 e amplitude at `din` (800 e) |
| t3..t0 | in | CMOS 0 / vdd | trim code, t3 the MSB; from the trim search |
| hit | out | CMOS 0 / vdd, 5 fF load | rises at ToA; its width is ToT; hysteresis on the falling edge (7 to 9 mV) |

The core (csa, fb and trimdac, netlist/core.spice) is the drawn cell. Its pin `ve`, the HBT's
emitter, goes to vss (the channel does it through an ammeter); `s` and `ifb` are inner nodes brought
out so that the benches probe them, and take no connection.

## Operating conditions

| condition | range |
|---|---|
| supply | 1.14 to 1.26 V |
| temperature | -20 to 60 C |
| corners judged | tt (1.2 V, 27 C); slow (ss, wcs, 1.14 V, -20 C); slow_hot (ss, wcs, 1.14 V, 60 C); fast (ff, bcs, 1.26 V, 60 C); fast_cold (ff, bcs, 1.26 V, -20 C) |
| mismatch | 20 fixed-seed samples at each corner where a row asks (the kit's mismatch libraries) |
| detector | 80 fF, leakage 0 to 100 pA, a triangular pulse (0.1 ns rise, 1 ns fall) of 1000 to 8000 e |

## Results

<!-- results:begin -->
(written by doc/results.py from the whole run named here)
<!-- results:end -->

## Curves

Drawn by `doc/plots.py` from the same run's raw files and logs.

- ![pulse](plot_pulse.png) The 1600 e pulse at `amp`, `din` (with `vth`) and `hit`, code 8, tt.
- ![tot against charge](plot_tot_q.png) ToT against charge at codes 0, 8 and 15, tt: the
  transistors and the Verilog-A model (model/arutrim_tot.va).
- ![trim](plot_trim.png) ToT before trim (code 8) and after the search, 20 samples at each corner.
- ![noise](plot_noise.png) Output noise density at `din` and its five largest devices, slow_hot,
  code 0 (the worst corner and code of the noise rows).
- ![layout](core_layout.png) The core's layout (layout/core.py; picture by layout/plot.py).

## Integration notes

**Trim procedure.** After power-up (the channel settles within 50 us, servo bench) the search
(rtl/trim_search.sv) sets the code by successive approximation from t3 down to t0: for each bit it
sets the code, waits a dead time of 25 us (the servo's slowest time constant is 7.9 us, at slow_hot
code 15, 20.1 kHz; a 1600 e hit leaves the baseline within 1.2 % of its amplitude 2 us later, row
baseline_2us, and `ifb` settles to 2 % within 1.6 us of a code step), injects, counts ToT on its clock until `hit` has stayed low 8
clocks, and keeps the bit if the ToT is too long. A final measurement at the found code sets
`in_window` when the count is within +-10 % of 35 ns (16 to 19 counts). Its clock is 500 MHz (one
count is 2 ns): the flow (flow/, OpenROAD with the kit's cells) closes it at the kit's slow Liberty
corner (1.08 V, 125 C) with 64 injections a decision; 1 GHz missed by 1.5 ns there. Each decision sums
N_SUM injections: the transistor bench uses 1 (it has no noise); in a system use 64, since one count
carries about 5 ns rms of ToT noise (logic bench: 50 % of searches end off by more than one LSB with
1, none with 64). A search with N_SUM = 1 takes about 130 us; `done` always rises (every wait
is bounded), and `error` marks a hit that never rose.

**What `hit` means.** `hit` rises when `din` crosses `vth` (ToA) and falls when `din` has come back
below `vth` minus the hysteresis; its width is ToT. One hit gives one pulse (rows hit_single and
noisy_hit_single, the latter with seeded noise sized from .noise). ToT at 1600 e after trim is
within +-10 % of 35 ns by the search's own count; the time-walk correction is calibrated on ToT.

**Bias.** The channel biases itself from `vdd` (bias block: a V_GS/R reference with a start-up that
has no zero-current state, so both a supply ramp and an operating point start it; supply bench and
tests/test_bias_startup.py). The DAC's reference iref rises with temperature (about 49 / 87 / 122 nA at
-20 / 27 / 60 C, tt) so that ToT at code 8 stays within 35.5 to 36.5 ns from -20 to 60 C at tt on
the extracted core (codes bench, row tot_temp). `vbl` and `vth` come from outside; `vth` is set per channel at `din`'s baseline plus
half the 1600 e amplitude there.

**Injection calibration.** Cinj spreads with the kit's capacitor corners (about +-10 %). The trim
bench calibrates the step on `inj` against the amplitude of an ideal 1600 e pulse at `amp` (the
step's amplitude against the pulse's), so the search trims on 1599 to 1621 e at the five corners
(trim bench, q_inj_e). A system does the same once per die with a known charge (a source or a
calibrated pulser).

**Area.** The drawn core (csa, fb, trimdac): 26,363 um2, 112.9 x 233.5 um (signoff/core.toml, lvs
figure core.area_um2, in the run named above); bias, follower, discriminator and injector are not
drawn yet (their wires to the core carry estimated loads: 0.5 fF on `in`, 1 fF on `amp`). The trim
search, placed and routed: a 170.5 x 170.5 um die, 29,077 um2, 624 cells with 64 injections a
decision (flow bench).

![routed search](trim_search_routed.png)
