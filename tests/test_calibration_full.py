"""Tests of the full calibration run's reading."""

import pytest

from colfold.calibration_full import implied_difference_pct, sample_header
from colfold.model_parameters import DeckError


def test_down_spans_give_a_positive_difference():
    assert implied_difference_pct(500, up=False) == pytest.approx(0.2)


def test_up_spans_give_a_negative_difference():
    assert implied_difference_pct(250, up=True) == pytest.approx(-0.4)


def test_larger_count_gives_smaller_difference():
    assert abs(implied_difference_pct(1000, up=False)) < abs(implied_difference_pct(100, up=False))


def test_zero_count_fails():
    with pytest.raises(ValueError):
        implied_difference_pct(0, up=False)


def test_header_gets_mismatch_and_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param MC_MM_SWITCH=0\n.option seed=1\n")
    text = sample_header(header, 18, tmp_path).read_text()
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=18" in text


def test_header_without_seed_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param MC_MM_SWITCH=0\n")
    with pytest.raises(DeckError):
        sample_header(header, 18, tmp_path)
