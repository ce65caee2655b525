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
from .model_parameters import parse_figures  # noqa: E402
from .model_sndr import AMPLITUDE, FREQUENCY, GAIN, PERIODS, POINTS  # noqa: E402

# Input levels of the sweep, dB below 7.2 Vpp
# Below about -22 dBFS the output of gain 2 never reaches a trip level, so there
# is no fold to rebuild from.
LEVELS_DB = [-20, -14, -10, -6, -3, -1, 0]


class RunError(ValueError):
    """A model_sndr run folder that cannot give the plots."""


def progress(text: str) -> None:
    print(f"datasheet: {text}", flush=True)


def timing_of(folder: Path) -> dict:
    """Timing figures that the harness printed for one model run."""
    log = folder / "run.log"
    if not log.is_file():
        raise RunError(f"{log}: no harness log")
    timing = parse_figures(log.read_text())
    for key in ("stamp_origin_s", "start_s", "az_open_s", "stop_s", "overload"):
        if key not in timing:
            raise RunError(f"{log}: no {key}")
    if timing["overload"] != 0:
        raise RunError(f"{log}: the sequencer raised overload")
    return timing


def rebuilt_signal(folder: Path) -> tuple[np.ndarray, float]:
    """The 4096 rebuilt points of one model run, with nominal T, s and G."""
    timing = timing_of(folder)
    record = reconstruct.read_record(folder / "fold.rec")
    origin = timing["stamp_origin_s"]
    rate = POINTS / (PERIODS / FREQUENCY)
    times = timing["start_s"] - origin + np.arange(POINTS) / rate
    return reconstruct.rebuild(record, times, GAIN, opened=timing["az_open_s"] - origin), rate


def ideal_signal(amplitude: float, start: float, opened: float) -> tuple[np.ndarray, float]:
    """The 4096 rebuilt points of an ideal fold train of the same sine."""
    rate = POINTS / (PERIODS / FREQUENCY)

    def signal(when):
        when = np.asarray(when, dtype=float)
        return np.where(when >= start, amplitude * np.sin(2 * np.pi * FREQUENCY * (when - start)), 0.0)

    record = reconstruct.ideal_record(signal, start + PERIODS / FREQUENCY + 1e-6, GAIN)
    times = start + np.arange(POINTS) / rate
    return reconstruct.rebuild(record, times, GAIN, opened=opened), rate


def worst_run(run: Path) -> Path:
    """The model run of the sign choice with the lowest SNDR."""
    folders = sorted(path.parent for path in run.glob("model_sine_*/fold.rec"))
    if not folders:
        raise RunError(f"{run}: no model_sine runs, give the folder of a model_sndr run")
    scores = {}
    for folder in folders:
        samples, rate = rebuilt_signal(folder)
        scores[folder] = reconstruct.sndr_db(samples, rate)
        progress(f"{folder.name}: sndr_db {scores[folder]:.2f}")
    return min(scores, key=scores.get)


def spectrum_db(samples: np.ndarray) -> np.ndarray:
    """Power spectrum in dB against a full-scale sine, no window."""
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples))) / (len(samples) / 2)
    return 20 * np.log10(np.maximum(spectrum, 1e-12) / AMPLITUDE)


def plot_spectrum(model: np.ndarray, ideal: np.ndarray, rate: float, target: Path, title: str) -> None:
    frequency = np.fft.rfftfreq(len(model), 1 / rate) / 1e3
    shown = frequency <= 40
    figure, axis = plt.subplots(figsize=(8, 4), dpi=90)
    axis.plot(frequency[shown], spectrum_db(ideal)[shown], linewidth=0.7, color="grey", label="ideal fold train")
    axis.plot(frequency[shown], spectrum_db(model)[shown], linewidth=0.8, label="model, worst sample")
    axis.axvline(20, color="black", linewidth=0.5, linestyle="--")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dB full scale")
    axis.set_ylim(-160, 5)
    axis.set_title(title)
    axis.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def rerun(worst: Path, amplitude: float, folder: Path) -> Path:
    """Run the harness again with the worst run's parameters at another amplitude."""
    command = (worst / "command.txt").read_text().split()
    if not command or not Path(command[0]).is_file():
        raise RunError(f"{worst / 'command.txt'}: no harness to run")
    folder.mkdir(parents=True, exist_ok=True)
    arguments = [word for word in command if not word.startswith(("+amplitude=", "+record=", "+edges="))]
    arguments += [f"+amplitude={amplitude:.9g}", f"+record={folder / 'fold.rec'}", f"+edges={folder / 'edges.txt'}"]
    result = subprocess.run(arguments, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(result.stdout)
    if result.returncode != 0:
        raise RunError(f"harness exited with {result.returncode}, see {folder / 'run.log'}")
    return folder


def plot_amplitude(levels: list, model: list, ideal: list, target: Path, title: str) -> None:
    figure, axis = plt.subplots(figsize=(8, 4), dpi=90)
    axis.plot(levels, ideal, marker="o", color="grey", label="ideal fold train")
    axis.plot(levels, model, marker="o", label="model, worst sample")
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
        # Pick the worst sign choice of the run
        worst = worst_run(arguments.run)
        progress(f"worst run {worst.name}")
        timing = timing_of(worst)
        origin = timing["stamp_origin_s"]
        start, opened = timing["start_s"] - origin, timing["az_open_s"] - origin

        # Draw the rebuilt spectrum beside the ideal train's
        model, rate = rebuilt_signal(worst)
        ideal, _ = ideal_signal(AMPLITUDE, start, opened)
        arguments.out.mkdir(parents=True, exist_ok=True)
        spectrum = arguments.out / f"spectrum_{arguments.label}.png"
        plot_spectrum(model, ideal, rate, spectrum,
                      f"Rebuilt 5 kHz full-scale sine, gain 2, 16 periods, {arguments.label}")
        progress(f"wrote {spectrum}")

        # Sweep the amplitude on the model and on the ideal train
        model_db, ideal_db = [], []
        for level in LEVELS_DB:
            amplitude = AMPLITUDE * 10 ** (level / 20)
            folder = rerun(worst, amplitude, arguments.work / f"level_{abs(level)}")
            samples, rate = rebuilt_signal(folder)
            model_db.append(reconstruct.sndr_db(samples, rate))
            ideal_samples, _ = ideal_signal(amplitude, start, opened)
            ideal_db.append(reconstruct.sndr_db(ideal_samples, rate))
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
