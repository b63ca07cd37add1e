import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from boltcell import liberty

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "DLYS4_1.spice"
LIBRARY = ROOT / "lib" / "bolt_typ_1p20V_25C.lib"
MODELS = "ihp-sg13g2/libs.tech/ngspice"
VDD = 1.2
TRANSITION, LOAD = 0.0966, 0.0234  # ns and pF, a point of the grid
STEP_PS = 1.0


def deck(netlist: Path, spacing: float, load: float = LOAD) -> str:
    # The input starts high, falls at 0.1 ns and then rises and falls again, each edge a
    # spacing after the one before, as the characteriser spaces its edges.
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MODELS
    ramp = TRANSITION / 0.6
    rise, fall = 0.1 + spacing, 0.1 + 2 * spacing
    stop = fall + 2.0
    return "\n".join([
        "* DLYS4_1 rise after a fall and fall after a rise, direct run",
        f".lib {kit}/models/cornerMOSlv.lib mos_tt",
        ".temp 25",
        f".include {netlist}",
        f"VDD vdd 0 {VDD}",
        "VSS vss 0 0",
        f"VA a 0 PWL(0 {VDD} 0.1n {VDD} {0.1 + ramp:.6g}n 0 {rise:.6g}n 0 {rise + ramp:.6g}n {VDD} "
        f"{fall:.6g}n {VDD} {fall + ramp:.6g}n 0)",
        "XDUT x a vdd vss DLYS4_1",
        f"CLOAD x 0 {load}p",
        f".tran {STEP_PS}p {stop:.6g}n 0 {STEP_PS}p",
        f".meas tran rise trig v(a) val=0.6 rise=1 td={rise:.6g}n targ v(x) val=0.6 rise=1 td={rise:.6g}n",
        f".meas tran fall trig v(a) val=0.6 fall=1 td={fall:.6g}n targ v(x) val=0.6 fall=1 td={fall:.6g}n",
        ".end", ""])


def direct_run(tmp_path: Path, load: float = LOAD) -> dict:
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run `make lib` in {ROOT} to build it", pytrace=False)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MODELS / "osdi"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in sorted(kit.glob("*.osdi"))))
    spacing = 2 * TRANSITION / 0.6 + 2 + 40 * load  # twice the ramp, 2 ns and 40 ns a pF
    (tmp_path / "deck.sp").write_text(deck(NETLIST.resolve(), spacing, load))
    run = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                         env=dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(tmp_path)))
    found = {}
    for edge in ("rise", "fall"):
        match = re.search(rf"^{edge}\s*=\s*(\S+)", run.stdout, re.MULTILINE)
        assert match, run.stdout[-2000:] + run.stderr[-2000:]
        found[edge] = float(match.group(1)) * 1e9
    return found


def test_liberty_rise_follows_a_fall_as_a_direct_run_does(tmp_path):
    tables = liberty.arc_tables(liberty.read(LIBRARY), "DLYS4_1", "X", "A")
    measured = direct_run(tmp_path)
    for edge in ("rise", "fall"):
        table = tables[f"cell_{edge}"]
        value = table.values[table.index_1.index(TRANSITION)][table.index_2.index(LOAD)]
        assert value == pytest.approx(measured[edge], rel=0.005), edge
