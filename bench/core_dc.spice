* core_dc: the drawn core alone at DC (signoff/core.toml). The DAC's reference diode takes 69 nA
* (bias's iref at tt) on iref, its output ifb and the mirror's source s are held at 0.45 V, so the
* mirror's units carry no current, and the code is 8 (t3 high): the DAC sinks (17 + 8) / 24 of iref
* from ifb. Figure: ifb_ratio = I(ifb) x 24 / (25 x iref), 1 for exact units.
* The CSA and the servo are held off: vpl, vpb and vpd at vdd, vcas and the emitter at 0, in at 0.45 V.
.option num_threads=1
vdd vdd 0 {vdd}
iref vdd iref 69n
vifb ifb 0 0.45
vs s 0 0.45
vin in 0 0.45
vve ve 0 0
vvpl vpl 0 {vdd}
vvpb vpb 0 {vdd}
vvpd vpd 0 {vdd}
vvcas vcas 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {vdd}
xcore vdd 0 in amp s ifb ve vpl vcas vpb iref t0 t1 t2 t3 vpd core
.control
set num_threads=1
op
let ratio = -i(vifb) * 24 / (25 * 69e-9)
echo "ifb_ratio = $&ratio"
echo "iref_v = $&v(iref)"
.endc
.end
