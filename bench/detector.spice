* arutrim_csa detector bench model (architecture, 'Benches and figures').
* 80 fF from `in` to vss; a leakage current `ileak` (0 to 100 pA) drawn from `in`, with its shot noise
* 2 q ileak; and a triangular charge pulse of q_e electrons (0.1 ns rise, 1 ns fall) drawn from `in`
* at t_hit, with an optional second pulse of q2_e electrons at t2_hit (by default 1 s: none).
* The leakage shot noise: rn's thermal noise at a fixed 27 C (4kT/rn = 1.66e-17 V^2/Hz across 1 kOhm)
* scaled by gn so that gn^2 4kT rn = 2 q ileak; it carries no DC current and makes no transient noise.
.subckt detector in vss params: q_e=1600 t_hit=200n q2_e=0 t2_hit=1 ileak=1e-10
.param qe=1.602177e-19 tr=0.1n tf=1n
.param ipk={2*q_e*qe/(tr+tf)} ipk2={2*q2_e*qe/(tr+tf)}
cdet in vss 80f
ileak in vss {ileak}
ihit in vss pwl(0 0 {t_hit} 0 {t_hit+tr} {ipk} {t_hit+tr+tf} 0 {t2_hit} 0 {t2_hit+tr} {ipk2} {t2_hit+tr+tf} 0)
rn nl vss 1k temp=27
gn in vss nl vss {sqrt(2*qe*ileak/(4*1.380649e-23*300.15*1k))}
.ends detector
