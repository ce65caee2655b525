"""Overload bench figures: the flag, its clearing by autozero, and the folds after it."""

import sys
from pathlib import Path

import numpy as np

from .folds import fold_events, logic_level, peak_mv
from .overload_stimulus import RAMP_TIME, START
from .waveform import WaveformError, column, read_wrdata, report, rising_edges


def autozero_windows(waves: dict) -> list[tuple[float, float]]:
    """Start and end of every autozero, from the edges of az."""
    time = column(waves, "time")
    az = column(waves, "v(az)")
    level = logic_level(waves)
    starts = rising_edges(time, az, level)
    ends = rising_edges(time, -az, -level)
    if starts.size != ends.size or np.any(ends < starts):
        raise WaveformError("az does not rise and fall in pairs")
    return list(zip(starts.tolist(), ends.tolist()))


def overload_figures(path: Path, ramp_time: float = RAMP_TIME) -> dict:
    """Measure one overload run.

    The flag counts if overload is high at any sample between the first and the
    second autozero. The channel has recovered if overload is low at every sample
    from the end of the second autozero to the end of the run.
    """
    waves = read_wrdata(path)
    time = column(waves, "time")
    level = logic_level(waves)
    windows = autozero_windows(waves)
    if len(windows) != 2:
        raise WaveformError(f"expected two autozeros, found {len(windows)}")
    (_, first_release), (second_start, release) = windows
    if time[-1] < release + ramp_time:
        raise WaveformError("the run ends before the ramp after the autozero")

    # Read the flag before and after the second autozero
    high = column(waves, "v(overload)") > level
    overloaded = high & (time > first_release) & (time < second_start)
    after = time > release
    rises = rising_edges(time, column(waves, "v(overload)"), level)
    rises = rises[(rises > first_release) & (rises < second_start)]

    # Take the ramp's direction from the input itself
    differential = column(waves, "v(vinp)") - column(waves, "v(vinn)")
    change = float(np.interp(time[-1], time, differential) - np.interp(release, time, differential))
    if abs(change) < 1e-3:
        raise WaveformError(f"the input moves {change * 1e3:.3f} mV after the autozero, so no ramp was applied")
    rising = change > 0

    # Count folds after the autozero, with and against the ramp
    folds = [fold for fold in fold_events(waves) if fold.time > release]
    figures = {
        "flag": int(np.any(overloaded)),
        "recovered": int(not np.any(high & after)),
        "folds": sum(fold.up == rising for fold in folds),
        "reverse_folds": sum(fold.up != rising for fold in folds),
        "peak_mv": peak_mv(waves, release),
    }
    if rises.size:
        figures["flag_delay_us"] = float(1e6 * (rises[0] - START))
    return figures


def main(argv=None) -> int:
    return report("overload", overload_figures, argv)


if __name__ == "__main__":
    sys.exit(main())
