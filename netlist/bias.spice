* bias: references of arutrim_csa
*
* Ports: vdd vss vpl vcas vnsf vndi vpb iref vpd
*   vpb   gate line of a PMOS diode (w=1u l=1u) at 1 uA: fb, and the lines below
*   vpl   gate line of a PMOS diode (w=1u l=1u) at 1 uA, RC filtered: the CSA load
*   vnsf  gate line of an NMOS diode (w=1u l=1u) at 1 uA: the follower's sink
*   vndi  the same NMOS reference on its own node: the discriminator
*   vcas  V_GS of a w=1u l=1u NMOS at 1 uA plus 0.5 V: the CSA cascode
*   vpd   gate line of the CSA bleed's degenerated PMOS source, RC filtered
*   iref  the trim DAC's reference current, sourced into its NMOS diode
*
* vpb holds its current over the resistor corners and over temperature. The V_GS/R core gives
* V_GS/R_ppd; a replica of its gate voltage across rhigh takes away a share that falls faster at the
* slow resistor corner, and a copy of iref's shape adds a share that rises with temperature. It keeps
* the V_GS core's MOS dependence, which the follower's and the discriminator's copies need.
*
* iref is P/2 - 4/11 C: P is Delta-V_BE over rppd, C is V_BE over rhigh. The difference rises about
* as T^2, which holds ToT at a fixed trim code over temperature, and its spread over the resistor
* and HBT corners is small; it needs no base current.
.subckt bias vdd vss vpl vcas vnsf vndi vpb iref vpd
* --- V_GS/R core ---
XM1 d g vss vss sg13_lv_nmos w=1u l=15u
* M1: long, so that V_GS1/R holds over the MOS and resistor corners together
XM4 d vcr vdd vdd sg13_lv_pmos w=1u l=1u
* M4: one unit of vcr into M1
XM2 vpb d g vss sg13_lv_nmos w=1u l=1u m=5
XM2c vcr d g vss sg13_lv_nmos w=1u l=1u
* M2, M2c: followers onto g in six equal units; M2c's unit alone feeds vcr
XPCR vcr vcr vdd vdd sg13_lv_pmos w=1u l=1u
* PCR: diode of the uncompensated V_GS/R share, for M4 and vcas
XRC g vss vss rppd w=0.5u l=505u
* RC: sets V_GS1/RC through M2 and M2c
XCD vss d vss vss sg13_lv_nmos w=10u l=10u
* CD: dominant pole of the core's loop
* --- start-up ---
XSD sy vcr vdd vdd sg13_lv_pmos w=1u l=1u m=4
* SD: four units, so it overpowers the leak at every corner
XSL sy vdd sl1 vss sg13_lv_nmos w=0.15u l=40u
XSL2 sl1 vdd sl2 vss sg13_lv_nmos w=0.15u l=40u
XSL3 sl2 vdd sl3 vss sg13_lv_nmos w=0.15u l=40u
XSL4 sl3 vdd vss vss sg13_lv_nmos w=0.15u l=40u
* SL: a stack of four weak devices, the leak that holds sy low while the core is off
XSI d sy vdd vdd sg13_lv_pmos w=0.3u l=2u
* SI: injects into d while sy is low; off in operation
* --- rhigh replica ---
XM2h vprh d gh vss sg13_lv_nmos w=1u l=1u m=2
* M2h: the followers' unit, so gh sits at g
XRH gh vss vss rhigh w=1u l=534u
* RH: its share falls with rhigh's wide corner spread; the length balances the two resistor corners
XPRH vprh vprh vdd vdd sg13_lv_pmos w=1u l=1u m=2
XPS vpb vprh vdd vdd sg13_lv_pmos w=1u l=1u m=2
* PS: returns the replica's current into vpb, so the diode carries the difference
* --- vpb ---
XM3 vpb vpb vdd vdd sg13_lv_pmos w=1u l=1u
* M3: the vpb diode
* --- vcas ---
XPCA vcas vcr vdd vdd sg13_lv_pmos w=1u l=1u m=4
* PCA: V_GS/R current, so that its drop on the rppd below holds over the corners
XRCAS vcas cd vss rppd w=0.5u l=1000u
* RCAS: the 0.5 V above the diode that keeps the HBT's V_CE
XNCA cd cd vss vss sg13_lv_nmos w=1u l=1u
* NCA: the cascode's own density
* --- vnsf ---
XPSF a vpb vdd vdd sg13_lv_pmos w=1u l=1u
XLSF a a vnsf vss sg13_lv_nmos w=1u l=1u
* LSF: level shift, a is the cascode gate of NPC
XNSF vnsf vnsf vss vss sg13_lv_nmos w=1u l=1u
* --- vpl ---
XNPL npl vnsf vss vss sg13_lv_nmos w=1u l=1u
XNPC pld a npl vss sg13_lv_nmos w=1u l=1u
* NPC: holds NPL's drain near NSF's
XPPL pld pld vdd vdd sg13_lv_pmos w=1u l=1u
XRF pld vdd vpl vss sg13_lv_nmos w=0.15u l=10u
XCF vdd vpl vdd vdd sg13_lv_pmos w=10u l=10u m=2
* RF, CF: low pass on the load's gate line; vpl starts at vdd, so the load starts off
* --- vpd ---
XRD vdd bd vss rppd w=0.5u l=700u
XPD0 pdd pdd bd vdd sg13_lv_pmos w=1u l=0.5u
* RD, PD0: the bleed's degeneration at 18 times its resistance and its PMOS at a twentieth of its
*   width, so the bleed carries 18 of ND's units
XND pdd vnsf vss vss sg13_lv_nmos w=1u l=1u
* ND: one vnsf unit through the replica, so the bleed follows vpb
XRFD pdd vdd vpd vss sg13_lv_nmos w=0.15u l=10u
XCFD vdd vpd vdd vdd sg13_lv_pmos w=10u l=10u m=2
* RFD, CFD: low pass, so the replica's noise stays off the bleed
* --- vndi ---
XPDI bdi vpb vdd vdd sg13_lv_pmos w=1u l=1u
XLDI bdi bdi vndi vss sg13_lv_nmos w=1u l=1u
XNDI vndi vndi vss vss sg13_lv_nmos w=1u l=1u
* --- PTAT core ---
XPA pq gp vdd vdd sg13_lv_pmos w=4u l=16u
XPB gp gp vdd vdd sg13_lv_pmos w=4u l=16u
* PA, PB: large and long, so that the copies of gp match and follow their drain voltages little
XQ1_00 pq pq vss vss npn13G2 Nx=1 selft=0
XQ1_01 pq pq vss vss npn13G2 Nx=1 selft=0
XQ2_00 gp pq pe vss npn13G2 Nx=1 selft=0
XQ2_01 gp pq pe vss npn13G2 Nx=1 selft=0
XQ2_02 gp pq pe vss npn13G2 Nx=1 selft=0
XQ2_03 gp pq pe vss npn13G2 Nx=1 selft=0
XQ2_04 gp pq pe vss npn13G2 Nx=1 selft=0
XQ2_05 gp pq pe vss npn13G2 Nx=1 selft=0
XQ2_06 gp pq pe vss npn13G2 Nx=1 selft=0
XQ2_07 gp pq pe vss npn13G2 Nx=1 selft=0
XQ2_08 gp pq pe vss npn13G2 Nx=1 selft=0
XQ2_09 gp pq pe vss npn13G2 Nx=1 selft=0
XQ2_10 gp pq pe vss npn13G2 Nx=1 selft=0
XQ2_11 gp pq pe vss npn13G2 Nx=1 selft=0
XQ2_12 gp pq pe vss npn13G2 Nx=1 selft=0
XQ2_13 gp pq pe vss npn13G2 Nx=1 selft=0
XQ2_14 gp pq pe vss npn13G2 Nx=1 selft=0
XQ2_15 gp pq pe vss npn13G2 Nx=1 selft=0
* Q1, Q2: two and sixteen instances, each its own mismatch draw
* selft=0 in every bias HBT, whose self-heating at a few hundred nA is a few mK
XRP pe vss vss rppd w=0.5u l=430u
* RP: rppd, whose spread is the smallest of the kit's resistors
XCP vdd gp vdd vdd sg13_lv_pmos w=4u l=16u
* CP: holds gp to vdd when vdd moves
* --- PTAT start-up ---
XSP x gp vdd vdd sg13_lv_pmos w=1u l=16u
* SP: a quarter of P, which holds x at vdd while the core runs
XSPL x vnsf vss vss sg13_lv_nmos w=0.15u l=40u
* SPL: a leak of a few nA from the V_GS/R core, which pulls x low while P is off
XSPI pq x vdd vdd sg13_lv_pmos w=0.3u l=2u
* SPI: injects into Q1 while x is low; off in operation
* --- C = V_BE / R_C ---
XPQ c3 gp vdd vdd sg13_lv_pmos w=2u l=16u
* PQ: half of P into Q3's collector
XQ3_00 c3 b3 vss vss npn13G2 Nx=1 selft=0
XQ3_01 c3 b3 vss vss npn13G2 Nx=1 selft=0
XQ3_02 c3 b3 vss vss npn13G2 Nx=1 selft=0
XQ3_03 c3 b3 vss vss npn13G2 Nx=1 selft=0
XQ3_04 c3 b3 vss vss npn13G2 Nx=1 selft=0
XQ3_05 c3 b3 vss vss npn13G2 Nx=1 selft=0
XQ3_06 c3 b3 vss vss npn13G2 Nx=1 selft=0
XQ3_07 c3 b3 vss vss npn13G2 Nx=1 selft=0
* Q3: eight instances: a lower V_BE falls faster with temperature
XRC3 b3 vss vss rhigh w=0.5u l=1100u
* RC3: C = V_BE / RC3; Q3's base current is under 1 % of C
XN2 gb c3 n2s vss sg13_lv_nmos w=0.5u l=2u
XN2s n2s n2s vss vss sg13_lv_nmos w=0.5u l=2u
* N2, N2s: sense Q3's collector; N2s lifts c3 clear of Q3's saturation
XPD gb gb vdd vdd sg13_lv_pmos w=1u l=4u
XMB b3 gb vdd vdd sg13_lv_pmos w=1u l=4u m=2
* PD, MB: feed b3 until Q3 carries its collector current; l=4u keeps gb a fast node
XCM c3 cz cap_cmim w=12u l=12u
XRZ cz b3 vss rhigh w=0.5u l=80u
* CM, RZ: Miller compensation of the C loop; RZ puts its zero in the left half plane
* --- copies of C ---
XMC nc gb vdd vdd sg13_lv_pmos w=1u l=4u m=2
XNC nc nc vss vss sg13_lv_nmos w=2u l=16u m=11
* MC, NC: C again, on an NMOS line of eleven large units
* --- iref = P / 2 - 4/11 C ---
XMPI bir gp vdd vdd sg13_lv_pmos w=2u l=16u
XNCI bir nc vss vss sg13_lv_nmos w=2u l=16u m=4
* MPI, NCI: the difference rises about as T^2 and holds over the resistor corners
XLIR bir bir iref vss sg13_lv_nmos w=0.3u l=1u
* LIR: level shift, so MPI keeps its V_SD whatever the DAC's diode voltage
* --- vpb's added share: the same difference, four times ---
XMPB na gp vdd vdd sg13_lv_pmos w=2u l=16u
XNCB na nc vss vss sg13_lv_nmos w=2u l=16u m=4
XNBD na na vss vss sg13_lv_nmos w=2u l=8u
XNB vpb na vss vss sg13_lv_nmos w=2u l=8u m=4
* NB: sinks from vpb a share that rises with temperature and cancels the replica's
* --- operating point hints: typical levels, released once the DC solution starts ---
.nodeset v(vpb)=0.71 v(vcr)=0.81 v(d)=0.6 v(g)=0.33 v(gp)=0.71 v(pe)=0.056 v(c3)=0.48 v(b3)=0.56
.nodeset v(gb)=0.8 v(nc)=0.15 v(na)=0.2 v(vpl)=0.71 v(vpd)=0.33 v(vnsf)=0.31 v(vndi)=0.31 v(vcas)=0.77
.ends
