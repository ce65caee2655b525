"""Model parameters from the block decks at one corner."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .waveform import WaveformError, column, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

# Cells that $SIGNOFF_NETLIST holds, so a deck's own include of them is dropped
CELL_FILES = {"ip/colfold_ota.spice", "ip/colfold_cmfb.spice", "ip/colfold_modulator.spice",
              "ip/colfold_comparator.spice"}

# ngspice settings of signoff's own runs
# Without ngbehavior=hsa the same mismatch seed gave another sample, so a deck
# here must start as the benches that it stands beside do.
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# Most simulations at a time, a thread each
# The model benches run last in a sign-off run, three corners at once, so three
# each fill the machine's eight cores.
WORKERS = 3

# Idle of the drift bench, s
DRIFT_IDLE = 3.2e-3

# Packet bench phases, s: the connect edge of the measured up and down folds
# and the windows where the output is read before and after each
PACKET_FOLDS = {
    "up": {"connect": 2.0005e-6, "before": (1.88e-6, 1.975e-6), "after": (2.68e-6, 2.775e-6)},
    "down": {"connect": 3.6005e-6, "before": (3.48e-6, 3.575e-6), "after": (4.28e-6, 4.375e-6)},
}
PACKET_WAVEFORM = "packet_output.txt"
SETTLED = 1 - math.exp(-1)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)
OVERFLOW = re.compile(r"out of range for \^")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


class DeckError(RuntimeError):
    """A deck that cannot be built, run or read."""


@dataclass
class Deck:
    """One ngspice run: its name, its text and the figures it must print."""

    name: str
    text: str
    figures: list
    files: dict = field(default_factory=dict)
    rerun: str | None = None


def progress(message: str) -> None:
    """Report progress on stderr, where no figure is read."""
    print(f"model: {message}", file=sys.stderr, flush=True)


def environment() -> tuple[Path, Path, Path]:
    """Header, netlist and run folder that signoff gives a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DeckError(f"{', '.join(missing)} not set: run this through signoff as a command bench")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise DeckError(f"{path}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def expand(path: Path, depth: int = 0) -> list[str]:
    """Lines of a deck with $ROOT put in and its includes inlined, cells dropped."""
    if depth > 8:
        raise DeckError(f"{path}: includes nested more than 8 deep")
    if not path.is_file():
        raise DeckError(f"{path}: no such deck or include")
    lines = []
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = Path(match.group(1).strip('"'))
        relative = target.relative_to(ROOT).as_posix() if target.is_relative_to(ROOT) else None
        if relative in CELL_FILES:
            lines.append(f"* {relative} comes from the signoff netlist")
        else:
            lines.extend(expand(target, depth + 1))
    return lines


def compose(deck: Path, header: Path, netlist: Path, body: list[str] | None = None) -> str:
    """A bench deck on the corner's header and netlist."""
    lines = expand(deck) if body is None else body
    title, rest = lines[0], lines[1:]
    return "\n".join([title, f".include {header}", f".include {netlist}"] + rest) + "\n"


def append_control(text: str, control: list[str]) -> str:
    """Add a control section before the deck's .end."""
    lines = text.rstrip("\n").splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise DeckError("deck has no .end line")
    position = ends[-1]
    return "\n".join(lines[:position] + [".control"] + control + [".endc"] + lines[position:]) + "\n"


def statements(lines: list[str]) -> list[list[str]]:
    """Group lines into statements, each with its + continuation lines."""
    groups = []
    for line in lines:
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def range2_packet() -> list[str]:
    """The packet bench with its range-8 half taken out.

    The deck is derived from the packet bench each time, so the two cannot part.
    Each cut must find what it expects, or the bench has changed under it.
    """
    lines = expand(ROOT / "benches/packet.sp")
    kept = []
    removed = set()
    loops = 0
    for group in statements(lines):
        first = group[0].split()[0].lower() if group[0].split() else ""
        if first in {"vin8_p", "vin8_n", "vrange8", "xg8"}:
            removed.add(first)
            continue
        if first in {".ic", "save"}:
            tokens = " ".join(part.lstrip("+") for part in group).split()
            left = [token for token in tokens if "g8_" not in token.lower() and "xg8." not in token.lower()]
            if len(left) == len(tokens):
                raise DeckError(f"packet bench: its {first} line names no range-8 node")
            removed.add(first)
            group = [" ".join(left)]
        if group[0].strip() == "foreach g 2 8":
            loops += 1
            group = ["foreach g 2"]
        kept.extend(group)
    expected = {"vin8_p", "vin8_n", "vrange8", "xg8", ".ic", "save"}
    if removed != expected or loops != 1:
        raise DeckError(f"packet bench changed: cut {sorted(removed)} of {sorted(expected)}"
                        f" and {loops} range loops, so its range-2 part cannot be taken")
    return kept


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


def parse_figures(log: str) -> dict:
    """Every 'name = number' line that ngspice printed."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def ngspice(name: str, text: str, where: Path) -> tuple[str, list[str]]:
    """Run one deck text in a folder on one thread; its log and the error lines in it."""
    where.mkdir(parents=True, exist_ok=True)
    (where / ".spiceinit").write_text(SPICE_INIT)
    (where / "run.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    progress(f"{name}: ngspice in {where}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (where / "run.log").write_text(result.stdout)
    if result.returncode != 0:
        raise DeckError(f"{name}: ngspice exited with {result.returncode}, see {where / 'run.log'}")
    return result.stdout, [line.strip() for line in result.stdout.splitlines() if ERROR.search(line)]


def run_deck(deck: Deck, folder: Path) -> dict:
    """Run one deck in its own folder on one thread, and read its figures."""
    where = folder / deck.name
    log, errors = ngspice(deck.name, deck.text, where)

    # Rerun an overflowed operating point with source stepping
    # The kit resistor's voltage coefficient can overflow while gmin stepping
    # wanders, which voids the run although the same operating point exists.
    if errors and deck.rerun is not None and any(OVERFLOW.search(line) for line in errors):
        progress(f"{deck.name}: {errors[0]}, rerun with source stepping")
        where = folder / f"{deck.name}_source_stepping"
        log, errors = ngspice(deck.name, deck.rerun, where)
    if errors:
        raise DeckError(f"{deck.name}: ngspice reported an error: {errors[0]}")
    figures = parse_figures(log)
    missing = [name for name in deck.figures if name not in figures]
    if missing:
        raise DeckError(f"{deck.name}: printed no {', '.join(missing)}, see {where / 'run.log'}")
    bad = [name for name in deck.figures if not math.isfinite(figures[name])]
    if bad:
        raise DeckError(f"{deck.name}: {', '.join(bad)} is not a finite number")
    for name, path in deck.files.items():
        if not (where / path).is_file():
            raise DeckError(f"{deck.name}: wrote no {path}")
    progress(f"{deck.name}: done")
    return {"figures": figures, "folder": where}


def run_decks(decks: list[Deck], folder: Path) -> dict:
    """Run decks two at a time; any failure stops the bench."""
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    futures = {deck.name: pool.submit(run_deck, deck, folder) for deck in decks}
    try:
        results = {name: future.result() for name, future in futures.items()}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return results


def settling_tau(time: np.ndarray, output: np.ndarray, connect: float, before: float, after: float) -> float:
    """Time from the connect edge until the output has made 1 - 1/e of its step."""
    level = before + SETTLED * (after - before)
    falling = after < before
    late = time >= connect
    beyond = (output <= level) if falling else (output >= level)
    index = np.nonzero(late & beyond)[0]
    if index.size == 0:
        raise WaveformError(f"the output never reached {level:.4f} V after the connect edge at {connect:.4g} s")
    index = int(index[0])
    if index == 0 or not late[index - 1]:
        raise WaveformError(f"the output was already past {level:.4f} V at the connect edge")
    t0, t1 = time[index - 1], time[index]
    v0, v1 = output[index - 1], output[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0) - connect)


def packet_tau(path: Path, gain: int) -> float:
    """Step settling time constant of one range, the mean of its up and down fold."""
    waves = read_wrdata(path)
    time = column(waves, "time")
    output = column(waves, f"v(g{gain}_outp)") - column(waves, f"v(g{gain}_outn)")
    taus = []
    for fold in PACKET_FOLDS.values():
        before = float(np.mean(output[(time >= fold["before"][0]) & (time <= fold["before"][1])]))
        after = float(np.mean(output[(time >= fold["after"][0]) & (time <= fold["after"][1])]))
        taus.append(settling_tau(time, output, fold["connect"], before, after))
    tau = sum(taus) / len(taus)

    # Refuse a time constant that the read window cannot measure
    # The settled level is read from 680 ns after the connect edge, which is three
    # time constants of 227 ns. A slower output is still short of its level there.
    window = min(fold["after"][0] - fold["connect"] for fold in PACKET_FOLDS.values())
    if not 0 < tau < window / 3:
        raise WaveformError(f"range {gain}: settling time constant {tau:.3g} s, too slow for a step read"
                            f" {window:.3g} s after the connect edge")
    return tau


def source_stepping(text: str) -> str:
    """The same deck with its operating point started by source stepping."""
    lines = text.splitlines()
    marks = [index for index, line in enumerate(lines) if line.strip().lower() == ".options noopiter"]
    if len(marks) != 1:
        raise DeckError("packet bench changed: it no longer starts its operating point with '.options noopiter'")
    lines[marks[0]] = ".options noopiter gminsteps=0"
    return "\n".join(lines) + "\n"


def nominal_decks(header: Path, netlist: Path, names: list[str]) -> list[Deck]:
    """The block decks at the corner, as the model needs them."""
    packet_text = append_control(compose(ROOT / "benches/packet.sp", header, netlist), [
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {PACKET_WAVEFORM} v(g2_outp) v(g2_outn) v(g8_outp) v(g8_outn)"])
    decks = {
        "gain": Deck("gain", compose(ROOT / "benches/gain.sp", header, netlist), ["g2", "g8"]),
        "packet": Deck("packet", packet_text,
            [f"{name}_g{gain}_mv" for gain in (2, 8)
             for name in ("step_up", "step_down", "threshold_up", "threshold_down")],
            {"waveform": PACKET_WAVEFORM}, source_stepping(packet_text)),
        "comparator": Deck("comparator", compose(ROOT / "benches/comparator.sp", header, netlist), ["delay_ns"]),
        "noise": Deck("noise", compose(ROOT / "benches/noise.sp", header, netlist),
                      ["noise_estimate_g2_uv", "noise_estimate_g8_uv"]),
        "drift": Deck("drift", compose(ROOT / "benches/drift.sp", header, netlist),
                      ["offset_drift_g2_mv", "offset_drift_g8_mv"]),
    }
    return [decks[name] for name in names]


def mismatch_decks(header: Path, netlist: Path, folder: Path, seeds) -> list[Deck]:
    """The packet bench's range-2 part, one run a mismatch seed."""
    body = range2_packet()
    decks = []
    for seed in seeds:
        sample = sample_header(header, seed, folder)
        text = compose(ROOT / "benches/packet.sp", sample, netlist, body)
        decks.append(Deck(f"packet_g2_seed{seed}", text,
                          ["step_up_g2_mv", "step_down_g2_mv", "threshold_up_g2_mv", "threshold_down_g2_mv"],
                          rerun=source_stepping(text)))
    return decks


def parameters(results: dict) -> dict:
    """Model parameters of each range, in SI units, from the nominal decks."""
    figures = {name: result["figures"] for name, result in results.items()}
    model = {}
    for gain in (2, 8):
        packet = figures["packet"]
        values = {
            "gain2": figures["gain"]["g2"],
            "gain8": figures["gain"]["g8"],
            "trip_up": packet[f"threshold_up_g{gain}_mv"] * 1e-3,
            "trip_down": packet[f"threshold_down_g{gain}_mv"] * 1e-3,
            "delay": figures["comparator"]["delay_ns"] * 1e-9,
            "step_up": packet[f"step_up_g{gain}_mv"] * 1e-3,
            "step_down": packet[f"step_down_g{gain}_mv"] * 1e-3,
            "tau": packet_tau(results["packet"]["folder"] / PACKET_WAVEFORM, gain),
            "drift": 0.0,
            "noise": 0.0,
        }
        if "drift" in figures:
            values["drift"] = figures["drift"][f"offset_drift_g{gain}_mv"] * 1e-3 / DRIFT_IDLE
        if "noise" in figures:
            values["noise"] = figures["noise"][f"noise_estimate_g{gain}_uv"] * 1e-6
        model[gain] = values
    return model


def print_parameters(values: dict, suffix: str = "") -> None:
    """Print model parameters with their units in their names."""
    print(f"model_gain2{suffix} = {values['gain2']:.6g}")
    print(f"model_gain8{suffix} = {values['gain8']:.6g}")
    print(f"model_trip_up{suffix}_mv = {values['trip_up'] * 1e3:.6g}")
    print(f"model_trip_down{suffix}_mv = {values['trip_down'] * 1e3:.6g}")
    print(f"model_delay{suffix}_ns = {values['delay'] * 1e9:.6g}")
    print(f"model_step_up{suffix}_mv = {values['step_up'] * 1e3:.6g}")
    print(f"model_step_down{suffix}_mv = {values['step_down'] * 1e3:.6g}")
    print(f"model_tau{suffix}_ns = {values['tau'] * 1e9:.6g}")
    print(f"model_drift{suffix}_mv_per_s = {values['drift'] * 1e3:.6g}")
    print(f"model_noise{suffix}_uv = {values['noise'] * 1e6:.6g}")


def main(argv=None) -> int:
    """Run the nominal decks at the corner and print the model parameters of both ranges."""
    try:
        header, netlist, folder = environment()
        results = run_decks(nominal_decks(header, netlist, ["drift", "packet", "comparator", "noise", "gain"]),
                            folder)
        model = parameters(results)
    except (DeckError, WaveformError) as error:
        print(f"model_parameters: {error}", file=sys.stderr)
        return 1
    for gain, values in model.items():
        print_parameters(values, f"_g{gain}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
