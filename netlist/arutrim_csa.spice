* arutrim_csa: one timing-pixel channel (architecture, 'Signal path' and 'Blocks and ports').
* in   detector input (the npn13G2 base)       inj  test-charge step input (through Cinj)
* vbl  high-pass baseline, from the bench       vth  discriminator threshold, from the bench
* t3..t0 trim code, logic levels 0 / vdd       hit  rises at ToA, its width is ToT (rail to rail)
* The blocks are the leaf cells, one a file (netlist/NAME.spice); this level only wires them.
* The core (csa, fb, trimdac; netlist/core.spice) is the drawn part; the channel's nets s and ifb are
* its inner routes, brought out so that the benches probe them on the schematic and the extracted core.
* viref and vie are ammeters (0 V): the benches print the reference current (iref_na) and the HBT's
* emitter current (ic_ua; collector plus base, the base under 0.3 %).
* cw_in and cw_amp are estimated loads of the wires from the core's pins to the undrawn blocks: `in`
* to Cinj (about 5 um, 0.5 fF) and `amp` to the follower's gate (about 10 um, 1 fF). The core's own
* wiring comes from its extraction (on the schematic it is left out).
.subckt arutrim_csa vdd vss in inj vbl vth t0 t1 t2 t3 hit
xbias vdd vss vpl vcas vnsf vndi vpb irefb vpd bias
viref irefb iref 0
xcore vdd vss in amp s ifb ve vpl vcas vpb iref t0 t1 t2 t3 vpd core
vie ve vss 0
xsf vdd vss amp vnsf vbl din sfhp
xdisc vdd vss din vth vndi hit disc
xinj inj in inj
cw_in in vss 0.5f
cw_amp amp vss 1f
.ends arutrim_csa
