import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODELS = "ihp-sg13g2/libs.tech/ngspice"
VDD = 1.2


def kit() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MODELS


def spacing(transition: float, load: float) -> float:
    """The characteriser's spacing of the edges at one grid point, ns: twice the ramp, 2 ns and 40 ns a pF."""
    return 2 * transition / 0.6 + 2 + 40 * load


def netlist(cell: str) -> Path:
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make lib` in {ROOT} to build it", pytrace=False)
    return path.resolve()


def head(title: str, cell: str, transition: float, rise: float, fall: float) -> list:
    """Deck lines at typ up to the input: A starts high, falls at 0.1 ns, rises at rise and falls
    at fall (ns), each edge a straight ramp of the transition over 0.6."""
    ramp = transition / 0.6
    return [
        f"* {title}",
        f".lib {kit()}/models/cornerMOSlv.lib mos_tt",
        ".temp 25",
        f".include {netlist(cell)}",
        f"VDD vdd 0 {VDD}",
        "VSS vss 0 0",
        f"VA a 0 PWL(0 {VDD} 0.1n {VDD} {0.1 + ramp:.6g}n 0 {rise:.6g}n 0 {rise + ramp:.6g}n {VDD} "
        f"{fall:.6g}n {VDD} {fall + ramp:.6g}n 0)",
    ]


def run(folder: Path, deck: str) -> subprocess.CompletedProcess:
    """One ngspice run of deck in folder, on one thread with the kit's compiled models."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    models = sorted((kit() / "osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in models))
    (folder / "deck.sp").write_text(deck)
    return subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder)))
