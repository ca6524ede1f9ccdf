* sfhp: source follower and high pass between the CSA output and the discriminator
* Ports: vdd vss amp vnsf vbl din
*   amp  CSA output, DC 0.55 to 0.8 V, positive pulse (1600 e: 60 to 85 mV)
*   vnsf gate of the bias block's NMOS diode reference (w=1u l=1u, 1.0 uA)
*   vbl  baseline voltage of din (bench, 0.5 V chosen for disc)
*   din  discriminator input: follower output high-passed by C_hp / R_hp to vbl
* Current: 5 uA (sink = 5 copies of the vnsf reference).
* Figures (deck sfhp_tb.cir: ideal 1 uA references, disc attached, amp DC 0.6 V, 70 mV step,
*   0.8 ns rise, 35 ns linear fall), tt / slow / fast:
*   gain din/amp 0.776 / 0.768 / 0.771; din rise 10-90 1.12 / 0.95 / 1.18 ns;
*   tau = R_hp (C_hp + C_din) 1.89 / 2.88 / 1.19 us (.ac corner on vbl -> din);
*   supply 5.0 / 4.5 / 5.5 uA.
* Figures with this disc (deck blk.py in the designer's scratch: ideal 1 uA references, amp replayed
*   from the channel's 1600 e edge at tt 60 C, 57 mV, 10-90 3.83 ns; threshold 24 mV), tt / slow / fast
*   at 60 C: bandwidth amp -> din 379 / 373 / 388 MHz (first cut 342 / 341 / 346); din rise 10-90
*   4.25 / 4.24 / 4.18 ns (first cut 4.71 / 4.98 / 4.50), i.e. 1.8 ns added to the edge in quadrature
*   (first cut 2.7); slope at threshold 10.6 / 10.7 / 10.6 mV/ns (10.2 / 10.1 / 10.1); noise of
*   follower, high pass and disc at din 0.47 mV (0.49); tau = R_hp (C_hp + C_din) 1.88 / 2.86 / 1.18 us
*   (tt 27 C, slow -20 C, fast 60 C; .ac corner on vbl -> din).
* DC ladder (same deck, amp = 0.60 V): follower output sf 0.31 tt, 0.24 slow (ss -20 C 1.14 V),
*   0.38 fast (ff 60 C 1.26 V); din = vbl; vnsf 0.31 / 0.38 / 0.24 V. At amp 0.55 V the sink's
*   Vds is 0.20 V slow, 0.33 V fast (it needs ~0.15 V); at amp 0.80 V 0.41 / 0.55 V.
.subckt sfhp vdd vss amp vnsf vbl din
* follower: wide, 0.5 um long so it runs in weak inversion: low Vgs keeps the sink saturated
* at slow and raises Vsb (less body effect; about 0.81 alone, 0.77 at din); gate area 4 um2 keeps the load on amp small
* (12u/0.3u ng=4 gave the block 10 % more bandwidth but loaded amp: the channel's slope fell 1-2 %)
xmf vdd amp sf vss sg13_lv_nmos w=8u l=0.5u ng=2
* sink: 5 fingers of the w=1u l=1u vnsf reference = 5 uA (the budget); one 5-finger device shares
* its drains, less junction capacitance on sf than 5 separate copies
xmsk sf vnsf vss vss sg13_lv_nmos w=5u l=1u ng=5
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
