"""Fold records and the rebuilt input."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

STAMP_BITS = 24
STAMP_PERIOD = 1 << STAMP_BITS
COUNT_BITS = 16
COUNT_LIMIT = 1 << (COUNT_BITS - 1)
CAL_BITS = 17
CAL_LIMIT = (1 << CAL_BITS) - 1
CHUNK = 1 << 18
OVERSAMPLE = 8
PATTERNS = {int: re.compile(r"[+-]?\d+"), float: re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")}


class RecordError(ValueError):
    """A fold record that cannot be read or used as it stands."""


@dataclass
class Fold:
    """One fold: its stamp, the count it leaves and its direction."""

    stamp: int
    count: int
    up: bool


@dataclass
class Wrap:
    """One rollover of the stamp timer."""


@dataclass
class Calibration:
    """The step calibration's result: K pairs a span and the spans' direction, or none."""

    count: int | None = None
    up: bool = False

    def match(self, step: float) -> float:
        """d = s_up - s_dn in V: s / K for spans on down trips, -s / K on up trips, 0 for none."""
        if self.count is None:
            return 0.0
        return (-step if self.up else step) / self.count

    def line(self) -> str:
        if self.count is None:
            return "cal none"
        return f"cal {self.count} {'up' if self.up else 'down'}"


@dataclass
class Record:
    """Stamp period, the input when az opened, the calibration line if any, and the folds and wraps in order."""

    clock: float
    zero: float
    events: list = field(default_factory=list)
    calibration: Calibration | None = None

    @property
    def folds(self) -> list[Fold]:
        return [event for event in self.events if isinstance(event, Fold)]


def check_record(record: Record, where: str = "record") -> None:
    """Check the header, stamp ranges and the count left by each fold."""
    if not (math.isfinite(record.clock) and record.clock > 0):
        raise RecordError(f"{where}: clock {record.clock} is not a positive period")
    if not math.isfinite(record.zero):
        raise RecordError(f"{where}: zero {record.zero} is not a finite voltage")
    calibration = record.calibration
    if calibration is not None and calibration.count is not None and not 1 <= calibration.count <= CAL_LIMIT:
        raise RecordError(f"{where}: calibration count {calibration.count} is outside 1 to {CAL_LIMIT}")
    count = 0
    for index, event in enumerate(record.events):
        if isinstance(event, Wrap):
            continue
        if not isinstance(event, Fold):
            raise RecordError(f"{where}: event {index} is neither a fold nor a wrap")
        if not 0 <= event.stamp < STAMP_PERIOD:
            raise RecordError(f"{where}: event {index} has stamp {event.stamp}, outside 0 to {STAMP_PERIOD - 1}")
        if not -COUNT_LIMIT <= event.count < COUNT_LIMIT:
            raise RecordError(f"{where}: event {index} has count {event.count}, which does not fit {COUNT_BITS} bits")
        expected = count + (1 if event.up else -1)
        if event.count != expected:
            direction = "up" if event.up else "down"
            raise RecordError(f"{where}: event {index} is a {direction} fold leaving count {event.count}"
                              f" after count {count}, so it should leave {expected}")
        count = event.count


def _number(text: str, kind, where: str, name: str):
    """Parse one field as a plain decimal number, naming the line on failure."""
    if not PATTERNS[kind].fullmatch(text):
        raise RecordError(f"{where}: {name} '{text}' is not a number")
    return kind(text)


def _calibration(fields: list, line: str, where: str) -> Calibration:
    """Parse a cal line: cal K up, cal K down or cal none."""
    if fields[1:] == ["none"]:
        return Calibration()
    if len(fields) != 3 or fields[2] not in ("up", "down"):
        raise RecordError(f"{where}: 'cal' takes a count and up or down, or none, found '{line}'")
    if not re.fullmatch(r"\d+", fields[1]):
        raise RecordError(f"{where}: calibration count '{fields[1]}' is not a whole number")
    count = int(fields[1])
    if not 1 <= count <= CAL_LIMIT:
        raise RecordError(f"{where}: calibration count {count} is outside 1 to {CAL_LIMIT}")
    return Calibration(count, fields[2] == "up")


def read_record(path) -> Record:
    """Read a fold record in the shared text format."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record file")
    header = {}
    events = []
    calibration = None
    count = 0
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{number}"
        if raw.lstrip().startswith("#"):
            continue
        line = raw.split("#", 1)[0].strip()
        fields = line.split()
        if not fields:
            raise RecordError(f"{where}: blank line, expected clock, zero, cal, fold or wrap")
        keyword = fields[0]

        # Read the clock and zero, once each
        if keyword in ("clock", "zero"):
            if len(fields) != 2:
                raise RecordError(f"{where}: '{keyword}' takes one number, found '{line}'")
            if keyword in header:
                raise RecordError(f"{where}: a second '{keyword}' line")
            header[keyword] = _number(fields[1], float, where, keyword)
            if keyword == "clock" and header[keyword] <= 0:
                raise RecordError(f"{where}: clock {fields[1]} is not a positive period")

        # Read the calibration once, after zero and before the first fold
        elif keyword == "cal":
            if calibration is not None:
                raise RecordError(f"{where}: a second 'cal' line")
            if "zero" not in header:
                raise RecordError(f"{where}: a 'cal' line before the zero line")
            if any(isinstance(event, Fold) for event in events):
                raise RecordError(f"{where}: a 'cal' line after the first fold")
            calibration = _calibration(fields, line, where)

        # Read a fold after the header
        elif keyword == "fold":
            if len(fields) != 4:
                raise RecordError(f"{where}: 'fold' takes stamp, count and up or down, found '{line}'")
            if "clock" not in header or "zero" not in header:
                raise RecordError(f"{where}: a fold before the clock and zero lines")
            stamp = _number(fields[1], int, where, "stamp")
            if not 0 <= stamp < STAMP_PERIOD:
                raise RecordError(f"{where}: stamp {stamp} is outside 0 to {STAMP_PERIOD - 1}")
            fold_count = _number(fields[2], int, where, "count")
            if not -COUNT_LIMIT <= fold_count < COUNT_LIMIT:
                raise RecordError(f"{where}: count {fold_count} does not fit {COUNT_BITS} bits")
            if fields[3] not in ("up", "down"):
                raise RecordError(f"{where}: direction '{fields[3]}' is neither up nor down")
            up = fields[3] == "up"
            expected = count + (1 if up else -1)
            if fold_count != expected:
                raise RecordError(f"{where}: {fields[3]} fold leaves count {fold_count} after count {count},"
                                  f" so it should leave {expected}")
            count = fold_count
            events.append(Fold(stamp, fold_count, up))

        # Read a wrap after the header
        elif keyword == "wrap":
            if len(fields) != 1:
                raise RecordError(f"{where}: 'wrap' takes nothing, found '{line}'")
            if "clock" not in header or "zero" not in header:
                raise RecordError(f"{where}: a wrap before the clock and zero lines")
            events.append(Wrap())
        else:
            raise RecordError(f"{where}: unknown line '{line}'")
    for keyword in ("clock", "zero"):
        if keyword not in header:
            raise RecordError(f"{path}: no '{keyword}' line")
    return Record(header["clock"], header["zero"], events, calibration)


