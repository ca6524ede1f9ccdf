arutrim_csa noise bench: sigma_V at din, slope at threshold, estimated jitter and ENC, at code `code`
* .noise at din over 1 kHz to 10 GHz at the channel's operating point (the bias starts in DC: it has no
* zero-current solution, and the servo bench compares this operating point with a supply ramp's
* settled state, row noise_op). The transients start from the same operating point (no supply ramp,
* review R22):
* Run 1: 1600 e at 15 us: din amplitude, and the threshold vth = din baseline + half of it.
* Run 2: the same with the threshold stepped in at 0.5 us from its idle level (run 1's operating
*        point): slope of din where it crosses vth, rise, ToT. The step kicks din by about 2 mV
*        through the discriminator's input, and the high pass (R C 1.2 to 2.9 us) lets it go: the
*        hit comes 14.5 us later, when under 20 uV of it is left.
* Figures by `python3 -m arutrim.post noise`: din_amp_mv rise_ns slope_mv_ns sigma_mv jitter_est_ps
* (an estimate) enc_e, the split noise_*_e and the five largest device contributions, iref_na ic_ua.
.include bench/fixture.spice
vdd vdd 0 {vdd}
xdet in 0 detector q_e=1600 t_hit=15u ileak={ileak}
* .noise needs an input source with an AC value; this one drives nothing (output noise only)
vnin nin 0 dc 0 ac 1
rnin nin 0 1k
* time points every 10 ps over the hit's first 10 ns (a pulse train's corners are breakpoints), so
* the slope at the threshold is read across 10 ps, not across one solver step; it drives nothing
vbrk nbrk 0 pulse(0 1m 15u 5p 5p 0 10p 1000)
rbrk nbrk 0 1k
.control
set num_threads=1
noise v(x1.din) vnin dec 20 1k 10G 1
setplot noise1
write noise_spec.raw all
save v(x1.amp) v(x1.din) v(hit) v(vth) i(v.x1.viref) i(v.x1.vie)
tran 1n 15.3u 0 20n
let iref = i(v.x1.viref)
let ic = i(v.x1.vie)
write noise_tran.raw v(x1.amp) v(x1.din) v(hit) v(vth) iref ic
meas tran dbase find v(x1.din) at=14.99u
meas tran dpeak max v(x1.din) from=15u to=15.3u
let vthr = dbase + (dpeak - dbase) / 2
* vth starts at its idle level and steps to vthr at 0.5 us: run 2 solves run 1's operating point
let pw = vector(6)
let pw[0] = 0
let pw[1] = v(vth)[0]
let pw[2] = 0.5u
let pw[3] = v(vth)[0]
let pw[4] = 0.501u
let pw[5] = vthr
alter @vth[pwl] = pw
tran 1n 15.3u 0 20n
let iref = i(v.x1.viref)
let ic = i(v.x1.vie)
set appendwrite
write noise_tran.raw v(x1.amp) v(x1.din) v(hit) v(vth) iref ic
.endc
.end
