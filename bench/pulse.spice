arutrim_csa pulse bench: 1600 e and 3200 e at the channel, at trim code `code` and leakage `ileak`
* Run 1: 1600 e at 100 ns and 3200 e at 700 ns (its amplitude only: the run ends 100 ns later),
*        discriminator idle: amplitude, DC level, undershoot and settling at amp; the 1600 e
*        amplitude at din sets the threshold.
* Run 2: ToT from hit: the threshold vth = din baseline + half of run 1's amplitude there (800 e),
*        stepped in at 40 ns from the idle level (the same operating point as run 1), and one 1600 e
*        hit at 15.1 us: the step kicks din by about 2 mV through the discriminator's input, and the
*        high pass (R C 1.2 to 2.9 us) has let it go by then (under 20 uV).
* Figures are printed by `python3 -m arutrim.post pulse` from pulse.raw (architecture, 'Benches
* and figures'): amp_mv amp_dc_v amp3200_ratio undershoot_pct settle_ns tot_ns rise_ns hit_pulses
* iref_na ic_ua.
.include bench/fixture.spice
vdd vdd 0 {vdd}
xdet in 0 detector q_e=1600 t_hit=100n q2_e=3200 t2_hit=700n ileak={ileak}
.control
set num_threads=1
save v(x1.amp) v(x1.din) v(hit) v(vth) i(v.x1.viref) i(v.x1.vie)
tran 0.1n 0.8u 0 2n
let iref = i(v.x1.viref)
let ic = i(v.x1.vie)
write pulse.raw v(x1.amp) v(x1.din) v(hit) v(vth) iref ic
meas tran dbase avg v(x1.din) from=85n to=100n
meas tran dpeak max v(x1.din) from=100n to=500n
let vthr = dbase + (dpeak - dbase) / 2
* vth starts at its idle level and steps to vthr at 40 ns: the second run solves the same operating
* point as the first (a threshold just over din's baseline at the operating point failed to
* converge in 2 of 20 slow samples)
let pw = vector(6)
let pw[0] = 0
let pw[1] = v(vth)[0]
let pw[2] = 40n
let pw[3] = v(vth)[0]
let pw[4] = 41n
let pw[5] = vthr
alter @vth[pwl] = pw
* the detector's pulse moves to 15.1 us (1600 e: 2 Q / (0.1 ns + 1 ns) at its peak); no 3200 e
let ipk = 2 * 1600 * 1.602177e-19 / 1.1e-9
let ph = vector(8)
let ph[0] = 0
let ph[1] = 0
let ph[2] = 15.1u
let ph[3] = 0
let ph[4] = 15.1001u
let ph[5] = ipk
let ph[6] = 15.1011u
let ph[7] = 0
alter @i.xdet.ihit[pwl] = ph
tran 0.1n 15.35u 0 20n
let iref = i(v.x1.viref)
let ic = i(v.x1.vie)
set appendwrite
write pulse.raw v(x1.amp) v(x1.din) v(hit) v(vth) iref ic
.endc
.end
