"""Waveforms written by ngspice's wrdata."""

import os
import sys
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that cannot be read as expected."""


def read_wrdata(path: Path) -> dict:
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: first column must be time, found {names[:1]}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed sample line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: {len(names)} names but rows of another width")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(waves: dict, name: str) -> np.ndarray:
    """Return one vector, or fail naming what is missing."""
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveformError(f"waveform has no vector '{name}'") from None


def rising_edges(time: np.ndarray, signal: np.ndarray, level: float) -> np.ndarray:
    """Times at which a signal rises through a level, interpolated."""
    below = signal < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time: np.ndarray, signal: np.ndarray, when: np.ndarray) -> np.ndarray:
    """Signal values at given times, linearly interpolated."""
    return np.interp(when, time, signal)


def report(label: str, measure, argv=None) -> int:
    """Measure channel.txt in a run folder and print each figure as name = value."""
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"{label}: reading {folder / 'channel.txt'}", file=sys.stderr)
    try:
        figures = measure(folder / "channel.txt")
    except WaveformError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0
