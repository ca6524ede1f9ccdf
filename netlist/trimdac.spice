* trimdac: trim current DAC, sinks I_ifb = (17 + code) x I_u from ifb, I_u = iref/24 (~3.6 nA at
* tt, 27 C; 1.7 nA at fast_cold to 6.8 nA at slow_hot, following bias's iref of 87 / 42 / 164 nA).
* Ports: vdd vss iref t0 t1 t2 t3 ifb  (t3 the MSB; logic 0 / vdd)
* Cell: every unit is its own instance pair, a long bottom B (w=0.5u l=20u, mismatch) under a
*   wide top T (w=3u l=2u, gate also on iref): a self-cascoded (Sooch) composite in weak
*   inversion, y set by S_T/S_B = 60 (measured 66 to 100 mV); the reference diode is 24 such cells,
*   so the output bottoms sit near the reference's V_DS: I_ifb moves 2 to 4% from ifb 0.25 to 0.9 V
*   (a plain w=0.5u l=20u unit moved 20%).
*   Reference diode of 24 cells (16 in the first cut): bias's iref rises with temperature (about 49
*   to 122 nA at tt over -20 to 60 C) and must stay above 31 nA everywhere, mismatch included (41.8
*   nA nominal at fast_cold); the cell count sets I_u, and with it ToT at code 8, at that iref.
*   Fixed part 17 cells straight to ifb; binary parts 1 2 4 8 cells, steered: bit high -> to
*   ifb (XSN), bit low -> to vdd (XSP). No node floats; the cells never stop conducting.
*   ifb's capacitance is that of the tops' and switches' drains (~0.1 pF at code 15) and the drawn
*   core's wiring (extraction); no capacitor is added. ifb lags s on a hit and relaxes with about
*   C_ifb n U_T / I_ifb, so that capacitance sets part of ToT and its drift (review R25), and it
*   decouples the mirror output's gate from s: a designed 96 fF more cut the effective feedback
*   capacitance and raised the estimated jitter by 11 % at fast and 7 % at slow_hot, code 0
*   (doc/failures.md, 'Integration of the reference and the servo').
* Supply current (from vdd, the steered-off units only): 15 x I_u = 55 nA at code 0, 0 at code 15
*   (tt); iref comes from bias.
* Figures: ToT per code from transients (codes bench, tt, extracted core; the whole run named in the
*   README): ToT(0)/ToT(8) 1.29 to 1.33, ToT(15)/ToT(8) 0.85 to 0.87 over -20 / 27 / 60 C, every step
*   of one code at most 5.03 %, monotonic.
*   First-cut figures (16 cells, not rerun): mismatch (20 tt samples) sigma(I_u) 2.7%, code 0
*   0.9%, code 8 0.7%; settling after code 7 -> 8 with ifb held at 0.4 V, 1.2 us to 1%, 3.1 us to
*   0.25% (charge kicked into the iref gate line through the tops' C_gd).
* DC ladder (16-cell first cut, code 8, ifb 0.4 V): iref (gate line) 0.213 V slow, 0.079 V fast,
*   0.142 V tt; cell midpoint y ~0.07 to 0.1 V. At fast, iref leaves the reference tops barely
*   saturated: a few % of systematic gain there (the trim absorbs it; a higher gate line fixes it).
.subckt trimdac vdd vss iref t0 t1 t2 t3 ifb
* B w=0.5u l=20u: 10 um2 for ~3% sigma per unit at nA (A_VT 3.9 mV um), weak inversion
* T w=3u l=2u: S_T/S_B = 60 puts y ~3 U_T; l=2u limits its DIBL (output slope ~1%/0.1 V)
* SN/SP w=0.3u l=0.5u: steering switches, small C on ifb; off leak << I_u (V_GS <= -0.25 V)
* reference diode: 24 cells, gates and top drains on iref
XDB00 yd00 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT00 iref iref yd00 vss sg13_lv_nmos w=3u l=2u
XDB01 yd01 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT01 iref iref yd01 vss sg13_lv_nmos w=3u l=2u
XDB02 yd02 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT02 iref iref yd02 vss sg13_lv_nmos w=3u l=2u
XDB03 yd03 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT03 iref iref yd03 vss sg13_lv_nmos w=3u l=2u
XDB04 yd04 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT04 iref iref yd04 vss sg13_lv_nmos w=3u l=2u
XDB05 yd05 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT05 iref iref yd05 vss sg13_lv_nmos w=3u l=2u
XDB06 yd06 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT06 iref iref yd06 vss sg13_lv_nmos w=3u l=2u
XDB07 yd07 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT07 iref iref yd07 vss sg13_lv_nmos w=3u l=2u
XDB08 yd08 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT08 iref iref yd08 vss sg13_lv_nmos w=3u l=2u
XDB09 yd09 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT09 iref iref yd09 vss sg13_lv_nmos w=3u l=2u
XDB10 yd10 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT10 iref iref yd10 vss sg13_lv_nmos w=3u l=2u
XDB11 yd11 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT11 iref iref yd11 vss sg13_lv_nmos w=3u l=2u
XDB12 yd12 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT12 iref iref yd12 vss sg13_lv_nmos w=3u l=2u
XDB13 yd13 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT13 iref iref yd13 vss sg13_lv_nmos w=3u l=2u
XDB14 yd14 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT14 iref iref yd14 vss sg13_lv_nmos w=3u l=2u
XDB15 yd15 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT15 iref iref yd15 vss sg13_lv_nmos w=3u l=2u
XDB16 yd16 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT16 iref iref yd16 vss sg13_lv_nmos w=3u l=2u
XDB17 yd17 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT17 iref iref yd17 vss sg13_lv_nmos w=3u l=2u
XDB18 yd18 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT18 iref iref yd18 vss sg13_lv_nmos w=3u l=2u
XDB19 yd19 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT19 iref iref yd19 vss sg13_lv_nmos w=3u l=2u
XDB20 yd20 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT20 iref iref yd20 vss sg13_lv_nmos w=3u l=2u
XDB21 yd21 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT21 iref iref yd21 vss sg13_lv_nmos w=3u l=2u
XDB22 yd22 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT22 iref iref yd22 vss sg13_lv_nmos w=3u l=2u
XDB23 yd23 iref vss vss sg13_lv_nmos w=0.5u l=20u
XDT23 iref iref yd23 vss sg13_lv_nmos w=3u l=2u
* fixed part: 17 cells to ifb (mandatory)
XFB00 yf00 iref vss vss sg13_lv_nmos w=0.5u l=20u
XFT00 ifb iref yf00 vss sg13_lv_nmos w=3u l=2u
XFB01 yf01 iref vss vss sg13_lv_nmos w=0.5u l=20u
XFT01 ifb iref yf01 vss sg13_lv_nmos w=3u l=2u
XFB02 yf02 iref vss vss sg13_lv_nmos w=0.5u l=20u
XFT02 ifb iref yf02 vss sg13_lv_nmos w=3u l=2u
XFB03 yf03 iref vss vss sg13_lv_nmos w=0.5u l=20u
XFT03 ifb iref yf03 vss sg13_lv_nmos w=3u l=2u
XFB04 yf04 iref vss vss sg13_lv_nmos w=0.5u l=20u
XFT04 ifb iref yf04 vss sg13_lv_nmos w=3u l=2u
XFB05 yf05 iref vss vss sg13_lv_nmos w=0.5u l=20u
XFT05 ifb iref yf05 vss sg13_lv_nmos w=3u l=2u
XFB06 yf06 iref vss vss sg13_lv_nmos w=0.5u l=20u
XFT06 ifb iref yf06 vss sg13_lv_nmos w=3u l=2u
XFB07 yf07 iref vss vss sg13_lv_nmos w=0.5u l=20u
XFT07 ifb iref yf07 vss sg13_lv_nmos w=3u l=2u
XFB08 yf08 iref vss vss sg13_lv_nmos w=0.5u l=20u
XFT08 ifb iref yf08 vss sg13_lv_nmos w=3u l=2u
XFB09 yf09 iref vss vss sg13_lv_nmos w=0.5u l=20u
XFT09 ifb iref yf09 vss sg13_lv_nmos w=3u l=2u
XFB10 yf10 iref vss vss sg13_lv_nmos w=0.5u l=20u
XFT10 ifb iref yf10 vss sg13_lv_nmos w=3u l=2u
XFB11 yf11 iref vss vss sg13_lv_nmos w=0.5u l=20u
XFT11 ifb iref yf11 vss sg13_lv_nmos w=3u l=2u
XFB12 yf12 iref vss vss sg13_lv_nmos w=0.5u l=20u
XFT12 ifb iref yf12 vss sg13_lv_nmos w=3u l=2u
XFB13 yf13 iref vss vss sg13_lv_nmos w=0.5u l=20u
XFT13 ifb iref yf13 vss sg13_lv_nmos w=3u l=2u
XFB14 yf14 iref vss vss sg13_lv_nmos w=0.5u l=20u
XFT14 ifb iref yf14 vss sg13_lv_nmos w=3u l=2u
XFB15 yf15 iref vss vss sg13_lv_nmos w=0.5u l=20u
XFT15 ifb iref yf15 vss sg13_lv_nmos w=3u l=2u
XFB16 yf16 iref vss vss sg13_lv_nmos w=0.5u l=20u
XFT16 ifb iref yf16 vss sg13_lv_nmos w=3u l=2u
* bit 0: 1 cell(s) on z0, steered by t0
XB0B0 y0_0 iref vss vss sg13_lv_nmos w=0.5u l=20u
XB0T0 z0 iref y0_0 vss sg13_lv_nmos w=3u l=2u
XSN0 ifb t0 z0 vss sg13_lv_nmos w=0.3u l=0.5u
XSP0 z0 t0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
* bit 1: 2 cell(s) on z1, steered by t1
XB1B0 y1_0 iref vss vss sg13_lv_nmos w=0.5u l=20u
XB1T0 z1 iref y1_0 vss sg13_lv_nmos w=3u l=2u
XB1B1 y1_1 iref vss vss sg13_lv_nmos w=0.5u l=20u
XB1T1 z1 iref y1_1 vss sg13_lv_nmos w=3u l=2u
XSN1 ifb t1 z1 vss sg13_lv_nmos w=0.3u l=0.5u
XSP1 z1 t1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
* bit 2: 4 cell(s) on z2, steered by t2
XB2B0 y2_0 iref vss vss sg13_lv_nmos w=0.5u l=20u
XB2T0 z2 iref y2_0 vss sg13_lv_nmos w=3u l=2u
XB2B1 y2_1 iref vss vss sg13_lv_nmos w=0.5u l=20u
XB2T1 z2 iref y2_1 vss sg13_lv_nmos w=3u l=2u
XB2B2 y2_2 iref vss vss sg13_lv_nmos w=0.5u l=20u
XB2T2 z2 iref y2_2 vss sg13_lv_nmos w=3u l=2u
XB2B3 y2_3 iref vss vss sg13_lv_nmos w=0.5u l=20u
XB2T3 z2 iref y2_3 vss sg13_lv_nmos w=3u l=2u
XSN2 ifb t2 z2 vss sg13_lv_nmos w=0.3u l=0.5u
XSP2 z2 t2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
* bit 3: 8 cell(s) on z3, steered by t3
XB3B0 y3_0 iref vss vss sg13_lv_nmos w=0.5u l=20u
XB3T0 z3 iref y3_0 vss sg13_lv_nmos w=3u l=2u
XB3B1 y3_1 iref vss vss sg13_lv_nmos w=0.5u l=20u
XB3T1 z3 iref y3_1 vss sg13_lv_nmos w=3u l=2u
XB3B2 y3_2 iref vss vss sg13_lv_nmos w=0.5u l=20u
XB3T2 z3 iref y3_2 vss sg13_lv_nmos w=3u l=2u
XB3B3 y3_3 iref vss vss sg13_lv_nmos w=0.5u l=20u
XB3T3 z3 iref y3_3 vss sg13_lv_nmos w=3u l=2u
XB3B4 y3_4 iref vss vss sg13_lv_nmos w=0.5u l=20u
XB3T4 z3 iref y3_4 vss sg13_lv_nmos w=3u l=2u
XB3B5 y3_5 iref vss vss sg13_lv_nmos w=0.5u l=20u
XB3T5 z3 iref y3_5 vss sg13_lv_nmos w=3u l=2u
XB3B6 y3_6 iref vss vss sg13_lv_nmos w=0.5u l=20u
XB3T6 z3 iref y3_6 vss sg13_lv_nmos w=3u l=2u
XB3B7 y3_7 iref vss vss sg13_lv_nmos w=0.5u l=20u
XB3T7 z3 iref y3_7 vss sg13_lv_nmos w=3u l=2u
XSN3 ifb t3 z3 vss sg13_lv_nmos w=0.3u l=0.5u
XSP3 z3 t3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
.ends
