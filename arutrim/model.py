"""The `model` command bench: the Verilog-A model of ToT (model/arutrim_tot.va) against the transistors
(architecture, 'Model'; review R9, R12, R25; second review, case 2).

Run by signoff once per corner, from the project's root, with $SIGNOFF_DIR, $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. The model is compiled with OpenVAF into $SIGNOFF_DIR and run through ngspice's OSDI.
Its parameters come from block runs made here at this corner, never from the channel runs it is
compared with:

1. opac:   the channel's operating point at code 8, detector idle (100 pA), discriminator idle; then
           .ac with 1 A injected into `in`: the CSA's gain in -> amp, A(s) (a rational function of
           order 3/4), the closed-loop transimpedance (cin and cf against the model's own A), din
           against amp (gsf, tau_hp).
2. fbdc:   the core (csa, fb, trimdac as one cell, the schematic's or the extracted one) with bias,
           `in` held at the channel's DC level, amp swept up from just past the servo's flip, once
           as it is and once with the mirror held off (ifb held at s, the DAC's current drawn from s
           by a copy): the difference of the currents into `in` is the mirror's output against V_SD
           at codes 0, 8 and 15: inet(code), lam, the knee vk, and the gate's n U_T from V_SG at
           codes 0 and 15. Then a 45 mV step of amp at each code, `in` held on the transient by a
           large capacitor (open at DC, so the servo balances the operating point as in the
           channel): the gate node ifb's share of the step and its relaxation (beta, ck), and at
           code 8 s's fast and slow paths from amp (ks1, tau_s1, ks2, tau_s2); with the mirror held
           off, that step and a pulse of amp at code 8 (up 45 mV, back with 30 ns): the current into
           `in` is the servo's response, its input's coupling of s into in (csv, tau_sf) and its
           integrator (ksv), beside capacitances that follow amp and s at once.
3. csadc:  the core at code 8 with bias, `in` swept, amp free (loaded by the level shift and the
           core's own wiring): the ceiling of amp (room, soft, rest); ibdc: `in` swept around the
           operating input with amp held 50 mV under its level (s under `in`: the servo's output
           off) and the mirror held off: the HBT's base current there (ib0).
4. disc:   disc + bias, din ramped up and down around vth (rising threshold and hysteresis), then
           stepped to 5 mV over the rising and under the falling threshold (delays), then down
           through the falling threshold on a ramp of a hit's tail (0.4 mV/ns): tau_r from the
           rising step, tau_f so that the model's decision gives the tail ramp's delay.
5. model:  its own threshold (its 1600 e din amplitude at code 8, halved, as the channel's bench does),
           then the hits of the train below at codes 0, 8 and 15.
6. train:  the transistors: thr (code 8, 1600 e, vth idle: vth = din baseline + half its amplitude),
           then one transient from the operating point at code 8: windows at codes 8, 0, 15, each with
           1000, 1600, 3200 and 8000 e, 10 us apart (5 high-pass time constants, and the servo's
           8000 e recovery).
Both ToTs are read by measure.tot. Prints tot_model_ns, tot_tran_ns, tot_err_pct (1600 e, code 8),
tot_err_pct_qQ_cC and both ToTs for every charge Q and code C, tot_err_worst_pct, the fitted
parameters, iref_na and ic_ua.
"""
import re
import subprocess
import sys

import numpy as np

from . import MeasureError, run_bench, design, fit, measure, rawfile
from .post import currents, emit
from .trim import breakpoints, deck, env, ngspice, spiceinit

VA = design.ROOT / "model" / "arutrim_tot.va"
CODES = [0, 8, 15]
CHARGES = [1000, 1600, 3200, 8000]
SCHEDULE = [8, 0, 15]          # the train's code windows; the first is the operating point's code
WINDOW = 46e-6
HIT_AT = [8e-6, 18e-6, 28e-6, 38e-6]   # one per charge, from the window's start
TOT_WINDOW = 600e-9            # time points every TRAIN_STEP over each hit's first 600 ns
TRAIN_STEP = 1e-9              # 0.5 ns moved the transistors' ToTs by 0.05 ns at most (tt) and took twice the time
TRAIN_TMAX = 100e-9            # the train's largest step between the hits' windows (its ToTs at tt as with 20 ns to 0.001 ns)
T_THR = 100e-9
VBL = 0.5                      # the fixture's vbl (bench/fixture.spice)
Q_E = 1.602176634e-19
TR, TF = 0.1e-9, 1e-9          # the detector's triangle (bench/detector.spice)
AC_BAND_IN = (1e6, 300e6)      # closed-loop transimpedance: above the servo, up to the edge's band
AC_BAND_A = (1e4, 500e6)       # CSA gain: a rational function, candidates (orders, top of band)
A_FITS = [(3, 4, 500e6), (3, 4, 1e9), (2, 3, 300e6), (3, 4, 300e6), (2, 3, 500e6), (1, 2, 300e6)]
A_W0 = 2 * np.pi * 10e6
AC_BAND_IFB = (1e5, 300e6)     # ifb against s: bootstrap share and the gate node's pole
AC_BAND_HP = (1e3, 10e6)       # din against amp: follower gain and high pass
STEP_V = 0.045                 # fbstep: amp's step (about the 1600 e amplitude) and the run's length
STEP_STOP = 400e-9
VLINS = (10.0,)                # the servo pair taken as linear (10 V) at these sizes
PULSE_TAU = 30e-9              # fbpulse: amp back down with about a 1600 e hit's decay
TAIL_SLOPE = 0.4e6             # disc: a hit's tail at the falling threshold, about 0.4 mV/ns at din
DISC_VS = 0.5e-3               # the model's decision width (its default vs), far under the hysteresis
DISC_VTH = 0.02                # the disc run's vth above vbl (about half a 1600 e din amplitude)


