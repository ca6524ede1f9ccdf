* disc: continuous-time discriminator, hit high while din > vth, with hysteresis on the falling edge
* Ports: vdd vss din vth vndi hit
*   din, vth  inputs, common mode vbl = 0.5 V (chosen: PMOS pair, tails need >= 0.14 V at slow)
*   vndi      gate of the bias block's NMOS diode reference (w=1u l=1u, 1.0 uA a copy)
*   hit       rail-to-rail output
* Structure: cascoded PMOS pair (own n-well) with rhigh loads, gain ~6.5 -> PMOS pair with rhigh
*   loads, gain ~1.5 -> PMOS pair with NMOS mirror (single-ended o3) -> NMOS stage with PMOS
*   current-source load (trips at o3 ~0.35 V) -> inverter -> hit.
*   Hysteresis: a ~0.55 uA PMOS source, always on, steered into o1b (vth side load) while hit is
*   high and into vss while hit is low; it lowers only the falling threshold (by Ih R1 / A1); the
*   rising threshold stays at vth.
* Current (idle, hit low, deck dt.py in the designer's scratch: ideal 1 uA vndi reference, din =
*   vth - 30 mV): one vndi copy into the PMOS reference, tails 7 + 3 + 3 copies, the hysteresis
*   source; the copies run at ~1.2 uA each: 19.0 uA tt, 17.0 slow, 20.8 fast (the first cut drew
*   15.7 / 14.0 / 17.2: +3.3 uA at tt, taken from the budget's 4 uA spare for speed and offset).
*   +1.2 uA (low-trip stage) while hit is high.
* Thresholds (same deck, DC sweeps up and down, vth = 0.530 V): rising 529.9 / 529.9 / 529.3 mV,
*   falling 521.7 / 522.9 / 520.7 mV (tt 27 C / slow -20 C / fast 60 C): hysteresis 8.2 / 7.0 / 8.6 mV.
* Delay, step from vth - 30 mV to vth + 5 mV to hit at vdd/2: 4.64 / 5.12 / 4.23 ns (tt / slow /
*   fast), 5.32 ns slow 60 C; first cut 5.12 / 5.85 / 4.71 / 5.82 ns. Misses the 3 ns budget: the
*   resistor-loaded stages recover from the -30 mV state with R C ~ 0.5 ns each (design failures, disc).
* Offset sigma (same deck, mos_tt_mismatch + res_typ_mismatch, 27 C, .option seed = 1..N): N = 20:
*   1.26 mV (mean -0.11); N = 40: 1.58 mV; N = 100: 1.43 mV. First cut: 2.34 / 3.01 / 2.82 mV. The
*   20-sample figure moves by about +-25 % with the order of the instances (the draws follow it).
*   ss and ff mismatch libraries, N = 20: 1.20 / 1.36 mV (first cut 2.17 / 2.84).
* Input capacitance at din, disc plus the high pass's rhigh, 100 MHz, tt: 43 fF (first cut 50 fF).
* DC ladder at din = vth - 30 mV (same deck): node  slow / tt / fast
*   s1 (pair-1 source) 0.954 / 0.885 / 0.818 V; c1a (cascode source) 0.679 / 0.614 / 0.547 V;
*   o1a 0.528 / 0.418 / 0.313 V; o1b 0.237 / 0.213 / 0.170 V; s2 0.778 / 0.695 / 0.587 V;
*   o2b 0.360 / 0.288 / 0.204 V; s3 0.639 / 0.593 / 0.535 V; n5 0.521 / 0.465 / 0.401 V;
*   pb 0.582 / 0.696 / 0.814 V. Tail-1 Vsd at slow is 0.19 V; cascode Vsd at slow 0.15 V.
.subckt disc vdd vss din vth vndi hit
* PMOS bias: one vndi copy (1 uA) into a w=1u l=1u PMOS diode; all PMOS sources copy pb
xmnb pb vndi vss vss sg13_lv_nmos w=1u l=1u
xmpb pb pb vdd vdd sg13_lv_pmos w=1u l=1u
* pb decoupling: 25 um2 PMOS gate (~0.3 pF to vdd) holds pb when hb and hit switch (the first cut's
* pb dipped 19 mV there and the kick reached din through s1)
xcpb vdd pb vdd vdd sg13_lv_pmos w=5u l=5u
* stage 1 tail: 7 copies, about 8.4 uA: gm for a fast first stage
xmt1 s1 pb vdd vdd sg13_lv_pmos w=1u l=1u m=7
* input pair: 10 um2 each for offset (2.2 mV um / sqrt(10) = 0.70 mV a device); w/l = 40 for weak
* inversion (gain); 4 fingers; bulk on s1 (own n-well) to lower |Vgs| and give the tail headroom at
* vbl = 0.5 V, slow. Smaller (4.8 um2) raised the offset to 2.2-3 mV (design failures, disc)
xm1 c1a din s1 s1 sg13_lv_pmos w=20u l=0.5u ng=4
xm2 c1b vth s1 s1 sg13_lv_pmos w=20u l=0.5u ng=4
* cascodes, gate on vss: keep the pair's drain capacitance and Miller charge off o1 and din; small
* (their mismatch only moves c1); bulk on s1 (the pair's well) raises |Vgs| so c1 sits ~0.27 V
* below s1
xmc1 o1a vss c1a s1 sg13_lv_pmos w=1u l=0.2u
xmc2 o1b vss c1b s1 sg13_lv_pmos w=1u l=0.2u
* loads: rhigh 1 x 50 um, ~71 kOhm, ~0.3 V drop: gain ~6.5 so that the later stages' offset is
* divided by it; 1 um wide: 0.8 % mismatch a resistor (0.5 um wide: 1.9 %)
xr1a o1a vss vss rhigh w=1u l=50u
xr1b o1b vss vss rhigh w=1u l=50u
* stage 2 tail: 3 copies, ~3.6 uA
xmt2 s2 pb vdd vdd sg13_lv_pmos w=1u l=1u m=3
* stage 2 pair: 0.7 um2 (4.3 mV diff, / ~6.5 -> 0.66 mV at din), short for little load on o1
xm3 o2a o1a s2 s2 sg13_lv_pmos w=2u l=0.35u
xm4 o2b o1b s2 s2 sg13_lv_pmos w=2u l=0.35u
* loads: rhigh 0.5 x 24 um, ~71 kOhm; low gain (~1.5) keeps o2 out of deep saturation
xr2a o2a vss vss rhigh w=0.5u l=24u
xr2b o2b vss vss rhigh w=0.5u l=24u
* stage 3 tail: 3 copies, ~3.6 uA
xmt3 s3 pb vdd vdd sg13_lv_pmos w=1u l=1u m=3
* stage 3 pair: small for little capacitance on o2 and o3 (its offset is divided by ~10)
xm5 n5 o2a s3 s3 sg13_lv_pmos w=0.8u l=0.35u
xm6 o3 o2b s3 s3 sg13_lv_pmos w=0.8u l=0.35u
* mirror: 0.5 um2 a device, W/L 0.5 (strong inversion: low gm, so its Vt mismatch weighs less)
xm7 n5 n5 vss vss sg13_lv_nmos w=0.5u l=1u
xm8 o3 n5 vss vss sg13_lv_nmos w=0.5u l=1u
* low-trip stage: NMOS l=0.3u (Vgs 0.36 V at 1 uA against 0.46 V at l=0.13u) against one PMOS
* copy (1.2 uA): trips at o3 ~0.35 V, well below o3's ceiling s3; draws current only while hit is high
xmi1n hb o3 vss vss sg13_lv_nmos w=0.5u l=0.3u
xmi1p hb pb vdd vdd sg13_lv_pmos w=1u l=1u
* output inverter, rail to rail; PMOS 2x for a symmetric edge on a few fF
xmi2n hit hb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi2p hit hb vdd vdd sg13_lv_pmos w=1u l=0.13u
* hysteresis: PMOS copy 1.7x longer (~0.55 uA, ~8 mV at the falling threshold), always saturated;
* steered by hb (low while hit is high) into o1b, or by hit (low while hit is low) into vss
xmph nh pb vdd vdd sg13_lv_pmos w=1u l=1.7u
xmps o1b hb nh vdd sg13_lv_pmos w=0.3u l=0.13u
xmpd vss hit nh vdd sg13_lv_pmos w=0.3u l=0.13u
.ends disc
