// arutrim_tot: Verilog-A model of the arutrim_csa channel's ToT against charge and trim code
// (architecture, 'Model'; design review R9, R12, R25).
//
// Ports:  in   the CSA input: the bench draws the detector's current from it (a current source
//              from in to ground); the node holds the excursion from the DC point (0 V at rest)
//         vth  the discriminator's threshold (absolute, as on the channel's bench)
//         din  the discriminator input, vbl + the high-passed follower output (absolute)
//         hit  the discriminator output, 0 to vdd
// Continuous in time only: no cross, timer, transition, idtmod or absdelay (OpenVAF compiles them
// wrongly). Every internal state is a node with a ddt() and a unit scale (a conductance g0 and
// a time t0 that carry no physics), so each equation below is written as it reads.
//
// Every parameter comes from block runs of the `model` bench at the corner it is used at
// (arutrim/model.py): an .ac run of the blocks at the channel's operating point (the gain A(s):
// b0..b3, a1..a4; cin, cf; gsf, tau_hp), DC runs of the core (csa, fb and trimdac as one cell, as
// the channel has it) and bias with `in` held, with the mirror as it is and held off, and steps of amp
// there (inet, lam, vk, nut; beta, ck; ks1, tau_s1, ks2, tau_s2; csv, tau_sf, ksv, vlin), a DC run of
// the core with `in` swept (room, soft, rest) and one with the servo and the mirror off (ib0), and
// a run of disc and bias (vrise, vhys, tau_r, tau_f). None comes from the channel's runs that the model is compared with.
`include "constants.vams"
`include "disciplines.vams"

