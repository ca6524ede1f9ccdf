"""Fits of the model's parameters to block runs (architecture, 'Model'; review R9, R25).

Each function takes arrays read from an ngspice raw file and returns the parameters of one equation of
model/arutrim_tot.va. A fit that cannot be made (too few points, a nonsensical result) raises
MeasureError: it never becomes a number.
"""
import numpy as np

from . import MeasureError

K_B = 1.380649e-23
Q_E = 1.602176634e-19


def thermal_voltage(temp_c):
    return K_B * (temp_c + 273.15) / Q_E


def _finite(*arrays):
    for a in arrays:
        if not np.all(np.isfinite(np.asarray(a))):
            raise MeasureError("a fit's input holds NaN or infinite values")


def mirror_current(vsd, ids, ut, vmax=0.3):
    """Mirror output in weak inversion: I = inet (1 - exp(-V_SD / vk)) (1 + lam V_SD), vk near U_T
    (PSP's knee is a little softer than U_T's), fitted over 0.5 mV < V_SD <= vmax with each point's
    relative error (the knee, where the tail of a hit is read, weighs as much as the top): vk by a
    grid from 0.8 to 2 U_T, inet and lam by linear least squares. Returns (inet, lam, vk)."""
    vsd = np.asarray(vsd, dtype=float)
    ids = np.asarray(ids, dtype=float)
    _finite(vsd, ids)
    keep = (vsd > 0.5e-3) & (vsd <= vmax) & (ids > 0)
    if np.count_nonzero(keep) < 5:
        raise MeasureError("mirror_current: fewer than 5 points with 0.5 mV < V_SD <= vmax")
    v, i = vsd[keep], ids[keep]
    best = None
    for vk in np.linspace(0.8, 2.0, 121) * ut:
        k = 1 - np.exp(-v / vk)
        m = np.stack([k, k * v], axis=1) / i[:, None]
        sol, *_ = np.linalg.lstsq(m, np.ones_like(v), rcond=None)
        err = float(np.sum((m @ sol - 1) ** 2))
        if best is None or err < best[0]:
            best = (err, sol[0], sol[1], vk)
    _, a, b, vk = best
    if not a > 0:
        raise MeasureError(f"mirror_current: fitted I_net {a:.3g} A is not positive")
    return float(a), float(b / a), float(vk)


