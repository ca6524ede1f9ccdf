"""The command benches' own arithmetic, on inputs with known answers: the code schedule of the codes
bench, the breakpoint corners, the sizing of the noisy-hit current, and the noise split on the
schematic's and on the extracted core's device names."""
import numpy as np
import pytest

from arutrim import MeasureError, codes, noisyhit, post, rawfile
from arutrim.trim import breakpoints
from tests.rawgen import raw_bytes


def pwl_value(text, t):
    pairs = np.array([float(x) for x in text.split()]).reshape(-1, 2)
    return float(np.interp(t, pairs[:, 0], pairs[:, 1]))


@pytest.mark.parametrize("bit", range(4))
def test_code_schedule_holds_each_code_for_its_window(bit):
    vdd = 1.2
    text = codes.bit_pwl(bit, vdd)
    for j, code in enumerate(codes.SCHEDULE):
        middle = (j + 0.5) * codes.WINDOW
        assert pwl_value(text, middle) == pytest.approx(vdd * ((code >> bit) & 1))


def test_code_schedule_visits_every_code_after_the_threshold_window():
    assert codes.SCHEDULE[0] == 8
    assert sorted(codes.SCHEDULE[1:]) == list(range(16))


def test_breakpoints_cover_each_window_at_the_step():
    text = breakpoints((1e-6, 1.1e-6), (2e-6, 2.05e-6), step=0.5e-9)
    times = np.array([float(x) for x in text.split()][0::2])
    assert np.all(np.diff(times) > 0)
    assert np.count_nonzero((times >= 1e-6) & (times <= 1.1e-6 + 1e-15)) == 201
    assert np.count_nonzero((times >= 2e-6) & (times <= 2.05e-6 + 1e-15)) == 101


def ac_plot(tmp_path, f, h):
    path = tmp_path / "ac.raw"
    data = np.stack([f.astype(complex), h.astype(complex)], axis=1)
    path.write_bytes(raw_bytes(["frequency", "v(x1.din)"], data, plotname="AC Analysis", complex_=True))
    return rawfile.read_plot(path)


def test_noise_current_sized_by_a_flat_transfer(tmp_path):
    """|H| = R flat to 10 GHz: the stepped current's variance at din is s^2 R^2 int 2 T sinc^2(f T) df,
    which is s^2 R^2 (1 - a sliver above 10 GHz) for T = 1 ns; so s = sigma_v / R within 2 %."""
    f = np.logspace(3, 10, 1401)
    r = 2e6
    ac = ac_plot(tmp_path, f, np.full_like(f, r))
    sigma_i = noisyhit.sized_current(None, ac, 3e-3)
    assert sigma_i == pytest.approx(3e-3 / r, rel=0.02)


def test_noise_current_needs_a_transfer(tmp_path):
    f = np.logspace(3, 10, 101)
    with pytest.raises(MeasureError):
        noisyhit.sized_current(None, ac_plot(tmp_path, f, np.zeros_like(f)), 3e-3)


def noise_plot(tmp_path, devices):
    """A noise plot with a flat 1e-9 V/sqrt(Hz) x weight spectrum for each named device."""
    f = np.logspace(3, 10, 141)
    names = ["frequency", "onoise_spectrum"] + [f"onoise_{d}" for d in devices]
    cols = [f, np.full_like(f, 1e-9)] + [np.full_like(f, 1e-9 * w) for w in devices.values()]
    path = tmp_path / "noise.raw"
    path.write_bytes(raw_bytes(names, np.stack(cols, axis=1), plotname="Noise Spectral Density Curves"))
    return rawfile.read_plot(path)


def test_noise_split_by_block_on_the_schematic(tmp_path):
    spec = noise_plot(tmp_path, {
        "q.x1.xcore.xcsa.xq1.qnpn13g2": 5.0,       # its sum holds its base shot noise (3)
        "q.x1.xcore.xcsa.xq1.qnpn13g2_ib": 3.0,
        "n.x1.xcore.xfb.xms.nsg13_lv_pmos": 2.0,
        "n.x1.xcore.xfb.xmo.nsg13_lv_pmos": 1.0,
        "r.xdet.rn": 0.5,
    })
    groups, top = post.noise_split(spec, 1.0)
    unit = np.sqrt(np.trapezoid(np.full(141, 1e-18), np.logspace(3, 10, 141)))
    assert groups["base"] == pytest.approx(3 * unit, rel=1e-6)
    assert groups["series"] == pytest.approx(4 * unit, rel=1e-6)     # sqrt(5^2 - 3^2)
    assert groups["servo"] == pytest.approx(2 * unit, rel=1e-6)
    assert groups["mirror"] == pytest.approx(1 * unit, rel=1e-6)
    assert "core" not in groups
    assert top[0][0].endswith("qnpn13g2") and top[0][1] == pytest.approx(4 * unit, rel=1e-6)


def test_noise_split_on_the_extracted_core(tmp_path):
    spec = noise_plot(tmp_path, {
        "q.x1.xcore.xcsa_xq1.qnpn13g2": 5.0,
        "q.x1.xcore.xcsa_xq1.qnpn13g2_ib": 3.0,
        "n.x1.xcore.x12.nsg13_lv_pmos": 2.0,
        "n.x1.xcore.x40.nsg13_lv_pmos": 2.0,
    })
    groups, _ = post.noise_split(spec, 1.0)
    unit = np.sqrt(np.trapezoid(np.full(141, 1e-18), np.logspace(3, 10, 141)))
    assert groups["base"] == pytest.approx(3 * unit, rel=1e-6)
    assert groups["core"] == pytest.approx(np.sqrt(8) * unit, rel=1e-6)
    assert "servo" not in groups and "mirror" not in groups


def test_noise_split_needs_the_input_hbt(tmp_path):
    spec = noise_plot(tmp_path, {"n.x1.xcore.x12.nsg13_lv_pmos": 1.0})
    with pytest.raises(MeasureError):
        post.noise_split(spec, 1.0)
