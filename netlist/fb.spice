* fb: level shift, trimmed PMOS current-mirror feedback and DC servo of arutrim_csa
*
* Ports: vdd vss in amp ifb vpb s
*   in  : CSA input (HBT base); amp: CSA output
*   ifb : mirror diode node; the trim DAC sinks I_ifb = (17 + code) x 3.1 nA from it
*   vpb : gate of bias's PMOS reference (w=1u l=1u at 1.0 uA)
*   s   : the mirror's source, amp + dV (a port added to the architecture's list, so that the benches
*         probe it on the schematic and on the extracted core alike)
* Function:
*   (1) level shift: 2 x 1 uA PMOS copies of vpb into node s, rhigh (~37 kOhm) from s down to amp,
*       so amp = in - dV, dV = 71 mV tt (100 slow, 48 fast: rhigh's corners and -2300 ppm/K).
*   (2) mirror: K = 15 diode units on ifb, 1 output unit from s to in, all w=1u l=4u in weak
*       inversion, bulk = s: I_net = I_ifb / K; g_f = I_net / U_T. K = 15 sets the typical ToT at
*       code 8, tt (trim bench, tt). K moved with the rest of the channel: 20 (first cut), 18 (second
*       core), 16 (second disc, 8.2 mV hysteresis), 15 (the faster follower, whose edge crosses the
*       threshold earlier). K is the
*       lead's tuning knob: add or remove XMd lines. The K + 1 gate capacitances (gate to source
*       and bulk, both s) bootstrap ifb to s on the edge.
*   (3) servo: gm-C integrator on V(sf) - V(in) (sf = s low-passed) drives a degenerated PMOS that
*       sources the HBT base current into in and holds V(s) = V(in), so the mirror carries no DC
*       current. Loop through g_f (servo bench, the whole signoff run named in the README): crossover
*       76/47, -/32, 97/60 kHz at tt, slow, fast (codes 0/15; the slow code 0 run stops in its supply
*       ramp); phase margin 68 to 80 deg; start-up <= 26 us; 8000 e recovered within 4.1 us.
* Offset (the ToT spread it causes is 4% per mV): V(s) - V(in) sigma 1.9 mV on 20 tt samples
*   (scratch .op deck, was 5.9 mV), systematic within -1.05..-0.12 mV over tt/slow/fast and both
*   temperatures; with every fb device's mismatch off the trim bench's untrimmed ToT spread falls
*   only from sigma(ln ToT) 0.160 to 0.139: the rest is outside fb (disc, DAC, bias).
* Current (tt): 2.8 uA from vdd = level shift 2.0 + servo bias 0.28 + tail 0.28 + output stage
*   (copies 3 x ~3.5 nA) + base current (41 nA); the DAC current I_ifb leaves through ifb.
* DC ladder (scratch deck ceil.ctl: the channel, detector with 100 pA, code 8, .op):
*   node              tt      slow    fast
*   in                0.758   0.812   0.718
*   amp               0.688   0.712   0.670
*   s - in  [mV]      -0.31   -0.12   -1.05
*   ifb               0.480   0.446   0.520
*   u (servo out)     0.751   0.557   0.956
*   n1 (Ms source)    1.088   0.975   1.203
*   tail (servo pair) 0.525   0.496   0.555
*   d3 / m3 (mirror)  0.158 / 0.169   0.221 / 0.223   0.106 / 0.127
*   base current      41.0    43.5    29.9 nA   (78.5 nA at slow and 60 C: n1 0.892, in 0.727)
.subckt fb vdd vss in amp ifb vpb s
* --- level shift ---
* Two copies of the vpb reference: 2.0 uA into s; they stay saturated up to s = vdd - 0.15 V.
XMls1 s vpb vdd vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMls2 s vpb vdd vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* rhigh 0.5u x 11.5u (~37 kOhm): dV keeps the cascode (amp - col >= 0.34 V at fast) and the
* load (room >= 0.25 V at slow) saturated. rhigh, not rppd: 6 um2 instead of 36 um2, so less
* capacitance on amp (the 1600 e slope at din rose 12% at slow, 60 C).
XRls s amp vss rhigh w=0.5u l=11.5u
* --- mirror, ratio K = 15: diode units (each its own instance for mismatch) ---
* w=1u l=4u (4 um2): the output unit's mismatch is 1.1 mV (3% of ToT) instead of 2.2 mV with
* 0.5u x 2u; weak inversion up to ~6 nA per unit. Its gate-channel capacitance to in at V_SD = 0
* adds ~1.5 fF to Cf (0.5u x 8u, same area, added more: amplitude 37 mV at slow, 60 C).
XMd01 ifb ifb s s sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd02 ifb ifb s s sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd03 ifb ifb s s sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd04 ifb ifb s s sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd05 ifb ifb s s sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd06 ifb ifb s s sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd07 ifb ifb s s sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd08 ifb ifb s s sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd09 ifb ifb s s sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd10 ifb ifb s s sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd11 ifb ifb s s sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd12 ifb ifb s s sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd13 ifb ifb s s sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd14 ifb ifb s s sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd15 ifb ifb s s sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* output unit: V_SD = s - in is 0 at DC (servo), so it returns I_net (1 - exp(-V_SD/U_T)) only on a hit
XMo in ifb s s sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* --- servo ---
* bias: a 1u x 4u copy of vpb (0.28 uA) into an NMOS diode; the tail is a 1:1 copy (0.28 uA)
* shared by 5 pair units (~56 nA each, as the first cut's pair).
XMb0 nb vpb vdd vdd sg13_lv_pmos w=1u l=4u
XMb1 nb nb vss vss sg13_lv_nmos w=2.6u l=2u
XMt tail nb vss vss sg13_lv_nmos w=2.6u l=2u
* NMOS pair (input common mode 0.70-0.81 V leaves no room for a PMOS pair at slow). The in side is
* one 2u x 2u unit (6.4 fF on in; 2u x 4u would cost 6% of slope); the sf side is 4 identical units
* (no capacitance limit there), so the pair's offset is 3.9 mV um x sqrt(1/4 + 1/16) = 2.2 mV
* instead of 2.8 mV; d1 carries 4x the current of d2 at balance.
XM1a d1 sf tail vss sg13_lv_nmos w=2u l=2u
XM1b d1 sf tail vss sg13_lv_nmos w=2u l=2u
XM1c d1 sf tail vss sg13_lv_nmos w=2u l=2u
XM1d d1 sf tail vss sg13_lv_nmos w=2u l=2u
XM2 d2 in tail vss sg13_lv_nmos w=2u l=2u
* tail capacitor (PMOS gate cap to vdd, ~100 fF): stops s coupling to in through the pair's Cgs
XCt tail vdd vdd vdd sg13_lv_pmos w=4u l=3u
* input low-pass for the s side (PMOS in triode, gate at vss, ~1 MOhm; 96 fF cap_cmim, no gate
* leakage): keeps the pair from following s on a hit and coupling it into in.
XMf sf vss s vdd sg13_lv_pmos w=0.15u l=3u
XCsf sf vss cap_cmim w=8u l=8u
* PMOS diode loads (4 units on d1, 1 on d2, each w=10u l=4u) and output copies w=1u l=8u (~1/20
* of a unit's current): the copies' area (8 um2, 0.8 mV each) sets their offset share; the
* diodes stay at 40 um2 each, since 20u x 8u put their poles near 0.4 MHz and the phase margin
* at fast, code 0 fell to 49 deg. The copies' ratio error from their narrow width is the same on
* both sides and cancels.
XP1a d1 d1 vdd vdd sg13_lv_pmos w=10u l=4u
XP1b d1 d1 vdd vdd sg13_lv_pmos w=10u l=4u
XP1c d1 d1 vdd vdd sg13_lv_pmos w=10u l=4u
XP1d d1 d1 vdd vdd sg13_lv_pmos w=10u l=4u
XP2 d2 d2 vdd vdd sg13_lv_pmos w=10u l=4u
XP1o d3 d1 vdd vdd sg13_lv_pmos w=1u l=8u
XP2o u d2 vdd vdd sg13_lv_pmos w=1u l=8u
* pull-down mirror for the ~3.5 nA copy: NMOS w=1u l=40u (0.6 mV each). The first cut's npn13G2
* mirror matched in V_CE but the kit draws 10% emitter area per device (3.9 mV of offset); a bare
* NMOS mirror at these currents changes 20% from V_DS 0.15 to 0.74 V (6 mV systematic), so the
* output device XN3o has a cascode XK3o whose gate kb = V_GS(XKb) + V_GS(XNb), a replica stack fed
* by a third copy XP3o: its source m3 sits at V_GS(XN3) = d3, so XN3 and XN3o see the same V_DS.
* u may fall to m3 + 0.1 V (~0.25 V); it needs 0.50 V at slow and 60 C.
XN3 d3 d3 vss vss sg13_lv_nmos w=1u l=40u
XN3o m3 d3 vss vss sg13_lv_nmos w=1u l=40u
XK3o u kb m3 vss sg13_lv_nmos w=1u l=2u
XP3o kb d1 vdd vdd sg13_lv_pmos w=1u l=8u
XKb kb kb mb vss sg13_lv_nmos w=1u l=2u
XNb mb mb vss vss sg13_lv_nmos w=1u l=40u
* integrator capacitor, split between vdd and vss so u starts near its operating point after a
* supply ramp; 2 x 12u x 12u cap_cmim = 0.43 pF: with the stiffer output below (G_s ~ 1/R) it
* holds the crossover under 200 kHz and the margin over 60 deg at fast, code 0.
XCi1 u vdd cap_cmim w=12u l=12u
XCi2 u vss cap_cmim w=12u l=12u
* servo output: Ms sources the base current (17 to 79 nA over corners and temperature) through
* rhigh XRs (0.5u x 840u, ~2.7 MOhm tt, one instance: two in series gave a singular-matrix
* warning at the .op in 3 of 20 trim samples). Its noise is 4kT/R, below 2qI_B, wherever n1 is
* not shorted by the resistor's own capacitance (up to ~2 MHz); Ms's noise is cut by (1 + gm R)^2
* there. Drop R I_B <= 0.18 V, Ms V_SD >= 0.16 V at slow (both temperatures). Bulk = n1 (no body
* effect, so u stays >= 0.50 V). The first cut's triode PMOS (w=0.15u l=60u) limited the current
* to ~54 nA at slow and 60 C: the servo railed (u = 0.02 V) and the mirror carried 2.8 nA.
XRs n1 vdd vss rhigh w=0.5u l=840u
XMs in u n1 n1 sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends fb
