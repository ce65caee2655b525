"""Ramp bench figures: folds, window peak and latency."""

import sys
from pathlib import Path

from .folds import autozero_release, fold_events, latencies_ns, peak_mv
from .waveform import read_wrdata, report


def ramp_figures(path: Path) -> dict:
    """Measure one ramp run."""
    waves = read_wrdata(path)
    release = autozero_release(waves)
    folds = [fold for fold in fold_events(waves) if fold.time > release]
    figures = {
        "folds": len(folds),
        "up_folds": sum(fold.up for fold in folds),
        "down_folds": sum(not fold.up for fold in folds),
        "peak_mv": peak_mv(waves, release),
    }
    if folds:
        latency = latencies_ns(waves, folds)
        figures["latency_ns"] = max(latency)
        figures["latency_mean_ns"] = sum(latency) / len(latency)
    return figures


def main(argv=None) -> int:
    return report("ramp", ramp_figures, argv)


if __name__ == "__main__":
    sys.exit(main())
