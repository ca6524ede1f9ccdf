import shutil
import subprocess

import numpy as np
import pytest

from arutrim import MeasureError, rawfile
from rawgen import raw_bytes

T = np.linspace(0, 1e-6, 11)
V = np.sin(T * 1e6)


def test_binary_round_trip():
    plot, = rawfile.parse(raw_bytes(["time", "v(a)"], np.column_stack([T, V])))
    assert plot.name == "Transient Analysis"
    assert np.allclose(plot["v(A)"], V)
    assert np.allclose(plot.scale, T)


def test_ascii_round_trip():
    plot, = rawfile.parse(raw_bytes(["time", "v(a)"], np.column_stack([T, V]), binary=False))
    assert np.allclose(plot["v(a)"], V)


def test_complex_plot():
    f = np.logspace(3, 6, 4)
    y = (1 + 2j) * f
    plot, = rawfile.parse(raw_bytes(["frequency", "v(s)"], np.column_stack([f, y]), "AC Analysis",
                                    complex_=True))
    assert np.allclose(plot["v(s)"], y)


def test_two_plots_in_one_file():
    one = raw_bytes(["time", "v(a)"], np.column_stack([T, V]))
    two = raw_bytes(["time", "v(a)"], np.column_stack([T, 2 * V]))
    p1, p2 = rawfile.parse(one + two)
    assert np.allclose(p2["v(a)"], 2 * p1["v(a)"])


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_file_fails(binary):
    buf = raw_bytes(["time", "v(a)"], np.column_stack([T, V]), binary=binary)
    with pytest.raises(MeasureError, match="truncated"):
        rawfile.parse(buf[:-20])


def test_header_cut_short_fails():
    buf = raw_bytes(["time", "v(a)"], np.column_stack([T, V]))
    with pytest.raises(MeasureError):
        rawfile.parse(buf[:60])


def test_point_count_larger_than_data_fails():
    buf = raw_bytes(["time", "v(a)"], np.column_stack([T, V]), points=20)
    with pytest.raises(MeasureError, match="truncated"):
        rawfile.parse(buf)


@pytest.mark.parametrize("garbage", [b"", b"hello world\n", b"Title: x\nNo. Variables: two\nVariables:\n"])
def test_malformed_file_fails(garbage):
    with pytest.raises(MeasureError):
        rawfile.parse(garbage)


def test_nan_values_fail():
    with pytest.raises(MeasureError, match="NaN"):
        rawfile.parse(raw_bytes(["time", "v(a)"], np.column_stack([T, V * np.nan])))


def test_missing_vector_fails():
    plot, = rawfile.parse(raw_bytes(["time", "v(a)"], np.column_stack([T, V])))
    with pytest.raises(MeasureError, match="no vector"):
        plot["v(b)"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        rawfile.read(tmp_path / "none.raw")


def test_ngspice_file_and_its_truncation(tmp_path):
    """A raw file written by ngspice itself reads back; cut short, it fails. No ngspice: this fails."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "rc.spice").write_text(
        "rc\nv1 a 0 pulse(0 1 1n 1n 1n 10n 20n)\nr1 a b 1k\nc1 b 0 1p\n"
        ".control\nset num_threads=1\ntran 0.1n 40n\nwrite rc.raw v(a) v(b)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "rc.spice"], cwd=tmp_path, check=True, capture_output=True)
    buf = (tmp_path / "rc.raw").read_bytes()
    plot, = rawfile.parse(buf)
    assert plot["v(b)"].max() > 0.9
    with pytest.raises(MeasureError, match="truncated"):
        rawfile.parse(buf[: len(buf) * 2 // 3])