def write_record(record: Record, path) -> None:
    """Write a record in the shared text format, replacing the file only when complete."""
    path = Path(path)
    check_record(record, str(path))
    lines = ["# Colfold fold record", f"clock {record.clock!r}", f"zero {record.zero!r}"]
    if record.calibration is not None:
        lines.append(record.calibration.line())
    for event in record.events:
        if isinstance(event, Wrap):
            lines.append("wrap")
        else:
            lines.append(f"fold {event.stamp} {event.count} {'up' if event.up else 'down'}")
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, path)


def fold_times(record: Record) -> np.ndarray:
    """Fold times in s, with the stamps unwrapped by the wrap events."""
    wraps = 0
    stamps = []
    for event in record.events:
        if isinstance(event, Wrap):
            wraps += 1
        else:
            stamps.append(event.stamp + wraps * STAMP_PERIOD)
    stamps = np.array(stamps, dtype=np.int64)
    backwards = np.nonzero(np.diff(stamps) < 0)[0]
    if backwards.size:
        index = int(backwards[0]) + 1
        raise RecordError(f"fold {index} at unwrapped stamp {stamps[index]} comes before fold {index - 1}"
                          f" at {stamps[index - 1]}, so a wrap is missing")
    return stamps * record.clock


def record_match(record: Record, step: float = 0.3, ignore_calibration: bool = False) -> float:
    """d = s_up - s_dn in V from the record's cal line, or 0 without one."""
    if ignore_calibration or record.calibration is None:
        return 0.0
    return record.calibration.match(step)


