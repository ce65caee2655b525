"""gm/ID tables from ngspice sweeps of the kit's transistors."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .kit import ROOT, model_library, run_ngspice

DEVICES = {
    "nfet_01v8": "n",
    "pfet_01v8": "p",
    "pfet_01v8_lvt": "p",
}
LENGTHS = (0.5, 1.0, 2.0, 4.0)
WIDTH = 10.0
VDS = 0.6
COLUMNS = ("vgs", "id_per_w", "gm_id", "gm_gds", "ft")


def sweep_deck(device: str, length: float, corner: str, temp: float) -> str:
    """Write a deck that sweeps |Vgs| at |Vds| = 0.6 V with source on bulk."""
    sign = 1 if DEVICES[device] == "n" else -1
    inner = f"@m.xdut.msky130_fd_pr__{device}"
    diffusion = f"ad={0.29 * WIDTH:g} as={0.29 * WIDTH:g} pd={2 * (WIDTH + 0.29):g} ps={2 * (WIDTH + 0.29):g}"
    return f"""gm/ID sweep of {device}, L {length} um
{model_library(corner)}
.temp {temp}
vd d 0 {sign * VDS}
vg g 0 0
xdut d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} {diffusion}
.control
save {inner}[id] {inner}[gm] {inner}[gds] {inner}[cgg]
dc vg 0 {sign * 1.8} {sign * 0.01}
wrdata sweep.txt {inner}[id] {inner}[gm] {inner}[gds] {inner}[cgg]
.endc
.end
"""


def read_sweep(path: Path) -> np.ndarray:
    """Turn ngspice's wrdata columns into the table's columns, as magnitudes."""
    raw = np.loadtxt(path)
    if raw.ndim != 2 or raw.shape[1] < 8:
        raise ValueError(f"{path}: expected eight columns from wrdata, found {raw.shape}")
    vgs = np.abs(raw[:, 0])
    current = np.abs(raw[:, 1])
    gm = np.abs(raw[:, 3])
    gds = np.abs(raw[:, 5])
    cgg = np.abs(raw[:, 7])
    keep = current > 1e-12
    vgs, current, gm, gds, cgg = vgs[keep], current[keep], gm[keep], gds[keep], cgg[keep]
    return np.column_stack([vgs, current / WIDTH, gm / current, gm / gds,
                            gm / (2 * np.pi * np.maximum(cgg, 1e-18))])


def build_tables(out: Path, corner: str = "tt", temp: float = 27.0) -> list[Path]:
    """Sweep every device and length, and write one CSV each."""
    written = []
    for device in DEVICES:
        for length in LENGTHS:
            name = f"{device}_L{length:g}"
            print(f"gmid: sweeping {name} at {corner}, {temp} C", flush=True)
            folder = out / "runs" / name
            run_ngspice(sweep_deck(device, length, corner, temp), folder, name)
            table = read_sweep(folder / "sweep.txt")
            path = out / f"{name}.csv"
            header = ",".join(COLUMNS)
            np.savetxt(path, table, delimiter=",", header=header, comments="",
                       fmt=["%.3f", "%.5g", "%.5g", "%.5g", "%.5g"])
            written.append(path)
    return written


def lookup(table: Path, gm_id: float) -> dict:
    """Read a table's row nearest a gm/ID, for sizing by hand."""
    data = np.genfromtxt(table, delimiter=",", names=True)
    if data.size == 0:
        raise ValueError(f"{table} holds no rows")
    index = int(np.argmin(np.abs(data["gm_id"] - gm_id)))
    return {name: float(data[name][index]) for name in data.dtype.names}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gmid")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    args = parser.parse_args(argv)
    try:
        paths = build_tables(args.out, args.corner, args.temp)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    print(f"gmid: wrote {len(paths)} tables in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
