"""Kit locations and ngspice runs."""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def pdk_root() -> Path:
    """Return the kit folder, or fail with a clear message."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    if not (root / "libs.tech" / "combined" / "sky130.lib.spice").is_file():
        raise RuntimeError(f"no sky130 model library under {root}; set PDK_ROOT and PDK")
    return root


def model_library(corner: str = "tt") -> str:
    """Return the .lib line for a process corner of the combined models."""
    if corner not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"unknown process corner '{corner}'")
    return f".lib {pdk_root()}/libs.tech/combined/sky130.lib.spice {corner}"


def run_ngspice(deck: str, folder: Path, name: str, timeout: int = 1200) -> str:
    """Run a deck in batch mode in its own folder and return its log."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or ("Error" in log and "simulation(s) aborted" in log):
        raise RuntimeError(f"ngspice failed on {path}; see {folder / (name + '.log')}")
    return log
