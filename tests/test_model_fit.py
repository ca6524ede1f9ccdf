"""The model bench's fits and reading (arutrim/fit.py, arutrim/model.py) on synthetic data with known
answers; no simulator runs."""
import numpy as np
import pytest

from arutrim import MeasureError, fit, model

UT = fit.thermal_voltage(27.0)


def test_thermal_voltage():
    assert fit.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)


def test_mirror_current_known():
    vsd = np.linspace(-0.01, 0.3, 200)
    ids = np.abs(4.9e-9 * (1 - np.exp(-vsd / (1.1 * UT))) * (1 + 0.05 * vsd))
    inet, lam, vk = fit.mirror_current(vsd, ids, UT)
    assert inet == pytest.approx(4.9e-9, rel=1e-6)
    assert lam == pytest.approx(0.05, rel=1e-4)
    assert vk == pytest.approx(1.1 * UT, rel=1e-6)


def test_mirror_current_too_few_points():
    with pytest.raises(MeasureError):
        fit.mirror_current([-0.01, 0.0, 0.01], [1e-9, 0, 1e-9], UT)


def test_mirror_current_nan_fails():
    vsd = np.linspace(0, 0.3, 50)
    ids = 1e-9 * (1 - np.exp(-vsd / UT))
    ids[10] = np.nan
    with pytest.raises(MeasureError):
        fit.mirror_current(vsd, ids, UT)


def test_gate_slope():
    nut = 0.034
    i0, i1 = 3.3e-9, 6.2e-9
    v0 = 0.27
    v1 = v0 + nut * np.log(i1 / i0)
    assert fit.gate_slope(i0, v0, i1, v1) == pytest.approx(nut, rel=1e-9)
    with pytest.raises(MeasureError):
        fit.gate_slope(i1, v1, i0, v0)          # currents in the wrong order
    with pytest.raises(MeasureError):
        fit.gate_slope(i0, v1, i1, v0)          # V_SG falling with current


F = np.logspace(3, 9, 241)
W = 2 * np.pi * F


def test_lowpass_known():
    h = 0.89 / (1 + 1j * W * 1.8e-9)
    k, tau = fit.lowpass(F, h, 1e6, 3e8)
    assert k == pytest.approx(0.89, rel=1e-9)
    assert tau == pytest.approx(1.8e-9, rel=1e-9)


def test_highpass_known():
    h = 0.815 * 1j * W * 1.8e-6 / (1 + 1j * W * 1.8e-6)
    g, tau = fit.highpass(F, h, 1e3, 1e7)
    assert g == pytest.approx(0.815, rel=1e-9)
    assert tau == pytest.approx(1.8e-6, rel=1e-9)


def test_highpass_rejects_a_lowpass():
    h = 1 / (1 + 1j * W * 1e-6)
    with pytest.raises(MeasureError):
        fit.highpass(F, h, 1e3, 1e7)


def test_band_too_narrow():
    with pytest.raises(MeasureError):
        fit.lowpass(F, 1 / (1 + 1j * W * 1e-9), 1e6, 1.01e6)


def test_input_node_known():
    cin, gin, cf, g = 85e-15, 1.5e-6, 3.2e-15, 1.9e-7
    a = 400 / (1 + 1j * W * 50e-9)              # any amp that follows in
    # i = (j w cin + gin) v_in + (j w cf + g) (v_in - v_amp), v_amp = -a v_in, i = 1
    v_in = 1 / ((1j * W * cin + gin) + (1j * W * cf + g) * (1 + a))
    v_amp = -a * v_in
    got = fit.input_node(F, v_in, v_amp, np.ones_like(v_in), gin, 1e6, 1e8)
    for x, y in zip(got, (cin, cf, g)):
        assert x == pytest.approx(y, rel=1e-6)


def test_rational_known():
    w0 = 2 * np.pi * 1e7
    b = np.array([400.0, 200.0])
    a = np.array([1.0, 12.0, 2.0])              # poles near 0.9 and 5.1 x w0 / 2 pi ... stable
    h = fit.rational_eval(F, b, a, w0)
    gb, ga = fit.rational(F, h, 1, 2, w0, 1e4, 5e8)
    assert np.allclose(gb, b, rtol=1e-6)
    assert np.allclose(ga, a, rtol=1e-6)


def test_rational_unstable_fails():
    w0 = 2 * np.pi * 1e7
    x = 1j * W / w0
    h = 100 / (1 - x)                           # a right-half-plane pole
    with pytest.raises(MeasureError):
        fit.rational(F, h, 0, 1, w0, 1e4, 5e8)


