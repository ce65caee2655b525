"""Tests of the model benches' measurements on inputs with known answers."""

from pathlib import Path

import numpy as np
import pytest

from colfold.model_parameters import (DeckError, parse_figures, range2_packet, sample_header, settling_tau,
                                      source_stepping)
from colfold.model_run import EdgeError, read_edges, step_from_edges
from colfold.model_sndr import signed_model, worst_errors

CASES = Path(__file__).parent / "cases"
SLOPE = 0.975 / 6e-6


def test_step_from_a_known_edge_train():
    times = 3e-6 + np.arange(6) * 0.3 / (2 * SLOPE)
    assert step_from_edges(times, SLOPE, 2) == pytest.approx(0.3, rel=1e-9)


def test_step_doubles_when_the_slope_is_read_twice_too_high():
    times = 3e-6 + np.arange(6) * 0.3 / (2 * SLOPE)
    assert step_from_edges(times, 2 * SLOPE, 2) == pytest.approx(0.6, rel=1e-9)


def test_edges_before_the_ramp_are_left_out():
    times = np.concatenate([[2.3e-6], 3e-6 + np.arange(6) * 0.3 / (2 * SLOPE)])
    assert step_from_edges(times, SLOPE, 2, after=2.4e-6) == pytest.approx(0.3, rel=1e-9)


def test_a_missing_fold_fails_as_garbled():
    times = np.delete(3e-6 + np.arange(6) * 0.3 / (2 * SLOPE), 3)
    with pytest.raises(EdgeError, match="garbled"):
        step_from_edges(times, SLOPE, 2)


def test_too_few_edges_fail():
    with pytest.raises(EdgeError, match="fewer than 3"):
        step_from_edges([3e-6, 4e-6], SLOPE, 2)


def test_edge_list_of_the_model_ramp():
    edges = read_edges(CASES / "model_edges_ramp_g2.txt")
    assert edges["up"].size == 6 and edges["down"].size == 1
    assert step_from_edges(edges["up"], SLOPE, 2) == pytest.approx(0.3, rel=1e-5)


def test_garbled_and_missing_edge_lists_fail():
    with pytest.raises(EdgeError, match="expected 'up TIME'"):
        read_edges(CASES / "model_edges_garbled.txt")
    with pytest.raises(EdgeError, match="no such edge list"):
        read_edges(CASES / "no_such_edges.txt")


def test_settling_time_constant_of_an_exponential():
    time = np.arange(0, 400e-9, 0.5e-9)
    connect = 100e-9
    output = np.where(time < connect, 0.3, 0.3 * np.exp(-(time - connect) / 40e-9))
    assert settling_tau(time, output, connect, 0.3, 0.0) == pytest.approx(40e-9, rel=1e-3)


def test_range2_packet_keeps_no_range8_node():
    lines = range2_packet()
    netlist = "\n".join(lines[:lines.index(".control")]).lower()
    saved = [line for line in lines if line.startswith("save ")]
    assert "xg8" not in netlist and "g8_" not in netlist and "vin8" not in netlist
    assert len(saved) == 1 and "g8" not in saved[0]
    assert "foreach g 2" in lines and "Xg2" in netlist.replace("xg2", "Xg2")


def test_sample_header_sets_mismatch_and_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = sample_header(header, 17, tmp_path).read_text()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=17" in text
    with pytest.raises(DeckError, match="MC_MM_SWITCH"):
        sample_header(CASES / "model_header_no_seed.spice", 3, tmp_path)


def test_figures_skip_measure_lines():
    log = "g2 = 1.9998\nrest = 1.5e-04 from= 1.1e-06 to= 1.2e-06\nnoise_g2_uv = nan\n"
    figures = parse_figures(log)
    assert figures["g2"] == 1.9998 and "rest" not in figures


def test_worst_errors_and_their_signs():
    samples = [{"match": value, "step": 1.0, "backlash": 0.0, "trip_difference": -value} for value in (-1, 0, 1)]
    worst = worst_errors(samples)
    assert worst["match"] == pytest.approx(3.0)
    assert worst["step"] == pytest.approx(1.0)
    base = {"gain2": 2.0, "tau": 5e-8}
    model = signed_model(base, worst, {"match": 1, "step": -1, "backlash": 1, "trip_difference": -1})
    assert model["step_up"] - model["step_down"] == pytest.approx(3e-3)
    assert (model["step_up"] + model["step_down"]) / 2 == pytest.approx(0.299)
    assert model["trip_up"] - model["trip_down"] == pytest.approx(-3e-3)
    assert model["gain2"] == 2.0


def test_source_stepping_rewrites_the_one_option_line():
    text = "title\n.options klu\n.options noopiter\n.end\n"
    assert source_stepping(text) == "title\n.options klu\n.options noopiter gminsteps=0\n.end\n"


def test_source_stepping_refuses_a_changed_deck():
    with pytest.raises(DeckError):
        source_stepping("title\n.options klu\n.end\n")
    with pytest.raises(DeckError):
        source_stepping("title\n.options noopiter\n.options noopiter\n.end\n")
