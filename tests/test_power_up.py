"""Tests of the power-up offset summary."""

import statistics

import pytest

from colfold.offset import OffsetError
from colfold.power_up import main, summarise


def write_sample(folder, corner, index, figures):
    sample = folder / f"{corner}_sample_{index}"
    sample.mkdir(parents=True)
    lines = ["Doing analysis at TEMP = 27.0"]
    for (gain, hold), value in figures.items():
        lines.append(f"common_g{gain}_hold{hold}_mv = 5.0")
        if value is None:
            lines.append(f"no_trip_g{gain}_hold{hold} = 1")
        else:
            lines.append(f"vos_g{gain}_hold{hold}_mv = {value}")
    (sample / "run.log").write_text("\n".join(lines) + "\n")


def write_corner(folder, corner, offsets_by_hold):
    """offsets_by_hold maps a hold to the offsets of each sample, the same in both ranges."""
    count = len(next(iter(offsets_by_hold.values())))
    for index in range(count):
        figures = {}
        for hold, offsets in offsets_by_hold.items():
            for gain in (2, 8):
                figures[(gain, hold)] = offsets[index]
        write_sample(folder, corner, index + 1, figures)


def test_known_answer(tmp_path):
    write_corner(tmp_path, "tt", {2: [4.0, -2.0, 1.0], 4: [0.1, -0.1, 0.0]})
    result = summarise(tmp_path, "tt")
    assert result[(2, 2)]["offset_mv"] == pytest.approx(1.0 + 3 * statistics.stdev([4.0, -2.0, 1.0]))
    assert result[(8, 4)]["offset_mv"] == pytest.approx(3 * 0.1)
    assert result[(2, 4)]["no_trip"] == 0


def test_least_hold_meets_every_corner(tmp_path, capsys):
    write_corner(tmp_path, "tt", {2: [0.1, -0.1, 0.0], 4: [0.1, -0.1, 0.0], 6: [0.1, -0.1, 0.0]})
    write_corner(tmp_path, "ss_cold", {2: [5.0, -5.0, 0.0], 4: [0.2, -0.2, 0.0], 6: [0.1, -0.1, 0.0]})
    assert main([str(tmp_path)]) == 0
    assert "at ss_cold, tt: 4 us" in capsys.readouterr().out


def test_missing_trip_fails_its_hold(tmp_path, capsys):
    write_corner(tmp_path, "tt", {2: [None, 0.1, 0.0], 4: [0.1, -0.1, 0.0]})
    result = summarise(tmp_path, "tt")
    assert result[(2, 2)]["no_trip"] == 1
    assert main([str(tmp_path)]) == 0
    assert "tt: 4 us" in capsys.readouterr().out


def test_no_hold_meets(tmp_path, capsys):
    write_corner(tmp_path, "tt", {2: [5.0, -5.0, 0.0], 4: [4.0, -4.0, 0.0]})
    assert main([str(tmp_path)]) == 1
    assert "No hold run meets" in capsys.readouterr().out


def test_garbled_figure_fails(tmp_path, capsys):
    write_corner(tmp_path, "tt", {2: [0.1, "1.2.3"]})
    assert main([str(tmp_path)]) == 1
    assert "unreadable figure" in capsys.readouterr().err


def test_missing_range_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, {(2, 4): 0.1})
    with pytest.raises(OffsetError, match="range 8 has no figure"):
        summarise(tmp_path, "tt")


def test_missing_hold_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, {(2, 4): 0.1, (8, 4): 0.1})
    write_sample(tmp_path, "tt", 2, {(2, 6): 0.1, (8, 6): 0.1})
    with pytest.raises(OffsetError, match="lacks the hold"):
        summarise(tmp_path, "tt")


def test_empty_run_fails(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
    assert "no sample runs" in capsys.readouterr().err
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_1" / "run.log").write_text("ngspice crashed\n")
    assert main([str(tmp_path)]) == 1
    assert "no power-up figures" in capsys.readouterr().err


def test_corners_with_different_holds_fail(tmp_path, capsys):
    write_corner(tmp_path, "tt", {2: [0.1, -0.1], 4: [0.1, -0.1]})
    write_corner(tmp_path, "ff_hot", {2: [0.1, -0.1], 3: [0.1, -0.1]})
    assert main([str(tmp_path)]) == 1
    assert "different holds" in capsys.readouterr().err
