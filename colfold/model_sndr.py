"""Model SNDR bench: a full-scale 5 kHz sine at gain 2, each error at the limit of the row that holds it."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import reconstruct
from .model_parameters import (CONFIG, DeckError, bound, capacitor_deck, corner_temperature, environment,
                               nominal_decks, packet_charge_noise, packet_plates, packet_swing, parameters,
                               print_parameters, progress, read_rows, row_limits, run_decks)
from .model_run import ModelRun, run_models

GAIN = 2
AMPLITUDE = 3.6
FREQUENCY = 5e3
PERIODS = 16
POINTS = 4096
START_DELAY = 100e-9
NOMINAL = 0.3
RECORD = PERIODS / FREQUENCY

# Calibration: K_max = 2^(13 + CAL_LIMIT) pairs bound the whole walk
CAL_LIMIT = 1
PAIRS = 1 << (13 + CAL_LIMIT)

# Up/down differences of the runs, % of step, each with both signs
# The first is the specification's limit, and the last two lie just above and
# just under the calibration's resolution, 2 s / K_max, above which a partial
# and a full span always fit in K_max pairs.
MIDDLE_MATCHES = [0.1, 0.03]
ABOVE_RESOLUTION = 1.1
UNDER_RESOLUTION = 0.9

# Backlash of the runs, as fractions of the row's limit on each side
# Each d runs with the trip levels above the step and below it. Below it, the
# walk's extra packet lands the output past the other comparator's level, by
# up to 20 mV at the limit. At a fifth of the limit, near the nominal die, the
# landing is a few millivolts, where the output noise makes that comparator
# read high and low in turn.
BACKLASHES = [1.0, -1.0, -0.2]

# Rows whose limits the model takes, with their units
ROWS = {
    "step_match_g2": "%",
    "step_spread_g2": "mV",
    "backlash_g2": "mV",
    "trip_difference_g2": "mV",
    "cal_error_g2": "%",
    "match_drift_g2": "%",
    "drift_offset_g2": "mV",
    "noise_g2": "uV",
    "comparator_delay": "ns",
}


def matches(limits: dict) -> list[float]:
    """Up/down differences of the runs, % of step, both signs of each."""
    values = [bound(limits, "step_match_g2", 1), bound(limits, "step_match_g2", -1)]
    resolution = 100 * 2 / PAIRS
    for magnitude in MIDDLE_MATCHES + [ABOVE_RESOLUTION * resolution, UNDER_RESOLUTION * resolution]:
        values += [magnitude, -magnitude]
    return values


def backlashes(limits: dict) -> list[float]:
    """Backlash of the runs, mV, at the row's limit on both sides and at a fifth of it below the step."""
    return [abs(fraction) * bound(limits, "backlash_g2", 1 if fraction > 0 else -1) for fraction in BACKLASHES]


def choose_signs(match: float) -> dict:
    """The sign of every other error that hurts most beside an up/down difference.

    After the calibration the record keeps the residual d(t) - d_cal. The walk
    measures d + cal_error over its span, and d then drifts until the record
    ends, so the residual grows as match_drift x (t - t_walk) - cal_error:
    the drift of d and cal_error hurt most with opposite signs. The walk's K
    is s / |d| for the die's step s, while the reconstruction takes d = 0.3 V / K,
    so a step above 300 mV leaves a part of d of its own sign uncorrected, and
    that part adds to the residual when the residual takes the sign of d. With
    no result the whole d stays, which again has the sign of d. A residual r
    moves the rebuilt level by -r / 2G at every fold and a window drift w moves
    it by -w t, so w takes the residual's sign too. A trip difference gives
    distortion of either sign alike, so it keeps one sign. The backlash is not
    chosen here, because the walk meets each of its signs differently.
    """
    residual = 1 if match > 0 else -1
    return {
        "step_match_g2": residual,
        "step_spread_g2": 1,
        "match_drift_g2": residual,
        "cal_error_g2": -residual,
        "drift_offset_g2": residual,
        "trip_difference_g2": 1,
    }


def die_errors(limits: dict, match: float, backlash: float) -> dict:
    """Every error of one run in its row's unit: d and the backlash as given, the rest at their limits."""
    signs = choose_signs(match)
    errors = {name: bound(limits, name, sign) for name, sign in signs.items() if name != "step_match_g2"}
    errors["step_match_g2"] = match
    errors["backlash_g2"] = backlash
    return errors