def _folded(record: Record, step: float, match: float) -> tuple:
    """Folded level at the output before each fold, and after the last one.

    An up fold adds s + d / 2 and a down fold takes off s - d / 2, so after n
    folds that leave count c the folded level is c s + n d / 2.
    """
    folds = record.folds
    counts = np.array([fold.count for fold in folds], dtype=float)
    up = np.array([fold.up for fold in folds], dtype=bool)
    before = counts - np.where(up, 1.0, -1.0)
    index = np.arange(len(folds), dtype=float)
    last = folds[-1].count * step + len(folds) * match / 2 if folds else 0.0
    return before * step + index * match / 2, up, last


def fold_levels(record: Record, gain: float, step: float = 0.3, trip_up: float = 0.3,
                trip_down: float = 0.3, ignore_calibration: bool = False) -> np.ndarray:
    """Input level in V that each fold marks.

    An up fold marks the folded level before it plus trip_up, and a down fold
    the folded level before it less trip_down, each over the gain.
    """
    if not gain > 0:
        raise ValueError(f"gain {gain} is not positive")
    folded, up, _ = _folded(record, step, record_match(record, step, ignore_calibration))
    output = np.where(up, folded + trip_up, folded - trip_down)
    return record.zero + output / gain


def rebuild(record: Record, times, gain: float, step: float = 0.3, trip_up: float = 0.3,
            trip_down: float = 0.3, opened: float | None = None, ignore_calibration: bool = False) -> np.ndarray:
    """Input in V at the given times, by a cubic spline through the fold levels.

    The record holds no time for the opening of az, so the point (opened, zero)
    joins the spline only when the caller gives opened. Before the first point
    and after the last the spline's end cubics extrapolate, clipped to the
    window that the input cannot have left without a fold: zero less trip_down
    over gain to zero plus trip_up over gain before the first fold, and the
    window of the last fold's folded level after it. The record's cal line
    sets the up and down steps unless ignore_calibration is given.
    """
    times = np.asarray(times, dtype=float)
    knots = fold_times(record)
    levels = fold_levels(record, gain, step, trip_up, trip_down, ignore_calibration)
    _, _, last = _folded(record, step, record_match(record, step, ignore_calibration))

    # Add the opening of az
    if opened is not None:
        if knots.size and opened >= knots[0]:
            raise RecordError(f"az opened at {opened:.9g} s, not before the first fold at {knots[0]:.9g} s")
        knots = np.concatenate([[opened], knots])
        levels = np.concatenate([[record.zero], levels])
    if knots.size < 2:
        raise RecordError(f"{knots.size} spline points, too few to rebuild the input")
    repeated = np.nonzero(np.diff(knots) == 0)[0]
    if repeated.size:
        raise RecordError(f"two folds at {knots[repeated[0]]:.9g} s, so the spline has no single level there")

    # Spline and clip the ends
    result = CubicSpline(knots, levels, bc_type="not-a-knot", extrapolate=True)(times)
    before = times < knots[0]
    result[before] = np.clip(result[before], record.zero - trip_down / gain, record.zero + trip_up / gain)
    after = times > knots[-1]
    result[after] = np.clip(result[after], record.zero + (last - trip_down) / gain,
                            record.zero + (last + trip_up) / gain)
    return result