def test_softclip_shape():
    u = np.array([-0.1, 0.0, 0.05, 1.0, 2.0])
    y = fit.softclip(u, 0.3, 0.01, 0.1)
    assert y[0] == pytest.approx(-0.1, abs=1e-9)
    assert y[2] == pytest.approx(0.05, abs=1e-9)
    assert y[4] - y[3] == pytest.approx(0.1, rel=1e-6)   # slope rest above the ceiling
    assert np.isfinite(fit.softclip(np.array([1e6]), 0.3, 1e-3)).all()


def test_ceiling_known():
    amp0, v0, a0 = 0.69, 0.758, 500.0
    v_in = np.linspace(v0 - 0.004, v0 + 0.001, 1001)
    u = -a0 * (v_in - v0)
    amp = amp0 + fit.softclip(u, 0.25, 0.03, 0.05)
    gv0, ga0, room, soft, rest = fit.ceiling(v_in, amp, amp0)
    assert gv0 == pytest.approx(v0, abs=1e-7)
    assert ga0 == pytest.approx(a0, rel=0.01)
    assert room == pytest.approx(0.25, abs=0.01)
    assert soft == pytest.approx(0.03, rel=0.15)
    assert rest == pytest.approx(0.05, abs=0.01)


def test_ceiling_amp0_outside_fails():
    v_in = np.linspace(0.75, 0.76, 100)
    amp = 0.9 - 10 * (v_in - 0.75)
    with pytest.raises(MeasureError):
        fit.ceiling(v_in, amp, 0.2)


def test_step_delay_and_tau():
    t = np.linspace(0, 100e-9, 10001)
    tau = 7e-9
    h = np.where(t < 20e-9, 0.0, 1.2 * (1 - np.exp(-(t - 20e-9) / tau)))
    d = fit.step_delay(t, h, 20e-9, 0.6)
    assert d == pytest.approx(tau * np.log(2), rel=1e-3)
    assert fit.decision_tau(d) == pytest.approx(tau, rel=1e-3)
    with pytest.raises(MeasureError):
        fit.step_delay(t, h, 20e-9, 2.0)        # never reached
    with pytest.raises(MeasureError):
        fit.decision_tau(0.0)


def test_error_pct_both_orders():
    assert fit.error_pct(36.0, 40.0) == pytest.approx(10.0)
    assert fit.error_pct(44.0, 40.0) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        fit.error_pct(1.0, 0.0)


def test_hit_pwl_charge():
    """The detector triangle drawn by the bench carries the charge asked for."""
    text = model.hit_pwl([(1e-6, 1600)])
    vals = [float(x) for x in text.split()]
    t, i = np.array(vals[0::2]), np.array(vals[1::2])
    q = np.trapezoid(i, t) if hasattr(np, "trapezoid") else np.trapz(i, t)
    assert q / fit.Q_E == pytest.approx(1600, rel=1e-9)


def test_bit_pwl_schedule():
    """The code bits step at the windows' starts: 8 -> 0 -> 15."""
    for bit in range(4):
        vals = [float(x) for x in model.bit_pwl(bit, 1.2).split()]
        t, v = np.array(vals[0::2]), np.array(vals[1::2])
        for j, code in enumerate(model.SCHEDULE):
            mid = (j + 0.5) * model.WINDOW
            assert np.interp(mid, t, v) == pytest.approx(1.2 * ((code >> bit) & 1))


def test_tots_of_reads_each_hit():
    t = np.linspace(0, 40e-6, 400001)
    hits = [(5e-6, 1000), (25e-6, 8000)]
    hit = np.zeros_like(t)
    for t0, width in ((5e-6 + 3e-9, 30e-9), (25e-6 + 3e-9, 120e-9)):
        hit[(t >= t0) & (t < t0 + width)] = 1.2
    tots = model.tots_of(t, hit, 1.2, hits, "synthetic")
    assert tots[0] == pytest.approx(30e-9, abs=2e-10)
    assert tots[1] == pytest.approx(120e-9, abs=2e-10)


def test_tots_of_missing_pulse_fails():
    t = np.linspace(0, 40e-6, 40001)
    hit = np.zeros_like(t)
    with pytest.raises(MeasureError):
        model.tots_of(t, hit, 1.2, [(5e-6, 1600)], "synthetic")


def _step(t, t0=10e-9, v=0.045, edge=1e-9):
    return np.clip((t - t0) / edge, 0, 1) * v


def test_lowpass_states_ramp():
    t = np.linspace(0, 1e-6, 2001)
    y = fit.lowpass_states(t, _step(t), 100e-9)
    exact = 0.045 * (1 - np.exp(-(t - 11e-9) / 100e-9))
    late = t > 50e-9
    assert np.allclose(y[late], exact[late], atol=0.045 * 0.01)


