"""Model parameters from the block decks, the row limits and the extracted packet at one corner."""

import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/colfold.toml"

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

# Bands of the noise bench's figures, Hz
NOISE_LOW = 312.5
NOISE_HIGH = 20e3
NOISE_TOP = 1e9

# The packet: its cell, its top plates and the bench sources of its bottom-plate levels
PACKET_CELL = "colfold_modulator"
PACKET_PLATES = ("topa", "topb")
PACKET_LEVELS = {"vpkh": "vvpkh", "vpkl": "vvpkl"}
CHANNEL_CORE = ROOT / "benches/channel_core.spice"
BOLTZMANN = 1.380649e-23
CAPACITOR_FREQUENCY = 1e6

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SPICE_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15, "a": 1e-18}


class DeckError(RuntimeError):
    """A deck, a configuration or a netlist that cannot be built, run or read."""


@dataclass
class Deck:
    """One ngspice run: its name, its text and the figures it must print."""

    name: str
    text: str
    figures: list
    files: dict = field(default_factory=dict)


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


def corner_temperature() -> float:
    """Temperature of the corner in degrees C, as signoff sets it."""
    text = os.environ.get("SIGNOFF_TEMP")
    if not text:
        raise DeckError("SIGNOFF_TEMP not set: run this through signoff as a command bench")
    try:
        value = float(text)
    except ValueError:
        raise DeckError(f"SIGNOFF_TEMP '{text}' is not a number") from None
    if not -273.15 < value < 300:
        raise DeckError(f"SIGNOFF_TEMP {value} C is not a temperature a corner can have")
    return value


def read_rows(config: Path = CONFIG) -> dict:
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    rows = {}
    seen = set()

    def read(path: Path) -> None:
        path = path.resolve()
        if path in seen:
            raise DeckError(f"{path}: included twice")
        seen.add(path)
        if not path.is_file():
            raise DeckError(f"{path}: no such configuration")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DeckError(f"{path}: {error}") from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            read(ROOT / include)
        for row in data.get("spec", []):
            name = row.get("name")
            if not isinstance(name, str):
                raise DeckError(f"{path}: a [[spec]] row has no name")
            if name in rows:
                raise DeckError(f"{path}: row {name} is given twice")
            rows[name] = row

    read(Path(config))
    return rows


def row_limits(rows: dict, units: dict, where: str = "configuration") -> dict:
    """The (min, max) of each named row, in the unit that the caller expects.

    A side that the row does not bound is None. A missing row, or a row in
    another unit, fails, because the model would take a limit that is not there.
    """
    missing = [name for name in units if name not in rows]
    if missing:
        raise DeckError(f"{where}: no row {', '.join(missing)}, so the model has no limit to take")
    limits = {}
    for name, unit in units.items():
        row = rows[name]
        if row.get("unit", "") != unit:
            raise DeckError(f"{where}: row {name} is in '{row.get('unit', '')}', the model expects '{unit}'")
        low, high = row.get("min"), row.get("max")
        if low is None and high is None:
            raise DeckError(f"{where}: row {name} has neither min nor max")
        limits[name] = (low, high)
    return limits


def bound(limits: dict, name: str, sign: int) -> float:
    """The row's max for a positive sign and its min for a negative one."""
    low, high = limits[name]
    value = high if sign > 0 else low
    if value is None:
        raise DeckError(f"row {name} has no {'max' if sign > 0 else 'min'}, so it gives no limit on that side")
    return float(value)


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


