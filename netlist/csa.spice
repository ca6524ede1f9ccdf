* csa: cascoded npn13G2 common-emitter charge-sensitive amplifier of arutrim_csa
*
* Ports: vdd vss in amp vpl vcas
*   in   : detector node = HBT base (virtual ground); the fb block nulls the DC current here
*   amp  : output, positive-going (+66 mV for 1600 e at tt); DC = in - dV, set by fb's level shift
*   vpl  : gate of bias's PMOS reference (w=1u l=1u at 1.0 uA); the load is 20 copies of it
*   vcas : cascode gate; this cascode needs vcas = VGS(NMOS w=1u l=1u at 1 uA) + 0.50 V
*          (0.81 V tt, 0.88 V slow, 0.74 V fast) for HBT VCE = 0.40 V at every corner
* Current: 20.1 uA from vdd (load), HBT collector 22.0 uA = load + fb's 2 uA level shift (tt).
* Charge gain: 1600 e -> 66 / 62 / 71 mV at tt / slow / fast, i.e. Cf_eff = 3.9 fF
*   (cap_cmim 2.35 fF + the fb mirror output's drain-to-s capacitance + finite open-loop gain).
*
* DC ladder (deck /tmp/h_core bench of csa+fb with ideal bias, trim DAC and detector stand-ins,
* runall.sh -> r_CORNER_8_100p, code 8, ileak 100 pA; ceiling = amp where the load's current
* falls 5%, deck ceil.cir):
*   node            tt      slow    fast
*   in (Vbe)        0.748   0.806   0.704
*   col (HBT VCE)   0.398   0.398   0.399
*   vcas            0.808   0.884   0.742
*   amp DC          0.678   0.731   0.639
*   amp ceiling     0.988   0.930   1.043   (room 0.31 / 0.20 / 0.40 V = 4.7x / 3.2x / 5.7x amplitude)
.subckt csa vdd vss in amp vpl vcas
* Input HBT, Nx=1: 22 uA gives gm = 0.85 mS (beta ~780 at tt, base current 19-34 nA over corners).
XQ1 col in vss vss npn13G2 Nx=1
* Cascode: w=8u l=0.3u short for a small source-node pole; VGS(22 uA) tracks the w=1u l=1u reference
* (+36 mV plus body effect), so vcas = VGS_ref + 0.5 V holds col at 0.40 V at every corner.
* ng=2 halves the drain diffusion on amp.
XMc amp vcas col vss sg13_lv_nmos w=8u l=0.3u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* Load: 20 copies of the vpl reference (w=1u l=1u, 1 uA each) as 10 two-finger devices with shared
* drains (less junction capacitance on amp); separate instances so each draws its own mismatch.
XMl01 amp vpl vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMl02 amp vpl vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMl03 amp vpl vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMl04 amp vpl vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMl05 amp vpl vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMl06 amp vpl vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMl07 amp vpl vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMl08 amp vpl vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMl09 amp vpl vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMl10 amp vpl vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
* Cf: 1.2u x 1.2u cap_cmim = 2.35 fF (top plate on amp); with ~1.5 fF of feedback parasitics
* (mainly fb's mirror output device) the effective Cf is 3.9 fF.
XCf amp in cap_cmim w=1.2u l=1.2u
.ends csa
