# Design review: the project's answers

The findings of the design review (arutrim_csa design review: R1 to R16 on the plan, R17 to R25 on
the first whole channel, R26 to R30 on the signed-off channel; R26, R28 and R29 are not answered yet), each with the test or run that answers it in this project and its result
now. "Full run" is the whole sign-off named in the README's results (five corners, 20 mismatch
samples where a row asks, the core extracted from its layout); "sim" is `signoff sim
signoff/arutrim_csa.toml BENCH --corner C` of the same design. The second review's cases are
answered in `doc/design_review.rst`.

| id | finding, in short | test or run | result now |
|---|---|---|---|
| R1 | At slow the MOS feedback leaves 30-160 mV above `amp`, under twice the amplitude | `pulse` prints amp_dc_v and amp3200_ratio at every corner (row amp3200_ratio, at least 1.9) | amp DC 0.650 (slow_hot) to 0.749 V (fast_cold); ratio at least 1.996 (slow) (full run). The level shift is rhigh (architecture: rppd), 1 uA through 74 kOhm: less capacitance and less load on `amp` (fb header) |
| R2 | The base current through the feedback swamps the 3.7 nA discharge | `servo`: the mirror's DC current g_f U_T (1 - exp(-V_SD/U_T)) at the operating point, codes 0 and 15, every corner (row mirror_dc, at most 0.5 nA); tests/test_servo_dc.py; planted fault servo_open | at most 0.30 nA (fast, code 15) (full run); the full run did not judge the fault, since pytest was missing (CI's run judges it) |
| R3 | The mirror's gate node `ifb` loses compliance or settles slowly | `codes`: ifb's settling after the code steps 8 -> 9 inside one transient | 1.32 / 4.09 / 4.23 us to 2 % at -20 / 27 / 60 C, tt (full run), against the search's 25 us dead time |
| R4 | A fixed injection step trims on the wrong charge at fast | `trim` calibrates the step against the ideal 1600 e amplitude and prints q_inj_e | q_inj_e 1599 to 1607 e at the five corners (full run) |
| R5 | The soft knee makes the return at code 0 too long | `pulse` at codes 0-15, both leakages, tt (settle_codes, undershoot_codes); `codes` ToT per code from transients (trim_range_low, trim_lsb) | every code returns within 200 ns (at most 126.9 ns) and undershoots under 10 % (at most 1.8 %) (full run, rows met); ToT(0)/ToT(8) 1.28 to 1.34, largest LSB step 5.28 % at 60 C (full run) |
| R6 | Early reinjection, a pulse that never returns, a wrapping counter, a rising step | `logic` (rtl/tb/tb_trim_search.sv): spread, no fire, never returns, past the counter's range, both code ends, the dead time as built; `trim` fails when done never rises; planted faults counter_wrap and dead_time | 30 cases, 0 failures; both faults are caught; done rose in all 110 trim runs (full run). Dead time 25 us |
| R7 | Base and servo noise over the charge loop's time constant leave ENC and jitter no margin | `noise` at every corner, codes 0, 8 and 15, with its split (base, servo, mirror, leakage, series on the schematic; base, core, leakage, series on the extracted core, whose devices the extraction renumbers) | worst at slow_hot code 0: estimated jitter 136.7 ps, ENC 150.3 e (limits 150, 160); split there: base 95, core (servo and mirror) 98, series 63 e. din rise 1.34 to 1.48 ns at code 8, over the 1.2 ns budget (pending) (full run) |
| R8 | Discriminator offset spreads ToT beyond the trim range | `trim` tot_mid_err_pct over 20 samples at each corner (tot_untrimmed, printed); disc offset on 100 samples (disc header) | untrimmed spread at most 34.4 % (full run); after trim at most 10.9 % (tot_trimmed met), every sample but slow sample 20 in the search's window (trim_in_window fails there, pending) (full run); disc offset sigma 1.43 mV |
| R9 | A DAC-only model misses the mirror, the knee, the leakage | `model` (Verilog-A, OpenVAF): I_net per code from DC runs of the core and bias, the knee, the gate node's relaxation, the servo's path, fitted at each corner | 1600 e, code 8: 2.3 to 7.1 % at the five corners against the extracted core (model_tot met); worst over 1000 to 8000 e and codes 0, 8, 15: 16.2 to 23.9 % (pending, model_tot_range) (full run). The block runs are runs of the core (csa, fb, trimdac as drawn) and bias, the mirror and the servo told apart by the bench's source currents |
| R10 | A self-biased reference can stay off and pass a max-only row | `supply` ramps vdd from 0; every bench's post fails its run when iref or the HBT current is under half its design value; tests/test_bias_startup.py; planted fault bias_no_startup | iref 67.6 nA, HBT 29.2 uA at tt; start-up at most 39.8 us (slow_hot, code 15; row startup, at most 50) (full run); the full run did not judge the fault, since pytest was missing (CI's run judges it) |
| R11 | The supply split leaves no margin | `supply` at tt (row supply_current) | 69.4 uA (limit 75) at tt (full run). Over the architecture's 60 uA plan: the HBT at 29.2 uA (tt, full run) and a 13 uA follower bought the estimated jitter (csa and sfhp headers) |
| R12 | The high pass droops ToT at code 0 | `codes` and `model` | ToT at code 0 43.21 ns, 1.32 x code 8's 32.82 ns at tt, with the high pass in the channel (full run); the model carries the follower's gain and the high pass's time constant from block runs |
| R13 | An AC-coupled base and a servo on `amp` make a second-order loop | `servo`: loop-gain crossover and phase margin at every corner, codes 0 and 15 (rows servo_crossover 20 to 200 kHz, servo_margin at least 60 deg) | crossover 36.2 kHz (slow_hot, code 15) to 135.5 kHz (fast_cold, code 0), phase margin at least 66.3 deg (fast_cold, code 0) (full run) |
| R14 | Noise injected at an AC-coupled base counts four times | `noise` split | base shot 33 to 95 e over corners and codes; servo and mirror together (core) 98 e at each code at slow_hot (full run) |
| R15 | A standing current cannot set Cf/g_f | `servo` prints g_f and Cf from .ac | g_f 131.4 / 231.4 nS at codes 0 / 15, tt; Cf/g_f 50.8 ns at code 0, 31.5 ns at code 15 (full run), about 1.18 x and 1.12 x that code's ToT rather than the plan's 0.6 x |
| R16 | No bench exercises the servo or a large charge; the trim run's time | `servo`: start-up, baseline 2 us after 1600 e, recovery after 8000 e; the trim run's clocking and wall time | start-up at most 39.8 us, baseline error 2 us after 1600 e at most 1.24 %, 8000 e recovered within 4.94 us (full run). Clocking: the 500 MHz bench clock runs inside Icarus and forces no analog time point; the search and the final pulse took 47.4 s on average, 85.8 s at most (search_wall_s, full run) |
| R17 | The trim range is spent by temperature alone | `codes`: ToT at code 8 over -20, 27, 60 C at tt (row tot_temp, 31.5 to 38.5 ns); `trim` at five corners, 20 samples (tot_trimmed, trim_in_window), the searched code of each nominal corner (trim_code, 2 to 13) | the DAC's reference has the temperature slope that ToT needs (bias: a PTAT current less V_BE over rhigh): ToT at code 8 33.38 / 32.82 / 33.44 ns at -20 / 27 / 60 C; searched codes 5 (fast) to 9 (slow, slow_hot) at the nominal corners; tot_trimmed met at every corner and sample (at most 10.9 %), every sample but slow sample 20 in the search's window (trim_in_window fails there, pending) (full run) |
| R18 | Jitter and ENC are judged at code 8 only | rows jitter_codes and enc_codes at codes 0 and 15, every corner; the split | code 0 is the worst: estimated jitter (an estimate) 136.7 ps and ENC 150.3 e at slow_hot, against 129.0 ps and 142.5 e at code 8 (full run). The servo's share is not parted from the mirror's on the extracted core; on the schematic the servo gave 59.9 against base 74.7 e at slow_hot code 8 (whole run of 3d95415, schematic) |
| R19 | Margins before layout; coupling from `in` adds to Cf | `noise` and `pulse` on the extracted core | estimated jitter (an estimate) 136.7 ps, ENC 150.3 e at the worst corner and code (limits 150, 160); amplitude at least 47.5 mV (fast sample 18; limit 40) (full run). The core's wiring: `in` 5.8 fF (to `amp` 0.26, to `s` 0.19 fF), `amp` 5.4 fF (the full run's extraction of the core); the level shift's load on `amp` halved (doc/failures.md, 'Amplitude at slow_hot (lead)') |
| R20 | The extracted core must hold the routes of `in`, `amp`, `s`, `ifb` | `layout/core.py` draws csa, fb and trimdac as one cell; `signoff run signoff/core.toml`: DRC, LVS, C extraction, one row | DRC and LVS clean, 26,252 um2 (core.area_um2, the core's run of the full run); the benches simulate the extracted core |
| R21 | selft=0 on the schematic HBT, the kit's default on the extracted one | the schematic HBT carries the kit's default (self-heating on); the extracted `npn13g2 nx=1` takes the same default | both alike; every run of the full run completed with self-heating |
| R22 | Runs stop in the simulator | the whole run: no run without a figure; benches start from the operating point, only start-up rows ramp; the threshold steps in after an operating point solved with the discriminator idle | every run of the full run gave its figures (doc/failures.md, 'Sign-off run of 9ddfa09') |
| R23 | recovery_8000e misses at slow_hot | `servo` at all five corners | at most 4.94 us (slow_hot, code 0; at most 5) (full run) |
| R24 | The trim range read from DC currents | `codes`: ToT per code from one transient at each code | ToT(0)/ToT(8) 1.28 to 1.34, ToT(15)/ToT(8) 0.85 to 0.87, LSB step at most 5.28 % (full run) |
| R25 | The drift split by mechanism; keep `ifb`'s capacitance drawn | `codes` at a fixed code over -20, 27, 60 C; the extracted core holds `ifb`'s wiring (69.9 fF, 30.6 fF of it to ground); `model` carries the gate node | ToT at code 8 within 32.82 to 33.44 ns over temperature on the extracted core (full run); the extraction moved it 10 % longer at first, cured by the reference's magnitude, then the level shift's change 11 % shorter, cured by the reference again (doc/failures.md, 'The extracted core', 'Amplitude at slow_hot (lead)') |
| R27 | The supply row read at tt alone; 76.2 uA at fast, 1.2 V 27 C | `supply` at tt, slow and fast (locked row supply_current) and at slow MOS against fast passives and fast rppd alone (own row supply_crossings), all at 1.2 V 27 C; the bleed is a PMOS source degenerated by rppd, and the 1 uA lines hold over the resistor corners | at most 69.43 uA over tt, slow and fast, 69.97 uA at the crossings (full run) |
| R30 | The trim reserve at the ends is thin, and a crossing of the corners ends at code 0 | `trim` at four crossings of transistors against passives (own rows tot_trimmed_crossings, trim_code_crossings); iref is a PTAT current less V_BE over rhigh, with no base-current share | nominal codes 5 to 9 at the five corners; at the crossings ToT after trim at most 4.60 %, codes up to 15 (cross_slow_cold) (full run). The review's row on the reserve against 3 sigma is not built |
