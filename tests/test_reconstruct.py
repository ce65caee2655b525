"""Tests of the fold record and the reconstruction on fold trains with known answers."""

from pathlib import Path

import numpy as np
import pytest

from colfold.reconstruct import (STAMP_PERIOD, Calibration, Fold, Record, RecordError, Wrap, fold_levels,
                                 fold_times, ideal_record, main, read_record, rebuild, sndr_db, sndr_drift_fit_db,
                                 write_record)

CASES = Path(__file__).parent / "cases"
FREQUENCY = 5e3
PERIODS = 16
POINTS = 4096
DURATION = PERIODS / FREQUENCY
RATE = POINTS / DURATION
TIMES = np.arange(POINTS) / RATE
FULL_SCALE = 3.6


def sine(amplitude):
    return lambda t: amplitude * np.sin(2 * np.pi * FREQUENCY * t)


def train(amplitude, **levels):
    """The ideal record of 16 periods at gain 2, a little beyond the last period."""
    return ideal_record(sine(amplitude), DURATION + 1e-6, 2, **levels)


def rms_error_mv(rebuilt, amplitude):
    return float(1e3 * np.sqrt(np.mean((rebuilt - sine(amplitude)(TIMES)) ** 2)))


@pytest.fixture(scope="module")
def full_scale():
    """Full scale with the peak a hair short of the top fold level."""
    amplitude = FULL_SCALE * (1 - 1e-6)
    return amplitude, train(amplitude)


# Known answers of the ideal train

@pytest.mark.parametrize("amplitude, least, most", [
    (FULL_SCALE * (1 - 1e-6), 75 - 3, 78 + 3),
    (FULL_SCALE / 2 * (1 - 1e-6), 62 - 3, 68 + 3),
])
def test_ideal_train_gives_the_budget_sndr(amplitude, least, most):
    record = train(amplitude)
    figure = sndr_db(rebuild(record, TIMES, 2), RATE)
    print(f"ideal train, {2 * amplitude:.4f} Vpp, {len(record.folds)} folds: SNDR {figure:.2f} dB")
    assert least <= figure <= most


def test_peak_on_a_fold_level_folds_there():
    # A peak that reaches the top level folds on it, so the spline passes through the peak
    amplitude = FULL_SCALE * (1 + 1e-6)
    record = train(amplitude)
    figure = sndr_db(rebuild(record, TIMES, 2), RATE)
    print(f"ideal train, peak on the top fold level: {len(record.folds)} folds, SNDR {figure:.2f} dB")
    assert len(record.folds) == 96 * PERIODS
    assert figure > 84


def test_fold_levels_are_the_input_at_the_fold(full_scale):
    amplitude, record = full_scale
    times = fold_times(record)
    error = fold_levels(record, 2) - sine(amplitude)(times)
    slope = 2 * np.pi * FREQUENCY * amplitude
    print(f"largest level error {1e3 * np.max(np.abs(error)):.3f} mV against {1e3 * slope * 20e-9:.3f} mV"
          " of one clock")
    assert len(record.folds) == 92 * PERIODS
    assert np.all(np.abs(error) <= slope * 20e-9)


def test_levels_follow_count_direction_and_zero():
    record = Record(20e-9, 0.125, [Fold(10, 1, True), Fold(30, 2, True), Fold(50, 1, False), Fold(70, 0, False)])
    levels = fold_levels(record, 2, step=0.3, trip_up=0.33, trip_down=0.31)
    expected = 0.125 + np.array([0.33, 0.3 + 0.33, 2 * 0.3 - 0.31, 0.3 - 0.31]) / 2
    assert levels == pytest.approx(expected, abs=1e-12)


# Threshold unequal to step

@pytest.mark.parametrize("trip_up, trip_down", [(0.33, 0.31), (0.31, 0.33)])
def test_threshold_unlike_step_needs_its_own_levels(trip_up, trip_down):
    amplitude = FULL_SCALE * (1 - 1e-6)
    record = train(amplitude, trip_up=trip_up, trip_down=trip_down)
    times = fold_times(record)
    error = fold_levels(record, 2, trip_up=trip_up, trip_down=trip_down) - sine(amplitude)(times)
    assert np.all(np.abs(error) <= 2 * np.pi * FREQUENCY * amplitude * 20e-9)
    right = rebuild(record, TIMES, 2, trip_up=trip_up, trip_down=trip_down)
    nominal = rebuild(record, TIMES, 2)
    right_db, nominal_db = sndr_db(right, RATE), sndr_db(nominal, RATE)
    print(f"trips {trip_up} and {trip_down} V: {right_db:.2f} dB with them, {nominal_db:.2f} dB with 0.3 V")
    assert right_db > 72
    assert right_db - nominal_db > 10
    assert rms_error_mv(nominal, amplitude) > 5 * rms_error_mv(right, amplitude)


