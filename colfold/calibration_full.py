"""Full calibration on transistors: one mismatch sample, the sequencer in co-simulation."""

import re
import sys
from pathlib import Path

from .model_parameters import ROOT, Deck, DeckError, compose, environment, progress, run_deck

DECK = ROOT / "benches/calibration_full.sp"
NOMINAL_STEP = 0.3

# Mismatch seed of the runs in doc/crossings.md
# With 1 us of autozero this was the packet bench's ff_hot sample with the
# largest range-2 up/down difference, 0.190 %. This deck draws another die from
# the same seed.
SAMPLE = 18

FIGURES = ["stop_us", "cal_valid", "cal_void", "cal_up", "cal_count", "overload"]


def sample_header(header: Path, seed: int, folder: Path) -> Path:
    """A copy of the corner's header with mismatch on and a fixed seed."""
    text = header.read_text()
    text, switched = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\d+\s*$", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?im)^\.option\s+seed\s*=\s*\d+\s*$", f".option seed={seed}", text)
    if switched != 1 or seeded != 1:
        raise DeckError(f"{header}: expected one MC_MM_SWITCH and one seed line, found {switched} and {seeded}")
    path = folder / f"header_seed{seed}.spice"
    path.write_text(text)
    return path


def implied_difference_pct(count: int, up: bool, step: float = NOMINAL_STEP) -> float:
    """Up/down difference d in % of the step that a count K and its direction give.

    Spans that end on down trips mean the walk fell, so d = +s / K; spans that end
    on up trips mean d = -s / K.
    """
    if count < 1:
        raise ValueError(f"a count of {count} gives no difference")
    if step <= 0:
        raise ValueError(f"step {step} is not positive")
    return (-100.0 if up else 100.0) / count


def main(argv=None) -> int:
    try:
        header, netlist, folder = environment()
        sample = sample_header(header, SAMPLE, folder)
        progress(f"calibration of mismatch sample {SAMPLE}, about an hour or more on one core")
        result = run_deck(Deck("calibration", compose(DECK, sample, netlist), FIGURES), folder)
        figures = result["figures"]
    except DeckError as error:
        print(f"calibration_full: {error}", file=sys.stderr)
        return 1

    # Print the result and the d it implies
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    print(f"sample = {SAMPLE}")
    if figures["cal_valid"] == 1 and figures["cal_void"] == 0:
        difference = implied_difference_pct(int(round(figures["cal_count"])), figures["cal_up"] == 1)
        print(f"difference_pct = {difference:.6g}")
        return 0
    print("calibration_full: the walk ended without a result", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
