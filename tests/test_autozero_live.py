"""Tests of the live-input autozero figures on a run with a known zero error."""

import numpy as np
import pytest

from colfold.autozero_live import live_figures, main
from colfold.reconstruct import read_record
from colfold.waveform import WaveformError
from conftest import fold_train

HELD = 0.4
SLOPE = 0.075e6
RISE_START = 2.4e-6
TOP = HELD + 0.525
TOP_TIME = RISE_START + 0.525 / SLOPE
BOTTOM_TIME = TOP_TIME + 0.6 / SLOPE


def triangle(time):
    """Held, then 3.5 steps up and 4 down at 0.075 V/us."""
    rising = HELD + SLOPE * (time - RISE_START)
    falling = TOP - SLOPE * (time - TOP_TIME)
    return np.select([time < RISE_START, time < TOP_TIME, time < BOTTOM_TIME],
                     [HELD, rising, falling], TOP - 0.6)


def write_run(path, folds, inputs=True):
    """Write a run of the given folds with the triangle at the input pins."""
    time, vectors = fold_train(folds, stop=19e-6)
    names = list(vectors)
    if inputs:
        vectors["v(vinp)"] = 2.5 + triangle(time) / 2
        vectors["v(vinn)"] = 2.5 - triangle(time) / 2
        names += ["v(vinp)", "v(vinn)"]
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in np.column_stack([time] + [vectors[name] for name in names]):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def live_run(path, error, latency=2e-3, inputs=True):
    """A run whose folds land 'latency' beyond each level, shifted by 'error'."""
    ups = [(RISE_START + (0.15 * n + latency + error) / SLOPE, True) for n in (1, 2, 3)]
    downs = [(TOP_TIME + (TOP - HELD - 0.15 * n + latency - error) / SLOPE, False) for n in (2, 1, 0)]
    return write_run(path, ups + downs, inputs)


@pytest.mark.parametrize("error", [1.5e-3, -2.5e-3])
def test_zero_error_is_the_mean_level_error(tmp_path, error):
    figures = live_figures(live_run(tmp_path / "channel.txt", error))
    print(f"zero error {figures['zero_error_mv']:.3f} mV for {error * 1e3} mV,"
          f" {figures['zero_ignored_error_mv']:.1f} mV with the zero ignored")
    assert figures["folds"] == 6 and figures["up_folds"] == 3
    assert figures["zero_mv"] == pytest.approx(400, abs=1e-6)
    assert figures["zero_error_mv"] == pytest.approx(1e3 * error, abs=0.1)
    assert figures["zero_ignored_error_mv"] == pytest.approx(400 + 1e3 * error, abs=0.1)
    assert figures["up_error_mv"] == pytest.approx(1e3 * error + 2, abs=0.1)
    assert figures["down_error_mv"] == pytest.approx(1e3 * error - 2, abs=0.1)
    assert figures["phase_bound_mv"] == pytest.approx(0.75, rel=0.01)


def test_record_is_written_beside_the_run(tmp_path):
    live_figures(live_run(tmp_path / "channel.txt", 0.0))
    record = read_record(tmp_path / "record.txt")
    assert record.zero == pytest.approx(HELD, abs=1e-9)
    assert [fold.count for fold in record.folds] == [1, 2, 3, 2, 1, 0]


def test_missing_input_fails(tmp_path):
    with pytest.raises(WaveformError, match="no vector 'v\\(vinp\\)'"):
        live_figures(live_run(tmp_path / "channel.txt", 0.0, inputs=False))


def test_unequal_up_and_down_folds_fail(tmp_path):
    path = write_run(tmp_path / "channel.txt", [(3e-6, True), (4e-6, True), (7e-6, False)])
    with pytest.raises(WaveformError, match="2 up and 1 down"):
        live_figures(path)


def test_report_fails_on_a_missing_run(tmp_path, capsys):
    assert main([str(tmp_path / "absent")]) == 1
    assert "no such waveform file" in capsys.readouterr().err
