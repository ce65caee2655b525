"""Fold events and window figures from a channel run."""

from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError, column, rising_edges, value_at

COUNT_BITS = 16


@dataclass
class Fold:
    """One fold: decision time, direction and the count it leaves."""

    time: float
    up: bool
    count: int


def logic_level(waves: dict) -> float:
    """Half the logic swing, read from az, which rises in every run."""
    high = float(np.max(column(waves, "v(az)")))
    if high < 0.5:
        raise WaveformError("az never rose, so the logic swing is unknown")
    return 0.5 * high


def autozero_release(waves: dict) -> float:
    """Time at which az falls for the last time."""
    time = column(waves, "time")
    az = column(waves, "v(az)")
    level = logic_level(waves)
    falling = rising_edges(time, -az, -level)
    if falling.size == 0:
        raise WaveformError("az never fell, so autozero never opened")
    return float(falling[-1])


def decode_count(waves: dict, when: np.ndarray, level: float) -> np.ndarray:
    """Read the sequencer's two's-complement count at given times."""
    time = column(waves, "time")
    value = np.zeros(len(when), dtype=np.int64)
    for bit in range(COUNT_BITS):
        bits = value_at(time, column(waves, f"v(count{bit})"), when) > level
        value |= bits.astype(np.int64) << bit
    return np.where(value >= 1 << (COUNT_BITS - 1), value - (1 << COUNT_BITS), value)


def fold_events(waves: dict, settle: float = 10e-9) -> list[Fold]:
    """Every fold, taken at the rising edge of fold_valid."""
    time = column(waves, "time")
    level = logic_level(waves)
    starts = rising_edges(time, column(waves, "v(fold_valid)"), level)
    if starts.size == 0:
        return []
    up = value_at(time, column(waves, "v(fold_up)"), starts + settle) > level
    counts = decode_count(waves, starts + settle, level)
    return [Fold(float(t), bool(u), int(c)) for t, u, c in zip(starts, up, counts)]


def differential_output(waves: dict) -> np.ndarray:
    """outp - outn in volts."""
    return column(waves, "v(outp)") - column(waves, "v(outn)")


def peak_mv(waves: dict, start: float) -> float:
    """Largest |outp - outn| after a start time, in mV."""
    time = column(waves, "time")
    window = time >= start
    if not np.any(window):
        raise WaveformError("no samples after the start time")
    return float(1e3 * np.max(np.abs(differential_output(waves)[window])))


def latencies_ns(waves: dict, folds: list[Fold]) -> list[float]:
    """Crossing of the differential threshold to the switch-gate edge, per fold."""
    time = column(waves, "time")
    threshold = column(waves, "v(xcore.vthp)") - column(waves, "v(xcore.vthn)")
    output = differential_output(waves)
    level = logic_level(waves)
    result = []
    for fold in folds:
        beyond = output - threshold if fold.up else -output - threshold
        gate = "v(xcore.xchannel.conp_d)" if fold.up else "v(xcore.xchannel.conn_d)"
        crossings = rising_edges(time, beyond, 0.0)
        crossings = crossings[crossings <= fold.time]
        steps = rising_edges(time, column(waves, gate), level)
        steps = steps[steps >= fold.time - 5e-9]
        if crossings.size == 0 or steps.size == 0:
            raise WaveformError(f"fold at {fold.time * 1e9:.1f} ns has no crossing or no step edge")
        result.append(1e9 * float(steps[0] - crossings[-1]))
    return result
