"""Sequencer logic bench: build it in Verilator around the model, run it, count failed checks."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "colfold_logic_bench"

# The bench runs twice, around the model and for the long walks and the stamp
# rollover alone. The long part reads the model's source for the bench's
# reference to its steps, but builds no model.
SOURCES = ["rtl/colfold_sequencer.sv", "model/colfold_model.sv", "benches/logic/colfold_logic_bench.sv"]
PARTS = {
    "main": (SOURCES, 0),
    "long": (SOURCES, 1),
}
CHECK = re.compile(r"check (.+): (pass|FAIL.*)$")
FIGURE = re.compile(r"(checks|failures) = (\d+)$")


class BenchError(RuntimeError):
    """A build or a run that did not complete."""


def run_folder(name: str) -> Path:
    """The signoff run folder, or a folder of its own under build/."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / name))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def sources(names: list) -> list:
    """Absolute paths of the sources, failing on any that is missing."""
    paths = [ROOT / name for name in names]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise BenchError(f"missing source {', '.join(missing)}")
    return [str(path) for path in paths]


def run(command: list, folder: Path, log_name: str, echo) -> list:
    """Run a command in a folder, log its output, pass each line to echo, and return the lines."""
    lines = []
    log = folder / log_name
    try:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"cannot start {command[0]}: {error}") from None
    with log.open("w") as out:
        for line in process.stdout:
            out.write(line)
            line = line.rstrip("\n")
            lines.append(line)
            echo(line)
    if process.wait() != 0:
        tail = "\n".join(lines[-20:])
        raise BenchError(f"{command[0]} exited with {process.returncode}, see {log}\n{tail}")
    return lines


def quiet(line: str) -> None:
    """Drop a tool's own chatter."""


def echo_bench(line: str) -> None:
    """Print the bench's progress, holding back the figures that main checks first."""
    if not FIGURE.match(line):
        print(line, flush=True)


def failures_of(lines: list) -> int:
    """Failed checks, once the bench's own totals agree with its check lines."""
    results = [match.group(2) for match in map(CHECK.match, lines) if match]
    totals = {match.group(1): int(match.group(2)) for match in map(FIGURE.match, lines) if match}
    if set(totals) != {"checks", "failures"}:
        raise BenchError("the bench printed no checks and failures totals")
    failed = sum(result != "pass" for result in results)
    if totals["checks"] != len(results) or totals["failures"] != failed:
        raise BenchError(f"the bench totals ({totals}) disagree with its {len(results)} check lines")
    if not results:
        raise BenchError("the bench ran no check")
    return failed


def main() -> int:
    folder = run_folder("logic")
    failed = 0
    try:
        for part, (names, long_part) in PARTS.items():
            files = sources(names)
            binary = f"{TOP}_{part}"
            print(f"logic: building the {part} part in {folder}", flush=True)
            start = time.monotonic()
            run(["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-j", "2",
                 "--top-module", TOP, f"-GLONG_PART={long_part}", "-Mdir", f"obj_{part}", "-o", binary, *files],
                folder, f"build_{part}.log", quiet)
            print(f"logic: built in {time.monotonic() - start:.0f} s", flush=True)

            start = time.monotonic()
            lines = run([str(folder / f"obj_{part}" / binary), "+seed=1"], folder, f"bench_{part}.log", echo_bench)
            failed += failures_of(lines)
            print(f"logic: the {part} part ran in {time.monotonic() - start:.0f} s", flush=True)
    except BenchError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
