* bias: the channel's references. A V_GS/R rppd reference (1 uA) with a DC-acting start-up gives
* vpl vcas vnsf vndi vpb; the trim DAC's reference current iref comes from an npn13G2 base-current
* reference on a PTAT core, whose temperature slope keeps ToT at a fixed trim code nearly flat.
* Ports: vdd vss vpl vcas vnsf vndi vpb iref
*   vpl  gate of a PMOS diode (sg13_lv_pmos w=1u l=1u, source vdd) at 1.0 uA, RC-filtered
*        (0.87 MOhm NMOS channel x 2.2 pF PMOS cap, corner ~80 kHz); csa load = N copies
*   vpb  gate of a PMOS diode (w=1u l=1u) at 1.0 uA (the core's own diode); fb uses it
*   vnsf gate of an NMOS diode (sg13_lv_nmos w=1u l=1u, source vss) at 1.0 uA; sfhp sink
*   vndi the same NMOS reference on its own node; disc
*   vcas V_GS(NMOS w=1u l=1u at 1 uA) + I x RCAS (0.50 V at tt, retune with RCAS); csa cascode gate
*   iref sourced into trimdac's NMOS diode (works from 0 V to ~0.8 V): 71.0 nA at tt, 27 C; it rises
*        with temperature (40.1 / 71.0 / 99.8 nA at -20 / 27 / 60 C, tt, codes bench of that run) and is higher
*        at slow than at fast (nominal, trim bench on the extracted core: 51.6 slow, 133.3 slow_hot,
*        80.5 fast, 34.0 fast_cold; the whole run named in the README). A deck that includes this block needs the kit's HBT library (npn13G2).
* 1 uA reference: M1 (w=1u l=15u) sees V_GS1 = I x RC on its gate; M2 follows d and feeds RC.
*   I = V_GS1(I/4)/RC: the CTAT of V_GS1 at M1's density cancels rppd's spread and TC
*   (L1 = 15u chosen so that I is flat over tt/slow/fast, within -4%/+1%).
*   Start-up: XSD mirrors the core current onto sy against the leak XSL; with the core off,
*   vpb = vdd, sy falls and XSI drives current into d; no zero-current DC solution, so a plain
*   .op/.noise or a vdd ramp both start it. Loop (broken at M2's gate): crossover 0.18 / 0.23 /
*   0.30 MHz, phase margin ~90 deg at ff / tt / ss, set by XCD (first-cut block deck).
* iref reference (architecture 'Budgets', ToT at a fixed code; review R17, R25):
*   PTAT core: Q1 (one npn13G2) and Q2 (eight) under the PMOS mirror XPA/XPB, Delta-V_BE over
*   the rhigh XRP: P = U_T ln 8 / R_P, 240 nA at tt; 1.6x from -20 to 60 C (PTAT and rhigh's
*   -2300 ppm/K); x0.77 at slow and x1.4 at fast (rhigh's corners).
*   Base-current extractor: Q3's collector gets 4 P; XN2 senses the collector and, through the
*   diode XPD and its 1/20 copy XMB, feeds Q3's base until Q3 carries 4 P, so XMB carries
*   I_B = 4 P / beta. beta falls with temperature and at wcs (ibei x1.33, is x0.74): I_B rises
*   2.7x from -20 to 60 C, x1.40 at slow and x0.73 at fast, against P's spread.
*   iref = 43 I_B (XMBo) + P/31.2 (XPO): 62 + 9 nA at tt. The channel at a fixed current drifts
*   about +45% over the range and is ~11% longer at slow, ~13% shorter at fast; this iref, with
*   the DAC's 24-cell diode, holds ToT at code 8 near 35 ns over temperature and the corners (the
*   whole sign-off run named in the README: rows tot_temp and trim_code).
*   Start-up: XSS2, a constant 7 to 15 nA from the main core (vpb) into Q1's node: the PTAT core
*   then has one DC solution; the extractor has none at zero (Q3 off -> its collector rises ->
*   XN2, XPD, XMB feed the base). With the main core off (XSI cut) XSS2 carries no current and
*   iref stays near 3.5 nA (bias start-up test, planted fault).
*   Extractor loop: first order through the Miller capacitor XCM. After the 5 us vdd ramp iref is
*   within 3% at 11 us and 0.02% at 16 us (bias start-up test deck with the HBT library, tt); a
*   0.1 nA step into Q3's base settles without overshoot at the five corners (scratch step deck).
* Figures (signoff sim, schematic, runs named), taken at 42 I_B + P/32: every iref below is about 2 %
* lower than now (the copies went to 1.25x for the extracted core's ToT and back to 43 I_B + P/31.2
* when the level shift's change made the discharge faster, doc/failures.md), and the ToT figures and codes were taken with the DAC's earlier
* 32-cell diode, a 96 fF capacitor on ifb and the earlier threshold rule, all since changed, so they
* show the reference's slope, not today's ToT:
*   iref_na at tt over temperature, 39.0 / 69.2 / 97.2 nA at -20 / 27 / 60 C, and ToT at code 8
*   38.1 / 36.7 / 36.3 ns:
*     signoff sim signoff/arutrim_csa.toml pulse --corner tt --samples 0 --at code=8
*       --at ileak=1e-10 --at temp=-20,27,60 -j 2
*   iref_na, searched code (tot_err_pct) and tot_mid_ns at the five corners:
*     tt 69.2 nA, code 8 (1.7%), 35.6 ns; slow 50.2, code 6 (5.3%), 35.1; slow_hot 130.0, code 4
*     (4.2%), 32.5; fast 78.4, code 5 (4.0%), 33.4; fast_cold 33.1, code 6 (3.1%), 34.2:
*     signoff sim signoff/arutrim_csa.toml trim --corner tt,slow,slow_hot,fast,fast_cold
*       --samples 0 -j 2
*   Supply of the channel 70.66 uA at tt, 63.91 uA at slow (signoff sim signoff/arutrim_csa.toml
*   supply --corner tt,slow --samples 0 -j 2; 69.16 at tt before this reference).
*   Mismatch, 20 samples (trim bench, --samples 20, at the 36x copy and 28-cell diode, iref 16%
*   lower than now): every sample in the window at slow_hot and at fast, tot_err_pct at most 6.3%,
*   codes 0 to 14; iref spread -17% / +7% about nominal (the 1/20 copy XMB's 2 um2 dominates).
* Current (tt, 1.2 V, 27 C): 7.35 uA from vdd including iref (69 nA), the PTAT core (2 P), Q3 (4 P)
*   and the start-up currents, excluding consumers; 6.82 uA slow, 8.12 uA fast (scratch .op deck).
* DC ladder (scratch .op deck, no initial conditions; loads as in the interface, trimdac at code 8
* on iref, ifb 0.4 V):
*   node        slow (ss, 1.14 V, -20 C)   fast (ff, 1.26 V, 60 C)   tt (1.2 V, 27 C)
*   vpl / vpb   0.592 / 0.590              0.847 / 0.848             0.716 / 0.717
*   vnsf = vndi 0.384                      0.239                     0.308
*   vcas        0.927                      0.669                     0.800
*   d / g       0.829 / 0.389              0.551 / 0.289             0.685 / 0.338
*   a           0.812                      0.508                     0.652
*   sy          1.095 (start-up off)       1.183                     1.141
*   gp / pq     0.702 / 0.695              0.911 / 0.584             0.811 / 0.629
*   pe (dV_BE)  0.047                      0.063                     0.056
*   c3 / b3     0.625 / 0.725              0.283 / 0.625             0.453 / 0.665
*   gb / n2s    0.829 / 0.296              1.124 / 0.138             0.977 / 0.216
*   bir / iref  0.565 / 0.213              0.243 / 0.079             0.396 / 0.142
*   iref        50.2 nA                    78.4 nA                   69.2 nA
*   (slow_hot 130.0 nA, fast_cold 33.1 nA; gp stays >= pq - 0.1 V, so Q2 never saturates; at fast
*   Q3's base-collector is 0.34 V forward, its current negligible there)
.subckt bias vdd vss vpl vcas vnsf vndi vpb iref
* --- core: V_GS/R reference ---
XM1 d g vss vss sg13_lv_nmos w=1u l=15u
* M1: long so that V_GS1(T, corner)/R is flat (weak-moderate inversion at 0.25 uA)
XM4 d vpb vdd vdd sg13_lv_pmos w=1u l=4u
* M4: 1/4 of M3 (0.25 uA) saves budget; M1's current enters only through log(I)
XM2 vpb d g vss sg13_lv_nmos w=1u l=1u
* M2: follower from d to g; its drain current is the reference current
XM3 vpb vpb vdd vdd sg13_lv_pmos w=1u l=1u
* M3: the vpb reference diode itself (w=1u l=1u at 1.0 uA, as the interface fixes)
XRC g vss vss rppd w=0.5u l=680u
* RC: 346 kOhm rppd; I = V_GS1/RC = 1.0 uA at tt (tune l to trim the current)
XCD vss d vss vss sg13_lv_nmos w=10u l=10u
* CD: ~1.1 pF gate cap on d; the dominant pole (crossover ~0.2 MHz, PM ~90 deg)
* --- start-up ---
XSD sy vpb vdd vdd sg13_lv_pmos w=1u l=1u
* SD: core-current detector, ~1 uA capability, pulls sy to vdd when the core runs
XSL sy vdd vss vss sg13_lv_nmos w=0.15u l=40u
* SL: weak pull-down (~0.1 uA), holds sy low when the core is off
XSI d sy vdd vdd sg13_lv_pmos w=0.3u l=2u
* SI: injects into d while sy is low; off (V_SG ~ 0) in operation
* --- vnsf: NMOS diode reference, with the level shift that gives the cascode bias a ---
XPSF a vpb vdd vdd sg13_lv_pmos w=1u l=1u
* PSF: 1:1 copy of M3; its drain at a keeps V_SD near M3's (CLM matched)
XLSF a a vnsf vss sg13_lv_nmos w=1u l=1u
* LSF: level shift, a = vnsf + V_GS: cascode gate for XNPC
XNSF vnsf vnsf vss vss sg13_lv_nmos w=1u l=1u
* NSF: the vnsf reference diode (w=1u l=1u at 1.0 uA)
* --- vpl: PMOS diode reference, RC filtered ---
XNPL npl vnsf vss vss sg13_lv_nmos w=1u l=1u
* NPL: 1:1 copy of NSF
XNPC pld a npl vss sg13_lv_nmos w=1u l=1u
* NPC: cascode, holds NPL's drain at ~vnsf so its current matches NSF's
XPPL pld pld vdd vdd sg13_lv_pmos w=1u l=1u
* PPL: the vpl reference diode (w=1u l=1u at 1.0 uA)
XRF pld vdd vpl vss sg13_lv_nmos w=0.15u l=10u
* RF: filter resistor, NMOS channel at V_GS = V_SG(PPL): 0.79 to 0.93 MOhm over corners
XCF vdd vpl vdd vdd sg13_lv_pmos w=10u l=10u m=2
* CF: 2.2 pF PMOS cap to vdd (inverted), corner ~80 kHz; vpl starts at vdd (loads off)
* --- vndi: NMOS diode reference ---
XPDI bdi vpb vdd vdd sg13_lv_pmos w=1u l=1u
* PDI: 1:1 copy of M3
XLDI bdi bdi vndi vss sg13_lv_nmos w=1u l=1u
* LDI: level shift so PDI's V_SD matches M3's
XNDI vndi vndi vss vss sg13_lv_nmos w=1u l=1u
* NDI: the vndi reference diode (w=1u l=1u at 1.0 uA)
* --- vcas: V_GS + 0.50 V ---
XPCA vcas vpb vdd vdd sg13_lv_pmos w=1u l=1u
* PCA: 1:1 copy of M3 (1.0 uA)
XRCAS vcas cd vss rppd w=0.5u l=1000u
* RCAS: THE 0.50 V OFFSET (509 kOhm rppd at 1.0 uA): the csa's cascode needs V_GS + 0.50 V to hold
* the HBT's V_CE at 0.40 V at every corner (csa header); 800u (0.40 V) left 0.32 V at tt. Retune
*   here.
XNCA cd cd vss vss sg13_lv_nmos w=1u l=1u
* NCA: V_GS of the w=1u l=1u NMOS at 1 uA (same density as the csa cascode)
* --- iref: PTAT core, P = U_T ln(8) / R_P (Delta-V_BE over rhigh) ---
XPA pq gp vdd vdd sg13_lv_pmos w=4u l=4u
* PA: copy of PB into Q1; 16 um2 for matching, W/L = 1 keeps V_SG low (gp >= 0.70 V at slow, so Q2
*   stays out of saturation)
XPB gp gp vdd vdd sg13_lv_pmos w=4u l=4u
* PB: the core's PMOS diode (P = 240 nA tt); its gate line gp feeds every copy of P
XQ1 pq pq vss vss npn13G2 Nx=1 selft=0
* Q1: one emitter, diode-connected (V_BE 0.58 to 0.69 V over corners); selft=0 in every bias HBT:
*   at 0.03 to 1 uA (under 0.6 uW) their self-heating is under 10 mK
XQ2a gp pq pe vss npn13G2 Nx=1 selft=0
XQ2b gp pq pe vss npn13G2 Nx=1 selft=0
XQ2c gp pq pe vss npn13G2 Nx=1 selft=0
XQ2d gp pq pe vss npn13G2 Nx=1 selft=0
XQ2e gp pq pe vss npn13G2 Nx=1 selft=0
XQ2f gp pq pe vss npn13G2 Nx=1 selft=0
XQ2g gp pq pe vss npn13G2 Nx=1 selft=0
XQ2h gp pq pe vss npn13G2 Nx=1 selft=0
* Q2a-h: eight emitters, each its own instance: Delta-V_BE = U_T ln 8 (46 mV at -20 C, 62 mV at 60
*   C)
XRP pe vss vss rhigh w=1u l=158u
* RP: ~230 kOhm rhigh (1 um wide for matching): P = 240 nA tt; its -2300 ppm/K lifts P to 1.6x from
*   -20 to 60 C
XCP vdd gp vdd vdd sg13_lv_pmos w=4u l=4u
* CP: ~0.2 pF on gp to vdd: keeps P steady while vdd moves (copies see their V_SG, not vdd)
* start-up of the PTAT core: a constant current from the main core (vpb) into pq
XSS2 pq vpb vdd vdd sg13_lv_pmos w=0.15u l=20u
* SS2: 7 to 15 nA over corners (P shifts ~1%). With it the core has one DC solution, so .op and a
*   vdd ramp both start it once the main core runs; it carries no current while the main core is off
*   (the planted fault that cuts XSI leaves both cores off). A detector-switched injector (as
*   XSD/XSI)
*   stopped the .op from converging at slow (design failures, 'Reference for the DAC').
* --- base-current extractor: Q3 at 4 P; I_B = 4 P / beta ---
XPC1 c3 gp vdd vdd sg13_lv_pmos w=4u l=4u
XPC2 c3 gp vdd vdd sg13_lv_pmos w=4u l=4u
XPC3 c3 gp vdd vdd sg13_lv_pmos w=4u l=4u
XPC4 c3 gp vdd vdd sg13_lv_pmos w=4u l=4u
* PC1-4: four copies of PB, Q3's collector current 4 P (0.96 uA tt): a larger I_B, so a smaller copy
*   ratio
XQ3 c3 b3 vss vss npn13G2 Nx=1 selft=0
* Q3: its base current is the reference: beta falls with T and at wcs (ibei x1.33, is x0.74)
XN2 gb c3 n2s vss sg13_lv_nmos w=0.3u l=4u
XN2s n2s n2s vss vss sg13_lv_nmos w=0.3u l=4u
* N2, N2s: sense c3 (c3 = 2 V_GS: 0.28 V fast to 0.63 V slow, vdd - c3 >= 0.5 V so the PC copies
*   stay
*   saturated); narrow and long so c3 is not lower still at fast (Q3's base-collector only 0.34 V
*   forward)
XPD gb gb vdd vdd sg13_lv_pmos w=1u l=2u m=20
* PD: diode on gb at 20 I_B (29 nA tt): gb stays a fast node, so only c3 and b3 are slow (XCM splits
*   them)
XMB b3 gb vdd vdd sg13_lv_pmos w=1u l=2u
* MB: 1/20 of PD, feeds Q3's base: the loop sets XN2's current so that Q3 carries 4 P
XMBo bir gb vdd vdd sg13_lv_pmos w=1u l=2u m=43
* MBo: 43 x I_B to iref (62 nA tt): the copy ratio sets iref's magnitude (ToT at code 8, tt, on the
*   extracted core: 36.98 / 34.36 / 33.35 ns at -20 / 27 / 60 C; codes bench, the whole run named in the README)
XCM c3 b3 cap_cmim w=4u l=4u
* CM: 24 fF Miller capacitor across Q3: the extractor loop's only compensation (13.5 fF: 3-4%
*   overshoot on a 0.1 nA step into b3 at fast_cold; 24 fF: none; 150 fF: a 10 us tail after the
*   vdd ramp)
* --- P share ---
XPO bir gp vdd vdd sg13_lv_pmos w=1u l=31.2u
* PO: about P / 31.2 to iref (9 nA tt, 13 %): trims the balance of the two slopes over corners
XLIR bir bir iref vss sg13_lv_nmos w=0.3u l=1u
* LIR: level shift, so the MBo and PO copies keep V_SD >= 0.5 V whatever trimdac's diode voltage
.ends
