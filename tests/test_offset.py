"""Tests of the OTA offset summary."""

import statistics

import pytest

from colfold.offset import OffsetError, summarise, worst


def write_samples(folder, corner, pairs):
    for index, (before, after) in enumerate(pairs, start=1):
        sample = folder / f"{corner}_sample_{index}"
        sample.mkdir(parents=True)
        lines = ["Doing analysis at TEMP = 27.0"]
        if before is not None:
            lines += [f"offset_before_mv = {before}", f"offset_after_mv = {after}"]
        else:
            lines += ["false operating point: output common mode 1.62 V before, 1.62 V after"]
        (sample / "run.log").write_text("\n".join(lines) + "\n")


def test_known_answer(tmp_path):
    write_samples(tmp_path, "tt", [(3.0, 0.01), (-1.0, -0.03), (1.0, 0.02)])
    result = summarise(tmp_path, "tt")
    assert result["samples"] == 3
    assert result["before_mv"] == pytest.approx(1.0 + 3 * 2.0)
    assert result["after_mv"] == pytest.approx(abs(0.0) + 3 * statistics.stdev([0.01, -0.03, 0.02]))


def test_order_does_not_matter():
    assert worst([5.0, -1.0, 2.0]) == pytest.approx(worst([2.0, -1.0, 5.0]))
    assert worst([-5.0, 1.0, -2.0]) == pytest.approx(worst([5.0, -1.0, 2.0]))


def test_samples_without_figures_are_counted_apart(tmp_path):
    write_samples(tmp_path, "ss_cold", [(2.0, 0.0), (None, None), (4.0, 0.1)])
    result = summarise(tmp_path, "ss_cold")
    assert (result["samples"], result["runs"]) == (2, 3)


def test_garbled_figure_fails(tmp_path):
    write_samples(tmp_path, "tt", [(1.0, 0.0), ("1.2.3", 0.0)])
    with pytest.raises(OffsetError):
        summarise(tmp_path, "tt")


def test_missing_runs_fail(tmp_path):
    with pytest.raises(OffsetError):
        summarise(tmp_path, "tt")
    write_samples(tmp_path, "tt", [(1.0, 0.0)])
    with pytest.raises(OffsetError):
        summarise(tmp_path, "tt")
