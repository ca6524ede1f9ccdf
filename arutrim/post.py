"""Posts of the plain-deck benches: `python3 -m arutrim.post BENCH` reads BENCH.raw in $SIGNOFF_DIR
and prints the bench's figures as 'name = number'. Any defect exits non-zero with the reason."""
import re
import sys

import numpy as np

from . import MeasureError, design, measure, rawfile

T_HIT = 100e-9       # pulse and codes benches: the 1600 e hit
T_HIT2 = 700e-9      # pulse bench: the 3200 e hit
T_TOT = 15.1e-6      # pulse bench, run 2: the 1600 e hit that ToT is read on (bench/pulse.spice)


def emit(name, value, fmt="{:.6g}"):
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = " + fmt.format(value))


def current(plot, name):
    """A vector made by `let NAME = ...`: ngspice names it NAME, i(NAME) or v(NAME) in the raw file,
    after the kind of what it holds."""
    for key in (name, f"i({name})", f"v({name})"):
        if key in plot:
            return plot[key]
    return plot[name]


def currents(plot, t0, t1):
    """iref_na and ic_ua: time-weighted means over [t0, t1] of the run's transient."""
    t = plot.scale
    iref = abs(measure.window_mean(t, current(plot, "iref"), t0, t1)) * 1e9
    ic = abs(measure.window_mean(t, current(plot, "ic"), t0, t1)) * 1e6
    design.check_started(iref, ic)
    return iref, ic


def transients(path, count):
    plots = [p for p in rawfile.read(path) if "transient" in p.name.lower()]
    if len(plots) != count:
        raise MeasureError(f"{path}: expected {count} transient plots, found {len(plots)}")
    return plots


def pulse(d):
    vdd = design.vdd()
    run1, run2 = transients(d / "pulse.raw", 2)
    t, amp = run1.scale, run1["v(x1.amp)"]
    seg = t < T_HIT2 - 20e-9           # the 1600 e hit's record, before the 3200 e one
    base, a1600, _ = measure.pulse(t[seg], amp[seg], T_HIT)
    settle = measure.settle(t[seg], amp[seg], T_HIT)
    under = measure.undershoot(t[seg], amp[seg], T_HIT)
    rise = measure.rise_time(t[seg], amp[seg], T_HIT)
    a3200 = measure.amplitude(t, amp, T_HIT2)
    iref, ic = currents(run1, T_HIT - 15e-9, T_HIT)
    t2 = run2.scale
    tot, rises = measure.tot(t2, run2["v(hit)"], vdd, T_TOT - 5e-9)
    emit("amp_mv", a1600 * 1e3)
    emit("amp_dc_v", base)
    emit("amp3200_ratio", a3200 / a1600)
    emit("undershoot_pct", under * 100)
    emit("settle_ns", settle * 1e9)
    emit("rise_ns", rise * 1e9)
    emit("tot_ns", tot * 1e9)
    emit("hit_pulses", rises)
    emit("iref_na", iref)
    emit("ic_ua", ic)


T_NOISE_HIT = 15e-6  # noise bench: the 1600 e hit, 14.5 us after the threshold's step (bench/noise.spice)

# Noise contributions by device, for the split the architecture asks of `noise` (review R7, R14):
# (group, pattern on the device's name in ngspice's onoise_<device> spectra). The first pattern that
# matches wins; what matches none is series noise (HBT collector shot and base resistance, load,
# follower, discriminator, bias). The HBT's base shot noise is its own mechanism (_ib). The HBT keeps
# its name in the extracted core (xcsa_xq1); the extraction renumbers the other devices of the core
# (xcore.x12), so there the servo and mirror shares cannot be told apart and are printed together as
# noise_core_e (the split by block is read on the schematic).
HBT = r"xcsa[._]xq1\.qnpn13g2"
NOISE_GROUPS = [
    ("leak", r"^r\.xdet\.rn$"),
    ("base", HBT + r"_ib$"),
    ("servo", r"xfb\.x(ms|msd|rs\d?|mb0|mb1|mt|m1[a-d]?|m2|mf|p1[a-d]?|p2|p[123]o|q3|q3o|n3|n3o|k3o|kb|nb)\."),
    ("mirror", r"xfb\.x(mo|md\d+)\.|xdac\."),
    ("core", r"xcore\.x\d+\."),
]
TOP_DEVICES = 5      # the largest single contributions, printed by name


