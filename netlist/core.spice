* core: the drawn part of arutrim_csa: csa, fb and trimdac as one cell, so that its layout (and its
* extracted netlist) holds the routes of in, amp, s and ifb between them (architecture, 'Layout';
* review R20). The blocks stay one a file; this level only wires them.
* Ports: vdd vss in amp s ifb ve vpl vcas vpb iref t0 t1 t2 t3 vpd
*   in, amp  the CSA's input (HBT base) and output; s the mirror's source; ifb the mirror's gate
*            node (the DAC's output); ve the HBT's emitter (grounded by the channel through an ammeter)
*   vpl vcas vpb iref vpd  from bias;  t0..t3  the trim code (logic 0 / vdd)
.subckt core vdd vss in amp s ifb ve vpl vcas vpb iref t0 t1 t2 t3 vpd
xcsa vdd vss in amp vpl vcas ve vpd csa
xfb vdd vss in amp ifb vpb s fb
xdac vdd vss iref t0 t1 t2 t3 ifb trimdac
.ends core
