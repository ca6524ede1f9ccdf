arutrim_csa servo bench: the DC servo's loop gain, start-up and baseline recovery, at code `code`
* .op: the channel's operating point, which .ac and .noise solve alike (iref, the HBT current and the
*      amp level are kept to compare with the ramped transient's settled state: second review, case 4).
* .ac: a current injected at `in`; the admittance the loop presents, Y = i / V(s, in), is the mirror's
*      g_f + s Cf plus the servo's; g_f and Cf are read where the servo has no gain left (1 to 10 MHz)
*      and the loop gain is T = Y / (g_f + s Cf) - 1 (crossover and phase margin).
* Transient: vdd ramps from 0 in 5 us from a zero state (uic: no operating point), as on the chip;
*      start-up until amp stays within 1 mV of its final level; 1600 e at 60 us (baseline error 2 us
*      and 10 us later, share of amplitude); 8000 e at 80 us (time until amp is back within 1 mV; the
*      run ends 15 us later). A start-up over 55 us leaves amp unsettled at the hit and fails the run.
*      Largest step 10 ns (doc/failures.md, 'Benches over five corners'). The threshold stays at the
*      fixture's vdd: hit stays low.
* Figures by `python3 -m arutrim.post servo`: servo_fc_khz servo_pm_deg startup_us base_err_2us_pct
*      base_err_10us_pct recov8000_us op_dev_pct, vsd_mv and i_dc_na (the mirror's V_SD at the
*      operating point and its DC current g_f U_T (1 - exp(-V_SD / U_T)), review R2), iref_na ic_ua.
.include bench/fixture.spice
vdd vdd 0 dc {vdd} pwl(0 0 5u {vdd})
xdet in 0 detector q_e=1600 t_hit=60u q2_e=8000 t2_hit=80u ileak={ileak}
iinj in 0 dc 0 ac 1
.control
set num_threads=1
op
let iref = i(v.x1.viref)
let ic = i(v.x1.vie)
let amp = v(x1.amp)
let vsd = v(x1.s) - v(in)
write servo_op.raw iref ic amp vsd
ac dec 20 100 100Meg
write servo_ac.raw v(x1.s) v(in)
save v(x1.amp) i(v.x1.viref) i(v.x1.vie)
tran 10n 95u 0 10n uic
let iref = i(v.x1.viref)
let ic = i(v.x1.vie)
write servo_tran.raw v(x1.amp) iref ic
.endc
.end
