"""Sine bench figures: folds, span and analog power."""

import sys
from pathlib import Path

import numpy as np

from .folds import autozero_release, fold_events
from .stimulus import COUNT_WINDOW, PERIOD, START
from .waveform import WaveformError, column, read_wrdata, report


def supply_power_uw(waves: dict, start: float, stop: float) -> float:
    """Mean power drawn from vdda between two times, in uW."""
    time = column(waves, "time")
    current = -column(waves, "i(vvdda)")
    voltage = column(waves, "v(vdda)")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise WaveformError("fewer than two samples in the power window")
    energy = np.trapezoid(current[window] * voltage[window], time[window])
    return float(1e6 * energy / (time[window][-1] - time[window][0]))


def sine_figures(path: Path, start: float = START, period: float = PERIOD) -> dict:
    """Measure one sine run."""
    waves = read_wrdata(path)
    release = autozero_release(waves)
    if release >= start:
        raise WaveformError(f"az opened at {release * 1e6:.3f} us, not before the sine at {start * 1e6:.3f} us")
    end = start + period + COUNT_WINDOW
    if column(waves, "time")[-1] < end:
        raise WaveformError("the run ends before the counting window closes")
    folds = [fold for fold in fold_events(waves) if release < fold.time <= end]
    counts = [0] + [fold.count for fold in folds]
    return {
        "folds": len(folds),
        "span": max(counts) - min(counts),
        "up_folds": sum(fold.up for fold in folds),
        "down_folds": sum(not fold.up for fold in folds),
        "final_count": counts[-1],
        "power_uw": supply_power_uw(waves, start, start + period),
    }


def main(argv=None) -> int:
    return report("sine", sine_figures, argv)


if __name__ == "__main__":
    sys.exit(main())
