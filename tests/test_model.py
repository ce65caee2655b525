"""Tests of the model benches' measurements on inputs with known answers."""

import math
from pathlib import Path

import numpy as np
import pytest

from colfold.model_parameters import (BOLTZMANN, DeckError, bound, noise_corner, packet_charge_noise,
                                      packet_plates, packet_swing, parse_figures, read_rows, row_limits,
                                      settling, spice_value)
from colfold.model_run import EdgeError, ModelRun, read_edges, step_from_edges
from colfold.model_sndr import (RECORD, backlashes, choose_signs, die_errors, die_model, match_residual, matches)

CASES = Path(__file__).parent / "cases"
SLOPE = 0.975 / 6e-6
MIM = ("sky130_fd_pr__cap_mim_m3_1", 5.0, 5.0)
UNITS = {"step_match_g2": "%", "step_spread_g2": "mV", "cal_error_g2": "%", "comparator_delay": "ns"}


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


def test_settling_splits_dead_time_and_time_constant():
    # A dead time of 30 ns and a time constant of 20 ns reach 1 - 1/e at 50 ns and 1 - 1/e^3 at 90 ns
    dead, constant = settling({"tau_g2_ns": 50.0, "tail_g2_ns": 90.0}, 2)
    assert dead == pytest.approx(30e-9) and constant == pytest.approx(20e-9)
    assert settling({"tau_g8_ns": 20.0, "tail_g8_ns": 60.0}, 8) == (pytest.approx(0.0), pytest.approx(20e-9))


def test_settling_refuses_figures_that_no_step_gives():
    with pytest.raises(DeckError, match="are not the times"):
        settling({"tau_g8_ns": -1.0, "tail_g8_ns": 50.0}, 8)
    with pytest.raises(DeckError, match="are not the times"):
        settling({"tau_g2_ns": 60.0, "tail_g2_ns": 50.0}, 2)
    with pytest.raises(DeckError, match="no dead time"):
        settling({"tau_g2_ns": 20.0, "tail_g2_ns": 100.0}, 2)


def test_figures_skip_measure_lines():
    log = "g2 = 1.9998\nrest = 1.5e-04 from= 1.1e-06 to= 1.2e-06\nnoise_g2_uv = nan\n"
    figures = parse_figures(log)
    assert figures["g2"] == 1.9998 and "rest" not in figures


def test_rows_come_from_the_configuration_and_its_include():
    rows = read_rows(CASES / "model_rows.toml")
    limits = row_limits(rows, UNITS)
    assert limits["step_spread_g2"] == (297, 303)
    assert limits["comparator_delay"] == (None, 15)
    assert bound(limits, "step_spread_g2", -1) == 297 and bound(limits, "cal_error_g2", 1) == 0.004
    with pytest.raises(DeckError, match="no min"):
        bound(limits, "comparator_delay", -1)


def test_a_missing_row_fails_by_name():
    rows = read_rows(CASES / "model_rows.toml")
    with pytest.raises(DeckError, match="no row match_drift_g2, so the model has no limit"):
        row_limits(rows, dict(UNITS, match_drift_g2="%"))


def test_a_row_in_another_unit_fails():
    rows = read_rows(CASES / "model_rows.toml")
    with pytest.raises(DeckError, match="row step_spread_g2 is in 'mV', the model expects 'V'"):
        row_limits(rows, dict(UNITS, step_spread_g2="V"))


def test_a_missing_configuration_fails():
    with pytest.raises(DeckError, match="no such configuration"):
        read_rows(CASES / "no_such_rows.toml")


def test_spice_values_with_their_suffixes():
    assert spice_value("1.5f") == pytest.approx(1.5e-15)
    assert spice_value("5.9357e-16") == pytest.approx(5.9357e-16)
    assert spice_value("2meg") == pytest.approx(2e6)
    assert spice_value("10fF") == pytest.approx(1e-14)
    with pytest.raises(DeckError):
        spice_value("ten")


def test_packet_plates_of_a_small_netlist():
    plates = packet_plates((CASES / "model_packet.spice").read_text())
    assert plates["topa"]["capacitors"] == [MIM] and plates["topb"]["capacitors"] == [MIM]
    assert plates["topa"]["parasitic"] == pytest.approx(11.5e-15)
    assert plates["topb"]["parasitic"] == pytest.approx(13e-15)


def test_packet_charge_noise_by_hand():
    # Tops hold kT (50 + 11.5) fF and kT (50 + 13) fF, bottoms kT 50 fF each,
    # against a packet of 0.9 V on 100 fF.
    plates = packet_plates((CASES / "model_packet.spice").read_text())
    noise = packet_charge_noise(plates, {MIM: 50e-15}, 27.0, 0.9)
    thermal = BOLTZMANN * 300.15
    assert noise["charges"]["topa_top"] == pytest.approx(math.sqrt(thermal * 61.5e-15))
    assert noise["charges"]["topb_bottom"] == pytest.approx(math.sqrt(thermal * 50e-15))
    assert noise["total"] == pytest.approx(math.sqrt(thermal * 224.5e-15))
    assert noise["fraction"] == pytest.approx(math.sqrt(thermal * 224.5e-15) / 90e-15)
    assert 14e-18 < noise["charges"]["topa_bottom"] < 15e-18


