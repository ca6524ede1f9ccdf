# Design review: the project's answers

The findings R1 to R16 of the design review of the plan (arutrim_csa design review, both tables),
each with the test or run that answers it in this project and its result now. "Full run" is the
whole `signoff run signoff/arutrim_csa.toml` named in the README's results; "sim" is
`signoff sim signoff/arutrim_csa.toml BENCH --corner C` of the same commit. All on the schematic.
The second review's cases are answered in `doc/design_review.rst`.

| id | finding, in short | test or run | result now |
|---|---|---|---|
| R1 | At slow the MOS feedback leaves 30-160 mV above `amp`, under twice the amplitude | `pulse` prints amp_dc_v and amp3200_ratio at every corner (row amp3200_ratio, at least 1.9) | amp DC 0.688 / 0.712 / 0.670 V, ratio 2.19 / 2.07 / 2.22 at tt / slow / fast (full run). The level shift is rhigh (architecture: rppd): 6 um2 instead of 36 um2 on `amp` (fb header) |
| R2 | The base current through the feedback swamps the 3.7 nA discharge | `fbdc`: the mirror's DC current per code at each corner (row mirror_dc, at most 0.5 nA); tests/test_servo_dc.py; planted fault servo_open | 0.071 nA at tt, 0.23 nA at fast (full run); slow: one code's operating point did not converge (pending). The fault is caught |
| R3 | The mirror's gate node `ifb` loses compliance or settles slowly | `fbdc`: ifb at code 15 and its settling after a code step 8 -> 9 | ifb 0.465 V at tt, 0.505 V at fast with code 15; settles to 2% in 4.4 us (tt), 5.2 us (fast) (full run) |
| R4 | A fixed injection step trims on the wrong charge at fast | `trim` calibrates the step against the ideal 1600 e amplitude and prints q_inj_e | q_inj_e 1603 / 1588 / 1624 e at tt / slow / fast; step 101 mV at tt (full run) |
| R5 | The soft knee makes the return at code 0 too long | `pulse` at codes 0-15, both leakages (settle_codes, undershoot_codes); `fbdc` ToT ratios (trim_range_low, trim_lsb) | settle at most 129.8 ns (code 0), undershoot at most 1.7% at tt; ToT(0)/ToT(8) 1.43, LSB step at most 5.2% (full run) |
| R6 | Early reinjection, a pulse that never returns, a wrapping counter, a rising step | `logic` (rtl/tb/tb_trim_search.sv): spread, no fire, never returns, past the counter's range, both code ends, and the dead time as built (every injection at least 5 servo time constants, 23 us, after the last code step or restoring edge); `trim` fails when done never rises; planted faults counter_wrap and dead_time | 30 cases, 0 failures, dead_min_us 25.0 at the 500 MHz clock (`signoff sim ... logic`, commit a91956d); each fault fails logic_cases in a patched copy; done rose in all 63 trim runs (full run, 1 GHz clock, before the clock change). Dead time 25 us, from the servo at slow |
| R7 | Base and servo noise over the charge loop's time constant leave ENC and jitter no margin | `noise` at every corner at -20 and 60 C with its split (base, servo, mirror, leakage, series) | tt: estimated jitter 77.5 / 122.8 ps, ENC 100.9 / 129.6 e (-20 / 60 C); worst 140.7 ps and 154.6 e at slow 60 C; split at tt 60 C: base 68, servo 72, mirror 56, series 62 e; the fast -20 C run stopped (pending). din rise 1.20 / 2.01 ns at tt, over its 1.2 ns budget (full run) |
| R8 | Discriminator offset spreads ToT beyond the trim range | `trim` tot_mid_err_pct over 20 samples at each corner (tot_untrimmed, printed); disc offset on 100 samples (disc header) | untrimmed spread at most 29.8% (slow sample 12); after trim at most 7.1%, all 60 samples in window (full run); disc offset sigma 1.43 mV |
| R9 | A DAC-only model misses the mirror, the knee, the leakage | `model` (Verilog-A, OpenVAF) | not built yet: step 3 (pending: model_verilog_a, arutrim_csa:spec:model_tot) |
| R10 | A self-biased reference can stay off and pass a max-only row | `supply` ramps vdd from 0; every bench's post fails its run when iref or the HBT current is under half its design value; tests/test_bias_startup.py; planted fault bias_no_startup | iref 48.96 nA, HBT 32.13 uA at tt; start-up of the channel 26 us at slow code 15 (servo); the fault is caught (full run) |
| R11 | The supply split leaves no margin | `supply` at tt (row supply_current) | 69.16 uA (limit 75) at tt (full run). Over the architecture's 60 uA plan: the HBT at 32 uA and a 13 uA follower bought the jitter (csa and sfhp headers) |
| R12 | The high pass droops ToT at code 0 | `pulse` and `model` | pulse: ToT at code 0, tt, 46.3 ns (1.26 x code 8's 36.6 ns, with the high pass in the channel); R_hp C_hp 1.88 / 2.86 / 1.18 us (sfhp header); the model is not built yet |
| R13 | An AC-coupled base and a servo on `amp` make a second-order loop | `servo`: loop gain crossover and phase margin at tt, slow, fast, codes 0 and 15 | 32-97 kHz, 68-80 deg in 5 of 6 runs; the slow code 0 run stopped (pending) (full run) |
| R14 | Noise injected at an AC-coupled base counts four times | `noise` split | base shot 41-91 e, servo 51-84 e over the five runs that ran (full run) |
| R15 | A standing current cannot set Cf/g_f | `fbdc` prints g_f per code; `servo` prints Cf/g_f | g_f 129 / 185 / 231 nS at codes 0 / 8 / 15, tt; Cf/g_f 41 ns at code 0, 27 ns at code 15 (tt), about 0.9 x that code's ToT (46.3 and 31.2 ns) rather than the plan's 0.6 x (full run) |
| R16 | No bench exercises the servo or a large charge; the trim run's time | `servo`: start-up, baseline 2 us after 1600 e, recovery after 8000 e; the trim run's clocking and wall time | baseline error at most 1.05%, 8000 e recovered in at most 4.1 us, start-up at most 26 us (5 of 6 runs). Clocking: the 1 GHz bench clock runs inside Icarus and forces no analog time point; the search (130 us simulated) took 11.9 s at tt and 16.9 s at slow (search_wall_s, full run) |
