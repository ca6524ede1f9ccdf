# Design failures

One note a failure met while designing: what failed, its cause, the fix. Runs named are block decks
of the first cut (not committed; their figures are restated in the block's header) or signoff runs.

## disc (first cut)
- **Delay of 16 ns at 5 mV overdrive.** A pair with a mirror load, a gain stage and an inverter: the
  -20 mV pre-step pinned the high-gain node at a rail, and 5 mV of overdrive recharged it with about
  0.3 uA. Fix: low-gain stages with rhigh loads, so no node rests at a rail.
- **Delay of 8 ns.** A 4 um wide second-stage pair loaded the first stage's output through its Miller
  capacitance. Fix: small later stages and a low-trip NMOS stage after the single-ended node: 4.7 ns
  at tt. Still over the architecture's 3 ns budget (open, see doc/review.md).
- **Hysteresis of 13 mV.** A 1 uA hysteresis current. Fix: a 3 um long source, about 0.35 uA: 7.6 mV.
- **Wider loads did not lower the offset.** 1 um wide rhigh loads gave 2.43 mV sigma with resistor
  mismatch (1.85 mV MOS only) on 20 samples and a slower 4.95 ns delay; reverted.

## csa and fb (first cut)
- **Servo offset of 10 mV.** The servo's lv NMOS output mirror at a few nA had an output resistance of
  about 3 V / I, so the integrator's gain was low; at fast the NMOS V_GS at nA fell below 4 U_T, leaving
  2.4 to 6.5 mV. Fix: an npn13G2 mirror: at most 0.22 mV at every corner.
- **Amplitude of 31 mV (effective Cf 8 fF).** Two parasitic paths from s to `in`: 1u/4u mirror units
  (2.8 fF of gate-drain capacitance) and the servo pair coupling s into `in`. Fix: 0.5u/2u mirror units,
  an RC low-pass on the pair's s input, a tail capacitor and a smaller cap_cmim.
- **0.9 mV more offset at fast.** A 16 um2 NMOS gate used as the filter capacitor leaked 0.9 nA. Fix: a
  cap_cmim.
- **Servo crossover of 273 kHz.** 7% undershoot and code 0 settling failed. Fix: less tail current, and
  the integrator capacitor split between vdd and vss to keep the start-up short.
- **The level shift's rppd loaded amp.** Fix: dV cut to 70 mV (still 3.2x the amplitude of room at slow).
- **Servo output noise over its budget (open).** A long-channel or degenerated PMOS at 20 to 50 nA is not
  quiet from 0.1 to 10 MHz: its own channel capacitance (non-quasi-static noise) and gate noise show there.

## bias and trimdac (first cut)
- **Beta-multiplier spread -30% / +34%.** It is PTAT and follows rppd's spread. Fix: a V_GS/R reference
  with M1 at l = 15u, whose falling V_GS cancels rppd's spread: -3% / +1%.
- **Start-up latched off.** The strong start-up device pulled vpb to 0.06 V and starved M2: a stable
  stuck state at slow. Then a detector on a downstream node switched the start-up off on the supply
  ramp before the core had started. Fix: inject into the core's node d, with a detector that copies the
  core current; no zero-current DC solution is left.
- **Core oscillation near 50 MHz.** Fix: a 1 pF gate capacitor on node d (0.18 to 0.30 MHz crossover,
  about 90 deg).
- **Mirror copies 16% off.** Unequal drain voltages at l = 1u. Fix: level shifts and a cascode, so each
  copy sees its diode's drain voltage.
- **DAC output moved 20% from ifb 0.25 to 0.9 V.** Fix: a self-cascoded unit.
- **A series NMOS switch leaked part of I_u.** The unit's gate line sits at 60 mV at fast. Fix: steering,
  with every off switch at V_GS <= -0.25 V.

## Integration of the channel
- **HBT V_CE of 0.32 V.** bias gave vcas = V_GS + 0.40 V while the csa's cascode needs V_GS + 0.50 V.
  Fix: XRCAS from 800u to 1000u.
- **ToT at code 8, tt, of 41.9 ns.** The mirror ratio K = 24 together with the disc's hysteresis (its
  falling threshold is 7.6 mV lower) made ToT 20% long. Fix: K = 20: 36.1 ns (trim bench, tt).
- **pulse bench read 115 mV for 1600 e.** The post took the peak over the whole record, which holds the
  3200 e hit too. Fix: the 1600 e figures are read before the 3200 e hit.
- **fbdc read g_f as -1.5 nS.** PSP's ids operating-point value is the channel current's magnitude
  whatever its direction, so +-1 mV differences cancelled. Fix: signs from the applied V(s) - V(in):
  82 nS at code 0, tt (I_net / U_T = 85 nS).
- **noise bench: threshold never set.** `meas avg` over 15 ns found no time point at a 20 ns maximum step.
  Fix: the baseline for vth is read at one time.
- **servo bench failed at slow, code 15.** The transient's operating point at vdd = 0 did not converge
  ('timestep too small'). Fix: ramp transients start from a zero state (uic), as a supply would.
- **Co-simulation 'time reversal'.** When ngspice rejects a step after Icarus has moved on, Icarus cannot go
  back; an input edge inside that interval reaches the search late. The trim bench now reads each
  interval and fails the run only if a hit edge falls inside one longer than one clock (none has).
- **noise bench stopped at fast, -20 C ('timestep too small' in an npn13G2 at 0.77 us).** A 1 us supply
  ramp from a zero state: the HBT's self-heating node at nearly zero current. Fix: a 5 us ramp in the
  noise, servo and supply benches (the device model is left as the kit gives it).

## Second pass on the core (csa, fb): jitter, ENC and spread
- **Servo railed at slow, 60 C.** The triode output device capped its current near 54 nA against a
  57 nA base current; the mirror then carried 2.8 nA and ToT was 85 ns. Fix: an rhigh-degenerated Ms.
- **More load fingers for more collector current made the estimated jitter worse** (an estimate: 381 against 369 ps): each finger
  adds capacitance on amp. Fix: a bleed of about 20 uA into the collector through an rppd, behind a
  PMOS switch on vpl.
- **A bare resistor bleed stalled the fast vdd ramp** ('timestep too small' in the HBT at 1.19 us): it
  fed the collector from 0 V up. Fix: the PMOS switch on vpl, so no bleed flows before the bias runs.
- **Servo offset from the npn13G2 mirror.** The kit draws the two devices' emitters 10% apart in area:
  about 3.9 mV; a bare NMOS mirror at 3.5 nA moved 20% with its drain voltage (6 mV). Fix: a cascoded
  NMOS mirror with a replica bias: sigma of V(s) - V(in) 5.9 mV -> 1.9 mV on 20 tt samples.
- **Larger servo diode loads (20u x 8u) put poles near 0.4 MHz**: 49 deg at fast, code 0. Fix: 10u x 4u
  units and a 0.43 pF integrator.
- **Mirror units of 0.5u x 8u dropped the amplitude to 37 mV** at slow, 60 C: the output unit's gate
  capacitance to `in` at V_SD = 0 adds to Cf. Fix: 1u x 4u units (same area).
- **Two rhigh in series gave singular-matrix warnings** in 3 of 20 trim samples. Fix: one instance.
- **A long strong-inversion Ms did not quiet the servo output**: PSP's drain noise stayed near 0.7 x 2qI
  and its gate noise rose. The degeneration resistor is what helped.
- **Solver stalls in the input HBT's self-heating node.** With the collector bleed, operating points
  and steps stalled ('timestep too small' in the HBT) in about 1 run in 20 of the sign-off (servo slow
  code 15, trim tt sample 13, pulse slow sample 14, fbdc slow), at random as the netlist changed; a
  20 ns largest step and skipping the direct Newton step (`noopiter`) cleared some, not all. Fix: the
  HBT's self-heating network is left out (`selft=0`); it dissipates about 13 uW, about 0.1 K.

## Second pass on the discriminator path (sfhp, disc)
- **A small input pair (4.8 um2) to unload din gave 2.2 to 3.2 mV of offset.** Fix: a 10 um2 pair with
  cascodes and a first-stage gain of about 6.5: 1.43 mV sigma on 100 samples.
- **rppd first-stage loads for matching added 0.5 to 1 ns of delay** (4 to 8 fF an end). Fix: rhigh
  1 um wide.
- **A two-stage disc latched high from its operating point**: its mirror diode sat at 0.8 V and the pair
  device went into triode. Fix: three stages, the mirror sized for its current.
- **A wider low-trip NMOS, a higher second-stage gain and a wider follower were each slower** (input
  capacitance, saturated outputs, load on amp). Kept: 0.5u x 0.3u, gain about 1.5, 8u x 0.5u.
- **Hit-edge kick.** PMOS devices in triode dumped charge onto the disc's bias node at each hit edge: it
  dipped 19 mV and din jumped 4 mV, which inflated the first cut's amplitude and lowered its ENC by 5 to
  8%. Fix: an always-on hysteresis source switched between o1b and vss, and a decoupling capacitor.
- **Single-group mismatch runs did not add up** to the full run (2.4 against 3.2 mV). Offsets are judged
  on runs with every device's mismatch, 40 samples or more.
- **Delay over the 3 ns budget (open):** 4.2 to 5.3 ns at 5 mV overdrive; three resistor-loaded stages
  recover from the -30 mV state in about 0.5 ns each.
- **The din path does not set the slope.** A faster din edge (rise 3.8 -> 2.8 ns at -20 C) left the
  estimated jitter unchanged: the slope at the threshold follows amp's own edge.