# Swapped direction and sign

def test_up_folds_read_as_down_move_the_error():
    amplitude = FULL_SCALE * (1 - 1e-6)
    record = train(amplitude, trip_up=0.33, trip_down=0.31)
    swapped = Record(record.clock, record.zero, [Fold(event.stamp, event.count, not event.up)
                                                 if isinstance(event, Fold) else event
                                                 for event in record.events])
    right = rms_error_mv(rebuild(record, TIMES, 2, trip_up=0.33, trip_down=0.31), amplitude)
    wrong = rms_error_mv(rebuild(swapped, TIMES, 2, trip_up=0.33, trip_down=0.31), amplitude)
    print(f"rms error {right:.2f} mV, with the directions swapped {wrong:.2f} mV")
    assert right < 2
    assert wrong > 10 * right


def test_levels_with_the_wrong_sign_move_the_error(full_scale):
    # SNDR cannot see a sign, so the error against the input is the figure
    amplitude, record = full_scale
    inverted = Record(record.clock, record.zero, [Fold(event.stamp, -event.count, not event.up)
                                                  if isinstance(event, Fold) else event
                                                  for event in record.events])
    right = rms_error_mv(rebuild(record, TIMES, 2), amplitude)
    wrong = rms_error_mv(rebuild(inverted, TIMES, 2), amplitude)
    print(f"rms error {right:.2f} mV, with the sign inverted {wrong:.1f} mV")
    assert right < 2
    assert wrong > 1000 * right


def test_direction_against_count_fails():
    with pytest.raises(RecordError, match=r"record_swapped_direction.txt:5: down fold leaves count 2"):
        read_record(CASES / "record_swapped_direction.txt")


def test_zero_shifts_every_level(full_scale):
    amplitude, record = full_scale
    shifted = Record(record.clock, 0.4, record.events)
    difference = rebuild(shifted, TIMES, 2) - rebuild(record, TIMES, 2)
    assert difference == pytest.approx(np.full(POINTS, 0.4), abs=1e-9)


# Stamp wraps

def test_stamps_unwrap_across_a_wrap():
    record = read_record(CASES / "record_wrap.txt")
    times = fold_times(record)
    stamps = np.array([16777000, 16777215, STAMP_PERIOD + 4, STAMP_PERIOD + 230])
    assert times == pytest.approx(stamps * 20e-9, rel=1e-15)


def test_missing_wrap_runs_time_backwards():
    record = read_record(CASES / "record_missing_wrap.txt")
    with pytest.raises(RecordError, match="wrap is missing"):
        fold_times(record)


def test_train_across_a_wrap_rebuilds_alike(full_scale):
    # Take the same train from a timer that started 80000 clocks before its rollover
    amplitude, record = full_scale
    offset = STAMP_PERIOD - 80000
    events = []
    wraps = 0
    for event in record.folds:
        stamp = event.stamp + offset
        while stamp // STAMP_PERIOD > wraps:
            events.append(Wrap())
            wraps += 1
        events.append(Fold(stamp % STAMP_PERIOD, event.count, event.up))
    late = Record(record.clock, record.zero, events)
    assert wraps == 1
    times = fold_times(late)
    assert np.all(np.diff(times) > 0)
    later = rebuild(late, TIMES + offset * record.clock, 2)
    assert later == pytest.approx(rebuild(record, TIMES, 2), abs=1e-9)

    # Drop the wrap
    unwrapped = Record(late.clock, late.zero, late.folds)
    with pytest.raises(RecordError, match="wrap is missing"):
        fold_times(unwrapped)


def test_ideal_record_writes_wraps():
    signal = lambda t: 0.4 * np.sin(2 * np.pi * 20 * t)
    record = ideal_record(signal, 0.36, 2, oversample=1)
    wraps = [index for index, event in enumerate(record.events) if isinstance(event, Wrap)]
    times = fold_times(record)
    print(f"slow sine over 0.36 s: {len(record.folds)} folds, a wrap after fold {wraps[0]}")
    assert len(wraps) == 1 and 0 < wraps[0] < len(record.events) - 1
    assert np.all(np.diff(times) > 0)
    assert np.all(np.abs(fold_levels(record, 2) - signal(times)) < 2e-6)


# SNDR

@pytest.mark.parametrize("first, second", [(1.0, 0.1), (0.1, 1.0)])
def test_sndr_takes_the_largest_bin_in_either_order(first, second):
    samples = first * np.sin(2 * np.pi * 16 * np.arange(POINTS) / POINTS) \
        + second * np.sin(2 * np.pi * 40 * np.arange(POINTS) / POINTS)
    assert sndr_db(samples, RATE) == pytest.approx(20.0, abs=1e-9)


