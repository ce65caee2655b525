"""Live-input autozero bench figures: the zero error read back through the reconstruction."""

import sys
from pathlib import Path

import numpy as np

from . import reconstruct
from .folds import autozero_release, fold_events
from .waveform import WaveformError, column, read_wrdata, report

CLOCK = 20e-9
GAIN = 2.0


def input_at(waves: dict, when) -> np.ndarray:
    """Differential input at the pins, vinp - vinn, at given times."""
    time = column(waves, "time")
    differential = column(waves, "v(vinp)") - column(waves, "v(vinn)")
    return np.interp(when, time, differential)


def live_figures(path: Path, gain: float = GAIN, clock: float = CLOCK) -> dict:
    """Measure one live-input autozero run and write its fold record beside it."""
    waves = read_wrdata(path)
    release = autozero_release(waves)
    folds = [fold for fold in fold_events(waves) if fold.time > release]
    up = sum(fold.up for fold in folds)
    down = len(folds) - up
    if up == 0 or up != down:
        raise WaveformError(f"{up} up and {down} down folds after az opened; the latency errors cancel"
                            " only with equal numbers of each")

    # Build the record on the 20 ns grid, with the input at az opening as zero
    zero = float(input_at(waves, release))
    events = [reconstruct.Fold(int(round(fold.time / clock)), fold.count, fold.up) for fold in folds]
    record = reconstruct.Record(clock, zero, events)
    try:
        reconstruct.write_record(record, Path(path).with_name("record.txt"))
    except reconstruct.RecordError as error:
        raise WaveformError(f"the folds make no valid record: {error}") from None

    # Compare each fold's input with its rebuilt level
    when = np.array([fold.time for fold in folds])
    decided = input_at(waves, when)
    slope = np.abs(input_at(waves, when + 0.5 * clock) - input_at(waves, when - 0.5 * clock)) / clock
    levels = reconstruct.fold_levels(record, gain)
    ignored = reconstruct.fold_levels(reconstruct.Record(clock, 0.0, events), gain)
    return {
        "folds": len(folds),
        "up_folds": up,
        "down_folds": down,
        "zero_mv": 1e3 * zero,
        "zero_error_mv": float(1e3 * np.mean(decided - levels)),
        "zero_ignored_error_mv": float(1e3 * np.mean(decided - ignored)),
        "up_error_mv": float(1e3 * np.mean((decided - levels)[[fold.up for fold in folds]])),
        "down_error_mv": float(1e3 * np.mean((decided - levels)[[not fold.up for fold in folds]])),
        "phase_bound_mv": float(1e3 * 0.5 * clock * np.mean(slope)),
    }


def main(argv=None) -> int:
    return report("autozero_live", live_figures, argv)


if __name__ == "__main__":
    sys.exit(main())
