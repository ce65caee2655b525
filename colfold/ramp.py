"""Ramp bench figures: folds, window peak and latency."""

import os
import sys
from pathlib import Path

from .folds import autozero_release, fold_events, latencies_ns, peak_mv
from .waveform import WaveformError, read_wrdata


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
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"ramp: reading {folder / 'channel.txt'}", file=sys.stderr)
    try:
        figures = ramp_figures(folder / "channel.txt")
    except WaveformError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
