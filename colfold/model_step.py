"""Model step bench: the model's mean fold step against the transistors' on the up ramps."""

import re
import sys

from .folds import autozero_release, logic_level
from .model_parameters import (ROOT, Deck, DeckError, compose, environment, nominal_decks, parameters,
                               print_parameters, progress, run_decks)
from .model_run import EdgeError, read_edges, run_models, step_from_edges
from .waveform import WaveformError, column, read_wrdata, rising_edges

# Ramp of benches/ramp_common.spice: 6 us from 2.4 us
RAMP_TIME = 6e-6
RAMP_START = 2.4e-6
RAMPS = {2: "ramp_g2_up", 8: "ramp_g8_up"}


def ramp_volts(name: str) -> float:
    """The differential ramp that a ramp deck sets, V."""
    text = (ROOT / f"benches/{name}.sp").read_text()
    match = re.search(r"^\.param\s+.*\bramp=([-+0-9.eE]+)", text, re.MULTILINE)
    if not match:
        raise DeckError(f"benches/{name}.sp sets no ramp parameter")
    return float(match.group(1))


def transistor_step(path, slope: float, gain: float) -> float:
    """Fold step of a transistor ramp run, from the up comparator's rising edges."""
    waves = read_wrdata(path)
    time = column(waves, "time")
    edges = rising_edges(time, column(waves, "v(cmp_up)"), logic_level(waves))
    return step_from_edges(edges, slope, gain, after=max(RAMP_START, autozero_release(waves)))


def main(argv=None) -> int:
    try:
        header, netlist, folder = environment()

        # Run the block decks and both up ramps on transistors
        # Noise and drift stay off: neither moves the mean step of a 6 us ramp,
        # so their decks are not run.
        ramps = {gain: ramp_volts(name) for gain, name in RAMPS.items()}
        decks = [Deck(name, compose(ROOT / f"benches/{name}.sp", header, netlist), [], {"channel": "channel.txt"})
                 for name in RAMPS.values()]
        decks += nominal_decks(header, netlist, ["packet", "comparator", "gain"])
        results = run_decks(decks, folder)
        model = parameters(results)

        # Run the model on the same ramps
        jobs = [(f"model_{RAMPS[gain]}", model[gain],
                 {"range": gain, "ramp_volts": ramps[gain], "ramp_time": RAMP_TIME}) for gain in RAMPS]
        runs = run_models(jobs, folder)

        # Take both steps from the up comparator's edges
        figures = {}
        for gain, name in RAMPS.items():
            slope = ramps[gain] / RAMP_TIME
            transistor = transistor_step(results[name]["folder"] / "channel.txt", slope, gain)
            run = runs[f"model_{name}"]
            modelled = step_from_edges(read_edges(run.edges)["up"], slope, gain, after=run.timing["start_s"])
            figures[gain] = (modelled, transistor)
            progress(f"range {gain}: model {1e3 * modelled:.4f} mV, transistors {1e3 * transistor:.4f} mV")
    except (DeckError, EdgeError, WaveformError) as error:
        print(f"model_step: {error}", file=sys.stderr)
        return 1

    # Keep the worse range, signed
    errors = {gain: 100 * (modelled - transistor) / transistor for gain, (modelled, transistor) in figures.items()}
    worst = max(errors, key=lambda gain: abs(errors[gain]))
    print(f"error_pct = {errors[worst]:.6g}")
    for gain in RAMPS:
        print(f"error_g{gain}_pct = {errors[gain]:.6g}")
    for gain in RAMPS:
        print(f"model_step_g{gain}_mv = {1e3 * figures[gain][0]:.6g}")
    for gain in RAMPS:
        print(f"transistor_step_g{gain}_mv = {1e3 * figures[gain][1]:.6g}")
    for gain in RAMPS:
        print(f"range {gain} model parameters:", file=sys.stderr)
        print_parameters(model[gain], f"_g{gain}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