## Third pass (sfhp follower)
- **The follower's gate slowed amp.** Its bulk is on vss, so it does not cancel its own gate capacitance:
  amp's 10-90% rise at slow 60 C was 1.83 ns with the 8u x 0.5u follower, 1.43 ns with an ideal one.
  Fix: a 1 um2 follower (4u x 0.25u, ng 2) with 13 uA of sink: estimated jitter at slow 60 C from 178.5
  to 137.9 ps (signoff sim noise).
- **A 0.13 um follower nearly took the sink out of saturation** (its V_T of 0.50 to 0.53 V left 35 mV at
  slow 60 C). Fix: 0.25 um: 91 mV.
- **The noise bench read the slope across one solver step** (0.2 to 0.4 ns near the threshold): a 20%
  better edge showed as 2%. Fix: time points every 10 ps over the hit's first 10 ns.
- **Runs stopped at random with 'timestep too small'** in the input HBT or the bias node, moving with
  any netlist change. Skipping the direct Newton step for every operating point (`noopiter`) cleared
  the runs that failed then but broke every operating point at slow; withdrawn. Now: the HBT's
  self-heating left out (below), and the trim bench tries an operating point that does not converge
  once more with `noopiter` (the same circuit; logged in the run's retries.log). Open then; closed
  by the solver settings of 'Benches over five corners', after which no run needed the retry, so it
  is gone.

## Benches over five corners (lead)
- **Runs stopped in the solver ('timestep too small', the input HBT named)** after a hit (servo, fast,
  code 0, 26 ns after the 1600 e hit; noise, slow_hot, code 0), during the start-up (servo, slow_hot,
  code 15, where the discriminator switches), and at random as the netlist moved; with and without the
  HBT's self-heating. Cause: ngspice's charge tolerance chgtol (1e-14 C) is the charge of 125 mV on the
  80 fF input and of volts on the fF nodes of the feedback, so the step control did not see those
  nodes; after a fast event the step grew to 7-25 ns and Newton could not close it. A smaller step,
  another integration method or another order each cleared one case and not another. Fix: chgtol
  1e-17 C and abstol 1e-14 A (the currents are nA) in the configuration's spice options; the servo
  and supply benches also take at most 10 ns steps.
- **A cold operating point at another code failed** (fbdc, slow, code 11: gmin and source stepping
  both failed in the nA servo loop). Fix: rshunt 1e12 (1 TOhm from every node to ground, 0.75 pA at
  `in`; the noise figures are unchanged to four digits), and the benches that visit several codes
  (codes, trim) reach them inside one transient from the operating point at code 8.
- **A pulse train used as a source of breakpoints held the solver's step down over the whole run:**
  the trim search with the final pulse in it took 20,800 time points instead of about 7,000 (a test
  deck: 19,500 against 7,200 with the same corners as a PWL). Fix: PWL corners.
- **fbdc read the mirror through device probes** (@n...[ids], [gds]), which an extracted netlist does
  not keep (its devices are renumbered). Fix: the bench is gone; the servo bench gives the mirror's DC
  current from its V_SD at the operating point and its g_f from .ac (mirror_dc), the codes bench gives
  the trim range from transient ToT (R24) and ifb's settling after a code step (R3).
- **Two benches gave ToT 10 % apart at slow, code 8** (codes bench 31.6 ns, trim bench 28.3 ns, both
  at 1600 e). Two causes, both in the threshold. (1) The trim bench took the din amplitude for vth as
  the largest peak of its whole calibration record, which also holds the uncalibrated 0.1 V probe
  step: at tt the probe is about 1600 e, so it did not show; at slow it is 8 % larger and set vth
  1.4 mV high (0.5213 against 0.5199 V). Fix: the amplitude is read on the ideal pulse's part of the
  record alone. (2) The benches measured the din amplitude with the discriminator in different
  states: firing at the fixture's 30 mV (its edges kick din: 38.6 mV) or idle (39.8 mV). Fix: the
  fixture starts vth at vdd (discriminator idle), so every bench measures the amplitude the same way
  before it sets vth. Both mattered because the falling threshold sits on the tail's slow knee, where
  ToT moves about 2 ns per mV at slow (review R25); earlier trim figures away from tt carry cause (1).
- **The input HBT ran with its self-heating left out (selft=0)** against those stalls, while an
  extracted device carries the kit's default, self-heating on (review R21). Fix: the schematic keeps
  the kit's default too; with the solver settings above every run converges with it, and the noise
  figures at the five corners equal those with selft=0 to four digits.
- **The noise bench ramped the supply for 80 us before each of its two transients** and stopped in
  the ramp at fast -20 C. Fix: it starts from its operating point (the bias starts in DC); the servo
  bench, which ramps for the start-up row anyway, compares the operating point with the ramp's
  settled state (noise_op, second review case 4).

## Servo noise (fb)
Runs named `signoff sim` are `signoff sim signoff/arutrim_csa.toml BENCH ... -j 2` on the schematic;
"scratch" decks are the channel with a variant of fb (.op, .noise at din, a short transient for the
gain), not committed. Noise figures are the bench's split, in electrons.
- **Servo output noise 84 e against 91 e of base shot noise** (slow_hot, code 8; 87 against 100 e at
  code 0, scratch). Cause: the output device Ms's channel noise above ~1 MHz. Its degeneration
  holds only while Z(n1) >> 1/gm, and n1 carried the single rhigh instance's lumped end capacitance
  (~40 fF), Ms's gate-source (7 fF, to the integrator node, an AC ground) and its well (bulk = n1);
  PSP's drain noise was 1.46 x 2qI_B at V_GT +20 mV, V_SD just over V_DSsat. Fix: Ms 0.5u x 0.5u
  with its bulk on vdd (the source sees gm + gmb, small capacitances), and the 840 um of rhigh as
  four instances in series (one instance puts half its capacitance on n1; four spread it as the
  drawn bar has it): 66.5 e at code 8, 69.4 e at code 0 (signoff sim noise, slow_hot).
- **A quarter of 2qI_B is out of reach with this output (open).** The degeneration's own 4kT/R is
  2qI_B x 2U_T/(R I_B) = 0.23 x 2qI_B at slow_hot, where R I_B is 0.25 V of the 0.41 V between vdd
  and in; and rhigh at its minimum width has ~3e-20 F of capacitance per Ohm, so the chain's
  admittance at 10 MHz is ~1.4 uS against gm + gmb = 2.1 uS of Ms: above a few MHz Ms's noise comes
  through whatever R is. A longer chain (4 x 240 um, 0.28 V drop) gave 69.3 e (its noise falls, Ms's
  rises); an ideal 3.15 MOhm resistor without capacitance and the former Ms (scratch) left 61 e.
- **Servo over the base shot noise at fast and fast_cold (open).** noise_servo_e against noise_base_e
  (signoff sim noise): 55.5/53.4 e at fast, code 0, 51.9/48.3 e at code 8; 38.2/32.8 e at fast_cold,
  code 0 (code 8 there: 36.5/29.9 e on the scratch deck, the bench run stopped); the clean fb had
  58.6/48.0 e and 42.7/29.8 e (scratch, code 8). Cause: the base current is 17 to 30 nA there, so
  the fixed 4kT/R is about 2qI_B x 2U_T/(R I_B) ~ 1 x 2qI_B, and Ms's gm (~0.6 uS) holds its noise
  down over an even narrower band. A larger R would need more than the 0.41 V between vdd and in at
  slow_hot, where I_B is 79 nA. ENC there is 84 to 106 e.
- **Ideas that did not lower it** (scratch, slow_hot, code 0, against 69.0 e): a 5 MOhm, 0.2 pF
  low-pass between u and Ms's gate, 68.8 e without the filter resistor's own noise (the pair and
  copies are ~10 e; u is not the source); a
  PMOS cascode between Ms and in, 72.0 e (at high frequency its own noise is not degenerated); a long
  strong-inversion Ms with no resistor, 71 to 77 e (PSP's drain noise 0.7 x 2qI at V_GT 0.2 V); half
  the resistor and a strong-inversion Ms, 65 to 67 e but u at 0.26 to 0.41 V at slow_hot (too close
  to its 0.25 V floor), not kept.
- **recovery_8000e 5.11 us at slow_hot, code 0** (limit 5 us; 5.38 us once Ms's bulk went to vdd,
  which lowers the output stage's transconductance from 1/R to about 1/(nR): crossover 59 -> 53
  kHz). Cause: during the 0.4 us that the 8000 e pulse takes to discharge at code 0 the pair is
  driven to its limit and pushes u by ~3 mV; the amp baseline then sits 4 to 5 mV low and returns
  with the loop's time constant (2.9 us with 0.43 pF). Fix: integrator 0.43 -> 0.24 pF (2 x 9u x
  9u): crossover 89 kHz, recovery 4.03 us at slow_hot, code 0; the fastest loop, fast code 0, 149 kHz
  and 65.7 deg (signoff sim servo). A stronger low-pass on sf (not simulated) should not help: the
  integrator sees the pulse's area either way.
- **Runs stopping in the supply ramp** ('timestep too small' in the input HBT or the bias node a): 3
  of 15 runs of `signoff sim noise --corner tt,slow,slow_hot,fast,fast_cold --at code=0,8,15` (slow
  code 0, slow_hot code 15, fast_cold code 8) and fast_cold code 0 of the servo bench; the clean fb
  stopped in the noise bench at slow_hot, code 8. One reproduced (fast_cold, code 8: at 4.21 us, as
  in reaches V_BE and the HBT turns on): the clean fb, the clean fb with 0.24 pF and three variants
  of this one pass that same deck, so which run stops moves with any netlist change. Not fixed in
  fb; benches that start from their operating point would leave the ramp out.
- **fbdc at slow, code 13 read 5.98 nA of mirror DC current** (row limit 0.5 nA; every other code
  and corner <= 0.23 nA). Cause: the .op landed on an unstable state (amp at its 1.01 V ceiling,
  V(s) - V(in) = 268 mV, the mirror carrying part of the base current); a transient from that state
  returns to the servoed point within 10 us (scratch), so it is the solver's, not a latch. The clean
  fb's .op at slow fails outright at some codes (scratch, one fresh .op per code: 5 of 16 for the
  clean fb, 1 of 16 wrong for this one). Open: a bench that takes the DC point from a settled
  transient would read it.