def _spectrum(samples, sample_rate: float, band: float) -> np.ndarray:
    """Power of each bin from the first up to the band edge."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 4:
        raise ValueError(f"need at least 4 samples in one dimension, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples hold a value that is not finite")
    if not sample_rate > 0:
        raise ValueError(f"sample rate {sample_rate} is not positive")
    power = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    last = int(np.floor(band * samples.size / sample_rate + 1e-9))
    last = min(last, power.size - 1)
    if last < 2:
        raise ValueError(f"a band of {band:g} Hz holds fewer than two bins at this length and rate")
    return power[1:last + 1]


def sndr_db(samples, sample_rate: float, band: float = 20e3) -> float:
    """SNDR in dB: the largest bin against every other bin up to the band, DC excluded."""
    power = _spectrum(samples, sample_rate, band)
    fundamental = int(np.argmax(power))
    rest = np.sum(np.delete(power, fundamental))
    if power[fundamental] == 0:
        raise ValueError("the samples are constant, so there is no fundamental")
    if rest == 0:
        return math.inf
    return float(10 * np.log10(power[fundamental] / rest))


def sndr_drift_fit_db(samples, sample_rate: float, band: float = 20e3) -> float:
    """SNDR in dB after removing a fitted straight line.

    A line fitted alone takes part of the sine with it, about 26 dB below the
    fundamental over 16 periods, and spreads it over every bin. The line is
    therefore fitted together with a cosine and a sine at the largest bin,
    and only the line is removed.
    """
    power = _spectrum(samples, sample_rate, band)
    samples = np.asarray(samples, dtype=float)
    index = np.arange(samples.size, dtype=float)
    phase = 2 * np.pi * (int(np.argmax(power)) + 1) * index / samples.size
    basis = np.column_stack([np.ones_like(index), index, np.cos(phase), np.sin(phase)])
    offset, slope = np.linalg.lstsq(basis, samples, rcond=None)[0][:2]
    return sndr_db(samples - (offset + slope * index), sample_rate, band)


def _evaluate(signal, when: np.ndarray) -> np.ndarray:
    """Call the input on an array of times, or point by point for a scalar callable."""
    try:
        values = np.asarray(signal(when), dtype=float)
    except TypeError:
        values = np.array([signal(float(t)) for t in when], dtype=float)
    if values.shape != when.shape:
        values = np.array([signal(float(t)) for t in when], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("the input is not finite at some time")
    return values


def ideal_record(signal, duration: float, gain: float, step: float = 0.3, trip_up: float = 0.3,
                 trip_down: float = 0.3, clock: float = 20e-9, zero: float = 0.0,
                 oversample: int = OVERSAMPLE, match: float = 0.0) -> Record:
    """The ideal fold train of a callable differential input over 0 to duration.

    The output gain x (vin - zero) less the folded level folds when it reaches
    +trip_up or -trip_down and steps back at once, by step + match / 2 on an up
    fold and step - match / 2 on a down fold. Each fold is stamped on the clock
    edge after its crossing, found by linear interpolation on a grid of
    oversample points a clock period.
    """
    if not (duration > 0 and clock > 0 and gain > 0 and step > 0 and trip_up > 0 and trip_down > 0):
        raise ValueError("duration, clock, gain, step and trips must be positive")
    if oversample < 1:
        raise ValueError(f"oversample {oversample} must be 1 or more")
    spacing = clock / oversample
    points = int(np.floor(duration / spacing)) + 1
    events = []
    count = 0
    folds = 0
    wraps = 0
    previous_time = 0.0
    previous_value = None

    # Walk the grid a chunk at a time
    for start in range(0, points, CHUNK):
        grid = np.arange(start, min(start + CHUNK, points)) * spacing
        output = gain * (_evaluate(signal, grid) - zero)
        if previous_value is None:
            previous_value = output[0]
        position = 0
        while position < grid.size:
            folded = count * step + folds * match / 2
            upper = folded + trip_up
            lower = folded - trip_down
            beyond = np.nonzero((output[position:] >= upper) | (output[position:] <= lower))[0]
            if beyond.size == 0:
                break
            index = position + int(beyond[0])
            up = output[index] >= upper
            level = upper if up else lower

            # Interpolate the crossing between this point and the one before
            if index:
                before_time, before_value = grid[index - 1], output[index - 1]
            else:
                before_time, before_value = previous_time, previous_value
            already = before_value >= level if up else before_value <= level
            if already:
                crossing = grid[index]
            else:
                crossing = before_time + (level - before_value) * (grid[index] - before_time) / (
                    output[index] - before_value)
            stamp = int(np.floor(crossing / clock + 1e-9)) + 1

            # Emit the wraps before this fold, then the fold
            while stamp // STAMP_PERIOD > wraps:
                events.append(Wrap())
                wraps += 1
            count += 1 if up else -1
            folds += 1
            events.append(Fold(stamp % STAMP_PERIOD, count, bool(up)))

            # A fold that leaves the output still beyond a trip folds again
            folded = count * step + folds * match / 2
            upper = folded + trip_up
            lower = folded - trip_down
            if lower < output[index] < upper:
                position = index + 1
            else:
                position = index
        previous_time = grid[-1]
        previous_value = output[-1]

    # Emit the wraps that follow the last fold
    while int(np.floor(duration / clock + 1e-9)) // STAMP_PERIOD > wraps:
        events.append(Wrap())
        wraps += 1
    return Record(clock, zero, events)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m colfold.reconstruct",
                                     description="Rebuild the input from a fold record.")
    parser.add_argument("record", help="fold record, as written by the model harness or a bench")
    parser.add_argument("--gain", type=float, required=True, help="closed-loop gain, 2 or 8")
    parser.add_argument("--step", type=float, default=0.3, help="fold step at the output, V")
    parser.add_argument("--trip-up", type=float, default=0.3, help="up trip level at the output, V")
    parser.add_argument("--trip-down", type=float, default=0.3, help="down trip level at the output, V")
    parser.add_argument("--start", type=float, help="first sample time, s (default: the first fold)")
    parser.add_argument("--stop", type=float, help="last sample time, s (default: the last fold)")
    parser.add_argument("--points", type=int, default=4096, help="number of uniform samples")
    parser.add_argument("--opened", type=float, help="time at which az opened, s, in the stamp's time base")
    parser.add_argument("--ignore-cal", action="store_true",
                        help="rebuild with equal up and down steps, ignoring the record's cal line")
    parser.add_argument("--out", required=True, help="output file of time and input, one sample a line")
    args = parser.parse_args(argv)
    try:
        print(f"reconstruct: reading {args.record}", file=sys.stderr)
        record = read_record(args.record)
        knots = fold_times(record)
        print(f"reconstruct: {knots.size} folds, {sum(isinstance(e, Wrap) for e in record.events)} wraps,"
              f" zero {record.zero:.6g} V", file=sys.stderr)
        if record.calibration is not None:
            use = "ignored" if args.ignore_cal else f"d {1e3 * record.calibration.match(args.step):+.6g} mV"
            print(f"reconstruct: {record.calibration.line()}, {use}", file=sys.stderr)
        if knots.size == 0:
            raise RecordError(f"{args.record}: the record holds no fold")
        start = knots[0] if args.start is None else args.start
        stop = knots[-1] if args.stop is None else args.stop
        if args.points < 2 or not stop > start:
            raise RecordError(f"need at least 2 points and a stop after the start, got {args.points} points"
                              f" from {start:.9g} s to {stop:.9g} s")
        times = np.linspace(start, stop, args.points)
        samples = rebuild(record, times, args.gain, args.step, args.trip_up, args.trip_down, args.opened,
                          args.ignore_cal)
    except (RecordError, ValueError) as error:
        print(f"reconstruct: {error}", file=sys.stderr)
        return 1

    # Write the samples whole or not at all
    out = Path(args.out)
    partial = out.with_name(out.name + ".partial")
    with open(partial, "w") as handle:
        handle.write("# time_s input_v\n")
        for when, value in zip(times, samples):
            handle.write(f"{when:.12e} {value:.9e}\n")
    os.replace(partial, out)
    print(f"reconstruct: wrote {times.size} samples to {out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
