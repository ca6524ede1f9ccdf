* inj: test-charge injector, one cap_cmim Cinj from inj (top plate, PLUS) to in (MINUS)
* Ports: inj in.  No supply current, no DC path.
* Cinj = 2.54 fF typical (area 1.5 fF/um2 * 1.5625 um2 = 2.34 fF, edge 40 aF/um * 5 um = 0.2 fF);
* a step of 101 mV on inj puts 256 aC = 1600 e on in. Corners: cap_wcs +10 %, cap_bcs -10 %
* (the trim bench calibrates the injected charge against the ideal pulse, so this only scales).
* Orientation as the interface fixes it (PLUS on inj); the bottom plate on in adds its small
* substrate capacitance (well under 1 fF at this size) to the CSA input.
.subckt inj inj in
* 1.25 um square: above the kit's 1.14 um minimum side, 2.5 fF within the 2 to 3 fF budget
xcinj inj in cap_cmim w=1.25u l=1.25u
.ends inj
