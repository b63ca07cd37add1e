import re
from pathlib import Path

import pytest

import direct
from boltcell import liberty

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "bolt_typ_1p20V_25C.lib"
TRANSITION, LOAD = 0.0966, 0.0234  # ns and pF, a point of the grid
STEP_PS = 1.0


def deck(load: float = LOAD) -> str:
    # The input starts high, falls at 0.1 ns and then rises and falls again, each edge a
    # spacing after the one before, as the characteriser spaces its edges.
    spacing = direct.spacing(TRANSITION, load)
    rise, fall = 0.1 + spacing, 0.1 + 2 * spacing
    stop = fall + 2.0
    return "\n".join([
        *direct.head("DLYS4_1 rise after a fall and fall after a rise, direct run", "DLYS4_1", TRANSITION, rise, fall),
        "XDUT x a vdd vss DLYS4_1",
        f"CLOAD x 0 {load}p",
        f".tran {STEP_PS}p {stop:.6g}n 0 {STEP_PS}p",
        f".meas tran rise trig v(a) val=0.6 rise=1 td={rise:.6g}n targ v(x) val=0.6 rise=1 td={rise:.6g}n",
        f".meas tran fall trig v(a) val=0.6 fall=1 td={fall:.6g}n targ v(x) val=0.6 fall=1 td={fall:.6g}n",
        ".end", ""])


def direct_run(tmp_path: Path, load: float = LOAD) -> dict:
    run = direct.run(tmp_path, deck(load))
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
