"""The channel's figures, as the architecture defines them (section 'Benches and figures').

baseline   = time-weighted mean over the 15 ns before the pulse
amplitude  = peak after the pulse - baseline
rise       = 10% to 90% of amplitude on the first rising edge
undershoot = max(0, baseline - minimum after the peak) / amplitude
settle     = last time |v - baseline| exceeds 5% of amplitude, from the pulse; at least 400 ns simulated
tot        = time between hit's rising and falling crossings of vdd/2
slope      = dV/dt where the rising edge crosses the threshold
sigma_V    = sqrt of the output noise density squared, integrated over 1 kHz to 10 GHz
jitter     = sigma_V / slope (an estimate);  ENC = sigma_V / (amplitude / charge in electrons)
"""
import numpy as np

from . import MeasureError

BASELINE_WINDOW = 15e-9
SETTLE_SHARE = 0.05
SETTLE_MIN_AFTER = 400e-9
NOISE_BAND = (1e3, 10e9)


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("a waveform needs two equal 1-D arrays of at least 2 samples")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def window_mean(t, v, t0, t1):
    """Time-weighted mean of v over [t0, t1]; the window must lie inside the waveform."""
    t, v = _check(t, v)
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15 or t1 <= t0:
        raise MeasureError(f"window {t0:.3e}..{t1:.3e} s is not inside the simulated {t[0]:.3e}..{t[-1]:.3e} s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    vv = np.concatenate([[np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]])
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (t1 - t0))


def baseline(t, v, t_pulse, window=BASELINE_WINDOW):
    return window_mean(t, v, t_pulse - window, t_pulse)


def crossings(t, v, level, direction="both", after=None):
    """Times where v crosses level, linearly interpolated; direction 'rise', 'fall' or 'both'."""
    t, v = _check(t, v)
    d = v - level
    idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0) | (d[:-1] >= 0) & (d[1:] < 0))[0]
    out = []
    for i in idx:
        rising = d[i] < 0
        if direction == "rise" and not rising or direction == "fall" and rising:
            continue
        tc = t[i] + (t[i + 1] - t[i]) * (-d[i]) / (d[i + 1] - d[i])
        if after is None or tc >= after:
            out.append(float(tc))
    return out


def first_crossing(t, v, level, direction, after, what):
    found = crossings(t, v, level, direction, after)
    if not found:
        raise MeasureError(f"{what}: no {direction} crossing of {level:.4g} after {after:.4g} s")
    return found[0]


def pulse(t, v, t_pulse):
    """Baseline, amplitude, peak time of a positive pulse that starts at t_pulse."""
    t, v = _check(t, v)
    base = baseline(t, v, t_pulse)
    after = t >= t_pulse
    if not np.any(after):
        raise MeasureError("nothing simulated after the pulse")
    i = int(np.argmax(np.where(after, v, -np.inf)))
    amp = float(v[i] - base)
    if amp <= 0:
        raise MeasureError("the pulse has no positive amplitude")
    return base, amp, float(t[i])


def amplitude(t, v, t_pulse):
    return pulse(t, v, t_pulse)[1]


def rise_time(t, v, t_pulse):
    base, amp, tpk = pulse(t, v, t_pulse)
    t10 = first_crossing(t, v, base + 0.1 * amp, "rise", t_pulse, "rise 10%")
    t90 = first_crossing(t, v, base + 0.9 * amp, "rise", t_pulse, "rise 90%")
    return t90 - t10


def undershoot(t, v, t_pulse):
    """Share of amplitude (0..) by which v falls below its baseline after the peak."""
    t, v = _check(t, v)
    base, amp, tpk = pulse(t, v, t_pulse)
    tail = v[t >= tpk]
    return max(0.0, base - float(np.min(tail))) / amp


def settle(t, v, t_pulse, share=SETTLE_SHARE, min_after=SETTLE_MIN_AFTER):
    """Time from the pulse until v stays within share x amplitude of its baseline."""
    t, v = _check(t, v)
    if t[-1] - t_pulse < min_after - 1e-15:
        raise MeasureError(f"settle needs {min_after * 1e9:.0f} ns simulated after the pulse, "
                           f"has {(t[-1] - t_pulse) * 1e9:.1f} ns")
    base, amp, tpk = pulse(t, v, t_pulse)
    band = share * amp
    outside = np.abs(v - base) > band
    outside &= t >= t_pulse
    if outside[-1]:
        raise MeasureError("the waveform has not returned within the band by the end of the run")
    if not np.any(outside):
        raise MeasureError("the waveform never leaves the settling band")
    i = int(np.nonzero(outside)[0][-1])
    # interpolate where it enters the band for the last time
    level = base + band if v[i] > base else base - band
    d0, d1 = v[i] - level, v[i + 1] - level
    tc = t[i] + (t[i + 1] - t[i]) * (d0 / (d0 - d1)) if d0 != d1 else t[i + 1]
    return float(tc - t_pulse)


def tot(t, hit, vdd, after):
    """Width of hit's first pulse after `after`: first rise to the next fall through vdd/2.
    Also returns how many rising crossings hit shows in the record after `after`."""
    rises = crossings(t, hit, vdd / 2, "rise", after)
    if not rises:
        raise MeasureError("hit never rises: no ToT")
    fall = crossings(t, hit, vdd / 2, "fall", rises[0])
    if not fall:
        raise MeasureError("hit never falls: no ToT")
    return fall[0] - rises[0], len(rises)


def slope_at(t, v, level, after):
    """dV/dt of the first rising crossing of level after `after` (the bracketing interval's slope)."""
    t, v = _check(t, v)
    tc = first_crossing(t, v, level, "rise", after, "slope")
    i = int(np.searchsorted(t, tc)) - 1
    i = max(0, min(i, t.size - 2))
    dt = t[i + 1] - t[i]
    if dt <= 0:
        raise MeasureError("zero time step at the threshold crossing")
    return float((v[i + 1] - v[i]) / dt)


def integrate_noise(freq, density, band=NOISE_BAND):
    """sqrt of the integral of density^2 (V/sqrt(Hz)) over band, trapezoidal in frequency."""
    f = np.asarray(freq, dtype=float).real
    d = np.abs(np.asarray(density))
    if f.size < 2 or f[0] > band[0] * 1.0001 or f[-1] < band[1] * 0.9999:
        raise MeasureError(f"the noise run does not span {band[0]:.0e}..{band[1]:.0e} Hz")
    keep = (f >= band[0] * 0.9999) & (f <= band[1] * 1.0001)
    psd = d[keep] ** 2
    ff = f[keep]
    return float(np.sqrt(np.sum(0.5 * (psd[1:] + psd[:-1]) * np.diff(ff))))


def jitter(sigma_v, slope):
    if slope <= 0:
        raise MeasureError("the slope at threshold is not positive")
    return sigma_v / slope


def enc(sigma_v, amplitude_v, charge_e=1600.0):
    if amplitude_v <= 0:
        raise MeasureError("the amplitude is not positive")
    return sigma_v / (amplitude_v / charge_e)


def worst(values, limit_kind):
    """The worst of several figures against a limit: the largest for a max limit, the smallest for a min."""
    vals = [float(x) for x in values]
    if not vals:
        raise MeasureError("no figures to compare")
    if any(not np.isfinite(x) for x in vals):
        raise MeasureError("a figure is not finite")
    if limit_kind == "max":
        return max(vals)
    if limit_kind == "min":
        return min(vals)
    raise ValueError("limit_kind is 'max' or 'min'")
