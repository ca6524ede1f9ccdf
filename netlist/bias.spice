* bias: rppd-referenced current (V_GS/R) with a DC-acting start-up, and its mirrors.
* Ports: vdd vss vpl vcas vnsf vndi vpb iref
*   vpl  gate of a PMOS diode (sg13_lv_pmos w=1u l=1u, source vdd) at 1.0 uA, RC-filtered
*        (0.87 MOhm NMOS channel x 2.2 pF PMOS cap, corner ~80 kHz); csa load = N copies
*   vpb  gate of a PMOS diode (w=1u l=1u) at 1.0 uA (the core's own diode); fb uses it
*   vnsf gate of an NMOS diode (sg13_lv_nmos w=1u l=1u, source vss) at 1.0 uA; sfhp sink
*   vndi the same NMOS reference on its own node; disc
*   vcas V_GS(NMOS w=1u l=1u at 1 uA) + I x RCAS (0.50 V at tt, retune with RCAS); csa cascode gate
*   iref 50 nA sourced into trimdac's NMOS diode (works from 0 V to ~0.8 V)
* Reference: M1 (w=1u l=15u) sees V_GS1 = I x RC on its gate; M2 follows d and feeds RC.
*   I = V_GS1(I/4)/RC: the CTAT of V_GS1 at M1's density cancels rppd's spread and TC
*   (L1 = 15u chosen so that I is flat over tt/slow/fast, within -4%/+1%).
* Start-up: XSD mirrors the core current onto sy against the ~0.1 uA leak XSL; with the core
*   off, vpb = vdd, sy falls and XSI drives current into d; no zero-current DC solution, so
*   a plain .op/.noise or a vdd ramp both start it (checked at tt, slow, fast).
* Current (tt, 1.2 V, 27 C): 5.84 uA from vdd including iref (49 nA) and start-up leak,
*   excluding consumers (tb_bias.cir, tt).
* Loop (core, broken at M2's gate): crossover 0.18 / 0.23 / 0.30 MHz, phase margin ~90 deg
*   at ff / tt / ss, set by XCD (tb_loop.cir).
* DC ladder (tb_bias.cir .op, no initial conditions; loads as in the interface, trimdac at
* code 8 on iref, ifb 0.4 V):
*   node        slow (ss, 1.14 V, -20 C)   fast (ff, 1.26 V, 60 C)   tt (1.2 V, 27 C)
*   vpl / vpb   0.592 / 0.590              0.847 / 0.848             0.716 / 0.717
*   vnsf = vndi 0.384                      0.239                     0.308
*   vcas        0.927                      0.669                     0.800
*               (vcas with RCAS = 1000u, in the channel: .op at each corner, code 8; the other
*               rows are the block's own deck with RCAS = 800u, 0.10 V lower vcas)
*   d / g       0.829 / 0.389              0.551 / 0.289             0.685 / 0.338
*   a           0.812                      0.508                     0.652
*   sy          1.095 (start-up off)       1.183                     1.141
*   bir / iref  0.589 / 0.235              0.228 / 0.085             0.397 / 0.154
*   supply      5.93 uA                    5.69 uA                   5.84 uA
.subckt bias vdd vss vpl vcas vnsf vndi vpb iref
.param LRP=158u MBO=37 LPO=32u WCM=4u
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
* the HBT's V_CE at 0.40 V at every corner (csa header); 800u (0.40 V) left 0.32 V at tt. Retune here.
XNCA cd cd vss vss sg13_lv_nmos w=1u l=1u
* NCA: V_GS of the w=1u l=1u NMOS at 1 uA (same density as the csa cascode)
* --- iref: PTAT core (Delta-V_BE over rhigh) ---
XPA pq gp vdd vdd sg13_lv_pmos w=4u l=4u
XPB gp gp vdd vdd sg13_lv_pmos w=4u l=4u
XQ1 pq pq vss vss npn13G2 Nx=1 selft=0
XQ2a gp pq pe vss npn13G2 Nx=1 selft=0
XQ2b gp pq pe vss npn13G2 Nx=1 selft=0
XQ2c gp pq pe vss npn13G2 Nx=1 selft=0
XQ2d gp pq pe vss npn13G2 Nx=1 selft=0
XQ2e gp pq pe vss npn13G2 Nx=1 selft=0
XQ2f gp pq pe vss npn13G2 Nx=1 selft=0
XQ2g gp pq pe vss npn13G2 Nx=1 selft=0
XQ2h gp pq pe vss npn13G2 Nx=1 selft=0
XRP pe vss vss rhigh w=1u l={LRP}
XCP vdd gp vdd vdd sg13_lv_pmos w=4u l=4u
* start-up of the PTAT core: a constant few nA from the main core into pq
XSS2 pq vpb vdd vdd sg13_lv_pmos w=0.15u l=20u
* --- base-current extractor: Q3 at 4 P, its base current supplied by MB ---
XPC1 c3 gp vdd vdd sg13_lv_pmos w=4u l=4u
XPC2 c3 gp vdd vdd sg13_lv_pmos w=4u l=4u
XPC3 c3 gp vdd vdd sg13_lv_pmos w=4u l=4u
XPC4 c3 gp vdd vdd sg13_lv_pmos w=4u l=4u
XQ3 c3 b3 vss vss npn13G2 Nx=1 selft=0
XN2 gb c3 n2s vss sg13_lv_nmos w=0.3u l=4u
XN2s n2s n2s vss vss sg13_lv_nmos w=0.3u l=4u
XPD gb gb vdd vdd sg13_lv_pmos w=1u l=2u m=20
XMB b3 gb vdd vdd sg13_lv_pmos w=1u l=2u
XMBo bir gb vdd vdd sg13_lv_pmos w=1u l=2u m={MBO}
XCM c3 b3 cap_cmim w={WCM} l={WCM}
* --- P share ---
XPO bir gp vdd vdd sg13_lv_pmos w=1u l={LPO}
XLIR bir bir iref vss sg13_lv_nmos w=0.3u l=1u
.ends
