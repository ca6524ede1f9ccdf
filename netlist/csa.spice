* csa: cascoded npn13G2 common-emitter charge-sensitive amplifier of arutrim_csa
*
* Ports: vdd vss in amp vpl vcas ve
*   in   : detector node = HBT base (virtual ground); the fb block nulls the DC current here
*   amp  : output, positive-going (+43.5 mV for 1600 e at tt, code 8, extracted core); DC = in - dV,
*          set by fb's level shift
*   vpl  : gate of bias's PMOS reference (w=1u l=1u at 1.0 uA); the load is 10 copies of it, and
*          it also turns on the collector bleed (XMbs), so no bleed flows before the bias starts
*   ve   : the HBT's emitter (a port added to the architecture's list): the channel grounds it through
*          an ammeter, so every bench reads the HBT current on the schematic and the extracted core alike
*   vcas : cascode gate; this cascode needs vcas = VGS(NMOS w=1u l=1u at 1 uA) + 0.50 V
*          (0.80 V tt, 0.93 V slow, 0.67 V fast) for HBT VCE = 0.33 to 0.42 V at every corner
* DEVIATION from the architecture's budget (HBT collector current 20 to 25 uA, csa 25 uA): the
*   HBT runs at 32 uA (tt; 28.6 slow, 35.5 fast) and csa draws 30.4 uA. Reason: the estimated
*   jitter missed 150 ps at 60 C (tt 323 ps, slow 595 ps). Slope ~ Q gm / (2 C_in C_out) rises with
*   I_C, the base shot noise's jitter falls as 1/sqrt(I_C), and the extra 10 uA enters at the
*   collector (bleed into col), so C_out does not grow with it, as it did with more load fingers.
*   The channel draws 70.8 uA (supply bench, tt; limit 75; the run named in the README): 58.5 uA
*   with this csa and the first follower, 69.2 uA with the 13 uA follower of sfhp's third pass.
* Noise bench (the whole run named in the README, extracted core, codes 0 / 8 / 15): estimated
*   jitter 135.3 / 130.4 / 129.0 ps and ENC 143.8 / 139.5 / 138.0 e at slow_hot, the worst corner;
*   din rise 1.28 (fast_cold) to 1.48 ns (slow_hot) at code 8.
* Current (tt): load 10 x 1 uA (9.9 uA) + collector bleed 20.4 uA from vdd; HBT collector 32.1 uA
*   = load + bleed + fb's 1 uA level shift; the cascode and amp carry only load + level shift.
* Charge gain (pulse bench, the same run, extracted core, code 8): 1600 e -> 53.3 / 56.6 / 46.2 /
*   50.7 / 62.6 mV at amp at tt / slow / slow_hot / fast / fast_cold; 44.2 to 64.6 mV over 20
*   mismatch samples at each corner; amp3200_ratio at least 1.995.
*   Cf_eff (about 5.3 fF at slow_hot, schematic) = cap_cmim 2.4 fF (wcs) + fb's mirror output
*   unit (its gate-drain capacitance carries ifb, which follows s, into in) + C_in / A: the CSA's
*   open-loop gain A at the edge's frequencies (47 at 62.5 MHz, slow_hot) is set by amp's load,
*   of which fb's level-shift rhigh to s is the largest part (doc/failures.md, 'Amplitude at
*   slow_hot (lead)').
*
* DC ladder (scratch deck ceil.ctl: the channel, detector with 100 pA, code 8, .op; ceiling = amp
* where one load device's current falls 5%, swept at the .op's vpl):
*   node            tt      slow    fast
*   in (Vbe)        0.758   0.812   0.718
*   col (HBT VCE)   0.378   0.418   0.329
*   vcas            0.800   0.927   0.669
*   amp DC          0.688   0.712   0.670
*   amp ceiling     1.006   0.959   1.056   (room 0.32 / 0.25 / 0.39 V = 6.1 / 4.8 / 7.1 x amplitude)
*   bl (bleed)      1.127   1.091   1.131   (bleed 20.4 / 16.8 / 24.1 uA)
*   (taken before the level shift went to 1 uA through 74 kOhm; amp DC is now 0.694 / 0.718 / 0.675 V,
*   pulse bench of the run named in the README, and the bleed about 1 uA more)
.subckt csa vdd vss in amp vpl vcas ve
* Input HBT, Nx=1: 32 uA gives gm = 1.24 mS (beta ~780 at tt; base current 17 to 79 nA over corners
* and temperature). The kit's self-heating stays on (selft=1, the default that an extracted device
* carries, review R21): about 13 uW, 0.1 to 0.15 K; the noise figures at the five corners are those
* of selft=0 to four digits (signoff sim noise, both ways). The emitter is the port ve (ammeter).
XQ1 col in ve vss npn13G2 Nx=1
* Cascode: w=4u l=0.3u ng=2 (was 8u): it carries only load + level shift (11 uA), and half the
* width halves its gate-drain overlap and drain diffusion on amp; the source-node pole stays in the
* GHz. vcas = VGS_ref + 0.5 V holds col at 0.33 to 0.42 V at every corner.
XMc amp vcas col vss sg13_lv_nmos w=4u l=0.3u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* Load: 10 copies of the vpl reference (w=1u l=1u, 1 uA each) as 5 two-finger devices with shared
* drains; separate instances so each draws its own mismatch. 10, not 20: the load's gate-drain
* overlap and junctions were ~13 fF of the ~47 fF at amp; the current moved to the bleed.
XMl01 amp vpl vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMl02 amp vpl vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMl03 amp vpl vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMl04 amp vpl vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMl05 amp vpl vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
* Collector bleed: 21 uA into col, the cascode's low-impedance source, so it raises the HBT's gm
* without loading amp. rppd 0.5u x 68.6u (~34 kOhm; 72u before the level shift went from 2 to
* 1 uA, so the HBT keeps its current) sets it from vdd - col; its noise (4kT/R,
* 10x below a 20 uA PMOS source's) reaches amp like the load's. XMbs is a wide switch in triode
* (V_SD 70 mV) on vpl: a bare resistor fed col from 0 V up and stalled the fast-corner vdd ramp
* (servo bench, timestep too small in the HBT at 1.19 us).
XMbs bl vpl vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
XRb bl col vss rppd w=0.5u l=68.6u
* Cf: 1.14u x 1.15u cap_cmim (the kit's minimum side; 1.15u so the area passes the deck's 1.30 um2
* of MIM.f, which 1.14u x 1.14u = 1.2996 um2 misses) = 2.1 fF, top plate on amp; fb's larger mirror
* output unit (1u x 4u, for matching) adds its gate-channel capacitance to in.
XCf amp in cap_cmim w=1.14u l=1.15u
.ends csa
