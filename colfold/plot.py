"""Plot of a channel run: folded output and fold count."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .folds import autozero_release, differential_output, fold_events  # noqa: E402
from .waveform import WaveformError, column, read_wrdata  # noqa: E402


def plot_run(source: Path, target: Path, title: str) -> None:
    """Draw outp - outn and the count against time."""
    waves = read_wrdata(source)
    time = column(waves, "time") * 1e6
    folds = [fold for fold in fold_events(waves) if fold.time > autozero_release(waves)]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=90)
    upper.plot(time, 1e3 * differential_output(waves), linewidth=0.7)
    upper.axhline(300, color="grey", linewidth=0.5, linestyle="--")
    upper.axhline(-300, color="grey", linewidth=0.5, linestyle="--")
    upper.set_ylabel("outp - outn (mV)")
    upper.set_title(title)
    steps_time = [0.0] + [fold.time * 1e6 for fold in folds] + [time[-1]]
    steps_count = [0] + [fold.count for fold in folds] + [folds[-1].count if folds else 0]
    lower.step(steps_time, steps_count, where="post", linewidth=0.9)
    lower.set_ylabel("count")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="channel.txt written by a bench")
    parser.add_argument("target", type=Path, help="PNG to write")
    parser.add_argument("--title", default="Colfold channel")
    args = parser.parse_args(argv)
    try:
        plot_run(args.source, args.target, args.title)
    except WaveformError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    print(f"plot: wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