def mirror_difference(vsd_on, i_on, vsd_off, i_off):
    """The mirror's output current against V_SD from two runs of the core with `in` held: i_on with the
    mirror as it is, i_off with it held off, each the current into `in` against its own V_SD. The rest
    of the core (the HBT's base, the servo) is the same function of V_SD in both, so the mirror's
    current is i_on - i_off, i_off interpolated at the first run's V_SD; points outside the second
    run's range are dropped. Returns (vsd, current)."""
    vsd_on, i_on, vsd_off, i_off = (np.asarray(a, dtype=float) for a in (vsd_on, i_on, vsd_off, i_off))
    _finite(vsd_on, i_on, vsd_off, i_off)
    order = np.argsort(vsd_off)
    x, y = vsd_off[order], i_off[order]
    if x.size < 2 or np.any(np.diff(x) <= 0):
        raise MeasureError("mirror_difference: the second run's V_SD is not strictly monotonic")
    inside = (vsd_on >= x[0]) & (vsd_on <= x[-1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError("mirror_difference: the two runs' V_SD ranges do not overlap")
    return vsd_on[inside], i_on[inside] - np.interp(vsd_on[inside], x, y)


def gate_slope(inet_lo, vsg_lo, inet_hi, vsg_hi):
    """n U_T of the mirror's gate from two codes in weak inversion: V_SG = n U_T ln(I) + const."""
    if not (inet_lo > 0 and inet_hi > inet_lo):
        raise MeasureError("gate_slope: needs two positive currents, the second larger")
    nut = (vsg_hi - vsg_lo) / np.log(inet_hi / inet_lo)
    if not nut > 0:
        raise MeasureError(f"gate_slope: n U_T = {nut:.3g} V is not positive")
    return float(nut)


def _band(f, lo, hi, *arrays):
    f = np.asarray(f).real.astype(float)
    keep = (f >= lo) & (f <= hi)
    if np.count_nonzero(keep) < 4:
        raise MeasureError(f"a fit needs at least 4 frequencies in {lo:.3g}..{hi:.3g} Hz")
    return (2 * np.pi * f[keep],) + tuple(np.asarray(a)[keep] for a in arrays)


def lowpass(f, h, lo, hi):
    """H = a0 / (1 + j w tau) over lo..hi Hz: 1/H = 1/a0 + j w tau / a0, linear in both.
    Returns (a0, tau)."""
    w, h = _band(f, lo, hi, h)
    _finite(h)
    inv = 1 / h
    m = np.concatenate([np.stack([np.ones_like(w), np.zeros_like(w)], 1),
                        np.stack([np.zeros_like(w), w], 1)])
    rhs = np.concatenate([inv.real, inv.imag])
    (p, q), *_ = np.linalg.lstsq(m, rhs, rcond=None)
    if not (p > 0 and q > 0):
        raise MeasureError(f"lowpass: no single-pole gain (1/a0 = {p:.3g}, tau/a0 = {q:.3g})")
    return float(1 / p), float(q / p)


def highpass(f, h, lo, hi):
    """H = g j w tau / (1 + j w tau) over lo..hi Hz: 1/H = 1/g - j / (g w tau), linear in 1/g and
    1/(g tau). Returns (g, tau)."""
    w, h = _band(f, lo, hi, h)
    _finite(h)
    inv = 1 / h
    m = np.concatenate([np.stack([np.ones_like(w), np.zeros_like(w)], 1),
                        np.stack([np.zeros_like(w), -1 / w], 1)])
    rhs = np.concatenate([inv.real, inv.imag])
    (p, q), *_ = np.linalg.lstsq(m, rhs, rcond=None)
    if not (p > 0 and q > 0):
        raise MeasureError(f"highpass: no first-order high pass (1/g = {p:.3g}, 1/(g tau) = {q:.3g})")
    return float(1 / p), float(p / q)


def input_node(f, v_in, v_amp, i_in, gin, lo, hi):
    """KCL at the CSA input for a current i_in injected into it:
        i_in = (j w cin + gin) v_in + (j w cf + g) (v_in - v_amp)
    with gin, the HBT's base conductance, given (it cannot be told from g when the gain v_amp/v_in
    has one pole: the two conductances then trade exactly); linear in cin, cf and g (real), least
    squares over lo..hi Hz. Returns (cin, cf, g)."""
    w, vi, va, ii = _band(f, lo, hi, v_in, v_amp, i_in)
    _finite(vi, va, ii)
    d = vi - va
    cols = [1j * w * vi, 1j * w * d, d.astype(complex)]
    m = np.concatenate([np.stack([c.real for c in cols], 1), np.stack([c.imag for c in cols], 1)])
    rest = np.asarray(ii, dtype=complex) - gin * vi
    rhs = np.concatenate([rest.real, rest.imag])
    scale = np.linalg.norm(m, axis=0)          # columns of very different size: solve normalised
    sol, *_ = np.linalg.lstsq(m / scale, rhs, rcond=None)
    cin, cf, g = sol / scale
    if not (cin > 0 and cf > 0):
        raise MeasureError(f"input_node: capacitances not positive (cin {cin:.3g}, cf {cf:.3g})")
    return float(cin), float(cf), float(g)


def softclip(u, room, soft, rest=0.0):
    """The model's ceiling of amp: u - (1 - rest) soft ln(1 + exp((u - room) / soft)): slope 1 under
    room, slope rest above it; computed without overflow."""
    u = np.asarray(u, dtype=float)
    x = (u - room) / soft
    return u - (1 - rest) * soft * (np.maximum(x, 0) + np.log1p(np.exp(-np.abs(x))))


def ceiling(v_in, amp, amp0, top=0.45, umax=1.0, gain=None):
    """The CSA's DC transfer amp(V_in) near and above its DC level amp0: the operating input v0 where
    amp = amp0 (interpolated on the falling curve), the local gain a0 = -d amp / d V_in there, and the
    ceiling (room, soft, rest) of softclip fitted to amp - amp0 against u = -a0 (V_in - v0) for
    amp - amp0 up to top and u up to umax, the knee's region (grid over room and soft, rest by linear
    least squares). With gain given (the model's own DC gain), u = -gain (V_in - v0) instead, so that
    the model reaches the ceiling at the input voltage where the CSA does.
    Returns (v0, a0, room, soft, rest)."""
    v_in = np.asarray(v_in, dtype=float)
    amp = np.asarray(amp, dtype=float)
    _finite(v_in, amp)
    order = np.argsort(v_in)
    v_in, amp = v_in[order], amp[order]
    if not (amp.max() > amp0 > amp.min()):
        raise MeasureError(f"ceiling: amp0 {amp0:.4g} V is outside the swept {amp.min():.4g}..{amp.max():.4g} V")
    i = int(np.nonzero((amp[:-1] >= amp0) & (amp[1:] < amp0))[0][0])
    v0 = v_in[i] + (v_in[i + 1] - v_in[i]) * (amp[i] - amp0) / (amp[i] - amp[i + 1])
    a0 = -(amp[i + 1] - amp[i]) / (v_in[i + 1] - v_in[i])
    if not a0 > 1:
        raise MeasureError(f"ceiling: gain {a0:.3g} at the operating point is not above 1")
    u = -(a0 if gain is None else gain) * (v_in - v0)
    y = amp - amp0
    keep = (y > -0.05) & (y < top) & (u < umax)
    u, y = u[keep], y[keep]
    if u.size < 10:
        raise MeasureError("ceiling: fewer than 10 points of the transfer curve in range")
    if u.max() < 1.2 * y.max():
        raise MeasureError("ceiling: the sweep does not reach past the ceiling")
    best = None
    for room in np.linspace(0.02, top, 200):
        for soft in np.geomspace(2e-3, 0.2, 80):
            sp = soft * (np.maximum((u - room) / soft, 0) + np.log1p(np.exp(-np.abs((u - room) / soft))))
            k = float(np.dot(sp, u - y) / max(np.dot(sp, sp), 1e-30))     # k = 1 - rest
            k = min(max(k, 0.0), 1.0)
            err = float(np.sum((u - k * sp - y) ** 2))
            if best is None or err < best[0]:
                best = (err, room, soft, 1 - k)
    return float(v0), float(a0), float(best[1]), float(best[2]), float(best[3])


def step_delay(t, v, t_step, level):
    """Time from t_step to the first crossing of level after it (either direction)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    d = v - level
    idx = np.nonzero((t[:-1] >= t_step) & (np.sign(d[:-1]) != np.sign(d[1:])) & (d[1:] != 0))[0]
    if idx.size == 0:
        raise MeasureError(f"step_delay: no crossing of {level:.4g} after {t_step:.4g} s")
    i = int(idx[0])
    tc = t[i] + (t[i + 1] - t[i]) * d[i] / (d[i] - d[i + 1])
    return float(tc - t_step)


def decision_tau(delay):
    """tau_d of the model's decision, tau_d dh/dt = dec - h, from a step's delay at full overdrive:
    h passes 1/2 at tau_d ln 2."""
    if not delay > 0:
        raise MeasureError(f"decision_tau: delay {delay:.3g} s is not positive")
    return float(delay / np.log(2))


def error_pct(model, transistors):
    """|model - transistors| / transistors, in percent."""
    if not transistors > 0:
        raise MeasureError("error_pct: the transistors' ToT is not positive")
    return float(abs(model - transistors) / transistors * 100)


def rational(f, h, nnum, nden, w0, lo, hi, iters=8):
    """H(s) = (b0 + b1 x + ... ) / (1 + a1 x + ...), x = s / w0, fitted over lo..hi Hz by
    Sanathanan-Koerner iterations (linear least squares, reweighted by the last denominator) with
    each point weighted by 1/|H| (relative error). Returns (b, a), a[0] = 1; fails on an unstable
    denominator."""
    w, h = _band(f, lo, hi, h)
    _finite(h)
    x = 1j * w / w0
    weight = 1 / np.abs(h)
    den_prev = np.ones_like(x)
    for _ in range(iters):
        cols = [x ** k for k in range(nnum + 1)] + [-h * x ** k for k in range(1, nden + 1)]
        m = np.stack(cols, 1) * (weight / np.abs(den_prev))[:, None]
        rhs = h * weight / np.abs(den_prev)
        mr = np.concatenate([m.real, m.imag])
        rr = np.concatenate([rhs.real, rhs.imag])
        sol, *_ = np.linalg.lstsq(mr, rr, rcond=None)
        b = sol[:nnum + 1]
        a = np.concatenate([[1.0], sol[nnum + 1:]])
        den_prev = sum(a[k] * x ** k for k in range(nden + 1))
    roots = np.roots(a[::-1])
    if np.any(roots.real >= 0):
        raise MeasureError(f"rational: the fitted denominator has a pole in the right half plane: {roots}")
    return b, a


def rational_eval(f, b, a, w0):
    x = 2j * np.pi * np.asarray(f, dtype=float) / w0
    return sum(bk * x ** k for k, bk in enumerate(b)) / sum(ak * x ** k for k, ak in enumerate(a))


def transimpedance(f, z, gain, gin, lo, hi, y_extra=None):
    """The CSA's closed-loop transimpedance z = v_amp / i_in against the model's own gain A (gain, at
    the same frequencies), with the input's base conductance gin given:
        1 / z = -(j w cin + gin) / A - (j w cf + g) (1 + 1 / A)
    linear in cin, cf and g; least squares of the relative error z (1 / z_model) - 1 over lo..hi Hz.
    y_extra (optional, at the same frequencies): a known further current into in per volt of amp,
    which then adds - y_extra to 1 / z_model. Returns (cin, cf, g)."""
    if y_extra is None:
        y_extra = np.zeros_like(np.asarray(z))
    w, z, a, yx = _band(f, lo, hi, z, gain, y_extra)
    _finite(z, a, yx)
    cols = [-1j * w / a, -1j * w * (1 + 1 / a), -(1 + 1 / a)]
    m = np.stack(cols, 1) * z[:, None]
    rhs = 1 + (gin / a + yx) * z
    m = np.concatenate([m.real, m.imag])
    rhs = np.concatenate([rhs.real, rhs.imag])
    scale = np.linalg.norm(m, axis=0)
    sol, *_ = np.linalg.lstsq(m / scale, rhs, rcond=None)
    cin, cf, g = sol / scale
    if not (cin > 0 and cf > 0):
        raise MeasureError(f"transimpedance: capacitances not positive (cin {cin:.3g}, cf {cf:.3g})")
    return float(cin), float(cf), float(g)


def lowpass_states(t, x, tau):
    """x low-passed with tau (tau dy/dt = x - y, y(t0) = x(t0)), exact for x linear between samples."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    y = np.empty_like(x)
    y[0] = x[0]
    for k in range(1, x.size):
        dt = t[k] - t[k - 1]
        e = np.exp(-dt / tau)
        slope = (x[k] - x[k - 1]) / dt if dt > 0 else 0.0
        # exact response to a ramp: y -> x - tau slope, with the homogeneous part decaying
        y[k] = x[k] - tau * slope + (y[k - 1] - x[k - 1] + tau * slope) * e
    return y


def servo_response(t, s, extra, t_from, vlins=(None,), amp=None):
    """The servo's input path on a step of s (in held). Its low-pass sf (tau_sf dsf/dt = s - sf)
    moves the pair's tail, whose capacitance to in returns c_sv dsf/dt; the pair's imbalance, up to
    its linear range vlin, is integrated onto the servo's output device, which returns
    k_sv integral of vlin tanh(sf / vlin) dt:
        extra = c_fast ds/dt + c_sv dsf/dt + k_sv integral vlin tanh(sf / vlin) dt
    c_fast is the capacitance from s to in that follows s at once (the mirror output's and the pair's
    gate capacitances): the channel's .ac counts it in cf, so it is fitted here only so that it is
    not taken for the servo. With amp given (a list of amp's waveforms, the runs' own), a further
    term c_amp d amp/dt takes the current of the capacitance from amp to in (Cf and its wiring, also
    in the .ac's cf), which a run on the whole core carries. t, s and extra are lists of runs (a step,
    a pulse), fitted together after t_from: tau_sf and vlin by grids, c_fast, c_amp, c_sv and k_sv by
    linear least squares. Returns (c_sv, tau_sf, k_sv, vlin)."""
    runs = []
    if amp is None:
        amp = [None] * len(t)
    for tt, ss, ee, aa in zip(t, s, extra, amp):
        tt, ss, ee = (np.asarray(x, dtype=float) for x in (tt, ss, ee))
        _finite(tt, ss, ee)
        keep = tt >= t_from
        if np.count_nonzero(keep) < 10:
            raise MeasureError("servo_response: fewer than 10 points after t_from")
        da = None
        if aa is not None:
            aa = np.asarray(aa, dtype=float)
            _finite(aa)
            da = np.gradient(aa, tt)[keep]
        runs.append((tt, ss, ee, keep, da))
    if len({r[4] is None for r in runs}) != 1:
        raise MeasureError("servo_response: amp given for some runs only")
    best = None
    for tau in np.geomspace(5e-9, 5e-6, 100):
        lps = [lowpass_states(tt, ss, tau) for tt, ss, _, _, _ in runs]
        for vlin in vlins:
            rows, rhs = [], []
            for (tt, ss, ee, keep, da), sf in zip(runs, lps):
                rate = (ss - sf) / tau
                fast = np.gradient(ss, tt)
                drive = sf if vlin is None else vlin * np.tanh(sf / vlin)
                integ = np.concatenate([[0.0], np.cumsum(0.5 * (drive[1:] + drive[:-1]) * np.diff(tt))])
                cols = [rate[keep], integ[keep], fast[keep]] + ([] if da is None else [da])
                rows.append(np.stack(cols, 1))
                rhs.append(ee[keep])
            m, r = np.concatenate(rows), np.concatenate(rhs)
            scale = np.linalg.norm(m, axis=0)
            if np.any(scale <= 0):
                continue
            sol, *_ = np.linalg.lstsq(m / scale, r, rcond=None)
            sol = sol / scale
            c, k = sol[0], sol[1]
            err = float(np.sum((m @ sol - r) ** 2))
            if best is None or err < best[0]:
                best = (err, c, tau, k, vlin)
    if best is None or not best[1] > 0:
        raise MeasureError("servo_response: no positive coupling fits the extra current")
    _, c, tau, k, vlin = best
    return float(c), float(tau), float(max(k, 0.0)), vlin


def gate_node(t, s, ifb, inet, nut, t_from, t_to):
    """The mirror's gate node after a step of s: w = (s - ifb) - (its value before), fitted to
        dw/dt = (1 - beta) ds/dt - (inet / ck) (exp(w / nut) - 1)
    over t_from..t_to (a grid of beta and ck, integrated on a 0.1 ns grid with the measured s).
    Returns (beta, ck)."""
    t = np.asarray(t, dtype=float)
    s = np.asarray(s, dtype=float)
    ifb = np.asarray(ifb, dtype=float)
    _finite(t, s, ifb)
    if not (t[0] <= t_from < t_to <= t[-1]):
        raise MeasureError("gate_node: the fit's window is not inside the run")
    grid = np.arange(t_from, t_to, 0.1e-9)
    sg = np.interp(grid, t, s)
    wg = sg - np.interp(grid, t, ifb)
    ds = np.diff(sg)
    betas, cks = np.meshgrid(np.linspace(0.3, 0.99, 70), np.geomspace(2e-15, 500e-15, 90))
    betas, cks = betas.ravel(), cks.ravel()
    w = np.full(betas.shape, wg[0])
    err = np.zeros(betas.shape)
    dt = grid[1] - grid[0]
    for k in range(ds.size):
        w = w + (1 - betas) * ds[k] - dt * inet / cks * np.expm1(np.clip(w / nut, -50, 50))
        err += (w - wg[k + 1]) ** 2
    i = int(np.argmin(err))
    return float(betas[i]), float(cks[i])


def pad_order(b, a, nnum, nden, far=300.0):
    """The same H(x) with numerator and denominator multiplied by (1 + x / far) until their orders
    reach nnum and nden (a pole and a zero that cancel, far above the fitted band): the model's
    fixed-order states stay a proper ODE."""
    b, a = np.asarray(b, dtype=float), np.asarray(a, dtype=float)
    if len(b) - 1 > nnum or len(a) - 1 > nden or (nden - len(a)) != (nnum - len(b)):
        raise MeasureError("pad_order: orders do not fit the model's")
    while len(a) - 1 < nden:
        b = np.convolve(b, [1.0, 1.0 / far])
        a = np.convolve(a, [1.0, 1.0 / far])
    return b, a


def two_lowpass(t, x, y, t_from):
    """y = k1 LP(x, tau1) + k2 LP(x, tau2): a fast and a slow path from x to y (tau1 < tau2), fitted
    after t_from (grids of tau1 and tau2, k1 and k2 by linear least squares).
    Returns (k1, tau1, k2, tau2)."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    _finite(t, x, y)
    keep = t >= t_from
    if np.count_nonzero(keep) < 10:
        raise MeasureError("two_lowpass: fewer than 10 points after t_from")
    taus1 = np.geomspace(0.1e-9, 10e-9, 30)
    taus2 = np.geomspace(10e-9, 3e-6, 40)
    lp1 = {tau: lowpass_states(t, x, tau)[keep] for tau in taus1}
    lp2 = {tau: lowpass_states(t, x, tau)[keep] for tau in taus2}
    best = None
    for t1 in taus1:
        for t2 in taus2:
            m = np.stack([lp1[t1], lp2[t2]], 1)
            (k1, k2), *_ = np.linalg.lstsq(m, y[keep], rcond=None)
            err = float(np.sum((m @ [k1, k2] - y[keep]) ** 2))
            if best is None or err < best[0]:
                best = (err, k1, t1, k2, t2)
    _, k1, t1, k2, t2 = best
    if not k1 + k2 > 0:
        raise MeasureError("two_lowpass: no positive gain from x to y")
    return float(k1), float(t1), float(k2), float(t2)


def decision_fall(tau_f, slope, vhys, vs, tau_r, dt=0.02e-9, t_end=100e-9):
    """The model's discriminator (model/arutrim_tot.va) from h = 1 as din falls through its falling
    threshold at slope V/s (din - falling threshold = -slope t): the time h passes 1/2."""
    h, t = 1.0, -20e-9
    while t < t_end:
        over = -slope * t                       # din minus the falling threshold
        dec = 0.5 * (1 + np.tanh((over - vhys + vhys * h) / vs))
        tau = tau_f + (tau_r - tau_f) * 0.5 * (1 + np.tanh((dec - h) / 0.05))
        h += dt * (dec - h) / tau
        t += dt
        if h < 0.5:
            return t
    raise MeasureError("decision_fall: the decision does not fall")


def decision_tau_ramp(delay, slope, vhys, vs, tau_r):
    """tau_f for which the model's decision falls delay after din passes its falling threshold on a
    ramp of slope (bisection; the delay grows with tau_f)."""
    if not delay > 0:
        raise MeasureError(f"decision_tau_ramp: delay {delay:.3g} s is not positive")
    lo, hi = 0.05e-9, 100e-9
    if decision_fall(lo, slope, vhys, vs, tau_r) > delay:
        raise MeasureError("decision_tau_ramp: the delay is shorter than the model's least")
    if decision_fall(hi, slope, vhys, vs, tau_r, t_end=1e-6) < delay:
        raise MeasureError("decision_tau_ramp: the delay is longer than the model's most")
    for _ in range(40):
        mid = 0.5 * (lo + hi)
        if decision_fall(mid, slope, vhys, vs, tau_r, t_end=1e-6) < delay:
            lo = mid
        else:
            hi = mid
    return float(0.5 * (lo + hi))