def _servo_extra(t, s, c, tau, k, vlin):
    sf = fit.lowpass_states(t, s, tau)
    drive = vlin * np.tanh(sf / vlin)
    integ = np.concatenate([[0.0], np.cumsum(0.5 * (drive[1:] + drive[:-1]) * np.diff(t))])
    return c * (s - sf) / tau + k * integ


def test_servo_response_linear_known():
    t = np.linspace(0, 400e-9, 4001)
    s = _step(t)
    extra = _servo_extra(t, s, 4e-15, 60e-9, 0.045, 10.0)
    c, tau, k, vlin = fit.servo_response([t], [s], [extra], 15e-9, (10.0,))
    assert c == pytest.approx(4e-15, rel=0.05)
    assert tau == pytest.approx(60e-9, rel=0.05)
    assert k == pytest.approx(0.045, rel=0.05)
    assert vlin == 10.0


def test_servo_response_range_from_two_steps():
    t = np.linspace(0, 400e-9, 4001)
    runs = [_step(t, v=0.045), _step(t, v=0.2)]
    extras = [_servo_extra(t, s, 4e-15, 60e-9, 0.045, 0.04) for s in runs]
    vlins = tuple(np.geomspace(0.01, 1.0, 21))
    c, tau, k, vlin = fit.servo_response([t, t], runs, extras, 15e-9, vlins)
    assert vlin == pytest.approx(0.04, rel=0.15)
    assert k == pytest.approx(0.045, rel=0.15)


def test_servo_response_none_fails():
    t = np.linspace(0, 400e-9, 4001)
    with pytest.raises(MeasureError):
        fit.servo_response([t], [_step(t)], [-1e-9 * np.ones_like(t)], 15e-9, (10.0,))


def test_gate_node_known():
    """w from the model's own gate equation on a step of s is fitted back."""
    dt = 0.1e-9
    t = np.arange(0, 400e-9, dt)
    s = _step(t)
    beta, ck, inet, nut = 0.72, 20e-15, 4.9e-9, 0.034
    w = np.zeros_like(t)
    for k in range(1, t.size):
        w[k] = w[k - 1] + (1 - beta) * (s[k] - s[k - 1]) - dt * inet / ck * np.expm1(w[k - 1] / nut)
    gbeta, gck = fit.gate_node(t, s, s - w, inet, nut, 0.0, t[-1])
    assert gbeta == pytest.approx(beta, abs=0.011)
    assert gck == pytest.approx(ck, rel=0.08)


def test_pad_order_keeps_h():
    w0 = 2 * np.pi * 1e7
    b, a = np.array([400.0, 200.0]), np.array([1.0, 12.0, 2.0])
    pb, pa = fit.pad_order(b, a, 3, 4)
    assert len(pb) == 4 and len(pa) == 5
    f = np.logspace(3, 9, 50)
    assert np.allclose(fit.rational_eval(f, pb, pa, w0), fit.rational_eval(f, b, a, w0), rtol=1e-12)
    with pytest.raises(MeasureError):
        fit.pad_order(np.ones(5), a, 3, 4)


def test_two_lowpass_known():
    t = np.linspace(0, 400e-9, 4001)
    x = _step(t)
    y = 0.89 * fit.lowpass_states(t, x, 1.7e-9) + 0.1 * fit.lowpass_states(t, x, 60e-9)
    k1, t1, k2, t2 = fit.two_lowpass(t, x, y, 0.0)
    assert k1 == pytest.approx(0.89, rel=0.03)
    assert k2 == pytest.approx(0.10, rel=0.15)
    assert t1 == pytest.approx(1.7e-9, rel=0.15)
    assert t2 == pytest.approx(60e-9, rel=0.15)


def test_decision_tau_ramp_round_trip():
    """tau_f found for a delay gives that delay back; a longer delay needs a longer tau_f."""
    slope, vhys, vs, tau_r = 0.4e6, 8e-3, 0.5e-3, 6e-9
    tau = fit.decision_tau_ramp(6e-9, slope, vhys, vs, tau_r)
    assert fit.decision_fall(tau, slope, vhys, vs, tau_r, t_end=1e-6) == pytest.approx(6e-9, abs=0.05e-9)
    assert fit.decision_tau_ramp(8e-9, slope, vhys, vs, tau_r) > tau


def test_decision_tau_ramp_bad_delay_fails():
    with pytest.raises(MeasureError):
        fit.decision_tau_ramp(0.0, 0.4e6, 8e-3, 0.5e-3, 6e-9)
    with pytest.raises(MeasureError):
        fit.decision_tau_ramp(10e-6, 0.4e6, 8e-3, 0.5e-3, 6e-9)   # beyond tau_f = 100 ns