def test_sndr_ignores_dc_and_bins_beyond_the_band():
    index = np.arange(POINTS)
    samples = 0.7 + np.sin(2 * np.pi * 16 * index / POINTS) + 0.1 * np.sin(2 * np.pi * 40 * index / POINTS) \
        + 0.5 * np.sin(2 * np.pi * 100 * index / POINTS)
    assert sndr_db(samples, RATE) == pytest.approx(20.0, abs=1e-9)
    assert sndr_db(samples, RATE, band=40e3) == pytest.approx(10 * np.log10(1 / (0.01 + 0.25)), abs=1e-9)


def test_drift_fit_removes_a_line_and_leaves_the_sine():
    samples = np.sin(2 * np.pi * 16 * np.arange(POINTS) / POINTS) + 0.01 * np.sin(
        2 * np.pi * 40 * np.arange(POINTS) / POINTS)
    drifting = samples + np.linspace(0, 0.1, POINTS)
    plain, fitted = sndr_db(drifting, RATE), sndr_drift_fit_db(drifting, RATE)
    print(f"sine with drift: {plain:.2f} dB, drift fitted {fitted:.2f} dB")
    assert plain < 30
    assert fitted == pytest.approx(40.0, abs=0.01)


def test_sndr_refuses_bad_samples():
    with pytest.raises(ValueError, match="constant"):
        sndr_db(np.ones(POINTS), RATE)
    with pytest.raises(ValueError, match="not finite"):
        sndr_db(np.full(POINTS, np.nan), RATE)


# Step calibration

@pytest.mark.parametrize("name, calibration, up_step, down_step", [
    ("record_cal_down.txt", Calibration(50, False), 0.303, 0.297),
    ("record_cal_up.txt", Calibration(40, True), 0.29625, 0.30375),
])
def test_cal_line_sets_the_up_and_down_steps(name, calibration, up_step, down_step):
    record = read_record(CASES / name)
    assert record.calibration == calibration
    expected = 0.125 + np.array([0.3, up_step + 0.3, 2 * up_step - 0.3, 2 * up_step - down_step - 0.3]) / 2
    assert fold_levels(record, 2) == pytest.approx(expected, abs=1e-12)
    nominal = 0.125 + np.array([0.3, 0.6, 0.3, 0.0]) / 2
    assert fold_levels(record, 2, ignore_calibration=True) == pytest.approx(nominal, abs=1e-12)


def test_cal_none_keeps_equal_steps():
    record = read_record(CASES / "record_cal_none.txt")
    assert record.calibration == Calibration(None)
    assert fold_levels(record, 2) == pytest.approx(0.125 + np.array([0.3, 0.6, 0.3, 0.0]) / 2, abs=1e-12)


def test_equal_trips_and_steps_give_count_times_step():
    record = read_record(CASES / "record_cal_none.txt")
    counts = np.array([fold.count for fold in record.folds])
    levels = fold_levels(record, 8, step=0.29, trip_up=0.29, trip_down=0.29)
    assert levels == pytest.approx(0.125 + counts * 0.29 / 8, abs=1e-12)


@pytest.mark.parametrize("pairs, up", [(400, False), (400, True)])
def test_train_with_unequal_steps_is_rebuilt_with_its_cal_line(pairs, up):
    # d = s / K for spans on down trips, -s / K on up trips
    amplitude = FULL_SCALE * (1 - 1e-6)
    calibration = Calibration(pairs, up)
    match = calibration.match(0.3)
    record = train(amplitude, match=match)
    record.calibration = calibration
    times = fold_times(record)
    error = fold_levels(record, 2) - sine(amplitude)(times)
    assert np.all(np.abs(error) <= 2 * np.pi * FREQUENCY * amplitude * 20e-9)
    right = rms_error_mv(rebuild(record, TIMES, 2), amplitude)
    wrong = rms_error_mv(rebuild(record, TIMES, 2, ignore_calibration=True), amplitude)
    figure = sndr_db(rebuild(record, TIMES, 2), RATE)
    print(f"{calibration.line()}, d {1e3 * match:+.3f} mV: rms error {right:.3f} mV with the cal line,"
          f" {wrong:.1f} mV without it, SNDR {figure:.2f} dB")
    assert right < 2
    assert figure > 72
    assert wrong > 100 * right


def test_cal_line_survives_writing_and_reading(tmp_path):
    record = read_record(CASES / "record_cal_up.txt")
    path = tmp_path / "record.txt"
    write_record(record, path)
    again = read_record(path)
    assert again.calibration == Calibration(40, True)
    assert again.events == record.events


