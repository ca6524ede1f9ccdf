arutrim_csa supply bench: idle supply current after vdd ramps from 0
* vdd ramps 0 -> vdd in 5 us from a zero state (uic: no operating point; review R10: a bias that needs
* a start-up shows it here); idd_ua is the mean supply current over 90 to 100 us, with no hit. Figures by `python3 -m arutrim.post supply`:
* idd_ua iref_na ic_ua.
.include bench/fixture.spice
vdd vdd 0 pwl(0 0 5u {vdd})
xdet in 0 detector q_e=0 ileak={ileak}
.control
set num_threads=1
save v(x1.amp) i(vdd) i(v.x1.viref) i(v.x1.vie)
tran 10n 100u 0 10n uic
let iref = i(v.x1.viref)
let ic = i(v.x1.vie)
let idd = -i(vdd)
write supply.raw v(x1.amp) idd iref ic
.endc
.end
