* disc: continuous-time discriminator, hit high while din > vth, with hysteresis on the falling edge
* Ports: vdd vss din vth vndi hit
*   din, vth  inputs, common mode vbl = 0.5 V (chosen: PMOS pair, tails need >= 0.14 V at slow)
*   vndi      gate of the bias block's NMOS diode reference (w=1u l=1u, 1.0 uA a copy)
*   hit       rail-to-rail output
* Structure: PMOS pair (own n-well) with rhigh loads, gain ~4 (2.8 fast, 5.6 slow) -> PMOS pair with rhigh loads,
*   gain ~2.5 -> PMOS pair with NMOS mirror (single-ended o3) -> NMOS stage with PMOS
*   current-source load (low trip point) -> inverter -> hit.
*   Hysteresis: while hit is high a ~0.35 uA PMOS source feeds o1b (vth side load), which
*   lowers only the falling threshold (by Ih/gm1, about 8 mV); the rising threshold stays at vth.
* Current (idle, hit low, deck sfhp_tb.cir): one vndi copy into the PMOS reference, tails
*   5 + 3 + 3 copies; the copies run at ~1.2 uA each (w=1u l=1u at a Vds above the diode's):
*   14.7 uA tt, 13.0 slow, 16.2 fast. +1.2 uA (low-trip stage) and +0.35 uA (hysteresis) while
*   hit is high.
* Thresholds (deck dt2.cir, DC sweeps up and down, vth = 0.530 V): rising 530.1 / 530.1 / 529.9 mV,
*   falling 522.5 / 523.1 / 522.1 mV (tt / slow / fast). Delay at 5 mV overdrive 4.7 / 5.3 / 4.4 ns
*   (misses the 3 ns target). Offset sigma 1.75 mV (mc.cir, mos_tt_mismatch, 20 samples, seed 11).
* DC ladder at din = vth - 30 mV (deck dt2.cir): node  slow / tt / fast
*   s1 (pair-1 source) 0.98 / 0.92 / 0.85 V; o1a 0.32 / 0.26 / 0.19 V; s2 0.80 / 0.71 / 0.60 V;
*   o2a 0.10 / 0.14 / 0.13 V; s3 0.77 / 0.75 / 0.65 V; n5 0.55 / 0.47 / 0.38 V;
*   pb 0.58 / 0.70 / 0.81 V. Tail-1 Vsd at slow is 0.16 V: vbl above ~0.52 V starves it.
.subckt disc vdd vss din vth vndi hit
* PMOS bias: one vndi copy (1 uA) into a w=1u l=1u PMOS diode; all PMOS sources copy pb
xmnb pb vndi vss vss sg13_lv_nmos w=1u l=1u
xmpb pb pb vdd vdd sg13_lv_pmos w=1u l=1u
* stage 1 tail: 5 copies, about 6 uA
xmt1 s1 pb vdd vdd sg13_lv_pmos w=1u l=1u m=5
* input pair: 12 um2 each for offset (2.2 mV um / sqrt(12) = 0.64 mV a device), w/l = 12 for
* near weak inversion (gain), 4 fingers to halve the drain capacitance on o1; bulk on s1 (own
* n-well) to lower |Vgs| and give the tail headroom at vbl = 0.5 V, slow
xm1 o1a din s1 s1 sg13_lv_pmos w=12u l=1u ng=4
xm2 o1b vth s1 s1 sg13_lv_pmos w=12u l=1u ng=4
* loads: rhigh 0.5 x 22 um, ~65 kOhm, 0.2 V drop (keeps o1 low enough for the PMOS stage 2);
* resistors match better than MOS loads and add little capacitance (~1 fF)
xr1a o1a vss vss rhigh w=0.5u l=22u
xr1b o1b vss vss rhigh w=0.5u l=22u
* stage 2 tail: 3 copies, ~3.7 uA
xmt2 s2 pb vdd vdd sg13_lv_pmos w=1u l=1u m=3
* stage 2 pair: small (0.5 um2) to keep o1 light and fast; its offset is divided by stage-1 gain
xm3 o2a o1a s2 s2 sg13_lv_pmos w=1u l=0.5u
xm4 o2b o1b s2 s2 sg13_lv_pmos w=1u l=0.5u
* loads: rhigh 0.5 x 40 um, ~118 kOhm
xr2a o2a vss vss rhigh w=0.5u l=40u
xr2b o2b vss vss rhigh w=0.5u l=40u
* stage 3 tail: 3 copies, ~3.7 uA; full steering once stage 1-2 gain (~9) acts on the overdrive
xmt3 s3 pb vdd vdd sg13_lv_pmos w=1u l=1u m=3
* stage 3 pair and mirror: minimum-ish for the least capacitance on o3 (offset / ~9)
xm5 n5 o2a s3 s3 sg13_lv_pmos w=0.5u l=0.35u
xm6 o3 o2b s3 s3 sg13_lv_pmos w=0.5u l=0.35u
xm7 n5 n5 vss vss sg13_lv_nmos w=0.3u l=0.5u
xm8 o3 n5 vss vss sg13_lv_nmos w=0.3u l=0.5u
* low-trip stage: NMOS against one PMOS copy (1.2 uA): trips at o3 ~ 0.3 V, so o3 swings less
* from its rest at vss; draws current only while hit is high
xmi1n hb o3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi1p hb pb vdd vdd sg13_lv_pmos w=1u l=1u
* output inverter, rail to rail; PMOS 2x for a symmetric edge on a few fF
xmi2n hit hb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi2p hit hb vdd vdd sg13_lv_pmos w=1u l=0.13u
* hysteresis: PMOS copy 3x longer (~0.35 uA) switched by hb (low while hit is high) into o1b
xmph nh pb vdd vdd sg13_lv_pmos w=1u l=3u
xmps o1b hb nh vdd sg13_lv_pmos w=0.3u l=0.13u
.ends disc