def noise_split(spec, gain_v_per_e):
    """ENC of each group of contributions (electrons), integrating ngspice's per-device spectra
    (its own per-device totals are wrong for the OSDI devices), and the largest single devices. A
    device's sum and its mechanisms are both listed: a name whose stem is another listed name is a
    mechanism, counted only for the base shot noise, which is taken out of the HBT's sum. Groups that
    no device of this netlist falls in (servo and mirror on the extracted core, core on the
    schematic) are left out."""
    names = {}
    for name in spec.names:
        low = name.lower()
        if low.startswith("onoise_") and low != "onoise_spectrum":
            names[low[len("onoise_"):]] = name
    if not names:
        raise MeasureError("the noise run has no per-device spectra")
    def is_part(dev):
        return any(dev[:i] in names for i in range(len(dev)) if dev[i] == "_")
    groups = {name: 0.0 for name, _ in NOISE_GROUPS}
    groups["series"] = 0.0
    seen = set()
    devices = {}
    f = spec.scale
    for dev, name in names.items():
        v2 = measure.integrate_noise(f, spec[name]) ** 2
        part = is_part(dev)
        if part and not re.search(NOISE_GROUPS[1][1], dev):
            continue
        devices[dev] = v2
        for group, pattern in NOISE_GROUPS:
            if re.search(pattern, dev):
                groups[group] += v2
                seen.add(group)
                break
        else:
            groups["series"] += v2
    # the HBT's own sum also holds its base shot noise: take it out of the series share
    hbt = [dev for dev in names if re.search(HBT + "$", dev)]
    if len(hbt) != 1:
        raise MeasureError("the noise run has no spectrum of the input HBT")
    base = [dev for dev in devices if re.search(NOISE_GROUPS[1][1], dev)]
    for dev in base:
        devices[hbt[0]] = max(0.0, devices[hbt[0]] - devices[dev])
    groups["series"] = max(0.0, groups["series"] - groups["base"])
    top = sorted(devices.items(), key=lambda kv: -kv[1])[:TOP_DEVICES]
    keep = {k: v for k, v in groups.items() if k in seen or k in ("leak", "base", "series")}
    return ({k: np.sqrt(v) / gain_v_per_e for k, v in keep.items()},
            [(dev, np.sqrt(v) / gain_v_per_e) for dev, v in top])


def noise(d):
    vdd = design.vdd()
    spec = rawfile.read_plot(d / "noise_spec.raw")
    run1, run2 = transients(d / "noise_tran.raw", 2)
    sigma = measure.integrate_noise(spec.scale, spec["onoise_spectrum"])
    t1 = run1.scale
    base, a_din, _ = measure.pulse(t1, run1["v(x1.din)"], T_NOISE_HIT)
    iref, ic = currents(run1, T_NOISE_HIT - 15e-9, T_NOISE_HIT)
    t2 = run2.scale
    vth = float(run2["v(vth)"][-1])
    slope = measure.slope_at(t2, run2["v(x1.din)"], vth, T_NOISE_HIT)
    rise = measure.rise_time(t2, run2["v(x1.din)"], T_NOISE_HIT)
    tot_ns, _ = measure.tot(t2, run2["v(hit)"], vdd, T_NOISE_HIT - 5e-9)
    gain = a_din / design.ELECTRONS_REF
    emit("din_amp_mv", a_din * 1e3)
    emit("rise_ns", rise * 1e9)
    emit("slope_mv_ns", slope * 1e-6)
    emit("sigma_mv", sigma * 1e3)
    emit("jitter_est_ps", measure.jitter(sigma, slope) * 1e12)
    emit("enc_e", measure.enc(sigma, a_din, design.ELECTRONS_REF))
    groups, top = noise_split(spec, gain)
    for group, e in groups.items():
        emit(f"noise_{group}_e", e)
    for dev, e in top:   # named by the device's path, dots as underscores: noise_dev_<path>_e
        emit("noise_dev_" + re.sub(r"[^a-z0-9]+", "_", dev).strip("_") + "_e", e)
    emit("tot_ns", tot_ns * 1e9)
    emit("iref_na", iref)
    emit("ic_ua", ic)


def supply(d):
    run = rawfile.read_plot(d / "supply.raw")
    t = run.scale
    idd = measure.window_mean(t, current(run, "idd"), 90e-6, 100e-6) * 1e6
    iref, ic = currents(run, 90e-6, 100e-6)
    emit("idd_ua", idd)
    emit("iref_na", iref)
    emit("ic_ua", ic)


