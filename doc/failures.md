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
- **More load fingers for more collector current made jitter worse** (381 against 369 ps): each finger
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
