* arutrim_csa bench fixture: the channel (x1) with its baseline, threshold, injection input and trim
* code, shared by the decks. Each deck adds its own supply `vdd` and its detector `xdet`.
* The code arrives as the parameter `code` (0 to 15; signoff sets it per run) and drives t3..t0
* at logic levels 0 / vdd, each bit a PWL that a deck may alter to step the code within one transient.
* vbl is the discriminator's common mode (netlist/disc.spice). vth starts at vdd, out of din's reach,
* so the discriminator stays idle (hit low, no edge kicks din) while a deck measures the 1600 e
* amplitude at din; each deck then sets vth = din baseline + half of that amplitude (800 e). Every
* bench measures that amplitude so: the threshold sits on the falling tail's slow knee, where 0.6 mV
* of threshold moved ToT by 10 % at slow (doc/failures.md).
.include netlist/arutrim_csa.spice
.include bench/detector.spice
.param code=8 ileak=1e-10
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
vbl vbl 0 {0.5 + 0}
vth vth 0 {vdd}
vinj inj 0 dc 0 pwl(0 0 1 0)
vt0 t0 0 dc {vdd*b0} pwl(0 {vdd*b0} 1 {vdd*b0})
vt1 t1 0 dc {vdd*b1} pwl(0 {vdd*b1} 1 {vdd*b1})
vt2 t2 0 dc {vdd*b2} pwl(0 {vdd*b2} 1 {vdd*b2})
vt3 t3 0 dc {vdd*b3} pwl(0 {vdd*b3} 1 {vdd*b3})
x1 vdd 0 in inj vbl vth t0 t1 t2 t3 hit arutrim_csa
* The channel's DC also has unstable equilibria with amp high, where the solver can land. The hint
* starts it in the working one. The servo bench's row noise_op compares the solved point with the
* state after a supply ramp.
.nodeset v(x1.amp)=0.7
chit hit 0 5f
