"""Tests of the overload bench figures on signals with known answers."""

import numpy as np
import pytest

from colfold.overload import overload_figures
from colfold.overload_stimulus import AUTOZERO_TIME, HOLD, RAMP_START, overload_points
from colfold.waveform import WaveformError
from conftest import NAMES, fold_train

EXTRA = ["v(vinp)", "v(vinn)"]


def write_run(path, time, vectors, names=NAMES + EXTRA):
    """Write a wrdata-style file with the input pins beside the channel vectors."""
    columns = [time] + [vectors.get(name, np.zeros_like(time)) for name in names]
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def overload_run(ramp=-0.24, flag_after_autozero=False, fold_up=False):
    """Overload from 4 us, a second autozero from 6 us to 8.08 us, then six folds on a ramp."""
    folds = [(3.0e-6, True), (3.5e-6, True)] + [(9e-6 + k * 0.8e-6, fold_up) for k in range(6)]
    time, vectors = fold_train(folds, stop=16e-6)
    high = 1.8
    second = (time > 6e-6) & (time < 8.08e-6)
    vectors["v(az)"] = np.where(second, high, vectors["v(az)"])
    overload = (time > 4e-6) & (time < 6.02e-6)
    if flag_after_autozero:
        overload |= time > 12e-6
    vectors["v(overload)"] = np.where(overload, high, 0.0)
    differential = np.interp(time, [0, 8.5e-6, 14.5e-6, 16e-6], [1.8, 1.8, 1.8 + ramp, 1.8 + ramp])
    vectors["v(vinp)"] = 2.5 + differential / 2
    vectors["v(vinn)"] = 2.5 - differential / 2
    return time, vectors


def test_flag_recovery_and_folds_on_a_known_run(tmp_path):
    figures = overload_figures(write_run(tmp_path / "channel.txt", *overload_run()))
    assert figures["flag"] == 1
    assert figures["recovered"] == 1
    assert figures["folds"] == 6 and figures["reverse_folds"] == 0
    assert figures["flag_delay_us"] == pytest.approx(1.6, abs=0.01)


def test_folds_against_the_ramp_are_not_counted(tmp_path):
    figures = overload_figures(write_run(tmp_path / "channel.txt", *overload_run(fold_up=True)))
    assert figures["folds"] == 0 and figures["reverse_folds"] == 6


def test_flag_high_after_autozero_is_caught(tmp_path):
    figures = overload_figures(write_run(tmp_path / "channel.txt", *overload_run(flag_after_autozero=True)))
    assert figures["recovered"] == 0


def test_run_without_second_autozero_fails(tmp_path):
    time, vectors = fold_train([(3e-6, True)], stop=16e-6)
    vectors["v(vinp)"] = np.full_like(time, 2.5)
    with pytest.raises(WaveformError, match="two autozeros"):
        overload_figures(write_run(tmp_path / "channel.txt", time, vectors))


def test_run_without_ramp_fails(tmp_path):
    time, vectors = overload_run(ramp=0.0)
    with pytest.raises(WaveformError, match="no ramp"):
        overload_figures(write_run(tmp_path / "channel.txt", time, vectors))


def test_missing_overload_vector_fails(tmp_path):
    names = [name for name in NAMES + EXTRA if name != "v(overload)"]
    path = write_run(tmp_path / "channel.txt", *overload_run(), names=names)
    with pytest.raises(WaveformError, match="no vector"):
        overload_figures(path)


def test_garbled_file_fails(tmp_path):
    path = write_run(tmp_path / "channel.txt", *overload_run())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="unparsed"):
        overload_figures(path)


def test_stimulus_holds_through_autozero_and_ramps_six_and_a_half_steps():
    points = overload_points()
    times = [t for t, _ in points]
    assert times == sorted(times)
    level = dict(points)
    assert level[RAMP_START] == pytest.approx(level[HOLD])
    assert RAMP_START - (HOLD + AUTOZERO_TIME) >= 0.18e-6
    assert points[-2][1] - level[RAMP_START] == pytest.approx(-6.5 * 0.3 / 8)
