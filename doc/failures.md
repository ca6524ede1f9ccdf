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
