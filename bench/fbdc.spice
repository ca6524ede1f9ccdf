arutrim_csa fbdc bench: the feedback's DC current, net discharge current and g_f at every code
* At the channel's own DC point, code by code (servo closed): the mirror output device's DC current
* (ideally zero, review R2 and R15), its conductance g_f at that point (dI/dV(s, in), review R15),
* and the ifb level (the DAC's compliance, review R3). In weak inversion the output's current is
* I_net (1 - exp(-V(s, in) / U_T)), so I_net = g_f U_T: the post derives I_net so, at the run's
* temperature; the trim range and the LSB step follow from ratios of g_f over codes. PSP reports its
* channel current ids as a magnitude: the DC current's direction is not resolved.
* Code step: a transient steps the code from 8 to 9 at 2 us (t0 rises): ifb's settling time after a
* code change (review R3), to within 2% of its step.
* Figures by `python3 -m arutrim.post fbdc`: i_dc_na_cK i_net_na_cK g_f_ns_cK for K = 0..15,
* i_dc_max_na, tot_ratio_0_8, tot_ratio_15_8, lsb_tot_max_pct, ifb_v_c15, ifb_settle_us, iref_na, ic_ua.
.include bench/fixture.spice
vdd vdd 0 {vdd}
xdet in 0 detector q_e=0 ileak={ileak}
.control
set num_threads=1
op
let vdd_now = v(vdd)
save all i(v.x1.vie) @n.x1.xcore.xfb.xmo.nsg13_lv_pmos[ids] @n.x1.xcore.xfb.xmo.nsg13_lv_pmos[gds]
alter @vt0[pwl] = [ 0 0 2u 0 2.0002u $&vdd_now ]
tran 2n 14u 0 20n
let iref = i(v.x1.viref)
let ic = i(v.x1.vie)
write fbdc_tran.raw v(x1.amp) v(x1.ifb) iref ic
set appendwrite
op
let vddv = v(vdd)
set vddval = "$&vddv"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b0 = $k - 2 * floor($k / 2)
  let b1 = floor($k / 2) - 2 * floor($k / 4)
  let b2 = floor($k / 4) - 2 * floor($k / 8)
  let b3 = floor($k / 8)
  alter vt0 = $vddval * b0
  alter vt1 = $vddval * b1
  alter vt2 = $vddval * b2
  alter vt3 = $vddval * b3
  op
  let code = $k
  let ich = @n.x1.xcore.xfb.xmo.nsg13_lv_pmos[ids]
  let gf = @n.x1.xcore.xfb.xmo.nsg13_lv_pmos[gds]
  let ifb = v(x1.ifb)
  write fbdc.raw code ich gf ifb
end
.endc
.end