def die_model(base: dict, errors: dict, limits: dict, packet_fraction: float) -> dict:
    """Model parameters of one run in SI units.

    The drifts are linear from the release of az_hold. Each row bounds its
    change over an idle that covers the calibration and the record, so a rate
    of its limit over the record alone is at least the rate that the row allows.
    The in-band noise also sits at its row's limit, so that a die that meets the
    noise row meets this one, and the noise bench sets only the corner of its
    spectrum and so the noise above the band.
    """
    step = errors["step_spread_g2"] * 1e-3
    match = errors["step_match_g2"] / 100 * step
    trip = step + errors["backlash_g2"] * 1e-3
    model = dict(base)
    model.update({
        "step_up": step + match / 2,
        "step_down": step - match / 2,
        "trip_up": trip + errors["trip_difference_g2"] * 0.5e-3,
        "trip_down": trip - errors["trip_difference_g2"] * 0.5e-3,
        "delay": bound(limits, "comparator_delay", 1) * 1e-9,
        "noise": bound(limits, "noise_g2", 1) * 1e-6,
        "packet_noise": packet_fraction * step,
        "cal_error": errors["cal_error_g2"] / 100 * step,
        "match_drift": errors["match_drift_g2"] / 100 * step / RECORD,
        "drift": errors["drift_offset_g2"] * 1e-3 / RECORD,
    })
    return model


def run_name(match: float, backlash: float) -> str:
    """Folder name of the run with this up/down difference, % of step, and backlash, mV."""
    return (f"model_sine_d{'p' if match > 0 else 'm'}{abs(match):.4f}"
            f"_b{'p' if backlash > 0 else 'm'}{abs(backlash):.1f}").replace(".", "_")


def sample_times(run: ModelRun) -> tuple[np.ndarray, float, float]:
    """The 4096 sample times over the 16 periods, their rate, and az's opening, in the stamp's time base."""
    origin = run.timing["stamp_origin_s"]
    rate = POINTS / RECORD
    times = run.timing["start_s"] - origin + np.arange(POINTS) / rate
    return times, rate, run.timing["az_open_s"] - origin


def rebuilt(run: ModelRun, calibrated: bool = True) -> tuple[np.ndarray, float]:
    """The rebuilt input of one run with nominal s, T and G, and the record's cal line unless told not to."""
    record = reconstruct.read_record(run.record)
    if record.calibration is None:
        raise reconstruct.RecordError(f"{run.record}: no cal line")
    times, rate, opened = sample_times(run)
    samples = reconstruct.rebuild(record, times, GAIN, step=NOMINAL, opened=opened,
                                  ignore_calibration=not calibrated)
    return samples, rate


def ideal(run: ModelRun, amplitude: float = AMPLITUDE) -> tuple[np.ndarray, float]:
    """The rebuilt ideal fold train of the run's sine, through the same code."""
    origin = run.timing["stamp_origin_s"]
    start = run.timing["start_s"] - origin
    times, rate, opened = sample_times(run)

    def signal(when):
        when = np.asarray(when, dtype=float)
        return np.where(when >= start, amplitude * np.sin(2 * np.pi * FREQUENCY * (when - start)), 0.0)

    record = reconstruct.ideal_record(signal, run.timing["stop_s"] - origin, GAIN)
    return reconstruct.rebuild(record, times, GAIN, opened=opened), rate


def figures_of(run: ModelRun) -> dict:
    """SNDR figures of one run: calibrated, without calibration, and with a fitted line removed."""
    samples, rate = rebuilt(run)
    uncalibrated, _ = rebuilt(run, calibrated=False)
    return {
        "sndr_db": reconstruct.sndr_db(samples, rate),
        "sndr_uncalibrated_db": reconstruct.sndr_db(uncalibrated, rate),
        "sndr_drift_fit_db": reconstruct.sndr_drift_fit_db(samples, rate),
    }


def ideal_sndr_db(run: ModelRun) -> float:
    """SNDR of the ideal fold train of the run's sine."""
    samples, rate = ideal(run)
    return reconstruct.sndr_db(samples, rate)


def match_residual(run: ModelRun, model: dict) -> float:
    """d less the d that the calibration found, at the start or end of the record, whichever is larger, % of step.

    The signal's d drifts linearly from the release of az_hold.
    """
    record = reconstruct.read_record(run.record)
    found = reconstruct.record_match(record, NOMINAL)
    residuals = []
    for when in (run.timing["az_open_s"], run.timing["stop_s"]):
        since = when - run.timing["az_release_s"]
        match = model["step_up"] - model["step_down"] + model["match_drift"] * since
        residuals.append(100 * (match - found) / NOMINAL)
    return max(residuals, key=abs)


