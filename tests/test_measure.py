"""Synthetic pulses with known answers, worst-of comparisons in both orders, and waveforms that must
fail (no crossing, too short a record)."""
import numpy as np
import pytest

from arutrim import MeasureError, measure

T0 = 300e-9      # pulse start
BASE = 0.70
AMP = 0.080
RISE = 1e-9      # linear rise from the pulse start
FALL = 40e-9     # linear fall back to baseline
UNDER = 0.007    # then an undershoot of about 6% of AMP, returning exponentially
TAU = 20e-9


def synthetic(t):
    v = np.full_like(t, BASE)
    r = (t >= T0) & (t < T0 + RISE)
    v[r] = BASE + AMP * (t[r] - T0) / RISE
    f = (t >= T0 + RISE) & (t < T0 + RISE + FALL)
    v[f] = BASE + AMP * (1 - (t[f] - T0 - RISE) / FALL)
    u = t >= T0 + RISE + FALL
    tu = t[u] - (T0 + RISE + FALL)
    v[u] = BASE - UNDER * (1 - np.exp(-tu / 2e-9)) * np.exp(-tu / TAU)
    return v


@pytest.fixture
def wave():
    t = np.concatenate([np.linspace(0, T0, 3001)[:-1], np.linspace(T0, T0 + 900e-9, 180001)])
    return t, synthetic(t)


def test_baseline_and_amplitude(wave):
    t, v = wave
    base, amp, tpk = measure.pulse(t, v, T0)
    assert base == pytest.approx(BASE, abs=1e-9)
    assert amp == pytest.approx(AMP, rel=1e-3)
    assert tpk == pytest.approx(T0 + RISE, abs=1e-11)


def test_rise_time_linear_edge(wave):
    t, v = wave
    assert measure.rise_time(t, v, T0) == pytest.approx(0.8 * RISE, rel=1e-2)


def test_undershoot(wave):
    t, v = wave
    # the synthetic undershoot's minimum, computed here in closed form on a fine grid
    tu = np.linspace(0, 200e-9, 200001)
    depth = np.max(UNDER * (1 - np.exp(-tu / 2e-9)) * np.exp(-tu / TAU))
    assert measure.undershoot(t, v, T0) == pytest.approx(depth / AMP, rel=1e-3)


def test_settle_on_the_falling_edge():
    """No undershoot beyond 5%: settling ends where the linear fall enters the 5% band."""
    t = np.linspace(0, T0 + 900e-9, 120001)
    v = np.where((t >= T0) & (t < T0 + RISE), BASE + AMP * (t - T0) / RISE, BASE)
    f = (t >= T0 + RISE) & (t < T0 + RISE + FALL)
    v[f] = BASE + AMP * (1 - (t[f] - T0 - RISE) / FALL)
    expected = RISE + 0.95 * FALL
    assert measure.settle(t, v, T0) == pytest.approx(expected, abs=0.05e-9)


def test_settle_counts_the_undershoot(wave):
    t, v = wave
    # the undershoot passes 5% of AMP: settling ends where it comes back inside, found here in
    # closed form on a fine grid, not on the falling edge
    tu = np.linspace(0, 300e-9, 3000001)
    outside = UNDER * (1 - np.exp(-tu / 2e-9)) * np.exp(-tu / TAU) > 0.05 * AMP
    expected = RISE + FALL + tu[np.nonzero(outside)[0][-1]]
    assert measure.settle(t, v, T0) == pytest.approx(expected, abs=0.02e-9)


def test_settle_needs_400_ns_after_the_pulse(wave):
    t, v = wave
    keep = t < T0 + 300e-9
    with pytest.raises(MeasureError, match="400 ns"):
        measure.settle(t[keep], v[keep], T0)


def test_settle_fails_when_it_never_returns():
    t = np.linspace(0, T0 + 500e-9, 5001)
    v = np.where(t >= T0, BASE + AMP, BASE)
    with pytest.raises(MeasureError, match="not returned"):
        measure.settle(t, v, T0)


def test_tot_and_pulse_count():
    t = np.linspace(0, 1e-6, 100001)
    vdd = 1.2
    hit = np.where((t > 310e-9) & (t < 345e-9), vdd, 0.0)
    width, count = measure.tot(t, hit, vdd, T0)
    assert width == pytest.approx(35e-9, abs=2e-11)
    assert count == 1
    hit2 = hit + np.where((t > 350e-9) & (t < 352e-9), vdd, 0.0)
    assert measure.tot(t, hit2, vdd, T0)[1] == 2


def test_no_threshold_crossing_fails():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError, match="never rises"):
        measure.tot(t, np.zeros_like(t), 1.2, T0)
    with pytest.raises(MeasureError, match="never falls"):
        measure.tot(t, np.where(t > 400e-9, 1.2, 0.0), 1.2, T0)
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure.slope_at(t, np.zeros_like(t), 0.5, 0.0)


def test_slope_at_threshold(wave):
    t, v = wave
    level = BASE + AMP / 2
    assert measure.slope_at(t, v, level, T0) == pytest.approx(AMP / RISE, rel=1e-6)


def test_noise_integration_of_a_flat_density():
    f = np.logspace(3, 10, 141)
    d = np.full_like(f, 1e-8)
    assert measure.integrate_noise(f, d) == pytest.approx(1e-8 * np.sqrt(1e10 - 1e3), rel=1e-9)


def test_noise_band_must_be_covered():
    f = np.logspace(3, 9, 121)
    with pytest.raises(MeasureError, match="span"):
        measure.integrate_noise(f, np.ones_like(f))


def test_jitter_and_enc():
    assert measure.jitter(2e-3, 40e6) == pytest.approx(50e-12)
    assert measure.enc(3e-3, 48e-3, 1600) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        measure.jitter(1e-3, 0.0)


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 2.0, 3.0], [2.0, 3.0, 1.0]])
def test_worst_of_for_a_max_limit_in_any_order(values):
    assert measure.worst(values, "max") == 3.0
    assert measure.worst(list(reversed(values)), "max") == 3.0


@pytest.mark.parametrize("values", [[40.5, 62.0, 55.0], [62.0, 55.0, 40.5]])
def test_worst_of_for_a_min_limit_in_any_order(values):
    assert measure.worst(values, "min") == 40.5
    assert measure.worst(list(reversed(values)), "min") == 40.5


def test_worst_of_rejects_nothing_and_nan():
    with pytest.raises(MeasureError):
        measure.worst([], "max")
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")], "min")