@pytest.mark.parametrize("name, message", [
    ("record_cal_garbled.txt", r"record_cal_garbled.txt:3: calibration count '4l2' is not a whole number"),
    ("record_cal_direction.txt", r"record_cal_direction.txt:3: 'cal' takes a count and up or down, or none"),
    ("record_cal_range.txt", r"record_cal_range.txt:3: calibration count 131072 is outside 1 to 131071"),
    ("record_cal_zero_count.txt", r"record_cal_zero_count.txt:3: calibration count 0 is outside 1 to 131071"),
    ("record_cal_after_fold.txt", r"record_cal_after_fold.txt:4: a 'cal' line after the first fold"),
    ("record_cal_second.txt", r"record_cal_second.txt:4: a second 'cal' line"),
    ("record_cal_before_zero.txt", r"record_cal_before_zero.txt:2: a 'cal' line before the zero line"),
])
def test_bad_cal_line_fails_with_file_line_and_reason(name, message):
    with pytest.raises(RecordError, match=message):
        read_record(CASES / name)


def test_command_line_takes_or_ignores_the_cal_line(tmp_path, capsys):
    out = tmp_path / "rebuilt.txt"
    assert main([str(CASES / "record_cal_down.txt"), "--gain", "2", "--points", "4", "--out", str(out)]) == 0
    assert np.loadtxt(out)[-1, 1] == pytest.approx(0.125 + 0.009 / 2, abs=1e-12)
    assert "cal 50 down, d +6 mV" in capsys.readouterr().err
    assert main([str(CASES / "record_cal_down.txt"), "--gain", "2", "--points", "4", "--ignore-cal",
                 "--out", str(out)]) == 0
    assert np.loadtxt(out)[-1, 1] == pytest.approx(0.125, abs=1e-12)
    assert "cal 50 down, ignored" in capsys.readouterr().err

    failed = tmp_path / "failed.txt"
    assert main([str(CASES / "record_cal_after_fold.txt"), "--gain", "2", "--out", str(failed)]) == 1
    assert "record_cal_after_fold.txt:4" in capsys.readouterr().err
    assert not failed.exists()


# Record files

def test_write_and_read_give_the_same_record(tmp_path, full_scale):
    _, record = full_scale
    path = tmp_path / "record.txt"
    write_record(record, path)
    again = read_record(path)
    assert (again.clock, again.zero) == (record.clock, record.zero)
    assert again.events == record.events


def test_inline_comments_are_read():
    record = read_record(CASES / "record_inline_comments.txt")
    assert (record.clock, record.zero) == (2e-8, 0.125)
    assert record.events == [Fold(123456, 1, True), Wrap(), Fold(100, 0, False)]


def test_bad_record_is_not_written_and_loses_nothing(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("kept\n")
    with pytest.raises(RecordError, match="stamp 16777216"):
        write_record(Record(20e-9, 0.0, [Fold(STAMP_PERIOD, 1, True)]), path)
    assert path.read_text() == "kept\n"


@pytest.mark.parametrize("name, message", [
    ("record_empty.txt", "record_empty.txt: no 'clock' line"),
    ("record_no_clock.txt", "record_no_clock.txt: no 'clock' line"),
    ("record_no_zero.txt", r"record_no_zero.txt:2: a fold before the clock and zero lines"),
    ("record_garbled_stamp.txt", r"record_garbled_stamp.txt:4: stamp '12O45' is not a number"),
    ("record_garbled_clock.txt", r"record_garbled_clock.txt:1: clock '20ns' is not a number"),
    ("record_stamp_range.txt", r"record_stamp_range.txt:3: stamp 16777216 is outside 0 to 16777215"),
    ("record_unknown_line.txt", r"record_unknown_line.txt:4: unknown line 'hold 1300'"),
])
def test_bad_record_fails_with_file_line_and_reason(name, message):
    with pytest.raises(RecordError, match=message):
        read_record(CASES / name)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="no such record file"):
        read_record(tmp_path / "absent.txt")


# Command line

def test_command_line_writes_samples_and_fails_cleanly(tmp_path, capsys):
    out = tmp_path / "rebuilt.txt"
    assert main([str(CASES / "record_wrap.txt"), "--gain", "2", "--points", "11", "--out", str(out)]) == 0
    rows = np.loadtxt(out)
    assert rows.shape == (11, 2)
    assert rows[0] == pytest.approx([16777000 * 20e-9, 0.125 + 0.15], rel=1e-12)
    assert "wrote 11 samples" in capsys.readouterr().err

    failed = tmp_path / "failed.txt"
    assert main([str(CASES / "record_missing_wrap.txt"), "--gain", "2", "--out", str(failed)]) == 1
    assert "wrap is missing" in capsys.readouterr().err
    assert not failed.exists()