module arutrim_tot(in, vth, din, hit);
    inout in, vth, din, hit;
    electrical in, vth, din, hit;
    electrical amp, s1, s2, sf, isv, w, y, h, z1, z2, z3, z4;

    // --- CSA ---------------------------------------------------------------------------------
    parameter real cf = 3.6e-15 from (0:inf);     // feedback capacitance in -> amp (cap_cmim, mirror)
    parameter real cin = 90e-15 from (0:inf);     // capacitance on in (detector, HBT, wiring)
    parameter real ib0 = 40e-9 from [0:inf);      // HBT base current at the DC point (the servo's)
    // open-loop gain in -> amp: A(x) = (b0 + b1 x + b2 x^2 + b3 x^3) / (1 + a1 x + .. + a4 x^4),
    // x = s / w0, b0 the DC gain
    parameter real b0 = 400, b1 = 0, b2 = 0, b3 = 0;
    parameter real a1 = 1, a2 = 0, a3 = 0, a4 = 1e-6;
    parameter real w0 = 6.283e7 from (0:inf);
    parameter real room = 0.3 from (0:inf);       // amp's ceiling above its DC level (load's headroom)
    parameter real soft = 0.02 from (0:inf);      // width of the ceiling's knee
    parameter real rest = 0 from [0:1);           // slope of amp against u above the ceiling
    // --- feedback: level shift and trimmed PMOS mirror in weak inversion -------------------------
    parameter real ks1 = 0.9 from [0:inf);        // s follows amp by ks1 behind tau_s1 (s's own
    parameter real tau_s1 = 2e-9 from (0:inf);    // capacitance on the level shift's rhigh) ...
    parameter real ks2 = 0.1 from [0:inf);        // ... and by ks2 behind tau_s2 (the servo's
    parameter real tau_s2 = 60e-9 from (0:inf);   // input low pass loading s)
    parameter real inet = 5e-9 from (0:inf);      // mirror output's saturated current at this code
    parameter real lam = 0;                       // its slow rise with V_SD (DIBL), per volt
    parameter real vk = 0.026 from (0:inf);       // its drain knee's voltage (U_T ideally)
    parameter real nut = 0.035 from (0:inf);      // n U_T of the mirror's gate (V_SG per e-fold)
    parameter real beta = 0.7 from [0:1];         // share of a fast step of s that ifb follows
    parameter real ck = 30e-15 from (0:inf);      // capacitance on ifb per mirror ratio (C_ifb / K)
    parameter real csv = 0 from [0:inf);          // servo input: coupling of its low-passed s into in
    parameter real tau_sf = 100e-9 from (0:inf);  // ... and the low pass's time constant
    parameter real ksv = 0 from [0:inf);          // servo integrator: d(current into in)/dt per volt
    parameter real vlin = 10 from (0:inf);        // ... of its pair's imbalance, linear up to vlin
    // --- follower and high pass ----------------------------------------------------------------
    parameter real gsf = 0.8 from (0:inf);        // follower gain with the C_hp divider
    parameter real tau_hp = 1.9e-6 from (0:inf);  // high pass R_hp (C_hp + C_din)
    parameter real vbl = 0.5;                     // din's baseline (bench)
    // --- discriminator -------------------------------------------------------------------------
    parameter real vrise = 0;                     // rising threshold minus vth (offset)
    parameter real vhys = 8e-3 from [0:inf);      // hysteresis: falling threshold = rising - vhys
    parameter real vs = 0.5e-3 from (0:inf);      // input width of the smooth (tanh) decision
    parameter real tau_r = 5e-9 from (0:inf);     // decision time constants (step delay / ln 2),
    parameter real tau_f = 5e-9 from (0:inf);     // rising and falling
    parameter real vdd = 1.2 from (0:inf);        // hit's high level

    // unit scales of the internal states: a conductance and a time (they carry no physics)
    parameter real g0 = 1e-6;
    parameter real t0 = 1e-9;
    parameter real tau_o = 20e-12;

    real ut, vs_, vsd, iout, dib, u, x, arg, dec, tau_d;

    analog begin
        ut = $vt;

        // Level shift: s follows amp through the rhigh along a fast and a slow path:
        //   s = ks1 s1 + ks2 s2,   tau_s1 ds1/dt = amp - s1,   tau_s2 ds2/dt = amp - s2
        I(s1) <+ g0 * (tau_s1 * ddt(V(s1)) + V(s1) - V(amp));
        I(s2) <+ g0 * (tau_s2 * ddt(V(s2)) + V(s2) - V(amp));
        vs_ = ks1 * V(s1) + ks2 * V(s2);

        // Mirror output (weak inversion, bulk on its source s): the saturated current inet, raised
        // by the gate's excess drive w, times the drain knee 1 - exp(-V_SD / U_T) and its slow rise
        // (1 + lam V_SD); V_SD = V(s) - V(in) (excursions: 0 at DC, where the servo holds it).
        vsd = vs_ - V(in);
        iout = inet * limexp(V(w) / nut) * (1 - limexp(-vsd / vk)) * (1 + lam * vsd);

        // Base-current change: the servo holds the DC base current ib0 and is slow against a hit,
        // so when in moves by V(in) the base draws ib0 (exp(V(in) / U_T) - 1) more from in.
        dib = ib0 * (limexp(V(in) / ut) - 1);

        // The servo's input: its pair senses sf, s low-passed (tau_sf dsf/dt = s - sf); the pair's
        // tail follows sf and its capacitance to in returns csv dsf/dt into in on a hit.
        I(sf) <+ g0 * (tau_sf * ddt(V(sf)) + V(sf) - vs_);

        // The servo's integrator: the pair's imbalance sf - in, limited to its linear range, is
        // integrated onto the output device, whose current change isv (held in V(isv) / g0) goes
        // into in:   d isv/dt = ksv vlin tanh((sf - in) / vlin)
        I(isv) <+ g0 * t0 * (ddt(V(isv)) - ksv * vlin * tanh((V(sf) - V(in)) / vlin) / g0);

        // Charge at in (KCL): the detector's current (the bench's source), the input capacitance, the
        // feedback capacitance to amp, the mirror's return, the servo input's coupling and its
        // integrator, and the base-current change.
        I(in) <+ ddt(cin * V(in)) + ddt(cf * (V(in) - V(amp))) - iout - csv * ddt(V(sf)) - g0 * V(isv) + dib;

        // CSA voltage gain A(s) on -V(in), in controllable canonical form (time in units of 1/w0,
        // z(k+1) the derivative of z(k)):
        //   a4 z4' + a3 z4 + a2 z3 + a1 z2 + z1 = -V(in),   u = b0 z1 + b1 z2 + b2 z3 + b3 z4
        I(z1) <+ g0 * (ddt(V(z1)) / w0 - V(z2));
        I(z2) <+ g0 * (ddt(V(z2)) / w0 - V(z3));
        I(z3) <+ g0 * (ddt(V(z3)) / w0 - V(z4));
        I(z4) <+ g0 * (a4 * ddt(V(z4)) / w0 + a3 * V(z4) + a2 * V(z3) + a1 * V(z2) + V(z1) + V(in));
        u = b0 * V(z1) + b1 * V(z2) + b2 * V(z3) + b3 * V(z4);

        // The ceiling of amp: the load's headroom bends the linear output u smoothly at room, to a
        // slope rest above it (the load in triode); amp follows within tau_o (a numerical 20 ps,
        // far beyond the gain's own poles, so amp is a state and in's KCL stays explicit):
        //   tau_o damp/dt = u - (1 - rest) soft ln(1 + exp((u - room) / soft)) - amp
        x = (u - room) / soft;
        I(amp) <+ g0 * (tau_o * ddt(V(amp)) + V(amp) - (u - (1 - rest) * soft * (max(x, 0) + ln(1 + exp(-abs(x))))));

        // Gate node ifb of the mirror: on a fast step of s it follows by the share beta (its
        // capacitance to s against that to ground), so the mirror's V_SG gains w; the K diode
        // units then carry K inet exp(w / nut) against the DAC's K inet and pull w back:
        //   dw/dt = (1 - beta) ds/dt - (inet / ck) (exp(w / nut) - 1)
        I(w) <+ g0 * t0 * (ddt(V(w) - (1 - beta) * vs_) + (inet / ck) * (limexp(V(w) / nut) - 1));

        // Follower and high pass: din = vbl + gsf V(amp) - y, y the high pass's low-passed part:
        //   tau_hp dy/dt = gsf V(amp) - y
        I(y) <+ g0 * (tau_hp * ddt(V(y)) + V(y) - gsf * V(amp));
        V(din) <+ vbl + gsf * V(amp) - V(y);

        // Discriminator: a smooth decision h in 0..1 that follows tanh of the overdrive with the
        // time constant tau_d (tau_r while h rises, tau_f while it falls, switched smoothly); while
        // h is high the threshold is lower by vhys (the hysteresis source of the first stage acts
        // only on the falling edge):
        //   dh/dt = ((1 + tanh((din - vth - vrise + vhys h) / vs)) / 2 - h) / tau_d
        arg = (V(din) - V(vth) - vrise + vhys * V(h)) / vs;
        dec = 0.5 * (1 + tanh(arg));
        tau_d = tau_f + (tau_r - tau_f) * 0.5 * (1 + tanh((dec - V(h)) / 0.05));
        I(h) <+ g0 * t0 * (ddt(V(h)) - (dec - V(h)) / tau_d);
        V(hit) <+ vdd * V(h);
    end
endmodule