def test_mirror_difference_removes_the_rest():
    """The servo's and the base's currents, equal functions of V_SD in both runs, cancel; the second
    run's V_SD grid may differ from the first's."""
    rest = lambda v: -41e-9 + 160e-9 / (1 + np.exp(-v / 0.2e-3))
    mirror = lambda v: 6.3e-9 * (1 - np.exp(-v / (1.1 * UT)))
    v_on = np.linspace(2e-3, 0.3, 400)
    v_off = np.linspace(1.8e-3, 0.31, 333)
    v, i = fit.mirror_difference(v_on, mirror(v_on) + rest(v_on), v_off, rest(v_off))
    assert np.allclose(i, mirror(v), atol=0.02e-9)
    inet, lam, vk = fit.mirror_current(v, i, UT)
    assert inet == pytest.approx(6.3e-9, rel=0.01)
    assert vk == pytest.approx(1.1 * UT, rel=0.02)


def test_mirror_difference_drops_points_outside():
    v_on = np.linspace(0.0, 0.3, 31)
    v, i = fit.mirror_difference(v_on, np.ones(31), np.linspace(0.1, 0.2, 11), np.zeros(11))
    assert v.min() >= 0.1 and v.max() <= 0.2 and np.all(i == 1)


def test_mirror_difference_bad_runs_fail():
    with pytest.raises(MeasureError):            # no overlap
        fit.mirror_difference(np.linspace(0, 0.1, 11), np.ones(11), np.linspace(0.2, 0.3, 11), np.ones(11))
    with pytest.raises(MeasureError):            # the second run's V_SD not monotonic
        fit.mirror_difference(np.linspace(0, 0.1, 11), np.ones(11), np.zeros(11), np.ones(11))
    with pytest.raises(MeasureError):
        fit.mirror_difference([0, np.nan], [1, 1], [0, 1], [1, 1])


def test_servo_response_with_amp_term():
    """A capacitance from amp to in (Cf) on top of the servo's path is taken by its own term."""
    t = np.linspace(0, 400e-9, 4001)
    runs = [_step(t), model.pulse_wave(t, 10e-9)]
    amps = [s / 0.88 for s in runs]                      # s follows amp, a little smaller
    slow = [0.1 * fit.lowpass_states(t, a, 80e-9) for a in amps]
    ss = [0.88 * a + x for a, x in zip(amps, slow)]
    extras = [_servo_extra(t, s, 2.7e-15, 57e-9, 0.041, 10.0) + 4e-15 * np.gradient(a, t)
              for s, a in zip(ss, amps)]
    c, tau, k, vlin = fit.servo_response([t, t], ss, extras, 15e-9, (10.0,), amp=amps)
    assert c == pytest.approx(2.7e-15, rel=0.05)
    assert tau == pytest.approx(57e-9, rel=0.05)
    assert k == pytest.approx(0.041, rel=0.05)
    with pytest.raises(MeasureError):
        fit.servo_response([t, t], ss, extras, 15e-9, (10.0,), amp=[amps[0], None])


def test_pulse_wave_shape():
    t = np.linspace(0, 200e-9, 20001)
    v = model.pulse_wave(t, 10e-9)
    assert v[t < 10e-9].max() == 0
    assert np.interp(11e-9, t, v) == pytest.approx(model.STEP_V * (1 - np.exp(-1e-9 / 0.3e-9)), rel=1e-3)
    late = np.interp(11e-9 + model.PULSE_TAU, t, v)
    assert late == pytest.approx(model.STEP_V * np.exp(-1), rel=1e-3)


def test_block_decks_hold_the_core():
    """The block runs instantiate the core, hold what the run needs held and probe no device inside
    it (the extraction renames them)."""
    import os
    os.environ.setdefault("SIGNOFF_HEADER", "header.spice")
    os.environ.setdefault("SIGNOFF_NETLIST", "cells.spice")
    decks = [model.fbdc_deck("fbdc_c8", 8, 1.2, 0.75, 0.69, False),
             model.fbdc_deck("fbdc_c8_off", 8, 1.2, 0.75, 0.69, True),
             model.fbstep_deck("fbstep_c8_off", 8, 1.2, "pwl(0 0.69 1n 0.7)", True),
             model.csadc_deck({"in": 0.75, "x1.amp": 0.69}, 1.2),
             model.ibdc_deck(0.75, 0.69, 1.2)]
    for text in decks:
        assert model.CORE in text
        assert "@n." not in text
        assert "xfb " not in text and "xcsa " not in text and "xdac " not in text
    assert "eifb ifbx 0 s 0 1" in decks[1] and "eifb" not in decks[0]
    assert "chold in inh" in decks[2] and "vin inh 0 0" in decks[2]
