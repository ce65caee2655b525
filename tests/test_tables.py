"""Tests of the gm/ID table arithmetic and the sine stimulus."""

import math

import numpy as np
import pytest

from colfold.gmid import WIDTH, lookup, read_sweep
from colfold.stimulus import sine_points


def test_sweep_columns_become_gm_over_id(tmp_path):
    vgs = np.array([0.4, 0.5, 0.6])
    current = np.array([1e-7, 1e-6, 5e-6])
    gm = np.array([2e-6, 1.5e-5, 5e-5])
    gds = np.array([1e-8, 1e-7, 5e-7])
    cgg = np.array([1e-14, 1e-14, 1e-14])
    rows = np.column_stack([-vgs, -current, -vgs, gm, -vgs, gds, -vgs, cgg])
    path = tmp_path / "sweep.txt"
    np.savetxt(path, rows)
    table = read_sweep(path)
    assert table[:, 0] == pytest.approx(vgs)
    assert table[:, 1] == pytest.approx(current / WIDTH)
    assert table[:, 2] == pytest.approx([20, 15, 10])
    assert table[:, 3] == pytest.approx([200, 150, 100])
    assert table[2, 4] == pytest.approx(5e-5 / (2 * math.pi * 1e-14))


def test_short_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    np.savetxt(path, np.ones((3, 4)))
    with pytest.raises(ValueError, match="eight columns"):
        read_sweep(path)


def test_lookup_picks_nearest_gm_over_id(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("vgs,id_per_w,gm_id,gm_gds,ft\n0.3,1e-9,24,40,1e6\n0.5,1e-7,15,60,1e8\n0.7,1e-6,8,80,1e9\n")
    assert lookup(path, 14)["vgs"] == pytest.approx(0.5)
    assert lookup(path, 9)["vgs"] == pytest.approx(0.7)


def test_sine_starts_at_zero_and_reaches_amplitude():
    points = sine_points(start=1e-6, frequency=20e3, amplitude=3.5, tail=0.4e-6, spacing=50e-9)
    times = np.array([t for t, _ in points])
    values = np.array([v for _, v in points])
    assert values[times <= 1e-6] == pytest.approx(0.0)
    assert values.max() == pytest.approx(3.5, rel=1e-4)
    assert values.min() == pytest.approx(-3.5, rel=1e-4)
    assert times[-1] == pytest.approx(1e-6 + 50e-6 + 0.4e-6)
    quarter = np.argmin(np.abs(times - (1e-6 + 12.5e-6)))
    assert values[quarter] == pytest.approx(3.5, rel=1e-4)


def test_sine_rejects_bad_frequency():
    with pytest.raises(ValueError):
        sine_points(frequency=0)
