"""Offset after autozero from a fast power-up, for each hold of az_in, over the mismatch samples of a run."""

import argparse
import re
import sys
from pathlib import Path

from colfold.offset import OffsetError, worst

FIGURE = re.compile(r"^(vos|no_trip|common)_g(2|8)_hold(\d+)(?:_mv)? = (\S+)\s*$")
RANGES = (2, 8)
LIMIT_MV = 3.0


def sample_figures(log: Path) -> dict:
    """Offset or a missing trip, and the common mode at az opening, for each range and hold of one sample."""
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        kind, gain, hold, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise OffsetError(f"{log}: unreadable figure in '{line}'") from None
        figures.setdefault((int(gain), int(hold)), {})[kind] = value
    if not figures:
        raise OffsetError(f"{log}: no power-up figures")
    for (gain, hold), kinds in figures.items():
        if ("vos" in kinds) == ("no_trip" in kinds):
            raise OffsetError(f"{log}: range {gain}, hold {hold} us needs either an offset or a missing trip")
    holds = {hold for _, hold in figures}
    for hold in holds:
        for gain in RANGES:
            if (gain, hold) not in figures:
                raise OffsetError(f"{log}: range {gain} has no figure for a hold of {hold} us")
    return figures


def summarise(folder: Path, corner: str) -> dict:
    """For each hold and range, |mean| + 3 sigma of the offset and the samples that gave no trip."""
    logs = sorted(folder.glob(f"{corner}_sample_*/run.log"))
    if not logs:
        raise OffsetError(f"{folder}: no sample runs at {corner}")
    samples = [sample_figures(log) for log in logs]
    holds = sorted({hold for sample in samples for _, hold in sample})
    result = {}
    for hold in holds:
        for gain in RANGES:
            kinds = [sample.get((gain, hold)) for sample in samples]
            if None in kinds:
                raise OffsetError(f"{folder}: a sample at {corner} lacks the hold of {hold} us")
            offsets = [kind["vos"] for kind in kinds if "vos" in kind]
            missing = len(kinds) - len(offsets)
            common = [abs(kind["common"]) for kind in kinds if "common" in kind]
            result[(gain, hold)] = {
                "samples": len(kinds),
                "no_trip": missing,
                "offset_mv": worst(offsets) if len(offsets) >= 2 else float("inf"),
                "common_mv": max(common) if common else float("nan"),
            }
    return result


def meets(figure: dict) -> bool:
    """Every sample trips and the offset holds the row."""
    return figure["no_trip"] == 0 and figure["offset_mv"] <= LIMIT_MV


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m colfold.power_up", description=__doc__)
    parser.add_argument("folder", type=Path, help="spec/power_up folder of a mismatch run")
    arguments = parser.parse_args(argv)
    try:
        corners = sorted({log.parent.name.split("_sample_")[0] for log in arguments.folder.glob("*_sample_*/run.log")})
        if not corners:
            raise OffsetError(f"{arguments.folder}: no sample runs")
        results = {}
        for corner in corners:
            print(f"power_up: reading {corner} in {arguments.folder}", flush=True)
            results[corner] = summarise(arguments.folder, corner)
        if len({frozenset(result) for result in results.values()}) != 1:
            raise OffsetError(f"{arguments.folder}: the corners were run with different holds")
    except OffsetError as error:
        print(f"power_up: {error}", file=sys.stderr)
        return 1

    # Print each corner's table
    holds = sorted({hold for _, hold in next(iter(results.values()))})
    for corner, result in results.items():
        print(f"\n{corner}, |mean| + 3 sigma against {LIMIT_MV:g} mV")
        print("| Hold (us) | Range 2 (mV) | Range 8 (mV) | Samples without a trip | Largest |common mode - vcm| at az opening (mV) |")
        print("|---|---|---|---|---|")
        for hold in holds:
            two, eight = result[(2, hold)], result[(8, hold)]
            print(f"| {hold} | {two['offset_mv']:.3g} | {eight['offset_mv']:.3g} | {two['no_trip'] + eight['no_trip']}"
                  f" of {two['samples'] + eight['samples']} | {max(two['common_mv'], eight['common_mv']):.3g} |")

    # Name the least hold from which every longer hold meets the row at every corner
    passing = [all(meets(result[(gain, hold)]) for result in results.values() for gain in RANGES) for hold in holds]
    least = next((hold for index, hold in enumerate(holds) if all(passing[index:])), None)
    if least is None:
        print("\nNo hold run meets the offset row at every corner")
        return 1
    print(f"\nLeast hold of az_in after the settle that meets the offset row at {', '.join(corners)}: {least} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