def run(folder, name, text):
    ngspice(folder, name, text)
    return rawfile.read(folder / f"{name}.raw")


MODEL_TIMEOUT = 120            # a model run takes about a second; a stalled solver fails it


def run_model(folder, name, text):
    """One run of the compiled model; an error, a stopped solver or a time-out fails the bench."""
    path = folder / f"{name}.spice"
    path.write_text(text)
    try:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=MODEL_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"the model's run {name} timed out after {MODEL_TIMEOUT} s") from None
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [l for l in log.splitlines() if re.search(r"(?i)\berror\b|timestep too small", l)]
    if proc.returncode != 0 or bad:
        raise MeasureError(f"the model's run {name} failed (exit {proc.returncode}): {'; '.join(bad[:3])}")
    return rawfile.read(folder / f"{name}.raw")


def block_deck(title, lines, control):
    """A deck of blocks instantiated one by one (no fixture): the run's header and blocks first."""
    return "\n".join([
        f"arutrim_csa model bench: {title}",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        "vdd vdd 0 {vdd}",
        *lines,
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end", ""])


def code_sources(code, vdd):
    return [f"vt{b} t{b} 0 {vdd * ((code >> b) & 1)!r}" for b in range(4)]


# ---- 1. operating point and .ac of the channel ----
def opac(folder):
    lines = ["vdd vdd 0 {vdd}", "xdet in 0 detector q_e=0 ileak=1e-10", "iac 0 in dc 0 ac 1"]
    probes = "v(in) v(x1.amp) v(x1.s) v(x1.ifb) v(x1.din)"
    control = [
        "op",
        "let iref = i(v.x1.viref)",
        "let ic = i(v.x1.vie)",
        f"write op.raw {probes} iref ic",
        "ac dec 40 1k 1g",
        f"write ac.raw {probes}",
    ]
    ngspice(folder, "opac", deck("opac", 8, lines, control, bench="model"))
    op = rawfile.read_plot(folder / "op.raw")
    point = {k: float(op[f"v({k})"][0]) for k in ("in", "x1.amp", "x1.s", "x1.ifb", "x1.din")}
    iref = abs(float(op["iref"][0] if "iref" in op else op["i(iref)"][0])) * 1e9
    ic = abs(float(op["ic"][0] if "ic" in op else op["i(ic)"][0])) * 1e6
    design.check_started(iref, ic)
    ac = rawfile.read_plot(folder / "ac.raw")
    data = {"f": ac.scale.real}
    for k in ("in", "x1.amp", "x1.s", "x1.ifb", "x1.din"):
        data[k] = ac[f"v({k})"]
    return point, data


def ac_params(data, gin, csv, tau_sf, ksv):
    """The .ac run's parameters: the CSA's gain A(s) (a rational function), the input node's cin, cf
    and g against the closed-loop transimpedance (with the model's A and the base conductance gin),
    s against amp, ifb against s, din against amp."""
    f = data["f"]
    v_in, v_amp, v_s, v_ifb, v_din = (data[k] for k in ("in", "x1.amp", "x1.s", "x1.ifb", "x1.din"))
    p = {}
    # A(s): the first stable fit of the candidates with the least error over 10 kHz to 300 MHz
    meas = -v_amp / v_in
    judge = (f >= 1e4) & (f <= 300e6)
    best = None
    for nnum, nden, hi in A_FITS:
        try:
            b, a = fit.rational(f, meas, nnum, nden, A_W0, AC_BAND_A[0], hi)
        except MeasureError:
            continue
        err = float(np.max(np.abs(fit.rational_eval(f, b, a, A_W0) / meas - 1)[judge]))
        if best is None or err < best[0]:
            best = (err, b, a)
    if best is None or best[0] > 0.2:
        raise MeasureError("no stable rational fit of the CSA's gain within 20 %")
    p["a_fit_err"] = best[0]
    p["b"], p["a"] = fit.pad_order(best[1], best[2], 3, 4)
    gain = fit.rational_eval(f, p["b"], p["a"], A_W0)
    # the source injects 1 A into in: v_amp is the transimpedance; the servo input's coupling
    # (fbstep) is a known further current into in
    jw = 2j * np.pi * f
    sf = v_s / (1 + jw * tau_sf)
    y_sv = (csv * jw * sf + ksv / jw * (sf - v_in)) / v_amp
    p["cin"], p["cf"], p["g_ac"] = fit.transimpedance(f, v_amp, gain, gin, *AC_BAND_IN, y_extra=y_sv)
    p["share"], p["tau_ifb"] = fit.highpass(f, 1 - v_ifb / v_s, *AC_BAND_IFB)
    p["gsf"], p["tau_hp"] = fit.highpass(f, v_din / v_amp, *AC_BAND_HP)
    return p


# ---- 2. the feedback, on the core as the channel has it ----
# Every block run that stands for part of the core instantiates `core` (csa, fb and trimdac, the
# schematic's or the extracted one, from $SIGNOFF_NETLIST) with `in` and `amp` held by sources where
# the run needs them held, so that the schematic and the extracted core are fitted alike. No run
# probes a device inside the core (the extraction renames them): the parts are told apart by the
# currents of the bench's own sources and by the core's ports (s, ifb).
BIAS = "xbias vdd 0 vpl vcas vnsf vndi vpb iref vpd bias"
CORE = "xcore vdd 0 in amp s ifb 0 vpl vcas vpb iref t0 t1 t2 t3 vpd core"
DC_ITL = ".options itl1=1000 itl2=1000"   # DC runs through the servo's flip (its integrator's
                               # node swings across the supply within 1 mV of V_SD) need more
                               # Newton iterations than the default 100 / 50
C_HOLD = 100e-9                # holds `in` on a transient, open at DC (see held_in)
FBDC_FROM = 2.5e-3             # fbdc's sweep starts this far above amp's level: past the servo's flip
                               # (at the channel's V_SD at code 8, about 1 mV away at codes 0 and 15),
                               # which a DC sweep does not cross reliably


def mirror_off():
    """The mirror held off: its gate node ifb held at its source s (V_SG = 0 for the diode units and
    the output unit), and the DAC's current, which the diode units carried from s, drawn from s by a
    copy, so that s keeps its level; what then flows into `in` is the rest of the core (the HBT's
    base, the servo, the capacitances). The copy is a behavioural source: an F source controlled by
    the same ammeter stopped the operating point (doc/failures.md)."""
    return [
        "eifb ifbx 0 s 0 1",
        "vifb ifbx ifb 0",
        "bdac s 0 i = i(vifb)",
    ]


def held_in(v_in=None):
    """`in` held by a source (DC runs), or on a transient by a large capacitor to an ammeter: open at DC,
    so that the servo balances the core's operating point as in the channel (V_SD at the servo's
    offset, the base current from the servo), and a short circuit for the run (100 nF moves by under
    1 uV for 100 nA over 1 us). Either way i(vin) is the current that the core pushes into `in`."""
    if v_in is not None:
        return [f"vin in 0 {v_in!r}"]
    return [f"chold in inh {C_HOLD!r}", "vin inh 0 0"]


def fbdc_deck(name, code, vdd, v_in, amp0, off):
    """amp swept from FBDC_FROM above its level to 0.3 V above it, `in` held."""
    lines = [BIAS, CORE, *held_in(v_in), f"vamp amp 0 {amp0!r}", *code_sources(code, vdd), DC_ITL]
    lines += mirror_off() if off else []
    control = [
        "save v(s) v(ifb) i(vin)",
        f"dc vamp {amp0 + FBDC_FROM!r} {amp0 + 0.3!r} 0.5m",
        "let iin = i(vin)",
        f"write {name}.raw v(s) v(ifb) iin",
    ]
    return block_deck(name, lines, control)


def fbstep_deck(name, code, vdd, wave, off, v_in=None):
    """amp stepped or pulsed (wave), `in` held on the transient and free at DC; the operating point
    starts from `in` at the channel's level (v_in) with more Newton iterations: at slow_hot the default
    ones stopped it."""
    lines = [BIAS, CORE, *held_in(), f"vamp amp 0 {wave}", *code_sources(code, vdd), DC_ITL]
    lines += [] if v_in is None else [f".nodeset v(in)={v_in!r}"]
    lines += mirror_off() if off else []
    control = [
        "save v(s) v(ifb) v(in) i(vin)",
        f"tran 0.1n {STEP_STOP!r} 0 0.5n",
        "let iin = i(vin)",
        f"write {name}.raw v(s) v(ifb) v(in) iin",
    ]
    return block_deck(name, lines, control)


def fbdc(folder, point, vdd, ut):
    """The mirror's output current against V_SD at codes 0, 8 and 15: the core with `in` held at the
    channel's DC level and amp swept up from its DC level, once as it is and once with the mirror held
    off; the difference of the currents into `in` at equal V_SD is the mirror's output (the HBT's base
    and the servo, saturated past its flip, are the same in both runs)."""
    v_in, amp0 = point["in"], point["x1.amp"]
    out = {}
    for code in CODES:
        runs = []
        for off in (False, True):
            name = f"fbdc_c{code}" + ("_off" if off else "")
            plot = run(folder, name, fbdc_deck(name, code, vdd, v_in, amp0, off))[0]
            iin = plot["iin"] if "iin" in plot else plot["i(iin)"]
            s, ifb = plot["v(s)"], plot["v(ifb)"]
            runs.append((s - v_in, iin, s, ifb))
        (vsd, i_on, s, ifb), (vsd_off, i_off, _, _) = runs
        inet, lam, vk = fit.mirror_current(*fit.mirror_difference(vsd, i_on, vsd_off, i_off), ut)
        # V_SG at V_SD = 0, extrapolated from the sweep's first points (it starts past the servo's flip)
        vsg = float(np.polyval(np.polyfit(vsd[:8], (s - ifb)[:8], 1), 0.0))
        out[code] = {"inet": inet, "lam": lam, "vk": vk, "vsg": vsg}
    nut = fit.gate_slope(out[0]["inet"], out[0]["vsg"], out[15]["inet"], out[15]["vsg"])
    # a step of amp at each code (in held on the transient): the mirror's gate node (its share beta of
    # s's step and its relaxation, ck), and at code 8 s's fast and slow paths from amp; then, with the
    # mirror held off, a step and a hit-shaped pulse of amp at code 8: the current into `in` is then
    # the servo's path plus capacitances that follow amp and s at once
    t_step = 10e-9
    step = f"pwl(0 {amp0!r} {t_step!r} {amp0!r} {t_step + 1e-9!r} {amp0 + STEP_V!r})"
    pulse = f"exp({amp0!r} {amp0 + STEP_V!r} {t_step!r} {0.3e-9!r} {t_step + 1e-9!r} {PULSE_TAU!r})"
    servo_runs = []
    level = None
    for code, shape, off in [(c, "step", False) for c in CODES] + [(8, "step", True), (8, "pulse", True)]:
        name = f"fb{shape}_c{code}" + ("_off" if off else "")
        wave = step if shape == "step" else pulse
        plot = run(folder, name, fbstep_deck(name, code, vdd, wave, off, v_in))[0]
        t = plot.scale
        if t[-1] < STEP_STOP * 0.999:
            raise MeasureError(f"{name} stopped at {t[-1] * 1e9:.1f} ns")
        iin = plot["iin"] if "iin" in plot else plot["i(iin)"]
        s, ifb = plot["v(s)"], plot["v(ifb)"]
        k0 = int(np.searchsorted(t, t_step - 1e-9))
        held = float(np.max(np.abs(plot["v(in)"] - plot["v(in)"][k0])))
        if held > 1e-4:
            raise MeasureError(f"{name}: `in` moved by {held * 1e3:.3g} mV while held")
        if not off:
            out[code]["beta"], out[code]["ck"] = fit.gate_node(
                t, s - s[k0], ifb - ifb[k0], out[code]["inet"], nut, t[k0], STEP_STOP)
            if code == 8:
                amp_step = STEP_V * np.clip((t - t_step) / 1e-9, 0, 1)
                level = fit.two_lowpass(t, amp_step, s - s[k0], 0.0)
        else:
            if shape == "step":
                amp = STEP_V * np.clip((t - t_step) / 1e-9, 0, 1)
            else:
                amp = pulse_wave(t, t_step)
            servo_runs.append((t, s - s[k0], iin - iin[k0], amp))
    ts, ss, es, amps = zip(*servo_runs)
    servo = fit.servo_response(ts, ss, es, t_step + 5e-9, VLINS, amp=amps)
    return out, nut, servo, level


def pulse_wave(t, t_step):
    """amp's hit-shaped pulse above its level (ngspice's exp source: up with 0.3 ns from t_step, down
    with PULSE_TAU from t_step + 1 ns)."""
    t = np.asarray(t, dtype=float)
    up = np.where(t > t_step, 1 - np.exp(-(t - t_step) / 0.3e-9), 0.0)
    down = np.where(t > t_step + 1e-9, 1 - np.exp(-(t - t_step - 1e-9) / PULSE_TAU), 0.0)
    return STEP_V * (up - down)


# ---- 3. the CSA's DC transfer (ceiling) and the HBT's base current, on the core ----
def csadc_deck(point, vdd):
    """The core at code 8 with `in` swept, amp free: amp carries the level shift's current and the
    core's own loads, as in the channel."""
    v_in = point["in"]
    lines = [BIAS, CORE, *held_in(v_in), *code_sources(8, vdd), DC_ITL]
    control = [
        "save v(amp)",
        f"dc vin {v_in - 0.012!r} {v_in + 0.004!r} 20u",
        "write csadc.raw v(amp)",
    ]
    return block_deck("csadc", lines, control)


IB_AMP_BELOW = 0.05            # ibdc: amp held this far under its level, so s sits under in


def ibdc_deck(v0, amp0, vdd):
    """The HBT's base current alone: `in` swept around the operating input v0, amp held IB_AMP_BELOW
    under its level (so s = amp + dV sits under `in`: the servo's pair turns its output off), the
    mirror held off; the current into `in` is then the base current."""
    lines = [BIAS, CORE, *held_in(v0), f"vamp amp 0 {amp0 - IB_AMP_BELOW!r}", *code_sources(8, vdd),
             *mirror_off(), DC_ITL]
    control = [
        "save v(s) i(vin)",
        f"dc vin {v0 - 0.002!r} {v0 + 0.002!r} 0.1m",
        "let ib = -i(vin)",
        "write ibdc.raw v(s) ib",
    ]
    return block_deck("ibdc", lines, control)


def csadc(folder, point, vdd):
    """The CSA's DC transfer: the operating input v0 (where amp is at its DC level) and the gain there
    (the curve is kept for the ceiling's fit); then the HBT's base current at v0 (ib0)."""
    plot = run(folder, "csadc", csadc_deck(point, vdd))[0]
    vin = plot.scale.real
    amp = plot["v(amp)"]
    v0, a0 = fit.ceiling(vin, amp, point["x1.amp"])[:2]
    plot = run(folder, "ibdc", ibdc_deck(v0, point["x1.amp"], vdd))[0]
    vin_b = plot.scale.real
    ib = plot["ib"] if "ib" in plot else plot["i(ib)"]
    if not np.all(plot["v(s)"] < vin_b - 0.01):
        raise MeasureError("ibdc: s is not under `in`, so the servo may still source current")
    ib0 = float(np.interp(v0, vin_b, ib))
    if not ib0 > 0:
        raise MeasureError(f"ibdc: base current {ib0:.3g} A at the operating input is not positive")
    return {"vin": vin, "amp": amp, "amp0": point["x1.amp"], "a0_dc": a0, "ib0": ib0, "v0": v0}


def csa_ceiling(csa, gain=None):
    """The ceiling of amp (room, soft, rest) against u = -gain (V_in - v0); by default the DC
    transfer's own gain at v0 (the .ac fit's DC gain differs from it by up to a few times at fast,
    where the knee is under 1 mV of V_in wide)."""
    _, _, csa["room"], csa["soft"], csa["rest"] = fit.ceiling(csa["vin"], csa["amp"], csa["amp0"], gain=gain)
    return csa


# ---- 4. the discriminator's thresholds and delay ----
def disc_deck(title, pwl, stop):
    lines = [
        "xbias vdd 0 vpl vcas vnsf vndi vpb iref vpd bias",
        "xdisc vdd 0 din vth vndi hit disc",
        f"vth vth 0 {VBL + DISC_VTH!r}",
        f"vdin din 0 pwl({pwl})",
        "chit hit 0 5f",
    ]
    control = ["save v(din) v(hit)", f"tran 0.1n {stop!r} 0 1n", f"write {title}.raw v(din) v(hit)"]
    return block_deck(title, lines, control)


def disc(folder, vdd):
    vth = VBL + DISC_VTH
    lo, hi = vth - 0.02, vth + 0.02
    plot = run(folder, "disc_ramp", disc_deck("disc_ramp", f"0 {lo!r} 1u {lo!r} 5u {hi!r} 9u {lo!r}", 9e-6))[0]
    t, din, hit = plot.scale, plot["v(din)"], plot["v(hit)"]
    t_r = measure.first_crossing(t, hit, vdd / 2, "rise", 1e-6, "disc rising threshold")
    t_f = measure.first_crossing(t, hit, vdd / 2, "fall", t_r, "disc falling threshold")
    v_r = float(np.interp(t_r, t, din))
    v_f = float(np.interp(t_f, t, din))
    # steps: from 30 mV under vth to 5 mV over the rising threshold, then to 5 mV under the falling
    # one; then up again and down through the falling threshold on a ramp of a hit's tail
    a, b, c = vth - 0.03, v_r + 0.005, v_f - 0.005
    top, bottom = v_r + 0.01, v_f - 0.02
    t_ramp = 2.5e-6 + (top - v_f) / TAIL_SLOPE       # when the ramp passes the falling threshold
    pwl = (f"0 {a!r} 1u {a!r} {1e-6 + 1e-10!r} {b!r} 1.5u {b!r} {1.5e-6 + 1e-10!r} {c!r} "
           f"2u {c!r} {2e-6 + 1e-9!r} {top!r} 2.5u {top!r} {2.5e-6 + (top - bottom) / TAIL_SLOPE!r} {bottom!r}")
    plot = run(folder, "disc_step", disc_deck("disc_step", pwl, 3e-6))[0]
    t, hit = plot.scale, plot["v(hit)"]
    d_r = fit.step_delay(t, hit, 1e-6, vdd / 2)
    d_f = fit.step_delay(t, hit, 1.5e-6, vdd / 2)
    d_tail = measure.first_crossing(t, hit, vdd / 2, "fall", 2.4e-6, "disc on the tail's ramp") - t_ramp
    vhys = v_r - v_f
    tau_r = fit.decision_tau(d_r)
    tau_f = fit.decision_tau_ramp(d_tail, TAIL_SLOPE, vhys, DISC_VS, tau_r)
    return {"vrise": v_r - vth, "vhys": vhys, "delay_r": d_r, "delay_f": d_f, "delay_tail": d_tail,
            "tau_r": tau_r, "tau_f": tau_f}


# ---- the model's parameters from the block runs ----
def model_params(code, ac, fb, nut, csa, dsc, vdd, ut):
    """One instance's parameters (model/arutrim_tot.va) at this code."""
    b, a = list(ac["b"]) + [0.0] * (4 - len(ac["b"])), list(ac["a"]) + [0.0] * (5 - len(ac["a"]))
    return {
        "cf": ac["cf"], "cin": ac["cin"], "ib0": csa["ib0"],
        "b0": b[0], "b1": b[1], "b2": b[2], "b3": b[3], "a1": a[1], "a2": a[2], "a3": a[3], "a4": a[4],
        "w0": A_W0, "room": csa["room"], "soft": csa["soft"], "rest": csa["rest"],
        "ks1": ac["ks1"], "tau_s1": ac["tau_s1"], "ks2": ac["ks2"], "tau_s2": ac["tau_s2"], "csv": ac["csv"], "tau_sf": ac["tau_sf"], "ksv": ac["ksv"], "vlin": ac["vlin"],
        "inet": fb[code]["inet"], "lam": fb[code]["lam"], "vk": fb[code]["vk"], "nut": nut, "beta": fb[code]["beta"], "ck": fb[code]["ck"],
        "gsf": ac["gsf"], "tau_hp": ac["tau_hp"], "vbl": VBL,
        "vrise": dsc["vrise"], "vhys": dsc["vhys"], "tau_r": dsc["tau_r"], "tau_f": dsc["tau_f"], "vdd": vdd,
    }


def compile_model(folder):
    osdi = folder / "arutrim_tot.osdi"
    proc = subprocess.run(["openvaf", str(VA), "-o", str(osdi)], capture_output=True, text=True)
    if proc.returncode != 0 or not osdi.is_file():
        raise MeasureError(f"openvaf failed: {(proc.stdout + proc.stderr).strip()[-400:]}")
    return osdi


def hit_pwl(hits):
    """The detector's triangles (0.1 ns rise, 1 ns fall) drawn from `in`: [(t0, electrons), ...]."""
    pts = ["0 0"]
    for t0, q in hits:
        ipk = 2 * q * Q_E / (TR + TF)
        pts.append(f"{t0!r} 0 {t0 + TR!r} {ipk!r} {t0 + TR + TF!r} 0")
    return " ".join(pts)


def model_deck(title, osdi, params, vth, hits, stop, windows):
    card = " ".join(f"{k}={float(v)!r}" for k, v in params.items())
    return "\n".join([
        f"arutrim_tot model run: {title}",
        f".temp {design.temp()!r}",
        ".options method=gear reltol=1e-4",
        f"idet in 0 pwl({hit_pwl(hits)})",
        f"vth vth 0 {vth!r}",
        "ntot in vth din hit arutrim",
        f".model arutrim arutrim_tot {card}",
        f"vbrk nbrk 0 pwl({breakpoints(*windows, step=TRAIN_STEP)})",
        "rbrk nbrk 0 1k",
        ".control",
        "set num_threads=1",
        f"pre_osdi {osdi}",
        f"tran 0.1n {stop!r} 0 2n",
        f"write {title}.raw v(din) v(hit) v(in)",
        ".endc",
        ".end", ""])


def train_hits():
    return [(j * WINDOW + t, q) for j in range(len(SCHEDULE)) for t, q in zip(HIT_AT, CHARGES)]


def tots_of(t, hit, vdd, hits, label):
    """ToT of each hit (t0, q), read in its own stretch of the record by measure.tot."""
    out = []
    for t0, q in hits:
        seg = (t >= t0 - 20e-9) & (t < t0 + 9e-6)
        try:
            tot, _ = measure.tot(t[seg], hit[seg], vdd, t0 - 5e-9)
        except MeasureError as err:
            raise MeasureError(f"{label}, {q} e at {t0 * 1e6:.1f} us: {err}") from None
        out.append(tot)
    return out


def model_runs(folder, osdi, params_of, vdd):
    """The model's own threshold, then its ToTs at each code: {(q, code): tot}."""
    p8 = params_of(8)
    text = model_deck("model_thr", osdi, p8, vdd, [(T_THR, 1600)], 400e-9, [])
    plot = run_model(folder, "model_thr", text)[0]
    base, a_din, _ = measure.pulse(plot.scale, plot["v(din)"], T_THR)
    vth = base + a_din / 2
    hits = [(t, q) for t, q in zip(HIT_AT, CHARGES)]
    windows = [(t - 10e-9, t + TOT_WINDOW) for t, _ in hits]
    out = {}
    for code in CODES:
        title = f"model_c{code}"
        plot = run_model(folder, title, model_deck(title, osdi, params_of(code), vth, hits, WINDOW, windows))[0]
        t = plot.scale
        if t[-1] < WINDOW * 0.999:
            raise MeasureError(f"the model's run at code {code} stopped at {t[-1] * 1e6:.2f} us")
        for (t0, q), tot in zip(hits, tots_of(t, plot["v(hit)"], vdd, hits, f"model, code {code}")):
            out[(q, code)] = tot
    return out, vth, a_din


# ---- 6. the transistors ----
def bit_pwl(bit, vdd, edge=1e-9):
    points = [(0.0, vdd * ((SCHEDULE[0] >> bit) & 1))]
    for j in range(1, len(SCHEDULE)):
        before = vdd * ((SCHEDULE[j - 1] >> bit) & 1)
        after = vdd * ((SCHEDULE[j] >> bit) & 1)
        if before != after:
            points += [(j * WINDOW, before), (j * WINDOW + edge, after)]
    return " ".join(f"{t!r} {v!r}" for t, v in points)


def transistors(folder, vdd):
    lines = ["vdd vdd 0 {vdd}", f"xdet in 0 detector q_e=1600 t_hit={T_THR!r} ileak=1e-10"]
    control = ["save v(x1.din) v(hit)", "tran 0.1n 400n 0 2n", "write thr.raw v(x1.din) v(hit)"]
    ngspice(folder, "thr", deck("thr", 8, lines, control, bench="model"))
    thr = rawfile.read_plot(folder / "thr.raw")
    base, a_din, _ = measure.pulse(thr.scale, thr["v(x1.din)"], T_THR)
    vth = base + a_din / 2
    hits = train_hits()
    stop = len(SCHEDULE) * WINDOW
    lines = [
        "vdd vdd 0 {vdd}",
        "xdet in 0 detector q_e=0 ileak=1e-10",
        f"ihits in 0 pwl({hit_pwl(hits)})",
        f"vbrk nbrk 0 pwl({breakpoints(*[(t - 10e-9, t + TOT_WINDOW) for t, _ in hits], step=TRAIN_STEP)})",
        "rbrk nbrk 0 1k",
    ]
    control = [f"alter vth = {vth!r}"]
    control += [f"alter @vt{b}[pwl] = [ {bit_pwl(b, vdd)} ]" for b in range(4)]
    control += [
        "save v(x1.din) v(hit) i(v.x1.viref) i(v.x1.vie)",
        f"tran 1n {stop!r} 0 {TRAIN_TMAX!r}",
        "let iref = i(v.x1.viref)",
        "let ic = i(v.x1.vie)",
        "write train.raw v(x1.din) v(hit) iref ic",
    ]
    ngspice(folder, "train", deck("train", 8, lines, control, bench="model"))
    plot = rawfile.read_plot(folder / "train.raw")
    t = plot.scale
    if t[-1] < stop * 0.999:
        raise MeasureError(f"the train stopped at {t[-1] * 1e6:.2f} us of {stop * 1e6:.2f} us")
    tots = tots_of(t, plot["v(hit)"], vdd, hits, "transistors")
    out = {}
    for j, code in enumerate(SCHEDULE):
        for k, q in enumerate(CHARGES):
            out[(q, code)] = tots[j * len(CHARGES) + k]
    iref, ic = currents(plot, HIT_AT[0] - 15e-9, HIT_AT[0])
    return out, vth, a_din, iref, ic


def main():
    folder = design.run_dir()
    vdd = design.vdd()
    ut = fit.thermal_voltage(design.temp())
    spiceinit(folder)
    osdi = compile_model(folder)
    point, acdata = opac(folder)
    fb, nut, servo, level = fbdc(folder, point, vdd, ut)
    csv, tau_sf, ksv, vlin = servo
    csa = csadc(folder, point, vdd)
    ac = ac_params(acdata, csa["ib0"] / ut, csv, tau_sf, ksv)
    csa = csa_ceiling(csa, None)
    ac["csv"], ac["tau_sf"], ac["ksv"], ac["vlin"] = csv, tau_sf, ksv, vlin
    ac["ks1"], ac["tau_s1"], ac["ks2"], ac["tau_s2"] = level
    dsc = disc(folder, vdd)
    model, vth_m, a_din_m = model_runs(
        folder, osdi, lambda code: model_params(code, ac, fb, nut, csa, dsc, vdd, ut), vdd)
    tran, vth_t, a_din_t, iref, ic = transistors(folder, vdd)

    errs = {key: fit.error_pct(model[key], tran[key]) for key in tran}
    emit("tot_model_ns", model[(1600, 8)] * 1e9)
    emit("tot_tran_ns", tran[(1600, 8)] * 1e9)
    emit("tot_err_pct", errs[(1600, 8)])
    for q in CHARGES:
        for code in CODES:
            emit(f"tot_model_ns_q{q}_c{code}", model[(q, code)] * 1e9)
            emit(f"tot_tran_ns_q{q}_c{code}", tran[(q, code)] * 1e9)
            emit(f"tot_err_pct_q{q}_c{code}", errs[(q, code)])
    emit("tot_err_worst_pct", max(errs.values()))
    # the block runs' figures, the model's parameters
    emit("cf_ff", ac["cf"] * 1e15)
    emit("cin_ff", ac["cin"] * 1e15)
    emit("a0", ac["b"][0])
    emit("a_fit_err_pct", ac["a_fit_err"] * 100)
    emit("ks1", ac["ks1"])
    emit("tau_s1_ns", ac["tau_s1"] * 1e9)
    emit("ks2", ac["ks2"])
    emit("tau_s2_ns", ac["tau_s2"] * 1e9)
    emit("a0_dc", csa["a0_dc"])
    emit("room_mv", csa["room"] * 1e3)
    emit("soft_mv", csa["soft"] * 1e3)
    emit("rest", csa["rest"])
    emit("ib0_na", csa["ib0"] * 1e9)
    for code in CODES:
        emit(f"inet_na_c{code}", fb[code]["inet"] * 1e9)
        emit(f"lam_per_v_c{code}", fb[code]["lam"])
        emit(f"vk_mv_c{code}", fb[code]["vk"] * 1e3)
    emit("nut_mv", nut * 1e3)
    for code in CODES:
        emit(f"beta_c{code}", fb[code]["beta"])
        emit(f"ck_ff_c{code}", fb[code]["ck"] * 1e15)
    emit("beta_ac", 1 - ac["share"])
    emit("tau_ifb_ns", ac["tau_ifb"] * 1e9)
    emit("g_ac_ns", ac["g_ac"] * 1e9)
    emit("csv_ff", ac["csv"] * 1e15)
    emit("tau_sf_ns", ac["tau_sf"] * 1e9)
    emit("ksv_na_per_mv_us", ac["ksv"] * 1e9 / 1e3 / 1e6)
    emit("vlin_mv", ac["vlin"] * 1e3)
    emit("gsf", ac["gsf"])
    emit("tau_hp_us", ac["tau_hp"] * 1e6)
    emit("vrise_mv", dsc["vrise"] * 1e3)
    emit("vhys_mv", dsc["vhys"] * 1e3)
    emit("disc_delay_rise_ns", dsc["delay_r"] * 1e9)
    emit("disc_delay_fall_ns", dsc["delay_f"] * 1e9)
    emit("disc_delay_tail_ns", dsc["delay_tail"] * 1e9)
    emit("tau_r_ns", dsc["tau_r"] * 1e9)
    emit("tau_f_ns", dsc["tau_f"] * 1e9)
    emit("din_amp_model_mv", a_din_m * 1e3)
    emit("din_amp_tran_mv", a_din_t * 1e3)
    emit("iref_na", iref)
    emit("ic_ua", ic)


if __name__ == "__main__":
    run_bench("model", main)