def test_a_packet_without_its_capacitor_fails():
    with pytest.raises(DeckError, match="no MIM capacitor on topb"):
        packet_plates((CASES / "model_packet_no_plate.spice").read_text())
    with pytest.raises(DeckError, match="0 subcircuits named colfold_modulator"):
        packet_plates("* empty\n")


def test_packet_swing_of_the_bench_references():
    assert packet_swing() == pytest.approx(0.9)


def test_noise_corner_round_trip_and_by_hand():
    def ratio(corner, low=312.5, high=20e3, top=1e9):
        return math.sqrt((math.atan(top / corner) - math.atan(low / corner))
                         / (math.atan(high / corner) - math.atan(low / corner)))
    assert noise_corner(ratio(1.5e6)) == pytest.approx(1.5e6, rel=1e-6)
    # Far above the band and far below the top the power ratio is (pi/2) fc / (20 kHz - 312.5 Hz)
    assert noise_corner(10.0) == pytest.approx(100 * 19687.5 * 2 / math.pi, rel=0.02)
    with pytest.raises(ValueError, match="fits no first-order spectrum"):
        noise_corner(0.5)


def test_runs_cover_the_limit_and_both_sides_of_the_resolution():
    limits = {"step_match_g2": (-0.3, 0.3)}
    values = matches(limits)
    assert values[:2] == [0.3, -0.3]
    assert values[-4] == pytest.approx(1.1 * 100 * 2 / 16384) and values[-3] == -values[-4]
    assert values[-2] == pytest.approx(0.9 * 100 * 2 / 16384) and values[-1] == -values[-2]
    assert len(values) == 10


def test_backlash_runs_put_the_trip_levels_on_both_sides_of_the_step():
    assert backlashes({"backlash_g2": (-10, 10)}) == [10, -10, pytest.approx(-2)]
    assert backlashes({"backlash_g2": (-4, 6)}) == [6, -4, pytest.approx(-0.8)]


def test_drift_of_d_and_cal_error_take_opposite_signs():
    for match in (0.3, -0.011):
        signs = choose_signs(match)
        residual = 1 if match > 0 else -1
        assert signs["match_drift_g2"] == residual and signs["cal_error_g2"] == -residual
        assert signs["drift_offset_g2"] == residual and signs["step_spread_g2"] == 1


def test_die_model_puts_each_error_at_its_limit():
    limits = {"step_match_g2": (-0.3, 0.3), "step_spread_g2": (297, 303), "backlash_g2": (-10, 10),
              "trip_difference_g2": (-12, 12), "cal_error_g2": (-0.004, 0.004), "match_drift_g2": (-0.004, 0.004),
              "drift_offset_g2": (-1, 1), "noise_g2": (None, 50), "comparator_delay": (None, 15)}
    errors = die_errors(limits, -0.1, 10)
    assert errors["cal_error_g2"] == 0.004 and errors["match_drift_g2"] == -0.004
    assert errors["step_match_g2"] == -0.1 and errors["backlash_g2"] == 10
    model = die_model({"gain2": 2.0, "tau": 5e-8}, errors, limits, 3e-4)
    assert model["step_up"] - model["step_down"] == pytest.approx(-0.001 * 0.303)
    assert (model["step_up"] + model["step_down"]) / 2 == pytest.approx(0.303)
    assert (model["trip_up"] + model["trip_down"]) / 2 == pytest.approx(0.313)
    assert model["trip_up"] - model["trip_down"] == pytest.approx(0.012)
    assert model["cal_error"] == pytest.approx(0.00004 * 0.303)
    assert model["match_drift"] == pytest.approx(-0.00004 * 0.303 / RECORD)
    assert model["drift"] == pytest.approx(-1e-3 / RECORD)
    assert model["packet_noise"] == pytest.approx(3e-4 * 0.303)
    assert model["delay"] == pytest.approx(15e-9) and model["noise"] == pytest.approx(50e-6)


def test_match_residual_of_a_known_record(tmp_path):
    # d_cal = 0.3 V / 1000; d is 0.3 mV at release and drifts 1 mV/s, so the
    # record ends 4 us x 1 mV/s = 4 uV above the found d, 0.001333 % of 0.3 V.
    (tmp_path / "fold.rec").write_text("clock 2e-08\nzero 0.0\ncal 1000 down\nfold 100 1 up\n")
    timing = {"az_release_s": 0.0, "az_open_s": 1e-3, "stop_s": 4e-3}
    run = ModelRun("known", tmp_path, timing)
    model = {"step_up": 0.30015, "step_down": 0.29985, "match_drift": 1e-3}
    assert match_residual(run, model) == pytest.approx(100 * 4e-6 / 0.3, rel=1e-6)
    (tmp_path / "fold.rec").write_text("clock 2e-08\nzero 0.0\ncal none\nfold 100 1 up\n")
    assert match_residual(run, model) == pytest.approx(100 * 0.304e-3 / 0.3, rel=1e-6)