def run_deck(deck: Deck, folder: Path) -> dict:
    """Run one deck in its own folder on one thread, and read its figures."""
    where = folder / deck.name
    where.mkdir(parents=True, exist_ok=True)
    (where / ".spiceinit").write_text(SPICE_INIT)
    (where / "run.sp").write_text(deck.text)
    progress(f"{deck.name}: ngspice in {where}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, env=dict(os.environ, OMP_NUM_THREADS="1"),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (where / "run.log").write_text(result.stdout)
    if result.returncode != 0:
        raise DeckError(f"{deck.name}: ngspice exited with {result.returncode}, see {where / 'run.log'}")
    errors = [line.strip() for line in result.stdout.splitlines() if ERROR.search(line)]
    if errors:
        raise DeckError(f"{deck.name}: ngspice reported an error: {errors[0]}")
    figures = parse_figures(result.stdout)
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
    """Run decks WORKERS at a time; any failure stops the bench."""
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    futures = {deck.name: pool.submit(run_deck, deck, folder) for deck in decks}
    try:
        results = {name: future.result() for name, future in futures.items()}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return results


def nominal_decks(header: Path, netlist: Path, names: list[str]) -> list[Deck]:
    """The block decks at the corner, as the model needs them."""
    decks = {
        "gain": Deck("gain", compose(ROOT / "benches/gain.sp", header, netlist), ["g2", "g8"]),
        "packet": Deck("packet", compose(ROOT / "benches/packet.sp", header, netlist),
                       [f"{name}_g{gain}_mv" for gain in (2, 8)
                        for name in ("step_up", "step_down", "threshold_up", "threshold_down")]
                       + [f"{name}_g{gain}_ns" for gain in (2, 8) for name in ("tau", "tail")]),
        "comparator": Deck("comparator", compose(ROOT / "benches/comparator.sp", header, netlist), ["delay_ns"]),
        "noise": Deck("noise", compose(ROOT / "benches/noise.sp", header, netlist),
                      [f"noise_{name}_g{gain}_uv" for gain in (2, 8)
                       for name in ("estimate", "output_band", "output_wide")]),
    }
    unknown = [name for name in names if name not in decks]
    if unknown:
        raise DeckError(f"no block deck named {', '.join(unknown)}")
    return [decks[name] for name in names]


def settling(figures: dict, gain: int) -> tuple[float, float]:
    """Dead time and settling time constant of one range, s, from the packet bench's tau and tail figures.

    A fold's output starts late, while the bottom plates step and the amplifier
    slews, and then settles exponentially. With a dead time t0 and a time
    constant tau it reaches 1 - 1/e of its step t0 + tau after the connect edge
    (the tau figure) and 1 - 1/e^3 at t0 + 3 tau (the tail figure). A single
    exponential through the first alone leaves the output millivolts short at
    the next decision, where the circuit has settled.
    """
    first, tail = figures[f"tau_g{gain}_ns"], figures[f"tail_g{gain}_ns"]
    if not 0 < first < tail < 1e3:
        raise DeckError(f"packet: tau_g{gain}_ns = {first} and tail_g{gain}_ns = {tail} are not the times to"
                        " 1 - 1/e and 1 - 1/e^3 of a settling step")
    constant = (tail - first) / 2
    dead = first - constant
    if dead < 0:
        raise DeckError(f"packet: range {gain} reaches 1 - 1/e^3 of its step more than three times later than"
                        f" 1 - 1/e ({tail} against {first} ns), which no dead time and time constant describe")
    return dead * 1e-9, constant * 1e-9


def noise_corner(ratio: float, low: float = NOISE_LOW, high: float = NOISE_HIGH, top: float = NOISE_TOP) -> float:
    """Corner of a first-order spectrum whose rms from low to top is ratio times its rms from low to high.

    S0 / (1 + (f/fc)^2) holds S0 fc (atan(f2/fc) - atan(f1/fc)) from f1 to f2.
    The power ratio rises with fc from nearly 1 to (top - low) / (high - low).
    """
    if not (0 < low < high < top):
        raise ValueError(f"bands {low}, {high} and {top} Hz do not rise")

    def excess(log_corner: float) -> float:
        corner = math.exp(log_corner)
        wide = math.atan(top / corner) - math.atan(low / corner)
        band = math.atan(high / corner) - math.atan(low / corner)
        return math.log(wide / band) - 2 * math.log(ratio)

    least, most = math.log(low * 1e-3), math.log(top * 1e3)
    if not (math.isfinite(ratio) and excess(least) < 0 < excess(most)):
        raise ValueError(f"a wideband to in-band ratio of {ratio:.4g} fits no first-order spectrum"
                         f" between {low:g} and {top:g} Hz")
    return math.exp(brentq(excess, least, most, xtol=1e-9))


def spice_value(text: str) -> float:
    """A SPICE number with its scale suffix, 1.5f or 2e-15."""
    match = SPICE_VALUE.match(text.strip())
    if not match:
        raise DeckError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get((match.group(2) or "").lower(), 1.0)


def subcircuit(text: str, name: str) -> list[str]:
    """Lines of one subcircuit, continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    start = [index for index, line in enumerate(lines)
             if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(start) != 1:
        raise DeckError(f"netlist holds {len(start)} subcircuits named {name}, expected one")
    body = []
    for line in lines[start[0] + 1:]:
        if line.lower().startswith(".ends"):
            return body
        body.append(line)
    raise DeckError(f"subcircuit {name} has no .ends")


def packet_plates(text: str, cell: str = PACKET_CELL, plates=PACKET_PLATES) -> dict:
    """The packet's capacitors and the parasitics on each top plate, from an extracted netlist.

    Each plate gets its MIM instances, as (model, w, l), and the sum of the
    extracted C elements with a terminal on it, in F. A C between the two top
    plates counts on both.
    """
    found = {plate: {"capacitors": [], "parasitic": 0.0} for plate in plates}
    for line in subcircuit(text, cell):
        fields = line.split()
        kind = fields[0][0].lower()
        if kind == "c" and len(fields) >= 4:
            for plate in plates:
                if plate in (fields[1].lower(), fields[2].lower()):
                    found[plate]["parasitic"] += spice_value(fields[3])
        elif kind == "x":
            nodes = [word for word in fields[1:] if "=" not in word]
            settings = dict(word.lower().split("=", 1) for word in fields[1:] if "=" in word)
            if len(nodes) < 3 or "cap_mim" not in nodes[-1].lower():
                continue
            for plate in plates:
                if plate in (node.lower() for node in nodes[:-1]):
                    if "w" not in settings or "l" not in settings:
                        raise DeckError(f"{cell}: capacitor '{fields[0]}' on {plate} gives no w and l")
                    found[plate]["capacitors"].append((nodes[-1], spice_value(settings["w"]),
                                                       spice_value(settings["l"])))
    empty = [plate for plate, values in found.items() if not values["capacitors"]]
    if empty:
        raise DeckError(f"{cell}: no MIM capacitor on {', '.join(empty)}, so the packet cannot be read")
    return found


def capacitor_deck(header: Path, capacitors: list) -> Deck:
    """A deck that measures each kit capacitor (model, w, l) at the corner, by AC current."""
    lines = ["Packet capacitors at the corner", f".include {header}"]
    control = [f"ac lin 1 {CAPACITOR_FREQUENCY:g} {CAPACITOR_FREQUENCY:g}"]
    for index, (model, width, length) in enumerate(capacitors):
        lines += [f"Xcapacitor{index} plate{index} 0 {model} w={width:g} l={length:g}",
                  f"Vcapacitor{index} plate{index} 0 dc 0 ac 1"]
        control += [f"let femtofarads = 1e15 * imag(-i(vcapacitor{index})) / (2 * pi * {CAPACITOR_FREQUENCY:g})",
                    f'echo "capacitor{index}_ff = $&femtofarads"']
    text = append_control("\n".join(lines + [".end"]) + "\n", control)
    return Deck("capacitors", text, [f"capacitor{index}_ff" for index in range(len(capacitors))])


def packet_swing(path: Path = CHANNEL_CORE) -> float:
    """Bottom-plate step of the packet, vpkh less vpkl, from the bench's reference sources, V."""
    levels = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        for level, source in PACKET_LEVELS.items():
            if len(fields) >= 4 and fields[0].lower() == source:
                levels[level] = spice_value(fields[3])
    missing = [level for level in PACKET_LEVELS if level not in levels]
    if missing:
        raise DeckError(f"{path}: no source for {', '.join(missing)}")
    return levels["vpkh"] - levels["vpkl"]


def packet_charge_noise(plates: dict, values: dict, temperature: float, swing: float) -> dict:
    """Sampled charge noise of one packet, as a fraction of its step.

    values gives each capacitor (model, w, l) in F. Two samples on each of the
    two plates add up. When rst opens, a top plate keeps kT times the whole
    capacitance of its node, C and the parasitics on it, as charge, and the
    packet delivers that charge into Cf. When the packet isolates, its bottom
    plate holds the thermal noise of its ~200 kOhm path, kT over the bottom
    node, which C turns into C^2 kT / C_bottom, at most kT C. A charge q moves
    the differential output by q / Cf, and the packet's own charge, swing x C
    on each side, moves it by one step, so the fraction is independent of Cf.
    The switches' junction and overlap capacitance is not in the netlist's C
    elements and is left out.
    """
    thermal = BOLTZMANN * (temperature + 273.15)
    charges = {}
    delivered = 0.0
    for plate, found in plates.items():
        capacitance = sum(values[capacitor] for capacitor in found["capacitors"])
        charges[f"{plate}_top"] = math.sqrt(thermal * (capacitance + found["parasitic"]))
        charges[f"{plate}_bottom"] = math.sqrt(thermal * capacitance)
        delivered += swing * capacitance
    total = math.sqrt(sum(charge ** 2 for charge in charges.values()))
    return {"charges": charges, "total": total, "fraction": total / delivered}


def parameters(results: dict) -> dict:
    """Model parameters of each range, in SI units, from the nominal decks that ran."""
    figures = {name: result["figures"] for name, result in results.items()}
    model = {}
    for gain in (2, 8):
        values = {"drift": 0.0, "noise": 0.0, "noise_corner": 0.0, "packet_noise": 0.0, "cal_error": 0.0,
                  "match_drift": 0.0}
        if "gain" in figures:
            values["gain2"] = figures["gain"]["g2"]
            values["gain8"] = figures["gain"]["g8"]
        if "packet" in figures:
            packet = figures["packet"]
            values["trip_up"] = packet[f"threshold_up_g{gain}_mv"] * 1e-3
            values["trip_down"] = packet[f"threshold_down_g{gain}_mv"] * 1e-3
            values["step_up"] = packet[f"step_up_g{gain}_mv"] * 1e-3
            values["step_down"] = packet[f"step_down_g{gain}_mv"] * 1e-3
            values["dead_time"], values["tau"] = settling(packet, gain)
        if "comparator" in figures:
            values["delay"] = figures["comparator"]["delay_ns"] * 1e-9
        if "noise" in figures:
            noise = figures["noise"]
            values["noise"] = noise[f"noise_estimate_g{gain}_uv"] * 1e-6
            ratio = noise[f"noise_output_wide_g{gain}_uv"] / noise[f"noise_output_band_g{gain}_uv"]
            try:
                values["noise_corner"] = noise_corner(ratio)
            except ValueError as error:
                raise DeckError(f"noise, range {gain}: {error}") from None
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
    print(f"model_dead_time{suffix}_ns = {values['dead_time'] * 1e9:.6g}")
    print(f"model_tau{suffix}_ns = {values['tau'] * 1e9:.6g}")
    print(f"model_drift{suffix}_mv_per_s = {values['drift'] * 1e3:.6g}")
    print(f"model_noise{suffix}_uv = {values['noise'] * 1e6:.6g}")
    print(f"model_noise_corner{suffix}_mhz = {values['noise_corner'] * 1e-6:.6g}")
    print(f"model_packet_noise{suffix}_uv = {values['packet_noise'] * 1e6:.6g}")
    print(f"model_cal_error{suffix}_uv = {values['cal_error'] * 1e6:.6g}")
    print(f"model_match_drift{suffix}_uv_per_s = {values['match_drift'] * 1e6:.6g}")