def packet_noise_fraction(header: Path, netlist: Path, folder: Path) -> tuple[float, dict]:
    """Sampled charge noise of one packet as a fraction of its step, from the extracted packet."""
    plates = packet_plates(netlist.read_text())
    capacitors = sorted({capacitor for found in plates.values() for capacitor in found["capacitors"]})
    figures = run_decks([capacitor_deck(header, capacitors)], folder)["capacitors"]["figures"]
    values = {capacitor: figures[f"capacitor{index}_ff"] * 1e-15 for index, capacitor in enumerate(capacitors)}
    noise = packet_charge_noise(plates, values, corner_temperature(), packet_swing())
    for plate, found in plates.items():
        capacitance = sum(values[capacitor] for capacitor in found["capacitors"])
        progress(f"packet {plate}: {1e15 * capacitance:.3f} fF and {1e15 * found['parasitic']:.3f} fF on the top"
                 f" plate, {1e18 * noise['charges'][plate + '_top']:.2f} aC top and"
                 f" {1e18 * noise['charges'][plate + '_bottom']:.2f} aC bottom")
    return noise["fraction"], {"charge": noise["total"], "capacitance": values}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m colfold.model_sndr", description=__doc__)
    parser.add_argument("--config", type=Path, default=CONFIG, help="configuration whose rows give the limits")
    arguments = parser.parse_args(argv)
    try:
        # Read the limits and run the block decks
        limits = row_limits(read_rows(arguments.config), ROWS, str(arguments.config))
        header, netlist, folder = environment()
        fraction, packet = packet_noise_fraction(header, netlist, folder)
        results = run_decks(nominal_decks(header, netlist, ["packet", "noise", "gain"]), folder)
        base = parameters(results)[GAIN]
        base = {key: base[key] for key in ("gain2", "gain8", "dead_time", "tau", "noise_corner")}
        progress(f"packet charge noise {1e18 * packet['charge']:.2f} aC a fold, {100 * fraction:.4f} % of a step;"
                 f" noise corner {base['noise_corner'] * 1e-6:.3f} MHz")

        # Run the model at each up/down difference and backlash, the other errors with their worst signs
        stimulus = {"range": GAIN, "amplitude": AMPLITUDE, "frequency": FREQUENCY, "periods": PERIODS,
                    "start_delay": START_DELAY, "cal": 1, "cal_limit": CAL_LIMIT}
        jobs, dies = [], {}
        cases = [(match, backlash) for backlash in backlashes(limits) for match in matches(limits)]
        for seed, (match, backlash) in enumerate(cases, 1):
            errors = die_errors(limits, match, backlash)
            model = die_model(base, errors, limits, fraction)
            model["seed"] = seed
            jobs.append((run_name(match, backlash), model, stimulus))
            dies[run_name(match, backlash)] = (errors, model)
        runs = run_models(jobs, folder)

        # Rebuild each run, keep the worst
        scores = {}
        for name, run in runs.items():
            if run.timing["overload"] != 0:
                raise DeckError(f"{name}: the sequencer raised overload")
            errors, model = dies[name]
            scores[name] = figures_of(run)
            scores[name]["match_residual_pct"] = match_residual(run, model)
            timing = run.timing
            outcome = (f"cal {int(timing['cal_count'])} {'up' if timing['cal_up'] else 'down'}" if timing["cal_valid"]
                       else ("void" if timing["cal_void"] else "no result"))
            progress(f"{name}: d {errors['step_match_g2']:+.4f} %, backlash {errors['backlash_g2']:+.1f} mV,"
                     f" {outcome} after {1e3 * timing['cal_busy_s']:.3f} ms,"
                     f" residual {scores[name]['match_residual_pct']:+.5f} %, sndr_db {scores[name]['sndr_db']:.2f}, uncalibrated {scores[name]['sndr_uncalibrated_db']:.2f},"
                     f" drift fit {scores[name]['sndr_drift_fit_db']:.2f}")
        worst = min(scores, key=lambda key: scores[key]["sndr_db"])
        residual = max((score["match_residual_pct"] for score in scores.values()), key=abs)
        run = runs[worst]
        errors, model = dies[worst]
        ideal_db = ideal_sndr_db(run)
    except (DeckError, reconstruct.RecordError, ValueError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        return 1

    # Print the worst run's figures, the residual, the errors and the parameters
    for key in ("sndr_db", "sndr_uncalibrated_db", "sndr_drift_fit_db"):
        print(f"{key} = {scores[worst][key]:.6g}")
    print(f"ideal_sndr_db = {ideal_db:.6g}")
    print(f"match_residual_pct = {residual:.6g}")
    print(f"worst_match_pct = {errors['step_match_g2']:.6g}")
    print(f"worst_backlash_mv = {errors['backlash_g2']:.6g}")
    print(f"runs = {len(runs)}")
    print(f"folds = {int(run.timing['folds'])}")
    for key in ("cal_valid", "cal_void", "cal_up", "cal_count"):
        print(f"{key} = {int(run.timing[key])}")
    print(f"cal_busy_us = {1e6 * run.timing['cal_busy_s']:.6g}")
    print(f"cal_pairs_limit = {PAIRS}")
    for name, value in errors.items():
        if name not in ("step_match_g2", "backlash_g2"):
            print(f"limit_{name} = {value:.6g}")
    print(f"packet_charge_ac = {1e18 * packet['charge']:.6g}")
    print(f"packet_noise_pct = {100 * fraction:.6g}")
    print_parameters(model)
    return 0


if __name__ == "__main__":
    sys.exit(main())
