"""OTA offset before and after autozero over the mismatch samples of a run."""

import argparse
import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^(offset_before_mv|offset_after_mv) = (\S+)\s*$")


class OffsetError(ValueError):
    """A run folder without usable samples."""


def sample_figures(log: Path) -> dict:
    """The two offsets that one sample printed, or nothing if it printed none."""
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise OffsetError(f"{log}: unreadable figure in '{line}'") from None
    if figures and len(figures) != 2:
        raise OffsetError(f"{log}: one of the two offsets is missing")
    return figures


def worst(values: list) -> float:
    """|mean| + 3 sigma, sigma with one degree of freedom taken."""
    if len(values) < 2:
        raise OffsetError(f"{len(values)} samples, too few for a sigma")
    return abs(statistics.mean(values)) + 3 * statistics.stdev(values)


def summarise(folder: Path, corner: str) -> dict:
    """|mean| + 3 sigma of both offsets over the samples of one corner."""
    logs = sorted(folder.glob(f"{corner}_sample_*/run.log"))
    if not logs:
        raise OffsetError(f"{folder}: no sample runs at {corner}")
    samples = [figures for figures in (sample_figures(log) for log in logs) if figures]
    before = [sample["offset_before_mv"] for sample in samples]
    after = [sample["offset_after_mv"] for sample in samples]
    return {"samples": len(samples), "runs": len(logs), "before_mv": worst(before), "after_mv": worst(after)}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m colfold.offset", description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="spec/offset_raw folder of a mismatch run")
    arguments = parser.parse_args(argv)
    try:
        for folder in arguments.folders:
            corners = sorted({log.parent.name.split("_sample_")[0] for log in folder.glob("*_sample_*/run.log")})
            if not corners:
                raise OffsetError(f"{folder}: no sample runs")
            for corner in corners:
                print(f"offset: reading {corner} in {folder}", flush=True)
                result = summarise(folder, corner)
                print(f"{corner}: offset before autozero {result['before_mv']:.3g} mV, after {result['after_mv']:.3g} mV,"
                      f" |mean| + 3 sigma of {result['samples']} of {result['runs']} samples")
    except OffsetError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
