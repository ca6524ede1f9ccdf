* arutrim_csa: one timing-pixel channel (architecture, 'Signal path' and 'Blocks and ports').
* in   detector input (the npn13G2 base)       inj  test-charge step input (through Cinj)
* vbl  high-pass baseline, from the bench       vth  discriminator threshold, from the bench
* t3..t0 trim code, logic levels 0 / vdd       hit  rises at ToA, its width is ToT (rail to rail)
* The blocks are the leaf cells, one a file (netlist/NAME.spice); this level only wires them.
* viref is an ammeter (0 V) in the reference current's path: the benches print its current as iref_na.
* cw_in and cw_amp are estimated wire loads; they stay until the core is drawn and extracted.
.subckt arutrim_csa vdd vss in inj vbl vth t0 t1 t2 t3 hit
xbias vdd vss vpl vcas vnsf vndi vpb irefb bias
viref irefb iref 0
xdac vdd vss iref t0 t1 t2 t3 ifb trimdac
xcsa vdd vss in amp vpl vcas csa
xfb vdd vss in amp ifb vpb fb
xsf vdd vss amp vnsf vbl din sfhp
xdisc vdd vss din vth vndi hit disc
xinj inj in inj
cw_in in vss 2f
cw_amp amp vss 1f
.ends arutrim_csa
