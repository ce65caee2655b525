"""Runs of the model harness and the figures read from them."""

import math
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .model_parameters import ROOT, WORKERS, DeckError, parse_figures, progress

HARNESS = ROOT / "build/model/colfold_model_harness"
MODEL_KEYS = ["gain2", "gain8", "trip_up", "trip_down", "delay", "step_up", "step_down", "dead_time", "tau", "drift",
              "noise", "noise_corner", "packet_noise", "cal_error", "match_drift"]
TIMING_KEYS = ["az_release_s", "az_open_s", "stamp_origin_s", "start_s", "stop_s", "folds", "overload", "cal",
               "cal_valid", "cal_void", "cal_up", "cal_count", "cal_busy_s"]


class EdgeError(ValueError):
    """A comparator edge list or edge train that cannot give a step."""


@dataclass
class ModelRun:
    """One harness run: where it ran, its timing and its files."""

    name: str
    folder: Path
    timing: dict

    @property
    def record(self) -> Path:
        return self.folder / "fold.rec"

    @property
    def edges(self) -> Path:
        return self.folder / "edges.txt"


def plusargs(values: dict) -> list[str]:
    """Plusargs for the model's parameters and the harness's stimulus."""
    arguments = []
    for key, value in values.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise DeckError(f"model parameter {key} is {value}")
        arguments.append(f"+{key}={value:.12g}" if isinstance(value, float) else f"+{key}={value}")
    return arguments


def run_model(name: str, folder: Path, model: dict, stimulus: dict) -> ModelRun:
    """Run the harness once, writing its fold record and comparator edges."""
    if not HARNESS.is_file():
        raise DeckError(f"{HARNESS}: no model build, run make model")
    missing = [key for key in MODEL_KEYS if key not in model]
    if missing:
        raise DeckError(f"{name}: model parameters {', '.join(missing)} missing")
    where = folder / name
    where.mkdir(parents=True, exist_ok=True)
    arguments = plusargs({key: float(model[key]) for key in MODEL_KEYS})
    arguments += plusargs({"seed": int(model.get("seed", 1))})
    arguments += plusargs(stimulus)
    arguments += [f"+record={where / 'fold.rec'}", f"+edges={where / 'edges.txt'}"]
    (where / "command.txt").write_text(" ".join([str(HARNESS)] + arguments) + "\n")
    progress(f"{name}: model in {where}")
    result = subprocess.run([str(HARNESS)] + arguments, cwd=where, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (where / "run.log").write_text(result.stdout)
    if result.returncode != 0:
        raise DeckError(f"{name}: model harness exited with {result.returncode}, see {where / 'run.log'}")
    return ModelRun(name, where, read_timing(result.stdout, where / "run.log"))


def read_timing(log: str, where) -> dict:
    """Timing and calibration figures that the harness printed."""
    timing = parse_figures(log)
    missing = [key for key in TIMING_KEYS if key not in timing]
    if missing:
        raise DeckError(f"{where}: model harness printed no {', '.join(missing)}")
    return timing


def load_run(folder: Path) -> ModelRun:
    """A harness run from its folder, as run_model left it."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise DeckError(f"{log}: no harness log")
    return ModelRun(folder.name, folder, read_timing(log.read_text(), log))


def run_models(jobs: list[tuple], folder: Path) -> dict:
    """Run (name, model, stimulus) jobs WORKERS at a time."""
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    futures = {name: pool.submit(run_model, name, folder, model, stimulus) for name, model, stimulus in jobs}
    try:
        return {name: future.result() for name, future in futures.items()}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def read_edges(path: Path) -> dict:
    """Rising-edge times of each comparator from a harness edge list."""
    path = Path(path)
    if not path.is_file():
        raise EdgeError(f"{path}: no such edge list")
    edges = {"up": [], "down": []}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or fields[0] not in edges:
            raise EdgeError(f"{path}:{number}: expected 'up TIME' or 'down TIME', found '{line}'")
        try:
            edges[fields[0]].append(float(fields[1]))
        except ValueError:
            raise EdgeError(f"{path}:{number}: time '{fields[1]}' is not a number") from None
    return {name: np.array(times) for name, times in edges.items()}


def step_from_edges(times, slope: float, gain: float, after: float = 0.0, least: int = 3,
                    spread: float = 0.05) -> float:
    """Fold step at the output from a comparator's rising edges on a ramp.

    On a ramp of input slope a, the output rises at gain x a between folds, so
    successive crossings of one trip level lie step / (gain x a) apart. Edges at
    or before after are left out. A train with fewer than least edges, or with an
    interval more than spread away from their mean, is garbled and fails.
    """
    times = np.asarray(times, dtype=float)
    if not (math.isfinite(slope) and slope != 0 and gain > 0):
        raise EdgeError(f"slope {slope} and gain {gain} cannot give a step")
    if not np.all(np.isfinite(times)):
        raise EdgeError("an edge time is not finite")
    times = times[times > after]
    if times.size < least:
        raise EdgeError(f"{times.size} rising edges after {after:.4g} s, fewer than {least}")
    intervals = np.diff(times)
    if np.any(intervals <= 0):
        raise EdgeError("edge times do not rise")
    mean = float(np.mean(intervals))
    worst = float(np.max(np.abs(intervals / mean - 1)))
    if worst > spread:
        raise EdgeError(f"an edge interval lies {100 * worst:.1f} % from their mean, so the train is garbled")
    return mean * abs(slope) * gain