- **Singular-matrix warning at the trim bench's .op** (tt nominal of `signoff sim trim --corner tt
  --samples 2`: 'check node n.x1.xcore.xfb.xrs3.nr1#i2'), as the first cut's two rhigh in series
  gave. Cause: the inner contact nodes of the series rhigh instances at the first Newton step.
  The .op then converged by gmin stepping and the search found code 8 (35.6 ns, as with the clean
  fb); kept, since one instance puts ~40 fF on n1 in the model. Open if it ever stops a run.
- **Offset unchanged and over its 1 mV budget (open).** V(s) - V(in) sigma 2.59 mV on 20 tt samples
  of every kit mismatch library (scratch .op deck, seeds 1 to 20), the same for the clean fb (2.59
  mV); the servo's output stage does not enter it. The pair's in-side unit (2u x 2u, 6.4 fF on in)
  cannot grow without slowing the edge.

  once more with `noopiter` (the same circuit; logged in the run's retries.log). Open: single runs
  still stop (see signoff/pending).

## Reference for the DAC (temperature)
Runs named are scratch decks (not committed) or `signoff sim` runs; the blocks' headers restate the
figures that stand.
- **ToT at a fixed code moved 1.54x from -20 to 60 C** (pulse, tt, code 8: 28.1 / 36.6 / 43.4 ns).
  Cause: iref (V_GS/R) fell 12% while the channel at a fixed current drifts about +45%. An ideal
  iref of 50 nA x (T/300 K)^2.5 with 0.1 pF on ifb left 29.8 / 30.7 / 31.8 ns (scratch pulse deck):
  a slope near T^2.5 is needed. Fix: the base-current reference below.
- **A Delta-V_BE/rhigh current alone has the slope but the wrong spread.** It rises 1.6x over the
  range, but goes with 1/rhigh: x0.80 at slow and x1.33 at fast, while the channel at a fixed
  current is already 11% longer at slow and 13% shorter at fast (ideal-source runs at the five
  corners): the search would end beyond code 15 at slow and under 0 at fast (estimate). Fix: iref
  from the base current of an npn13G2 that carries a multiple of that PTAT current. The HBT's beta
  falls with temperature and at wcs (ibei x1.33, is x0.74), so I_B rises 2.7x over the range and
  goes x1.40 at slow, x0.73 at fast, against rhigh's spread. ToT at code 8 then spans 32.5 to
  35.6 ns over the five corners (trim bench, tot_mid_ns).
- **Detector start-up held on at -20 C.** The PTAT core's first start-up copied the core current
  against a w=0.15u l=40u pull-down with its gate at vdd, as the main core's; that pull-down drew
  0.5 to 0.7 uA at -20 C, the injector stayed on and moved P by 12%. With a weak pull-down instead,
  the .op at slow did not converge (gmin and source stepping failed; the fallback transient op left
  the extractor unsettled, iref 16 or 800 nA). Fix: a constant 7 to 15 nA from a vpb copy into Q1's
  node (XSS2): with it the PTAT core has one DC solution; P moves about 1%.
- **NMOS follower base drive had no headroom at slow.** A follower from Q3's collector to its base
  stacks V_BE (0.72 V) and a body-affected V_GS: Q3's collector needed about 1.2 V at 1.14 V and
  -20 C; the extractor stayed off. Fix: a common-source sense (XN2 with a diode level shift XN2s),
  collector at 2 V_GS.
- **Current-source load on the base-drive gate (three high-impedance nodes).** The loop gain of the
  extractor is about beta; with the base node's r_pi C pole and two more high-impedance nodes, it
  needed nF of compensation (estimate). Fix: a diode load XPD (20 I_B) on gb, so only Q3's
  collector and base are slow, and a Miller capacitor across Q3.
- **150 fF Miller capacitor: iref overshot to 141 nA after the vdd ramp and settled with a 10 us
  tail** (bias start-up deck). Fix: 24 fF: settled within 11 us; 13.5 fF overshot 3 to 4% on a
  0.1 nA kick into the base at fast_cold (scratch step deck).
- **The bias start-up test cannot load the new bias.** tests/test_bias_startup.py loads the MOS,
  resistor and capacitor libraries only; the bias now holds npn13G2: 'unknown subckt ...
  npn13g2'. With the HBT library added to that deck (scratch copy) the test passes on the clean
  copy and fails with the planted fault. Open: the test deck needs the HBT line (lead).
- **Searched codes at 4 to 7 at every corner, none near the middle.** The first magnitude set the
  pulse bench's ToT at code 8, tt, to 35.7 ns, but the trim bench reads about 1 ns less at the same
  code (tot_mid_ns 34.6), and the hot corners sit lowest. Fix: a 28-cell reference diode in trimdac
  and a 36x copy (was 27 and 37): codes 8, 7, 5, 5, 6 at tt, slow, slow_hot, fast, fast_cold
  (trim bench, nominal); pulse bench 36.7 ns at code 8, tt.
- **Open: the hot corners keep 2 to 3 codes under tt** (iref slightly over-compensates the
  temperature: 38.0 / 36.7 / 36.3 ns at -20 / 27 / 60 C, tt). At slow_hot, 2 of 20 mismatch samples
  end at code 0 (still in the window; trim bench, 20 samples).
- **Open: ToT(15)/ToT(8) is 0.87, not about 0.75.** With the fixed part of 17 units, code 15 gives
  32/25 of code 8's current; 0.75 would need a fixed part of about 4 units, and then ToT(0)/ToT(8)
  would be about 2 (limit 1.5). The DAC's structure was kept.
- **iref near its 25 nA floor under mismatch.** At the 36x copy and 28-cell diode, iref spread
  -17% / +7% over 20 samples (slow_hot, fast; the 2 um2 copy XMB dominates); fast_cold's nominal
  29.7 nA would then reach about 25 nA. Fix: a 42x copy and a 32-cell reference diode (I_u
  unchanged): 33.1 nA nominal at fast_cold, 69.2 nA at tt (the start-up test allows up to 75).
  A larger XMB unit (less spread) was not tried: it slows the gate node gb.

## Integration of the reference and the servo (lead)
- **The faster servo and the new reference together failed at fast_cold.** With the servo's 0.24 pF
  integrator (Servo noise, above) and the DAC's reference that rises with temperature, the pulse at
  fast_cold code 6 (the searched code) undershot to -6.3 % and was still falling 450 ns after the
  hit, and the servo's crossover rose past 200 kHz: at -20 C the reference gives the mirror its
  smallest g_f (81 nS at code 0), and the servo's crossover goes as its fixed gain over g_f. Fix for
  now: the 0.43 pF integrator again: settle 187 ns and undershoot 4.1 % at fast_cold code 6, 8000 e
  recovered in 4.25 us at slow_hot (the review's R23 figure, 5.11 us, came from the old reference's
  low g_f at 60 C). Open: the margin at fast_cold code 0 is 54 deg (at least 60): g_f now spans 3.7x
  over corners and codes, which no fixed servo gain covers within 20 to 200 kHz and 60 deg; the
  servo's tail current should follow the reference (a copy of the mirror's own current).
- **The designed 96 fF on ifb cost jitter.** It holds the mirror's gates while s rises, so the
  output unit's gate capacitance to `in` no longer counts in the feedback: the amplitude at din rose
  14 %, the edge slowed (rise at tt 1.6 to 2.4 ns), the slope at the threshold stayed (it follows
  g_m / (C_in C_out)) and sigma_V rose with the gain: estimated jitter 145.4 ps at fast code 0 and
  140.5 ps at slow_hot code 0, against 130.5 and 130.9 ps without it (signoff sim noise, schematic).
  Fix: no capacitor beyond the DAC's drains and the drawn wiring; the reference diode 32 -> 24 cells
  puts ToT at code 8 back near 35 ns (25 cells gave 38.6 / 36.9 / 37.0 ns at -20 / 27 / 60 C, tt;
  searched codes 8 to 10 at the five corners).
- **A servo tail that follows the mirror (tried, not kept).** Eight more mirror units (gate ifb,
  source s) feed the servo's bias diode in place of the vpb copy, so its gain goes as I_net. Tail
  mirror ratio 10: crossover 114 to 200 kHz, margin 47 deg at fast_cold code 0; ratio 4: crossover
  40 to 62 kHz and margin at least 70 deg at every corner and code, but 8000 e recovered in 6.8 us at
  slow code 0 and the 2 us baseline error 2.2 % at fast_cold code 0 (signoff sim servo, five corners,
  scratch tree). A ratio between them, with the layout's eight more units, is the next step.

## Sign-off run of 9ddfa09 (lead)
- **The servo's crossover fell under its floor at slow_hot, code 15.** The whole run (CI, 2026-12-22)
  gave 19.8 kHz (at least 20): there g_f is largest (304 nS), and the crossover goes as the fixed
  servo gain over g_f. Fix: the integrator 0.43 -> 0.40 pF (2 x 11.5u x 11.5u): 21.5 kHz at
  slow_hot code 15, 169 kHz at fast_cold code 0, 8000 e recovered in 4.75 us at slow_hot code 0;
  the margin at fast_cold code 0 is 55.8 deg, still pending (signoff sim servo --corner
  slow_hot,fast_cold).
- **A threshold altered between two transients broke the second operating point.** In the pulse
  bench, 2 of 20 slow samples (5, 16) and slow code 8 without leakage stopped with 'Transient op
  failed' in the bias HBT: the second run solved its operating point afresh with vth 21 mV over din's
  baseline, where gmin and source stepping both failed, while the first run (vth at its idle level)
  had converged. Fix: the second run starts at the idle threshold, the same operating point as the
  first, and steps vth to its level 60 ns before the hit (the noise bench likewise, at 0.5 us): 20
  of 20 slow samples and 32 of 32 code runs complete, amplitude 50.6 to 56.3 mV. The next whole
  run (-j 4, 2026-12-22) showed the same stop in the trim bench's search transient at slow samples
  5 and 8, which altered vth before its operating point: the command benches (trim, codes,
  noisyhit) now step vth in the same way (arutrim/trim.py, vth_step), and slow samples 1 to 8 run
  (signoff sim trim --corner slow --samples 8).
- **The trim bench spent its time on time points nobody reads.** The search's transient took 46 s
  at tt: its largest step of 50 ns cut every 25 us dead time into 500 points, and the final pulse's
  0.5 ns grid ran over its 400 ns of settling too. Fix: largest step 250 ns in the dead times, the
  0.5 ns grid over the final pulse's first 80 ns and a 2 ns grid over its settling: 27 s, with code,
  ToT, tot_mid, undershoot and settling unchanged to four digits (tt, nominal).
- **Amplitude at slow_hot: the mirror leaves weak inversion (open).** The whole run gave 40.6 mV
  nominal at slow_hot and 38.9 mV at its sample 17 (at least 40), against 50.8 mV at tt, 52.9 at
  slow and 51.0 at fast: only the slow process at 60 C loses it. The open-loop gain is not the
  cause (at slow_hot, .op: HBT g_m 0.94 mS, 1.3 MOhm at `amp`, a gain near 1000 puts C_in/A under
  0.1 fF); the pulse there peaks at 2.8 ns (5.0 ns at tt) while its decay slope is close to tt's
  (1.26 against 1.45 mV/ns over the next 15 ns), so the charge gain itself is lower: with the
  DAC's reference at 130 nA the mirror's units carry about 9 nA each at code 8, past the ~6 nA
  where w=1u l=4u leaves weak inversion, and the output unit's channel capacitance from `in` to
  `ifb`, which the diode units bootstrap to `s`, adds to Cf. Tried: all 16 units w=2u l=2u (same
  area and matching, a quarter of the inversion level): 43.2 mV nominal at slow_hot, 51.0 at tt,
  59.8 at fast_cold, but ToT at code 8 moved to 32.4 ns at tt and 28.1 at slow_hot (signoff sim
  pulse --at code=8, scratch tree): the trim's centring would have to be redone, and the gain is
  2.5 mV where the extracted core's wiring will take more. Not kept; pending with its figures.

## Trim search flow (helper)
Runs: the OpenROAD flow scripts on `flow/config.mk` (ihp-sg13g2 cells, slow 1.08 V 125 C and fast
1.32 V -40 C Liberty), each a fresh run under build/flow, 2026-12-22; slack from the flow's final
report (6_final.odb with its extracted parasitics).
- **1 GHz does not close.** Setup slack -1.54 ns at the slow corner, 79 failing endpoints (first
  run, the search as it was, N_SUM = 1). A flop's clock-to-Q and setup take 0.46 ns of the 1 ns there,
  leaving two or three gates; the worst path ran from `sum` through the adder `sum + cnt` into `sum`.
- **500 MHz missed at first.** With the adder: -0.48 ns (typical Liberty in synthesis), -0.30 ns
  (slow Liberty in synthesis, N_SUM = 64, the sum a system uses). Cause: a 13 to 18-bit adder between
  two registers. `sum` counting along with `cnt` and giving the low tail back after the count: -0.08
  ns; more room (utilisation 30 %) and a 0.1 ns repair margin: -0.05 ns. `sum` counting only the
  clocks at which hit is high (no give-back): -0.13 ns, and now even `cnt[0]` missed: what remained
  was the wide comparisons (the dead time's 14-bit end, the start timeout, the saturation) in front
  of the state and every counter's enable. Fix: each timer's last clock is a flag registered one
  clock ahead (`dead_last`, `to_last`, `sat`): setup slack +0.12 ns at 500 MHz (the flow at 400 MHz,
  tried on the way, closed with +0.27 ns, but with a 2.5 ns count).
- **Clock 500 MHz, one count 2 ns.** The routed block (`signoff sim signoff/arutrim_csa.toml flow`,
  commit a91956d, 3 min 20 s on 2 cores): setup slack +0.120 ns (slow), hold +0.080 ns (fast), the
  kit's DRC (every rule but density) and LVS clean, router DRC 0, antennas 0, die 170.5 x 170.5 um
  (29,077 um2), 624 cells (`doc/trim_search_routed.png`). Every time in the search is a parameter in ns (the clock in
  ps, `ARUTRIM_CLK_PS` in rtl/tot_typical.svh) turned into clocks, and its ToT decisions compare
  sum x CLK_PS with N_SUM x 35 ns exactly (17.5 counts at N_SUM = 1). The cost is resolution: with
  N_SUM = 1 (the transistor bench) a decision on a ToT within one count (2 ns) of 35 ns may go either
  way. In a behavioural sweep of the logic bench's pixel (400 pixels, 0.75 to 1.35 x 35 ns at code 8,
  scratch bench) every search ended in the window, the found code's ToT at most 2.6 ns from 35 ns at
  2 ns counts (2.8 ns at 1 ns counts, 4.5 ns at 2.5 ns counts).
- **The logic bench's expected codes assumed 1 ns counts.** It accepted the ideal codes for 35 ns and
  35 +- 1 ns; with 2 ns counts six noise-free pixels ended one code off those, at codes the search
  may honestly reach. Fix: the bench now takes every code that the successive approximation reaches
  when each decision on a ToT within one count of the target may go either way.
- **LVS of the routed block failed at first** ("Netlists don't match"): the routed netlist that
  OpenROAD writes as CDL holds only the top cell. Fix: the kit's standard-cell CDL follows it; the
  kit's KLayout LVS then matches.

## Core layout (helper)
Runs named are `signoff run signoff/core.toml` (DRC, LVS, extraction), `signoff extract
signoff/arutrim_csa.toml core` (the nets' capacitance) and `signoff sim signoff/arutrim_csa.toml
pulse|noise --corner C --samples 0 -j 2` on the extracted core against `--schematic`; "scratch" runs
are the pulse bench's slow_hot code-8 deck rerun with some of the extraction's wiring capacitors
taken out (not committed).
- **The DAC's dummy units were not dropped by LVS** (154 NMOS against 126). The node between a
  dummy's bottom and top device, bridged in Metal1 and given no stub, floated, so the dummy was two
  devices in series, not a shorted one. Fix: every terminal of a dummy goes to vss.
- **Cf failed MIM.f.** 1.14u x 1.14u is 1.2996 um2, under the deck's 1.30 um2 per MIM device. Fix:
  Cf 1.14u x 1.15u in netlist/csa.spice (+0.9 % of 2.1 fF).
- **The small cap_cmim's top plate failed TM1.a** where a 1.64 um TopMetal1 strip to the plate's via
  island left part of the PCell's 1.26 um plate narrower. Fix: the strip covers the whole plate.
  Narrowing the strip's overlap with the bottom plate failed TM1.a again and did not lower in-amp.
- **The ntap1 PCell's nBuLay failed NBL.a** (1 um x 1 um, as the known trap says to draw it). Fix:
  well taps drawn by hand (Activ, contacts, Metal1 in the n-well, no nBuLay).
- **Contact bars at the corners of the HBT's substrate ring** (CntB.a1, M1.c1): the side rows of
  contacts overlapped the top and bottom rows. Fix: the side rows stop short of the corners.
- **Latch-up spacing (LU.a, LU.b)**: a DAC pair's two tops lay 22 um from the ptaps at the pair's
  ends, the mirror row and the switches' PMOS had one well tap for 20 to 90 um, Ms was 40 um from its
  tap. Fix: a ptap between a unit's top and the next pair's, taps every 15 um, taps beside Ms and the
  switches.
- **Folded resistors: LVS and the model read different lengths.** The kit's PCell takes l as one
  segment; LVS reads (b + 1) l + 1.18 um a bend, the model (b + 1) l + (2 weff/1.85 + ps) a bend
  (0.68 um for rhigh): with b = 13 the simulated rhigh was 3 % short while LVS matched. Fix: few
  bends (rhigh b=6, rppd b=2) with l between the two, so both lie within 0.7 %.
- **First cut: 47,000 um2, ifb 181 fF and in 28 fF of wiring.** The DAC's 7 rows of 8 units put an
  ifb track along every row (96 fF to iref alone), and `in` ran between two grounded shield tracks
  (17.6 fF of it) to devices 50 um apart. Fix: the DAC in mirrored pairs whose outputs meet in the
  middle, one trunk for each pair of columns; the `in` devices stacked in one column; an empty track
  in place of each shield. Then 24,700 um2, in 11 fF, ifb 99 fF.
- **The extracted core lost 12 % of amplitude at slow_hot and its rise slowed 1.05 -> 1.48 ns**
  (pulse, code 8: 35.7 against 40.5 mV; noise: estimated jitter 150.9 ps, 160.4 ps at code 0). Scratch runs
  without the wiring of one net: all nets 41.0 mV and 1.02 ns, amp 38.8 mV and 1.06 ns, in 39.8
  mV, s 37.5 mV, ifb 35.4 mV (ifb's wiring costs no amplitude). Causes: 16 fF on amp (stubs that
  crossed the whole HBT channel, load gates beside their drains, long stubs from low devices in
  tall rows), and in's couplings to s (0.70 fF: an s trunk 3 um beside in's trunk, crossing in's
  tracks) and amp (0.31 fF, Cf's own plates). Fix: the CSA rows lined up at their tops; amp's trunk
  right of every other stub of the HBT channel; load gate contacts beside the units; other trunks
  at least 6 um from in's and off its tracks. Now amp 8.7 fF, in-s 0.19 fF, in-amp 0.26 fF: 37.4 mV
  and 1.29 ns at slow_hot; estimated jitter 135.9 ps (144.2 ps at code 0).
- **Open: amplitude at slow_hot under 40 mV on the extracted core** (37.4 mV nominal, code 8; the
  schematic gives 40.5 mV). The rest of the loss is amp's wiring (8.7 fF: scratch run without it
  39.5 mV, rise 1.07 ns) and in's couplings (without in's wiring 40.5 mV); Cf's own in-amp fringe
  (0.26 fF) stays whatever the plate's strip.
- **The threshold's step kicked din.** Stepping vth from its idle level (vdd) to its working level
  inside a run (above) moves the discriminator's input pair and kicks din down by about 2.2 mV
  through it; the high pass (R C 1.2 to 2.9 us) lets it go slowly, so 0.5 us later 1.8 mV were
  left, and the noise bench read the slope 1.8 mV higher on the edge: 115.4 against 108.3 ps at
  slow_hot code 8 (schematic), an artefact of the bench. Fix: the noise bench's hit at 15 us and the
  pulse bench's ToT hit at 15.1 us (run 2 moves the detector's pulse there), 14.5 us after the step,
  when under 20 uV is left (108.3 ps again); the trim bench's first injection comes 26 us after
  its step, the codes bench's first judged hit 14.5 us after. The noisyhit bench (nominal corners
  only) sets vth before its operating point again: a breakpoint train that was to keep its steps at
  1 ns only from the noise's onset did not hold the solver's steps (50 points a us instead of 1000),
  and 17 us at 1 ns steps cost 5 minutes a run.

## Core wiring (helper)
Runs named are `signoff extract signoff/arutrim_csa.toml core` (per net capacitance), `signoff run
signoff/core.toml` and `signoff sim signoff/arutrim_csa.toml noise --corner slow_hot --at code=0`
(pulse at code=8) on the extracted core, 2026-12-22; "scratch" runs are that noise deck rerun by
hand with one net's extracted wiring capacitors taken out (not committed).
- **amp carried 8.8 fF of wiring, 2.0 of it to col** (estimated jitter 140 ps at slow_hot, code 0).
  Causes: the load's 5 units stood left of the HBT's column, so amp's track in the load's row ran
  39 um, beside col's track (which ran from Rb at the row's left end) for 36 um; each unit's two vdd
  stubs and its gate stub crossed amp's track; the cascode's two col stubs climbed 0.48 um beside its
  amp stub. Fix: the load as one bank centred over the cascode's drain (gates in one poly bar, sources
  on a Metal1 rail between two well taps; only the drains climb), Rls's amp end next to it, Rb's col
  end near the HBT and col's trunk at the HBT; amp's trunk straight up from the cascode's drain; the
  cascode's sources joined in Metal1 and led to the HBT's collector on a Metal2 line under the
  channel; no other trunk crosses amp's tracks. amp 5.4 fF (0.35 to col); 130.7 ps, rise 1.57 ->
  1.47 ns, amplitude at code 8 45.2 -> 45.6 mV.
- **Rb's bl track, moved with the bleed out of the load's row, ran 1.2 um above amp's track** (the
  trunk search put bl's trunk right of the bank): 0.78 fF of amp to bl. Fix: bl's trunk at Rb's bl
  end.
- **The load's 5 units 0.5 um apart failed pSD.b** (0.31 um: the PCell's pSD of two units 0.14 um
  apart). Fix: one pSD rectangle over the bank.
- **Metal5 for in's and amp's tracks and trunks did not help**: in 6.22 -> 6.26 fF, amp 6.70 -> 7.02
  fF, ground capacitance up. Magic's rules give a wire about 60 aF/um of fringe to the substrate on
  every metal (Metal3 and Metal4 alike), and the Metal3/Metal4 pads of each Via2-Via4 stack (minimum
  area) added length. Reverted: length is what counts.
- **in's base stub ran 6 um 0.6 um from the emitter's Metal2 and 1.1 um beside the emitter's stub**
  (in to ve 0.51 fF); in's trunk lay on the servo pair's tail stub (in to tail 0.27 fF). Fix: the base
  pad 0.3 um inside the ring, in's trunk over it (dropping on it through Via2 and Via3, no base stub),
  the emitter's stub 2.2 um away. in 6.2 -> 5.8 fF (to ve 0.21). in's wiring costs little estimated jitter
  (scratch run without it: 128.3 against 130.7 ps) but ENC (136.1 against 140.0 e).
- **The load bank's poly bar moved under the units broke the core's dc bench** (amp 5.41 -> 5.24
  fF, amp to vpl 0.63 -> 0.54: the drains' stubs no longer cross the bar): `signoff run
  signoff/core.toml` lost dac_ratio at fast_cold (operating point failed, timestep too small, after
  gmin and source stepping; a singular-matrix warning on a floating wiring node). Reverted: the bar
  stays over the units.
- **Open: amp's remaining 5.4 fF still costs about 16 ps** (scratch run without amp's wiring: 114.7
  ps; without all wiring 103.6 ps). What is left is length (3.0 fF to ground: a 9.8 um trunk across
  the HBT channel's 7 tracks, 20 um of track along the bank, the stubs) and the load units' own
  drain strip beside their source strips and gates (0.9 to vdd, 0.6 to vpl). ifb's wiring (69.8 fF)
  costs 5.6 ps (scratch: 125.1 ps), mostly through the mirror's noise, and is not touched here.

## Verilog-A model (helper)
Runs: the `model` bench's block decks at tt (`signoff sim signoff/arutrim_csa.toml model --corner tt`,
and the same decks run by hand from its run folder while fitting), schematic.
- **A bare .op of the channel landed on the bias's off state** (iref 1 pA, `in` at -1.36 V). Cause: the
  deck had no `vdd` source (the fixture leaves it to each deck). Fix: the deck adds it; every block run
  checks iref and the HBT current (`check_started`), so an off bias fails the run.
- **A one-pole CSA gain was 4x off at the pulse's frequencies.** A(f) = -v(amp)/v(in) from the .ac is
  433 at DC but falls slowly from 30 kHz (398 at 100 kHz, 141 at 10 MHz, 35 at 100 MHz, phase near
  -50 deg over two decades): a single-pole fit gave A0 = 105. Fix: a rational A(s) of order 3/4 fitted
  over 10 kHz to 500 MHz (within 6.5 %), realised in the model as four states.
- **cin, cf and an input conductance cannot be told apart from the input node's KCL.** With a
  near-one-pole A the base conductance and the feedback conductance trade exactly; the free fit gave
  17 uS on `in` (the HBT's r_pi is 1.6 uS) and cin from 12 to 94 fF with the band. A 17 uS conductance
  drains several nA from `in` and shortened ToT by 9 to 35 %. Fix: the base conductance fixed to
  ib0 / U_T (the model's base-current term), cin and cf fitted to the closed-loop transimpedance
  against the model's own A(s) (within 6 % over 1 to 300 MHz): 70 fF and 4.07 fF at tt.
- **ToT 30 % long with the mirror alone.** The transistors discharged about 1.4x faster at high V_SD
  than I_net (1 - exp(-V_SD / U_T)) with the gate node's boost. A step of amp on fb + trimdac + bias
  (in held) showed the mirror's ids as the model has it (5.29 nA against 5.42 nA at 20 ns) and 2.3 nA
  more into `in`: the servo's input low-pass (XMf, XCsf; ~140 ns) lifts the pair's tail, whose
  capacitance to `in` returns csv dsf/dt. Fix: that path in the model (csv 6.3 fF, tau_sf 141 ns at
  tt, fitted to the step); ToT at 1600 e, code 8 then 5.2 % long.
- **The step alone misread the servo's path.** Fitted to a step, the coupling (4 fF, 70 ns at
  slow_hot) returned +0.8 nA into `in` on a hit's tail, where the block run (the tail's own amp
  waveform on fb, in held) showed -1.6 nA: most of the extra current follows ds/dt at once (the
  mirror's and the pair's gate capacitances, which the .ac already counts in cf). A 200 mV step
  with a saturating pair (tanh, linear range fitted) made 3200 e 15 % long at slow. Fix: the
  servo's response fitted to a 45 mV step and a hit-shaped pulse of amp together, with a fast
  c ds/dt term set apart (not used: it is in cf), a slower csv dsf/dt and the servo's integrator
  ksv (linear at these sizes); the integrator is what returns the clipped charge of 8000 e faster
  (second review, case 2). At slow the worst error fell from 19 to 10 %.
- **The mirror's knee is softer than U_T at 60 C.** At slow_hot the .ac feedback conductance was
  262 nS against I_net / U_T = 314 nS; the DC sweep's slope at V_SD = 0 was 267 nS. The model's tail
  then fell too fast: ToT 18 % short at 1600 e, code 8. Fix: the knee's voltage vk fitted with the
  sweep's relative error (1.04 to 1.14 U_T over the corners): 12.5 %.
- **The discriminator's delay on a step is not its delay on a hit's tail.** A 5 mV step under the
  falling threshold gave 6.4 ns at slow_hot; on a 0.4 mV/ns ramp (a hit's tail there) the disc took
  7.0 ns, while the model's decision, with its hysteresis feeding back, fell sooner on a ramp than
  on a step. Fix: tau_f fitted so that the model's decision reproduces the disc block's delay on
  the ramp (tau_r stays from the rising step): slow_hot 8.9 % at 1600 e, code 8.
- **The ceiling fit was held by the flat top.** The DC sweep reached 6 V of linear output u, so the
  saturated points weighed most and the knee (where 8000 e sits) was fitted 20 % soft. Fix: the fit
  over u up to 1 V and amp up to 0.45 V above its level; against the DC transfer's own gain (the
  .ac fit's DC gain is several times lower at fast, whose knee is under 1 mV of V_in wide).
- **The gate node's small-signal share and pole were not its large-signal ones.** The .ac ifb/s gives
  beta 0.765 and C_ifb/K 30 fF at code 8; the 45 mV step gives 0.72 and 20 fF, and they move with the
  code (0.78 / 0.67 at codes 0 / 15: the DAC's switched drains). Fix: beta and ck per code from the
  step: the worst error over charge and code fell from 18.5 % (3200 e, code 15) to 11.6 % (8000 e,
  code 15), 1600 e code 8 3.6 % (dev run, tt).
- **A smoothly switched decision time constant stalled the solver** ('timestep too small' at the
  8000 e hit): tau_d ddt(h) with tau_d a function of h made OpenVAF's implicit equation ill-posed.
  Fix: dh/dt = (dec - h) / tau_d, the derivative alone on the node.
- **Model states scaled by 1 pF had gmin-sized currents** (the DC point of the gain's states shifted
  amp by 3.6 mV). Fix: every state's equation scaled by 1 uS (and 1 ns where it is a rate).
- **Open: fast_cold and the code ends at fast.** The five corners of commit 9dd0ea2 (`signoff sim
  signoff/arutrim_csa.toml model --corner C -j 1`, schematic, 2026-12-22): model_tot 3.5 / 1.1 / 8.9 /
  6.0 / 12.4 % at tt / slow / slow_hot / fast / fast_cold (at most 10); worst over 1000 to 8000 e and
  codes 0, 8, 15: 12.8 / 11.1 / 10.5 / 16.6 / 20.0 % (at most 15). At fast_cold the model's din
  amplitude is 5 % under the transistors' (49.2 against 51.8 mV, so its own 800 e threshold sits
  1.3 mV lower) and its tail falls about 10 % slower from 20 ns on; there the servo path's current
  into `in` is half the mirror's late in the tail (fb block with the transistors' own din shape
  replayed on amp), so the servo's path (csv, ksv), not the mirror (its ids matched the model's
  formula within 3 % on the same replay at slow), is the next to measure: a fit that keeps the fast
  capacitive part tied to the .ac's cf instead of fitting it apart. Tried and not kept: a saturating
  servo pair fitted with a 200 mV step (3200 e 15 % long at slow), the .ac fit's band 3 to 100 MHz or
  10 to 300 MHz (fast_cold 14.8 / 12.0 %), the disc's ramp at the model's own tail slope (0.44 to
  0.53 mV/ns; fast_cold 13.4 %), an order 4/5 gain A(s) (within 1 % of the .ac instead of 9 %;
  fast_cold 12.8 %: the closed-loop transimpedance was already within 4 % over 1 to 300 MHz, so the
  5 % amplitude gap arises in the large-signal rise, not in the linear part), and the blocks' step of
  amp at fast_cold's own 1600 e amplitude (63 mV instead of 45: csv 3.4 -> 3.0 fF, fast_cold 16.1 %):
  the servo path is not linear at these sizes, and its fit, not the mirror's, sets the open error.

## The extracted core (lead)
- **ToT at a fixed code came out 10 % long on the extracted core.** The first whole run on the
  extracted core (make signoff, -j 8 default, 2026-12-22 15:24 UTC) gave ToT at code 8 of 39.9 ns
  at tt before trim (36.2 on the schematic), 39.8 to 41.1 ns over -20 to 60 C (tot_temp, at most
  38.5), the untrimmed spread up to +54 % at slow_hot sample 17, 8 of 100 searches out of the window
  at code 15 (tot_trimmed 24.1 % there) and the LSB step 6.13 % (at most 6). Cause: the wiring adds
  to Cf (`in` to `amp` 0.26 fF, to `s` 0.19 fF) and to `amp` (8.7 fF); the smaller amplitude puts
  the threshold's crossing further into the mirror's knee (V_SD about U_T there), where the
  discharge is slower. Fix: the DAC's reference 1.25x (53 I_B + P/25.6 in bias, undrawn, so the
  core's layout stays): ToT at code 8 35.5 / 36.5 / 36.0 ns at 27 / -20 / 60 C, the LSB step 5.98 %,
  searched codes 5 to 9 at the five nominal corners (signoff sim codes, trim, extracted core);
  1.12x brought it only to 37.6 ns (ToT goes about as I_net^-0.5 here).
- **The higher reference moved the servo's crossover under its floor.** The whole run with iref
  1.25x (clean-clone CI run of 5f52ef3, 2026-12-22 16:07 UTC) gave 17.1 kHz at slow_hot code 15 (at
  least 20): g_f rose with iref and the servo's gain did not. The same run met the phase margin at
  fast_cold code 0 (62.3 deg at 143.5 kHz; 58.6 deg before at 170 kHz). Fix: the integrator 0.40 ->
  0.33 pF (2 x 10.5u x 10.5u, drawn): 20.1 kHz at slow_hot code 15, 61.6 deg at fast_cold code 0
  (166 kHz), 8000 e recovered within 3.34 us (signoff sim servo --corner slow_hot,fast_cold,
  extracted core). The crossover's floor keeps 0.6 % of margin: the servo's gain that follows the
  reference (above) is still the fix that would widen it.
- **One sample's untrimmed ToT lies beyond the trim range.** In the same run fast sample 17 started
  at 47.1 ns at code 8 (+34.6 %) and the search ended at code 15 at 38.4 ns, one count (2 ns) over
  its window (trim_in_window 0; tot_trimmed 9.7 %, within its 20 %). The same sample is the
  longest at every corner (+27 to +37 %), and slow_hot sample 19 the shortest (27.1 ns, code 0): on
  the extracted core the untrimmed spread at slow_hot is 27.1 to 48.1 ns, 1.78x, while codes 0 to
  15 span ToT(0)/ToT(15) = 1.35 / 0.84 = 1.61x. A wider range needs a larger LSB, and the LSB step
  is already 5.98 % (at most 6). Open: the spread itself (servo pair and mirror offsets, 4 % of ToT
  per mV) is the cause to lower.

## Servo offset (helper)
Runs named "scratch MC" are a .op deck of the channel (schematic, tt, code 8, detector with 100 pA)
under every kit mismatch library (mos_tt_mismatch, res, cap, hbt), one ngspice run a seed, seeds
1 to 100, not committed; "scratch servo" and "scratch noise" are `signoff sim
signoff/arutrim_csa.toml servo|noise ... --schematic -j 2` on a scratch copy of the tree with a
variant of fb. Against them the clean fb gives, on the schematic: offset sigma 2.50 mV (100
samples); servo 169.8 kHz and 58.8 deg at fast_cold code 0, 21.3 kHz at slow_hot code 15, start-up
15.0 us (fast_cold) and 30.9 / 41.3 us (slow_hot codes 0 / 15); ENC 139.7 e and estimated jitter 109.3 ps
(estimate) at slow_hot code 0, 104.6 e and 107.0 ps at fast code 0.
- **The offset was judged on 20 samples** (2.59 mV in the header's run, 2.31 mV on seeds 1 to 20
  here): a sigma from 20 samples is good to about +-16 %, and adding or removing an instance
  reshuffles every later instance's draw, so two variants' 20-sample figures cannot be compared.
  Fix: 100 samples (about 70 s at -j 2); the clean fb gives 2.50 mV.
- **Where the offset comes from** (scratch MC, one part made 16x larger at the same W/L, so every
  instance keeps its draw): XM2 8u x 8u leaves 1.78 mV, copies and pull-down 4x in each dimension
  2.15 mV. So XM2 (2u x 2u on `in`) is 1.8 mV, the copies XP1o/XP2o and the pull-down XN3/XN3o
  1.3 mV, the sf side and the diode loads 1.1 mV: the 1.3 mV aimed at needs XM2's term under about
  0.6 mV (about 36 um2 on the in side) and the other parts' 1.7 mV brought to about 1.15 mV.
- **A resistive low-pass in front of the pair's in side adds parallel noise at `in`** (the route
  tried first). XMfi (PMOS w=0.15u l=3u, gate at vss, about 1 MOhm, as XMf) from `in` to a node inf
  with a 96 fF cap_cmim, the in side 4 units of 2u x 2u on inf: ENC at code 0 139.7 -> 169.9 e at
  slow_hot (limit 160) and 104.6 -> 154.2 e at fast, estimated jitter 109.3 -> 128.8 ps and 107.0
  -> 141.0 ps, XMfi's own share 98.0 and 112.8 e (scratch noise --corner slow_hot,fast --at
  code=0); with l=30u (about 10 MOhm) ENC 156.1 and 127.5 e, XMfi 59.3 and 66.9 e. Cause: above
  the filter's corner the branch is a resistor from `in` to an AC ground, 4kT/R = 2qI_B x 2U_T /
  (R I_B): 0.66 x the base shot noise at slow_hot for 1 MOhm and 3x at fast_cold (I_B 17 nA); a long
  channel is a distributed RC whose real admittance at MHz, sqrt(w C / 2R), is as large. Keeping it
  under a twentieth of 2qI_B needs R of at least about 60 MOhm (fast_cold) with only the pair's gate
  on inf: R C of 3 us or more, and a MOS that gives that R in weak inversion passes at most about
  U_T / R (0.4 nA) while `in` runs ahead of inf, so after the supply ramp inf would lag by tens of
  us (start-up at most 50 us; 42.1 us now at slow_hot code 15); signoff's rshunt (1 TOhm at every
  node) would also pull inf by R / 1 TOhm x 0.75 V (estimates, not built). Not kept.
- **A PMOS source follower as the in side's buffer has no headroom.** With its well on its source
  its gate capacitance is bootstrapped, so its area could grow; but V_SG is 0.33 V at 5 nA for
  4u x 4u at ss, -20 C (0.28 V for 20u x 1u; scratch .op), which puts its source at 1.09 to 1.15 V
  above `in` at 0.812 V (slow), against vdd 1.14 V. Not built.
- **The copies and the pull-down cannot grow at their current** (scratch MC, scratch servo at
  fast_cold and slow_hot, codes 0 and 15). The sf side as 8 units with 8 diode loads and a 1.8x tail
  (each unit at its 56 nA), XCsf 7u x 7u: 2.43 mV, crossover +20 % (203.7 kHz at fast_cold code 0,
  26.2 kHz at slow_hot code 15), margin 58.1 deg. With copies 2u x 16u as well: margin 50.0 deg
  (fast_cold code 0). With a pull-down 2u x 80u instead: start-up 30.8 us at fast_cold and 53.4 us
  at slow_hot code 0. Both: 2.18 mV. A 7.2x tail with 1u x 32u copies (same copy current): 2.42 mV,
  margin 22.4 deg. Cause: the copies' gate capacitance sits on d2, whose pole is a diode's gm at
  56 nA; the pull-down's on d3, at the 2.8 nA of the copy; and the copies' current is fixed by the
  servo's gain (the 0.33 pF integrator and the 20 to 200 kHz crossover window). The sizes now sit
  at the margin and start-up limits. Not kept: fb unchanged.
- **A larger pair costs the noise rows** (all five pair units the same size, so the systematic
  part stays; scratch MC, scratch noise --corner slow_hot,fast --at code=0): 3u x 3u 1.93 mV,
  estimated jitter 116.6 ps (+6.6 %), ENC 143.8 e, servo share 66.5 e at slow_hot (fast: 108.8 ps,
  107.4 e); 4u x 4u 1.68 mV, 129.0 ps (+18 %), 152.0 e, 78.9 e (fast: 130.9 ps, 114.4 e); against
  2.50 mV, 109.3 ps, 139.7 e and 60.3 e. Cause: XM2's gate on `in` (the slope at din falls 6 and
  13 %). On the extracted core (135.4 ps at slow_hot code 0) 3u x 3u would read about 144 ps. Not
  kept: the noise rows are not to get worse.
- **The systematic part (-0.10 to -1.08 mV over the corners at code 8) comes from the output
  stage, not the filters** (scratch .op, nominal corners): sf - s is 3 to 4 uV, while d1 - d2 is
  1.1 mV at fast. At fast m3 sits 21 mV over d3 (11 mV at tt, 5.5 mV at slow_hot: it grows with u),
  since the short cascode XK3o (1u x 2u) sees V_DS = u - m3 up to 0.84 V and its replica XKb only
  its V_GS (DIBL); XP1o's V_SD (about 1.1 V, drain d3) also differs from XP2o's (0.30 V at fast).
  XK3o and XKb 1u x 8u: -1.08 -> -0.84 mV at fast, -0.32 -> -0.27 mV at tt, -0.17 -> -0.13 mV at
  slow_hot, -0.42 -> -0.38 mV at fast_cold (m3 - d3 13 mV at fast). Not kept: about 1 % of ToT at
  one corner, which the search absorbs, against a layout change and a new servo run.
- **Open: the servo offset stays at 2.50 mV sigma.** Within this topology only a larger XM2 lowers
  it, at the cost of slope (above). Routes left: an offset-cancelled (auto-zeroed) pair that
  samples V(s) - V(in) while no hit is expected, or a wider trim range.

## Amplitude at slow_hot (lead)
Runs: scratch decks of the channel at slow_hot, code 8, schematic (an .op and .ac with 1 A into `in`;
a 150 ns transient with 1600 e), then `signoff sim signoff/arutrim_csa.toml pulse|noise|codes|servo`
at one corner, schematic and extracted, 2026-12-22.
- **Cf_eff was 6.5 fF against a 2.1 fF MIM, and not for the reason the pending row gave.** The row
  blamed the mirror's output unit's channel capacitance. Its share at 100 MHz is 0.5 fF (.ac with
  its drain held); the amplitude at code 8 moves only 2.5 % from code 6 to 15, so the inversion
  charge that grows with I_net is not it. Taking the output unit's drain off `in` raised 1600 e
  from 39.2 to 67.7 mV, and units of half the area 47.3 mV: the unit's gate-drain capacitance carries
  the gate node ifb, which follows s on the edge, into `in`. Smaller units cost matching, and every
  try that lowered Cf_eff this way cost estimated jitter: diodes 0.5u x 2u +14 % amplitude, +5.4 % estimated jitter and
  ToT -34 %; all units 0.7u x 2.8u with K = 16 +23 %, +16 % estimated jitter. Not kept.
- **Cause found: the level shift's rhigh loads amp.** Per branch at 62.5 MHz (ammeters in each
  branch of amp), the 37 kOhm rhigh to s took 26 fF of the ~38 fF on amp: s, with the mirror's
  ~50 fF, cannot follow amp at the edge's frequencies, so the rhigh is a load there and the CSA's
  open-loop gain was 36. The amp node's own devices (load, cascode, follower) were 10 fF. Fix:
  1 uA through 74 kOhm in place of 2 uA through 37 kOhm (the same dV): gain 47 at 62.5 MHz, 1600 e
  39.3 -> 48.8 mV (schematic), estimated jitter at code 0 109.3 -> 106.6 ps, ENC 139.7 -> 130.1 e;
  the bleed takes back the 1 uA that left the HBT's collector. 4 uA through 148 kOhm gave 57.8 mV
  and gain 63, but ToT at code 8 then fell 21 % from -20 to 60 C (39.3 / 33.6 / 31.0 ns, codes
  bench, schematic) with a 3.5 fF MIM to hold ToT: not kept.
- **The faster discharge moved ToT.** With the gain up, ToT at code 8, tt was 30.5 ns on the
  extracted core (codes bench). The DAC's reference back to 43 I_B + P/31.2 (x0.82): 37.1 / 34.5 /
  33.5 ns at -20 / 27 / 60 C. The lower g_f raises the servo's crossover (fast_cold, code 0, 189 kHz
  at x0.89): the integrator 2 x 11u x 11u (0.36 pF): 22.1 to 188.5 kHz, margin at least 61.5 deg.
- **The lower g_f costs estimated jitter at slow_hot, code 0.** Extracted: 140.0 ps at the old reference,
  142.9 at x0.89, 145.5 at x0.82 (base shot noise 77.6 -> 83.7 e: the feedback's time constant
  Cf/g_f integrates the parallel noise longer). 2.5 uA more bleed gave 144.7 ps for 1.9 uA more
  supply (72.7 uA): not kept.

## Model fitted to the extracted core (helper)
Runs: `signoff sim signoff/arutrim_csa.toml model --corner C -j 1` (extracted core, after `make
layout`) and with `--schematic`, 2026-12-22; block decks run by hand from those run folders while
fitting.
- **The block runs fitted a core that the channel does not have.** On the extracted core the model
  missed by 4.8 to 17.7 % at 1600 e, code 8, and by up to 53 % at 8000 e, code 15: fbdc, its steps
  and csadc instantiated the schematic fb, trimdac and csa, so the gate node, the level shift's node
  s, the servo's path and the ceiling lacked the core's wiring (at tt the extracted core's gate node
  takes beta 0.62 of a step of s at code 8 against 0.73 on the schematic, s follows amp with 3.9 ns
  against 1.7 ns). Fix: every block run that stands for part of the core instantiates `core` from
  $SIGNOFF_NETLIST, with `in` and `amp` held by the bench's sources; no run probes a device inside
  the core (the extraction renames them). At tt the worst error over 1000 to 8000 e fell from 39.9
  to 19.9 % (8000 e, code 15 alone above 5 %).
- **Without the mirror's ids, the current into `in` mixes the mirror, the servo and the base.** Fix:
  each fbdc sweep runs twice, the second time with the mirror held off (ifb held at s by a VCVS, so
  V_SG = 0 in every unit, and the DAC's current drawn from s by a copy, so that s keeps its level);
  the servo and the HBT's base current are the same functions of V_SD in both, so the difference at
  equal V_SD is the mirror's output: on the schematic at tt inet 4.29 / 6.32 / 8.08 nA at codes
  0 / 8 / 15 against PSP's ids 4.28 / 6.31 / 8.10, vk 27.7 / 28.5 / 29.0 mV against 27.7 / 28.5 /
  29.2. The HBT's base current (ib0) comes from a sweep of `in` with amp held 50 mV under its level
  (s under `in`: the servo's output off) and the mirror off: 40.95 nA, as from the csa alone.
- **A CCCS copy of the DAC's current stopped the operating point.** `fdac s 0 vifb 1` (controlled
  by the ammeter in series with the VCVS on ifb) failed at the first point ('trouble with
  xbias.xq1', also with gmin and source stepping). Fix: a behavioural source, `bdac s 0 i =
  i(vifb)`, the same relation: s matched the first run's within 0.04 mV over the sweep.
- **DC sweeps of the core stop in the servo's flip.** With `in` held the servo's integrator has no
  DC balance except at one V_SD, where its output node swings across the supply within 1 mV;
  sweeps through it stopped ('timestep too small', 'trouble with xbias.xq1') at 0.25 and 0.5 mV
  steps, and so did csadc's first point. Fix: fbdc's sweep starts 2.5 mV above amp's level (past
  the flip at every code, which moves by I_ifb R, about 1 mV, from code 8), with itl1 = itl2 =
  1000; csadc with the same options.
- **A slow transient ramp instead of the DC sweep misread the knee.** Ramping amp 0.3 V in 20 us
  (`in` held) passed the flip, but the servo's output then slews through the first 15 mV of V_SD,
  and the difference of the two runs there carried its timing: vk 26.1 mV against 28.5 mV from
  PSP's ids on the same devices, lam +0.08 against -0.06 /V. Not kept: the DC sweep past the flip
  gives 28.45 mV and -0.061 /V (tt, code 8).
- **`in` held by a source leaves the servo's integrator railed at the operating point.** Any
  microvolts between the held V_SD and the servo's own offset rail its output, and a step then
  meets a clipped integrator. Fix: the step runs hold `in` by 100 nF to a grounded ammeter: open at
  DC, so the servo balances the core as in the channel, and a short for the run (`in` moved by under
  0.01 uV). At slow_hot that operating point stopped ('timestep too small', fbstep_c8); fix: a
  nodeset of `in` at the channel's level and itl1 = itl2 = 1000.
- **The servo's path on the whole core.** Taken from the step and pulse at code 8 with the mirror
  held off; with csa in the run, Cf carries cf d(amp)/dt into `in` (6 nA on the pulse's decay) and
  the fit takes it with its own term, beside the fast c ds/dt one. On the schematic at tt this gives
  csv 2.65 fF, tau_sf 57 ns, ksv 0.041 nA/(mV us) against 3.96 fF, 66 ns, 0.057 from the former runs
  of fb alone (current into `in` less PSP's ids, mirror on): with ifb tied to s the output unit's
  capacitance to its relaxing gate returns nothing into `in`. On the schematic model_tot then reads
  7.3 % at tt (2.0 before) and 20.7 % at fast_cold (12.4 before); on the extracted core it is the
  variant that keeps model_tot within 10 % at all five corners (figures below).
- **Tried and not kept: the servo's path from the mirror-on runs.** The mirror-on step and pulse less
  the mirror's output as the model computes it (its DC fit at the run's own V_SD and gate drive w,
  from the ports) gave csv 3.54 fF, tau_sf 54 ns, ksv 0.032 on the extracted core at tt, and
  model_tot / worst 4.5 / 12.6 % at tt, 1.4 / 6.3 % slow, 12.0 / 15.6 % slow_hot (model short,
  over the 10 % bound), 6.8 / 15.7 % fast_cold; on the schematic at tt 3.0 / 16.2 % (commit fb070fb,
  reverted).
- **Tried and not kept: the HBT's large-signal drive.** Driving A(s) with U_T (exp(V(in)/U_T) - 1)
  instead of V(in) (the collector current's compression as a large hit pulls the base down) moved
  no figure by more than 0.5 % (8000 e, code 15 at tt 20.1 %, at fast 45.1 %; model runs on the
  same fits).
- **Tried and not kept: an anti-windup of the gain's states.** Feeding the ceiling's excess u - amp
  back into A(s)'s input (kaw (u - amp) / b0, kaw 10 and 100) lengthened 8000 e, code 15 at tt
  from 73.6 to 74.1 and 77.9 ns (transistors 61.4): the linear states' wind-up is not the cause.
- **Tried and not kept: the gate node fitted to two step sizes.** At tt, code 15, the model's 8000 e
  ToT moves from 19.9 to 8.2 % error with ck 1.2x and to 69 % with ck 0.5x (same fits otherwise):
  the gate node's relaxation sets the large hits. A 250 mV step of amp on the core gives beta 0.61
  and ck 34.7 fF at code 15 against 0.59 and 28.8 fF from the 45 mV step. Fitting beta and ck to the
  45 mV step and a step of amp's room together (each run's error relative to its own step) gave
  worst 16.1 % at tt (from 19.9) and 43.0 % at fast, but model_tot 10.1 % at fast_cold (from 8.2)
  (commit 0f488c6, reverted). At fast even ck 2x leaves 8000 e, code 15 at 13.6 % while code 0
  goes 11 % short: one relaxation constant does not carry the code dependence there.
- **Open: 8000 e at the high codes, fast and tt.** At tt, code 15, 8000 e the model reads 73.6 ns
  against 61.4: between 12 and 30 ns of the tail the transistors bring 15 to 20 nA more into `in`
  than the mirror's formula gives on the transistors' own s, ifb and `in` (channel run with those
  nodes saved, a diagnostic only); the mirror's formula matches the core's mirror within 1 nA on a
  250 mV step of amp from 40 ns on (block run), and the servo's path on that step stays under its
  linear fit. Their amp peaks at 247 mV where the model's stops at 222 mV (its ceiling fitted from the
  DC transfer, within 5 mV of it): the missing current and the higher peak point at the CSA's own
  large-signal return of charge while it is near its ceiling, which no block run fits yet.
- **Figures of the kept variant** (commit 364b02a, `signoff sim signoff/arutrim_csa.toml model
  --corner C -j 1`, extracted core, 2026-12-22): model_tot 1.6 / 1.1 / 9.1 / 1.6 / 8.2 % at tt /
  slow / slow_hot / fast / fast_cold (at most 10; before 4.8 / 5.4 / 7.8 / 4.3 / 17.7); worst over
  1000 to 8000 e and codes 0, 8, 15: 19.9 / 9.1 / 12.1 / 44.7 / 17.8 % (at most 15; before 39.9 /
  30.3 / 20.8 / 53.0 / 38.4), worst at 8000 e, code 15 at tt (73.6 against 61.4 ns) and fast (70.4
  against 48.7 ns), 3200 e, code 8 at fast_cold (70.5 against 59.9 ns). Every other point at tt,
  slow and slow_hot is within 12.1 %. The bench takes about 4 core-minutes a corner (3.7 before).


## Reference over the crossings and the supply at fast resistors (lead)
- **The trim ran out at the crossings of transistors against passives.** ff MOS with bcs HBT and wcs
  passives ended at code 15 with ToT 40.7 % long (1.26 V, -20 C). Cause: iref was 43 I_B + P/31.2;
  the HBT's beta and rhigh's 25 % spread moved both shares the same way once the HBT and the
  passives sat at opposite ends (iref 36 to 152 nA at 1.2 V, 27 C against 71 nA at tt). With an
  ideal iref the channel alone spread only -7 to +7 % there (pulse bench, code 8). Fix: iref =
  P/2 - 4/11 C, P over rppd, C = V_BE over rhigh: no base current, about T^2, and -9 to +1 % over
  the resistor corners.
- **A translinear iref (P^2/C in npn13G2) spread 19 % over the mismatch samples.** The kit draws
  each HBT instance's area with 10 % sigma whatever its size, so a loop of single emitters moves
  its output by about 15 %; 2 of 20 slow samples fell under half the design current. Fix: the
  linear difference above, whose copies are MOS and whose only HBT mismatch is the PTAT core's.
- **The first linear difference had a PTAT core of one and eight instances**, whose mismatch left
  iref 12 % sigma at slow; slow sample 20 ended at code 15 out of the search's window. Four and 32,
  or two and 16, lowered it but failed the operating point in some samples: the core's start-up, a
  few nA from vpb, left a nearly off state that the solver fell into (scratch op deck, nine
  corners, 20 samples). Fix: a start-up that injects into Q1 until a quarter of P outweighs a leak
  of a few nA, and two and 16 instances: iref 6.7 % sigma at slow.
- **Five of some 300 runs of the whole sign-off stopped on an operating point** (the bias's PTAT
  core, 'trouble with xq1_00'), and one trim run solved an unstable equilibrium of the channel
  with amp at 0.85 V, so its threshold was wrong and no hit came. Fix: ngspice's transient
  operating point with the supplies ramped where the three DC methods fail ([spice] init and the
  command benches), and a hint of amp's level in the bench fixture.
- **The C loop oscillated at 1.5 MHz** with its mirror at l=8u: the gate node gb's pole fell under the
  Miller loop's unity gain. Fix: l=4u on gb, 12u x 12u Miller capacitor with an rhigh in series.
- **Supply 82.2 uA with slow MOS against fast passives, 79.8 uA with fast rppd alone (1.2 V, 27 C).**
  Cause: every current followed V_GS/R_ppd, and the collector bleed (vdd - col)/Rb also followed
  rppd and `col`. Fix: vpb = V_GS/R_ppd less a replica across rhigh plus a share of iref's shape,
  flat over the resistor corners and temperature within a few %; the bleed a PMOS source
  degenerated by Rb, copied from a replica at 18 x its resistance.
