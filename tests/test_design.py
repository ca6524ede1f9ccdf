import pytest

from arutrim import MeasureError, design
from arutrim.post import loop_gain

import numpy as np


def test_typical_tot_is_read_from_the_one_file():
    assert design.tot_typical_ns() == 35
    assert design.window_pct() == 10


def test_typical_tot_file_must_hold_one_definition(tmp_path):
    p = tmp_path / "x.svh"
    p.write_text("`define ARUTRIM_TOT_TYP_NS 35\n`define ARUTRIM_TOT_TYP_NS 36\n")
    with pytest.raises(MeasureError):
        design.tot_typical_ns(p)


def test_a_bias_that_did_not_start_fails_the_run():
    design.check_started(50.0, 32.0)
    with pytest.raises(MeasureError, match="bias"):
        design.check_started(1e-3, 22.0)
    with pytest.raises(MeasureError, match="HBT"):
        design.check_started(50.0, 1e-3)


def test_loop_gain_of_a_known_first_order_loop():
    """Y = g_f + s Cf + G/s (integrator servo): T = G / (s (g_f + s Cf)), crossover G/g_f/(2 pi)."""
    f = np.logspace(2, 8, 601)
    s = 2j * np.pi * f
    g_f, c_f = 140e-9, 3.5e-15
    fc = 50e3
    big_g = 2 * np.pi * fc * g_f
    y = g_f + s * c_f + big_g / s
    got_fc, pm, got_g, got_c = loop_gain(f, y)
    assert got_fc == pytest.approx(fc, rel=0.01)
    assert pm == pytest.approx(90, abs=1)
    assert got_g == pytest.approx(g_f, rel=1e-6)
    assert got_c == pytest.approx(c_f, rel=1e-6)
