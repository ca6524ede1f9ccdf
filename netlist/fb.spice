* fb: level shift, trimmed PMOS current-mirror feedback and DC servo of arutrim_csa
*
* Ports: vdd vss in amp ifb vpb
*   in  : CSA input (HBT base); amp: CSA output
*   ifb : mirror diode node; the trim DAC sinks I_ifb = (17 + code) x 3.1 nA from it
*   vpb : gate of bias's PMOS reference (w=1u l=1u at 1.0 uA)
* Function:
*   (1) level shift: 2 x 1 uA PMOS copies of vpb into node s, rppd (36 kOhm) from s down to amp,
*       so amp = in - dV, dV = 70 mV tt (75 slow, 65 fast).
*   (2) mirror: K = 20 diode units on ifb, 1 output unit from s to in, all w=0.5u l=2u in weak
*       inversion, bulk = s: I_net = I_ifb / K = 2.7 / 3.9 / 5.0 nA at codes 0 / 8 / 15 (tt);
*       K = 20 sets the typical ToT of 35 ns at code 8, tt (K = 24 gave 41.9 ns: trim bench, tt);
*       g_f = I_net / U_T. The K + 1 gate capacitances (gate to source and bulk, both s) bootstrap
*       ifb to s on the edge. K is the lead's tuning knob: add or remove XMd lines.
*   (3) servo: gm-C integrator on V(sf) - V(in) (sf = s low-passed) drives a degenerated PMOS that
*       sources the HBT base current into in and holds V(s) = V(in), so the mirror carries no DC
*       current. Loop through g_f: crossover 121/67 kHz tt, 78/44 kHz slow, 179/99 kHz fast
*       (code 0/15), phase margin >= 82 deg (deck gen_loop.py, loop broken at u with 1 GH / 1 F).
* Current (tt): 2.43 uA from vdd = level shift 2.0 + servo 0.43 (bias 0.28, tail 0.115, base
*   current 28 nA); the DAC current I_ifb leaves through ifb.
* DC ladder (ideal bias/DAC/detector bench, runall.sh -> r_CORNER_8_100p, code 8, ileak 100 pA):
*   node              tt      slow    fast
*   in                0.748   0.806   0.704
*   amp               0.678   0.731   0.639
*   s - in  [mV]      +0.05   +0.21   -0.22
*   ifb               0.479   0.446   0.523
*   u (servo out)     0.730   0.564   0.930
*   n1 (Ms source)    1.075   0.997   1.175
*   tail (servo pair) 0.522   0.501   0.544
*   d3 (HBT mirror)   0.518   0.605   0.459
*   base current      28.5    33.3    19.1 nA
.subckt fb vdd vss in amp ifb vpb
* --- level shift ---
* Two copies of the vpb reference: 2.0 uA into s; they stay saturated up to s = vdd - 0.15 V.
XMls1 s vpb vdd vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMls2 s vpb vdd vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* rppd 0.5u x 72u (~36 kOhm, 1.92 uA after the DAC current): dV = 70 mV keeps the cascode
* (amp - col >= 0.24 V at fast) and the load (room 3.2x amplitude at slow) saturated; kept short
* because its own capacitance loads amp (~7 fF here).
XRls s amp vss rppd w=0.5u l=72u
* --- mirror, ratio K = 20: diode units (each its own instance for mismatch) ---
* w=0.5u l=2u: weak inversion up to 5 nA per unit; small, because the output unit's drain
* capacitance to s/ifb adds to Cf (~0.7 fF).
XMd01 ifb ifb s s sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd02 ifb ifb s s sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd03 ifb ifb s s sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd04 ifb ifb s s sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd05 ifb ifb s s sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd06 ifb ifb s s sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd07 ifb ifb s s sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd08 ifb ifb s s sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd09 ifb ifb s s sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd10 ifb ifb s s sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd11 ifb ifb s s sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd12 ifb ifb s s sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd13 ifb ifb s s sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd14 ifb ifb s s sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd15 ifb ifb s s sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd16 ifb ifb s s sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd17 ifb ifb s s sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd18 ifb ifb s s sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd19 ifb ifb s s sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd20 ifb ifb s s sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output unit: V_SD = s - in is 0 at DC (servo), so it returns I_net (1 - exp(-V_SD/U_T)) only on a hit
XMo in ifb s s sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* --- servo ---
* bias: a 1u x 4u copy of vpb (0.28 uA) into an NMOS diode; tail = 1/2.6 of it (0.09-0.14 uA)
XMb0 nb vpb vdd vdd sg13_lv_pmos w=1u l=4u
XMb1 nb nb vss vss sg13_lv_nmos w=2.6u l=2u
XMt tail nb vss vss sg13_lv_nmos w=1u l=2u
* NMOS pair (input common mode 0.70-0.81 V leaves no room for a PMOS pair at slow); 2u x 2u
* for offset, small enough to add ~5 fF on in.
XM1 d1 sf tail vss sg13_lv_nmos w=2u l=2u
XM2 d2 in tail vss sg13_lv_nmos w=2u l=2u
* tail capacitor (PMOS gate cap to vdd, ~100 fF): stops s coupling to in through the pair's Cgs
XCt tail vdd vdd vdd sg13_lv_pmos w=4u l=3u
* input low-pass for the s side (PMOS in triode, gate at vss, ~1 MOhm; 96 fF cap_cmim, no gate
* leakage): keeps the pair from following s on a hit and coupling it into in.
XMf sf vss s vdd sg13_lv_pmos w=0.15u l=3u
XCsf sf vss cap_cmim w=8u l=8u
* PMOS diode loads and 1/20 output copies (w 10u : 0.5u): divide the pair's gm by 20 so a
* 0.26 pF integrator gives a 20-200 kHz crossover; l=4u for high output resistance.
XP1 d1 d1 vdd vdd sg13_lv_pmos w=10u l=4u
XP2 d2 d2 vdd vdd sg13_lv_pmos w=10u l=4u
XP1o d3 d1 vdd vdd sg13_lv_pmos w=0.5u l=4u
XP2o u d2 vdd vdd sg13_lv_pmos w=0.5u l=4u
* npn13G2 current mirror for the 2.6-5.7 nA pull-down: lv NMOS at these currents have VGS of
* 0.03-0.07 V at fast (below 4 U_T) and low output resistance, which gave 2.4-6.5 mV of offset;
* the HBT mirror gives |s - in| <= 0.22 mV at every corner.
XQ3 d3 d3 vss vss npn13G2 Nx=1
XQ3o u d3 vss vss npn13G2 Nx=1
* integrator capacitor, split between vdd and vss so u starts near its operating point after a
* supply ramp (start-up 15-19 us); 2 x 9.2u x 9.2u cap_cmim = 0.26 pF
XCi1 u vdd cap_cmim w=9.2u l=9.2u
XCi2 u vss cap_cmim w=9.2u l=9.2u
* servo output: Msd (gate at vss, triode, ~4 MOhm) degenerates Ms, so G_s ~ 1/(R + 1/gm) stays
* 70-170 nS over corners and the current noise is below the bare device's; Ms w=1u l=2u keeps
* V_SG low enough (u >= 0.56 V at slow). Drop Msd + Ms = 0.2-0.3 V at 1.14 V.
XMsd n1 vss vdd vdd sg13_lv_pmos w=0.15u l=60u
XMs in u n1 vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends fb
