"""Datasheet plots of the model: rebuilt spectrum and SNDR against amplitude."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import reconstruct  # noqa: E402
from .model_parameters import DeckError  # noqa: E402
from .model_run import ModelRun, load_run  # noqa: E402
from .model_sndr import AMPLITUDE, ideal, rebuilt  # noqa: E402

# Input levels of the sweep, dB below 7.2 Vpp
# Below about -22 dBFS the output of gain 2 never reaches a trip level, so there
# is no fold to rebuild from.
LEVELS_DB = [-20, -14, -10, -6, -3, -1, 0]


class RunError(ValueError):
    """A model_sndr run folder that cannot give the plots."""


def progress(text: str) -> None:
    print(f"datasheet: {text}", flush=True)


def model_run(folder: Path) -> ModelRun:
    """One harness run of a model_sndr run folder, refused if the sequencer raised overload."""
    try:
        run = load_run(folder)
    except DeckError as error:
        raise RunError(str(error)) from None
    if run.timing["overload"] != 0:
        raise RunError(f"{folder}: the sequencer raised overload")
    return run


def worst_run(folder: Path) -> ModelRun:
    """The run of the model_sndr bench with the lowest calibrated SNDR."""
    folders = sorted(path.parent for path in folder.glob("model_sine_*/fold.rec"))
    if not folders:
        raise RunError(f"{folder}: no model_sine runs, give the folder of a model_sndr run")
    scores = {}
    for path in folders:
        run = model_run(path)
        samples, rate = rebuilt(run)
        scores[path] = (reconstruct.sndr_db(samples, rate), run)
        progress(f"{path.name}: sndr_db {scores[path][0]:.2f}")
    return min(scores.values(), key=lambda score: score[0])[1]


def spectrum_db(samples: np.ndarray) -> np.ndarray:
    """Power spectrum in dB against a full-scale sine, no window."""
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples))) / (len(samples) / 2)
    return 20 * np.log10(np.maximum(spectrum, 1e-12) / AMPLITUDE)


def plot_spectrum(model: np.ndarray, train: np.ndarray, rate: float, target: Path, title: str) -> None:
    frequency = np.fft.rfftfreq(len(model), 1 / rate) / 1e3
    shown = frequency <= 40
    figure, axis = plt.subplots(figsize=(8, 4), dpi=90)
    axis.plot(frequency[shown], spectrum_db(train)[shown], linewidth=0.7, color="grey", label="ideal fold train")
    axis.plot(frequency[shown], spectrum_db(model)[shown], linewidth=0.8,
              label="model, worst run, with its calibration")
    axis.axvline(20, color="black", linewidth=0.5, linestyle="--")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dB full scale")
    axis.set_ylim(-160, 5)
    axis.set_title(title)
    axis.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def rerun(worst: ModelRun, amplitude: float, folder: Path) -> ModelRun:
    """Run the harness again with the worst run's parameters, calibration included, at another amplitude."""
    command = (worst.folder / "command.txt").read_text().split()
    if not command or not Path(command[0]).is_file():
        raise RunError(f"{worst.folder / 'command.txt'}: no harness to run")

    # Give the harness absolute paths, because it runs in its own folder
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    arguments = [word for word in command if not word.startswith(("+amplitude=", "+record=", "+edges="))]
    arguments += [f"+amplitude={amplitude:.9g}", f"+record={folder / 'fold.rec'}", f"+edges={folder / 'edges.txt'}"]
    result = subprocess.run(arguments, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(result.stdout)
    if result.returncode != 0:
        raise RunError(f"harness exited with {result.returncode}, see {folder / 'run.log'}")
    return model_run(folder)


def plot_amplitude(levels: list, model: list, train: list, target: Path, title: str) -> None:
    figure, axis = plt.subplots(figsize=(8, 4), dpi=90)
    axis.plot(levels, train, marker="o", color="grey", label="ideal fold train")
    axis.plot(levels, model, marker="o", label="model, worst run, with its calibration")
    axis.axhline(48, color="black", linewidth=0.5, linestyle="--")
    axis.set_xlabel("input amplitude (dB full scale, 7.2 Vpp)")
    axis.set_ylabel("SNDR in 20 kHz (dB)")
    axis.set_title(title)
    axis.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m colfold.datasheet", description=__doc__)
    parser.add_argument("run", type=Path, help="folder of one model_sndr run (spec/model_sndr/CORNER)")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNG files")
    parser.add_argument("--work", type=Path, default=Path("build/datasheet"), help="folder for the reruns")
    parser.add_argument("--label", default="tt", help="corner named in the titles and file names")
    arguments = parser.parse_args(argv)
    try:
        # Pick the worst run of the bench
        worst = worst_run(arguments.run)
        progress(f"worst run {worst.name}")

        # Draw the rebuilt spectrum beside the ideal train's
        model, rate = rebuilt(worst)
        train, _ = ideal(worst)
        arguments.out.mkdir(parents=True, exist_ok=True)
        spectrum = arguments.out / f"spectrum_{arguments.label}.png"
        plot_spectrum(model, train, rate, spectrum,
                      f"Rebuilt 5 kHz full-scale sine, gain 2, 16 periods, {arguments.label}")
        progress(f"wrote {spectrum}")

        # Sweep the amplitude on the model and on the ideal train
        model_db, ideal_db = [], []
        for level in LEVELS_DB:
            amplitude = AMPLITUDE * 10 ** (level / 20)
            run = rerun(worst, amplitude, arguments.work / f"level_{abs(level)}")
            samples, rate = rebuilt(run)
            model_db.append(reconstruct.sndr_db(samples, rate))
            train, _ = ideal(run, amplitude)
            ideal_db.append(reconstruct.sndr_db(train, rate))
            progress(f"{level} dBFS: model {model_db[-1]:.2f} dB, ideal {ideal_db[-1]:.2f} dB")
            if not (math.isfinite(model_db[-1]) and math.isfinite(ideal_db[-1])):
                raise RunError(f"{level} dBFS: SNDR is not a number")
        sweep = arguments.out / f"sndr_amplitude_{arguments.label}.png"
        plot_amplitude(LEVELS_DB, model_db, ideal_db, sweep, f"SNDR against amplitude, gain 2, {arguments.label}")
        progress(f"wrote {sweep}")
    except (RunError, reconstruct.RecordError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
