import re
from pathlib import Path

import pytest

from boltcell import characterise, liberty

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "benches" / "results.md"
CORNERS = [corner.name for corner in characterise.corners(ROOT / "signoff" / "bolt.limits.toml")]
REFERENCE = (0.0966, 0.005)  # ns, pF: the benches' input transition and load


def table(title):
    """Figures of one table of the bench record, by figure and corner, extracted netlists only."""
    text = RESULTS.read_text()
    section = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    assert section, title
    rows = [line for line in section.group(1).splitlines() if line.startswith("|")]
    head = [cell.strip() for cell in rows[0].strip("|").split("|")]
    assert head[1:4] == CORNERS
    found = {}
    for row in rows[2:]:
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        found[cells[0]] = {corner: float(value) for corner, value in zip(CORNERS, cells[1:4])}
    return found


def tables(corner, cell, condition=""):
    return liberty.arc_tables(liberty.read(ROOT / "lib" / f"bolt_{corner}.lib"), cell, "X", "A", condition)


def test_record_is_read_whole():
    assert len(table("Output transition")) == 9
    assert len(table("PDLY2_1 delay step")) == 7


# The benches and the characteriser simulate the same extracted netlists. A characteriser run
# at 5 fF itself gives the bench's figures within 0.2 %, and the rest of the difference, up to
# 4.8 %, is the linear interpolation across the load step from 1 fF to 23.4 fF. The bound of
# 6 % still catches a factor of 2, and rise and fall swapped wherever the two edges differ by
# more than 12 %, which test_a_swap_would_show holds for one pair at every corner.
TOLERANCE = 0.06

@pytest.mark.parametrize("corner", CORNERS)
def test_pdly2_1_delays_of_the_bench_match_the_liberty(corner):
    bench = table("PDLY2_1 delay step")
    for select, condition in (("s0", "!S"), ("s1", "S")):
        found = tables(corner, "PDLY2_1", condition)
        for edge in ("rise", "fall"):
            interpolated = 1000 * found[f"cell_{edge}"].at(*REFERENCE)
            assert bench[f"{select}_{edge}_ps"][corner] == pytest.approx(interpolated, rel=TOLERANCE), (select, edge)


@pytest.mark.parametrize("corner", CORNERS)
def test_pdly2_step_of_the_bench_matches_the_liberty(corner):
    bench = table("PDLY2_1 delay step")
    early, late = tables(corner, "PDLY2_1", "!S"), tables(corner, "PDLY2_1", "S")
    steps = {edge: 1000 * (late[f"cell_{edge}"].at(*REFERENCE) - early[f"cell_{edge}"].at(*REFERENCE))
             for edge in ("rise", "fall")}
    assert bench["rise_step_ps"][corner] == pytest.approx(steps["rise"], rel=0.05)
    assert bench["fall_step_ps"][corner] == pytest.approx(steps["fall"], rel=0.05)
    assert bench["step_ps"][corner] == pytest.approx(min(steps.values()), rel=0.05)


@pytest.mark.parametrize("corner", CORNERS)
def test_output_transitions_of_the_bench_match_the_liberty(corner):
    bench = table("Output transition")
    for name, cell, condition in (("dlys2_1", "DLYS2_1", ""), ("dlys4_1", "DLYS4_1", ""),
                                  ("pdly2_1_s0", "PDLY2_1", "!S"), ("pdly2_1_s1", "PDLY2_1", "S")):
        found = tables(corner, cell, condition)
        for edge in ("rise", "fall"):
            interpolated = found[f"{edge}_transition"].at(*REFERENCE)
            assert bench[f"{name}_{edge}_ns"][corner] == pytest.approx(interpolated, rel=TOLERANCE), (name, edge)
    slowest = max(value[corner] for key, value in bench.items() if key != "out_transition_ns")
    assert bench["out_transition_ns"][corner] == slowest


@pytest.mark.parametrize("corner", CORNERS)
def test_a_swap_would_show(corner):
    # PDLY2_1's delays at S = 0 and DLYS2_1's output edges, each bench edge against the other table
    delays, edges = table("PDLY2_1 delay step"), table("Output transition")
    early, dlys = tables(corner, "PDLY2_1", "!S"), tables(corner, "DLYS2_1")
    swapped = [(delays["s0_rise_ps"][corner], 1000 * early["cell_fall"].at(*REFERENCE)),
               (delays["s0_fall_ps"][corner], 1000 * early["cell_rise"].at(*REFERENCE)),
               (edges["dlys2_1_rise_ns"][corner], dlys["fall_transition"].at(*REFERENCE)),
               (edges["dlys2_1_fall_ns"][corner], dlys["rise_transition"].at(*REFERENCE))]
    assert all(abs(bench / other - 1) > TOLERANCE for bench, other in swapped[:2])
    assert any(abs(bench / other - 1) > TOLERANCE for bench, other in swapped[2:])
