"""Sequencer reset test: run it in Icarus and count output bits left unknown."""

import re
import sys

from .logic import BenchError, quiet, run, run_folder, sources

SOURCES = ["rtl/colfold_sequencer.sv", "benches/logic/colfold_reset_test.sv"]
UNKNOWN = re.compile(r"unknown = (\d+)$")


def echo_test(line: str) -> None:
    """Print the test's progress, holding back its figure."""
    if not UNKNOWN.match(line):
        print(line, flush=True)


def main() -> int:
    folder = run_folder("logic_reset")
    try:
        files = sources(SOURCES)
        print(f"logic_reset: compiling in {folder}", flush=True)
        run(["iverilog", "-g2012", "-o", "reset_test.vvp", *files], folder, "build.log", print)
        lines = run(["vvp", "-n", "reset_test.vvp"], folder, "test.log", echo_test)
        counts = [int(match.group(1)) for match in map(UNKNOWN.match, lines) if match]
        if len(counts) != 1:
            raise BenchError(f"the test printed {len(counts)} unknown counts, not one")
    except BenchError as error:
        print(f"logic_reset: error: {error}", file=sys.stderr)
        return 1
    print(f"unknown = {counts[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
