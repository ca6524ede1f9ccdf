* sfhp: source follower and high pass between the CSA output and the discriminator
* Ports: vdd vss amp vnsf vbl din
*   amp  CSA output, DC 0.65 to 0.75 V, positive pulse (1600 e: about 46 to 54 mV, code 8)
*   vnsf gate of the bias block's NMOS diode reference (w=1u l=1u, 1.0 uA)
*   vbl  baseline voltage of din (bench, 0.5 V chosen for disc)
*   din  discriminator input: follower output high-passed by C_hp / R_hp to vbl
* Current: 13 uA (sink = 13 copies of the vnsf reference; 11.2 to 14.5 uA over the noise runs'
*   corners and temperatures). Third pass: +8 uA against the first cut's 5 uA, the whole of the
*   allowance for the 60 C jitter; the channel draws 69.2 uA, 61.7 uA with the first cut (signoff
*   sim supply, tt). ToT at code 8, tt: 37.2 ns (trim bench, tot_mid_ns; 35.9 ns with the first cut):
*   the faster edge crosses earlier and din is 3 % smaller, so the falling threshold (vth - 8 mV)
*   sits lower on the exponential tail; the search then lands at code 9, in the window. fb's K sets
*   it back: K = 15 gives 35.6 ns at code 8 (trim bench, tt), and fb now has K = 15.
* Third pass (estimated jitter at 60 C). The follower's gate, not its output pole, slowed the edge:
*   with an ideal follower (a VCVS, scratch deck) amp's own 10-90 fell from 1.83 to 1.43 ns at slow 60 C,
*   i.e. the first cut's 8u x 0.5u gate (4 um2, bulk on vss, so its gate-bulk capacitance is not
*   bootstrapped) was a large part of the capacitance on amp. A 1 um2 gate at 13 uA recovers most
*   of it; the rest of the din edge's loss is the disc's input pair (~43 fF, left as it is, since
*   its area sets the offset). signoff sim noise (schematic), -20 / 60 C, estimated jitter
*   ps: tt 74.5 / 120.1, slow 87.7 / 137.9, fast 65.1 / 108.0 (first cut, same bench: tt failed
*   to run / 148.6, slow 96.1 / 178.5, fast 69.6 / 127.8); ENC e: tt 101 / 130, slow 114 / 155,
*   fast 89 / 108 (first cut - / 124, 106 / 149, 82 / 102: a faster edge also passes more of the
*   CSA's series noise). din rise 10-90 ns: tt 1.21 / 2.02, slow 1.25 / 1.87, fast 1.25 / 2.33.
* Gain din/amp (same runs, 1600 e amplitudes): 0.785 at slow 60 C (36.1 / 46.0 mV). Noise of the
*   follower and high pass at din 0.35 mV of 3.51 mV at slow 60 C (0.33 mV with the first cut).
* tau = R_hp (C_hp + C_din): not re-measured in this pass; nothing on din changed (C_hp, R_hp and the
*   disc as before, the follower drives the bottom plate): 1.88 / 2.86 / 1.18 us (tt 27 C, slow -20 C,
*   fast 60 C; the first cut's .ac corner on vbl -> din).
* DC ladder (channel .op, noise bench decks, code 8): node       amp     sf      sink Vdsat
*   slow -20 C (ss 1.14 V)  0.712   0.238   0.112  (sink Vds margin 126 mV)
*   slow  60 C              0.649   0.232   0.141  (91 mV, the least)
*   tt   -20 C / 60 C       0.726 / 0.659   0.296 / 0.288   0.113 / 0.142
*   fast -20 C / 60 C (ff 1.26 V)  0.742 / 0.670   0.355 / 0.342   0.114 / 0.143
*   din = vbl; vnsf 0.384 / 0.335 slow, 0.336 / 0.286 tt, 0.290 / 0.239 fast (-20 / 60 C).
* First cut's figures (deck sfhp_tb.cir, 8u x 0.5u follower at 5 uA, no longer true): gain 0.776,
*   din rise 1.12 ns with an ideal 0.8 ns step; 379 MHz amp -> din with the disc attached.
.subckt sfhp vdd vss amp vnsf vbl din
* follower: 1 um2 of gate (was 8u x 0.5u = 4 um2): its gate-bulk capacitance sits on amp unbootstrapped
* (bulk = vss), so the smaller gate speeds amp itself (amp 10-90 1.83 -> 1.52 ns, slow 60 C). 0.25 um,
* not 0.13 um: the short device's halo raises Vth to 0.50-0.53 V, which left the sink 35 mV of Vds at
* slow 60 C; at 0.25 um Vth is 0.41 V and the margin 91 mV. (12u/0.3u ng=4 loaded amp more: slope -1-2 %)
xmf vdd amp sf vss sg13_lv_nmos w=4u l=0.25u ng=2
* sink: 13 fingers of the w=1u l=1u vnsf reference = 13 uA (5 + the 8 uA allowance): gm for the
* sf pole against din's ~43 fF (scratch decks, slow 60 C, 20 ps breakpoints on the edge: 5 -> 10 uA
* with the first follower +2 % slope; with this one, 10 -> 13 uA 142 -> 139 ps); one 13-finger
* device shares its drains (less junction on sf)
xmsk sf vnsf vss vss sg13_lv_nmos w=13u l=1u ng=13
* C_hp: 24.5 um square cap_cmim, about 0.90 pF; large against din's ~43 fF (disc and rhigh at 100 MHz) so the divider
* loses about 5 %; bottom plate (MINUS) on the low-impedance follower output, top plate on din
xchp din sf cap_cmim w=24.5u l=24.5u
* R_hp: rhigh 0.5 um wide (least parasitic C per ohm), 12 segments of 50 um in series = 600 um,
* about 1.78 MOhm typical; tau 1.89 us typical, 1.19 us at fast 60 C (rsh 1020, tc1 -2300 ppm/K,
* cap -10 %). Drawn area: C 600 um2 + R 300 um2 (about 1,200 um2 with meander spacing)
xr1 din r1 vss rhigh w=0.5u l=50u
xr2 r1 r2 vss rhigh w=0.5u l=50u
xr3 r2 r3 vss rhigh w=0.5u l=50u
xr4 r3 r4 vss rhigh w=0.5u l=50u
xr5 r4 r5 vss rhigh w=0.5u l=50u
xr6 r5 r6 vss rhigh w=0.5u l=50u
xr7 r6 r7 vss rhigh w=0.5u l=50u
xr8 r7 r8 vss rhigh w=0.5u l=50u
xr9 r8 r9 vss rhigh w=0.5u l=50u
xr10 r9 r10 vss rhigh w=0.5u l=50u
xr11 r10 r11 vss rhigh w=0.5u l=50u
xr12 r11 vbl vss rhigh w=0.5u l=50u
.ends sfhp
