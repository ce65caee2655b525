"""Tests of the channel measurements on signals with known answers."""

from pathlib import Path

import numpy as np
import pytest

from colfold.folds import autozero_release, fold_events, latencies_ns, peak_mv
from colfold.ramp import ramp_figures
from colfold.sine import sine_figures, supply_power_uw
from colfold.waveform import WaveformError, read_wrdata, report
from conftest import fold_train

CASES = Path(__file__).parent / "cases"


def test_folds_counted_with_direction_and_sign(channel_file):
    folds = [(3e-6, False), (4e-6, False), (5e-6, True), (6e-6, False)]
    path = channel_file(*fold_train(folds))
    events = fold_events(read_wrdata(path))
    assert [event.up for event in events] == [False, False, True, False]
    assert [event.count for event in events] == [-1, -2, -1, -2]
    assert events[0].time == pytest.approx(3e-6, abs=1e-9)


def test_autozero_release_is_last_falling_edge(channel_file):
    path = channel_file(*fold_train([]))
    assert autozero_release(read_wrdata(path)) == pytest.approx(2.28e-6, abs=2e-9)


def test_peak_takes_the_larger_magnitude_of_either_sign(channel_file):
    time, vectors = fold_train([])
    for sign in (1, -1):
        differential = np.where(time > 3e-6, sign * 0.2, 0.0)
        differential[np.argmin(np.abs(time - 5e-6))] = -sign * 0.34
        vectors["v(outp)"] = 0.5 + differential / 2
        vectors["v(outn)"] = 0.5 - differential / 2
        path = channel_file(time, vectors)
        assert peak_mv(read_wrdata(path), 2.3e-6) == pytest.approx(340, rel=1e-6)


def test_latency_from_reference_crossing_to_gate_edge(channel_file):
    time, vectors = fold_train([(4e-6, True), (6e-6, False)])
    up_window = (time > 3.95e-6) & (time < 4.1e-6)
    down_window = (time > 5.97e-6) & (time < 6.1e-6)
    vectors["v(outp)"] = np.select([up_window, down_window], [0.70, 0.30], 0.5)
    vectors["v(outn)"] = np.select([up_window, down_window], [0.30, 0.70], 0.5)
    waves = read_wrdata(channel_file(time, vectors))
    latency = latencies_ns(waves, fold_events(waves))
    assert latency[0] == pytest.approx(50, abs=1.5)
    assert latency[1] == pytest.approx(30, abs=1.5)


def test_ramp_figures_count_only_after_autozero(channel_file):
    time, vectors = fold_train([(1e-6, True)] + [(3e-6 + k * 0.9e-6, True) for k in range(6)])
    vectors["v(outp)"] = np.where(time > 2.9e-6, 0.68, 0.5)
    vectors["v(outn)"] = np.where(time > 2.9e-6, 0.32, 0.5)
    figures = ramp_figures(channel_file(time, vectors))
    assert figures["folds"] == 6
    assert figures["up_folds"] == 6 and figures["down_folds"] == 0


def test_sine_span_and_folds_in_window(channel_file):
    ups = [(3e-6 + k * 0.2e-6, True) for k in range(4)]
    downs = [(4e-6 + k * 0.2e-6, False) for k in range(6)]
    late = [(9.9e-6, True)]
    time, vectors = fold_train(ups + downs + late, stop=12e-6)
    figures = sine_figures(channel_file(time, vectors), start=2.4e-6, period=7e-6)
    assert figures["folds"] == 10
    assert figures["span"] == 6
    assert figures["final_count"] == -2


def test_power_is_mean_supply_current_times_voltage(channel_file):
    time, vectors = fold_train([], stop=5e-6)
    vectors["i(vvdda)"] = np.where(time < 3.5e-6, -100e-6, -300e-6)
    waves = read_wrdata(channel_file(time, vectors))
    assert supply_power_uw(waves, 3e-6, 4e-6) == pytest.approx(1.8 * 200, rel=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read_wrdata(tmp_path / "absent.txt")


def test_garbled_line_fails():
    with pytest.raises(WaveformError, match="unparsed"):
        read_wrdata(CASES / "garbled_channel.txt")


def test_missing_vector_fails():
    with pytest.raises(WaveformError, match="no vector"):
        ramp_figures(CASES / "no_fold_valid.txt")


def test_run_ending_early_fails(channel_file):
    time, vectors = fold_train([(3e-6, True)], stop=5e-6)
    with pytest.raises(WaveformError, match="ends before"):
        sine_figures(channel_file(time, vectors), start=2.4e-6, period=50e-6)


def test_report_prints_figures_and_fails_on_missing_run(channel_file, tmp_path, capsys):
    time, vectors = fold_train([(3e-6, True), (4e-6, True)])
    beyond = ((time > 2.95e-6) & (time < 3.1e-6)) | ((time > 3.95e-6) & (time < 4.1e-6))
    vectors["v(outp)"] = np.where(beyond, 0.7, 0.5)
    vectors["v(outn)"] = np.where(beyond, 0.3, 0.5)
    path = channel_file(time, vectors)
    assert report("ramp", ramp_figures, [str(path.parent)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "folds = 2" in printed and "down_folds = 0" in printed
    assert report("ramp", ramp_figures, [str(tmp_path / "absent")]) == 1
