"""Model SNDR bench: a full-scale 5 kHz sine at gain 2 on the worst mismatch sample."""

import itertools
import sys

import numpy as np

from . import reconstruct
from .model_parameters import (DeckError, environment, mismatch_decks, nominal_decks, parameters,
                               print_parameters, progress, run_decks)
from .model_run import run_models
from .waveform import WaveformError

GAIN = 2
AMPLITUDE = 3.6
FREQUENCY = 5e3
PERIODS = 16
POINTS = 4096
START_DELAY = 100e-9
SEEDS = range(1, 31)
NOMINAL = 0.3

# Mismatch errors, each |mean| + 3 sigma over the samples, in mV
ERRORS = ["match", "step", "backlash", "trip_difference"]


def sample_errors(figures: dict) -> dict:
    """The four errors of one packet sample, in mV."""
    up, down = figures["step_up_g2_mv"], figures["step_down_g2_mv"]
    trip_up, trip_down = figures["threshold_up_g2_mv"], figures["threshold_down_g2_mv"]
    step = (up + down) / 2
    return {
        "match": up - down,
        "step": step - 1e3 * NOMINAL,
        "backlash": (trip_up + trip_down) / 2 - step,
        "trip_difference": trip_up - trip_down,
    }


def worst_errors(samples: list[dict]) -> dict:
    """|mean| + 3 sigma of each error over the samples, sigma with one degree of freedom taken."""
    if len(samples) < 2:
        raise DeckError(f"{len(samples)} mismatch samples, too few for a sigma")
    worst = {}
    for name in ERRORS:
        values = np.array([sample[name] for sample in samples])
        worst[name] = float(abs(np.mean(values)) + 3 * np.std(values, ddof=1))
    return worst


def signed_model(base: dict, worst: dict, signs: dict) -> dict:
    """Model parameters with each worst error put in with its sign, in V."""
    step = NOMINAL + signs["step"] * worst["step"] * 1e-3
    trip = step + signs["backlash"] * worst["backlash"] * 1e-3
    model = dict(base)
    model["step_up"] = step + signs["match"] * worst["match"] * 0.5e-3
    model["step_down"] = step - signs["match"] * worst["match"] * 0.5e-3
    model["trip_up"] = trip + signs["trip_difference"] * worst["trip_difference"] * 0.5e-3
    model["trip_down"] = trip - signs["trip_difference"] * worst["trip_difference"] * 0.5e-3
    return model


def figures_of(run, model: dict) -> dict:
    """SNDR figures of one model run, rebuilt on 4096 points over the 16 periods."""
    record = reconstruct.read_record(run.record)
    origin = run.timing["stamp_origin_s"]
    start = run.timing["start_s"] - origin
    opened = run.timing["az_open_s"] - origin
    length = PERIODS / FREQUENCY
    rate = POINTS / length
    times = start + np.arange(POINTS) / rate
    rebuilt = reconstruct.rebuild(record, times, GAIN, opened=opened)
    calibrated = reconstruct.rebuild(record, times, GAIN, step=(model["step_up"] + model["step_down"]) / 2,
                                     trip_up=model["trip_up"], trip_down=model["trip_down"], opened=opened)
    return {
        "sndr_db": reconstruct.sndr_db(rebuilt, rate),
        "sndr_drift_fit_db": reconstruct.sndr_drift_fit_db(rebuilt, rate),
        "sndr_calibrated_db": reconstruct.sndr_db(calibrated, rate),
    }


def ideal_sndr_db(run) -> float:
    """SNDR of the ideal fold train of the same input, through the same code."""
    origin = run.timing["stamp_origin_s"]
    start = run.timing["start_s"] - origin
    opened = run.timing["az_open_s"] - origin
    length = PERIODS / FREQUENCY
    rate = POINTS / length

    def signal(when):
        when = np.asarray(when, dtype=float)
        return np.where(when >= start, AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * (when - start)), 0.0)

    record = reconstruct.ideal_record(signal, run.timing["stop_s"] - origin, GAIN)
    times = start + np.arange(POINTS) / rate
    return reconstruct.sndr_db(reconstruct.rebuild(record, times, GAIN, opened=opened), rate)


def main(argv=None) -> int:
    try:
        header, netlist, folder = environment()

        # Run the block decks and the range-2 packet samples, the long drift first
        decks = nominal_decks(header, netlist, ["drift", "packet", "noise", "comparator", "gain"])
        decks += mismatch_decks(header, netlist, folder, SEEDS)
        results = run_decks(decks, folder)
        base = parameters(results)[GAIN]
        samples = [sample_errors(results[f"packet_g2_seed{seed}"]["figures"]) for seed in SEEDS]
        worst = worst_errors(samples)
        for name in ERRORS:
            progress(f"{name}: |mean| + 3 sigma {worst[name]:.4f} mV")

        # Run the model at both signs of every error
        stimulus = {"range": GAIN, "amplitude": AMPLITUDE, "frequency": FREQUENCY, "periods": PERIODS,
                    "start_delay": START_DELAY}
        choices = [dict(zip(ERRORS, signs)) for signs in itertools.product((1, -1), repeat=len(ERRORS))]
        jobs = [("model_sine_" + "".join("p" if choice[name] > 0 else "m" for name in ERRORS),
                 signed_model(base, worst, choice), stimulus) for choice in choices]
        runs = run_models(jobs, folder)

        # Keep the worst
        results_by_job = {}
        for (name, model, _), choice in zip(jobs, choices):
            run = runs[name]
            if run.timing["overload"] != 0:
                raise DeckError(f"{name}: the sequencer raised overload")
            results_by_job[name] = (figures_of(run, model), model, choice, run)
            progress(f"{name}: sndr_db {results_by_job[name][0]['sndr_db']:.3f}")
        name = min(results_by_job, key=lambda key: results_by_job[key][0]["sndr_db"])
        figures, model, choice, run = results_by_job[name]
        ideal = ideal_sndr_db(run)
    except (DeckError, WaveformError, reconstruct.RecordError, ValueError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        return 1

    # Print the figures, the errors with their signs and the parameters
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"ideal_sndr_db = {ideal:.6g}")
    print(f"folds = {int(run.timing['folds'])}")
    for key in ERRORS:
        print(f"mismatch_{key}_mv = {worst[key]:.6g}")
        print(f"mismatch_{key}_sign = {choice[key]}")
    print_parameters(model)
    return 0


if __name__ == "__main__":
    sys.exit(main())