def loop_gain(freq, y):
    """Servo crossover (Hz) and phase margin (deg) from the admittance at `in` (see bench/servo.spice)."""
    f = np.asarray(freq).real
    hf = (f >= 1e6) & (f <= 10e6)
    if np.count_nonzero(hf) < 3:
        raise MeasureError("the .ac run does not cover 1 to 10 MHz")
    g_f = float(np.median(y[hf].real))
    c_f = float(np.median(y[hf].imag / (2 * np.pi * f[hf])))
    if g_f <= 0:
        raise MeasureError("the feedback conductance read at 1 to 10 MHz is not positive")
    t = y / (g_f + 2j * np.pi * f * c_f) - 1
    mag = np.abs(t)
    cross = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if cross.size != 1:
        raise MeasureError(f"the servo loop gain crosses unity {cross.size} times")
    i = int(cross[0])
    # interpolate in log-frequency
    k = np.log(mag[i]) / (np.log(mag[i]) - np.log(mag[i + 1]))
    fc = float(np.exp(np.log(f[i]) + k * (np.log(f[i + 1]) - np.log(f[i]))))
    ph = np.unwrap(np.angle(t))
    phc = ph[i] + k * (ph[i + 1] - ph[i])
    pm = 180.0 + np.degrees(phc)
    pm = (pm + 180.0) % 360.0 - 180.0
    return fc, float(pm), g_f, c_f


def servo(d):
    ac = rawfile.read_plot(d / "servo_ac.raw")
    tr = rawfile.read_plot(d / "servo_tran.raw")
    vsd = ac["v(x1.s)"] - ac["v(in)"]
    if np.any(np.abs(vsd) == 0):
        raise MeasureError("V(s, in) is zero in the .ac run")
    y = 1.0 / vsd          # 1 A drawn from `in`: the loop answers with V(s) - V(in) = 1 / Y
    fc, pm, g_f, c_f = loop_gain(ac.scale, y)
    t, amp = tr.scale, tr["v(x1.amp)"]
    t_hit, t_big = 60e-6, 80e-6
    final = measure.window_mean(t, amp, t_hit - 5e-6, t_hit)
    pre = t < t_hit
    out = np.nonzero(np.abs(amp[pre] - final) > 1e-3)[0]
    if out.size == 0:
        raise MeasureError("amp never leaves 1 mV of its final level: no start-up seen")
    if out[-1] >= np.count_nonzero(pre) - 1:
        raise MeasureError("amp has not settled within 1 mV before the 1600 e hit")
    startup = t[out[-1] + 1]
    base, a, _ = measure.pulse(t[t < t_big], amp[t < t_big], t_hit)
    err2 = abs(float(np.interp(t_hit + 2e-6, t, amp)) - base) / a * 100
    err10 = abs(float(np.interp(t_hit + 10e-6, t, amp)) - base) / a * 100
    base8 = measure.baseline(t, amp, t_big)
    after = t >= t_big
    out8 = np.nonzero(after & (np.abs(amp - base8) > 1e-3))[0]
    if out8.size == 0:
        raise MeasureError("amp does not move after 8000 e")
    if out8[-1] >= t.size - 1:
        raise MeasureError("amp has not come back within 1 mV of its baseline by the end of the run")
    recov = t[out8[-1] + 1] - t_big
    iref, ic = currents(tr, t_hit - 15e-9, t_hit)
    # the operating point (.ac's, and .noise's in the noise bench) against the ramp's settled state
    op = rawfile.read_plot(d / "servo_op.raw")
    op_iref = abs(current(op, "iref")[0]) * 1e9
    op_ic = abs(current(op, "ic")[0]) * 1e6
    op_amp = float(current(op, "amp")[0])
    dev = max(abs(op_iref / iref - 1), abs(op_ic / ic - 1), abs(op_amp / final - 1)) * 100
    # the mirror output's DC current: weak inversion, I = I_net (1 - exp(-V_SD / U_T)), I_net = g_f U_T
    u_t = 1.380649e-23 * (design.temp() + 273.15) / 1.602176634e-19
    vsd = float(current(op, "vsd")[0])
    i_dc = abs(g_f * u_t * (1 - np.exp(-vsd / u_t)))
    emit("servo_fc_khz", fc * 1e-3)
    emit("servo_pm_deg", pm)
    emit("servo_gf_ns", g_f * 1e9)
    emit("servo_cf_ff", c_f * 1e15)
    emit("tau_f_ns", c_f / g_f * 1e9)
    emit("startup_us", startup * 1e6)
    emit("base_err_2us_pct", err2)
    emit("base_err_10us_pct", err10)
    emit("recov8000_us", recov * 1e6)
    emit("op_iref_na", op_iref)
    emit("op_ic_ua", op_ic)
    emit("op_amp_v", op_amp)
    emit("op_dev_pct", dev)
    emit("vsd_mv", vsd * 1e3)
    emit("i_dc_na", i_dc * 1e9)
    emit("iref_na", iref)
    emit("ic_ua", ic)
    if dev > 5:
        raise MeasureError(f"the operating point differs from the ramp's settled state by {dev:.1f}% "
                           "(iref, HBT current or amp level): .ac and .noise would judge another channel")


BENCHES = {"pulse": pulse, "noise": noise, "supply": supply, "servo": servo}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m arutrim.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](design.run_dir())
    except MeasureError as err:
        print(f"error: {argv[0]}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
