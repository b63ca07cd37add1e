import itertools
import os
import re
import shutil
from decimal import Decimal
from pathlib import Path

import pytest

from boltcell import characterise, holdarea, liberty
from boltcell.holdarea import AREA_BOUND, Chain, Code, Edges, HoldAreaError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "hold_area"
RECORD = ROOT / "benches" / "hold_area.md"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = [corner.name for corner in characterise.corners(ROOT / "signoff" / "bolt.limits.toml")]

# Stage delays of the made-up runs, ps: a chain's edge is the sum over its cells.
STAGE = {"buf1": (90, 92), "buf2": (93, 97), "sd1": (159, 180), "sd2": (212, 237), "sd3": (398, 415)}


def code(cell="DLYS2_1", selects=(), load=5):
    return Code(cell, ("X", "A", *(pin for pin, _ in selects), "VDD", "VSS"), tuple(selects), load)


def chain(*cells):
    return Chain(tuple(cells), 5)


def ratio(cell_area, chain_area, delay=300.0, chain_delay=400.0):
    found = holdarea.pick(code(), delay, Decimal(cell_area), [(chain("sd3", "buf1"), Decimal(chain_area), chain_delay)])
    return holdarea.ceiling(found.ratio)


# RATIO AGAINST THE LIMIT
def test_a_ratio_just_past_one_is_printed_past_one():
    assert ratio("23.5873", "23.5872") == "1.000005"
    assert float(ratio("23.58720001", "23.5872")) > 1


def test_a_ratio_just_under_one_is_printed_at_most_one():
    assert ratio("23.5871", "23.5872") == "0.999996"
    assert ratio("23.5872", "23.5872") == "1"


def test_areas_of_lef_sizes_add_exactly():
    # PDLY2_1 at 13 sites is exactly sd3 and buf_1, which reads 1, not a rounding past it
    kit = holdarea.lef_areas("MACRO A\n SIZE 4.32 BY 3.78 ;\nEND A\nMACRO B\n SIZE 1.92 BY 3.78 ;\nEND B\n", "kit")
    cell = holdarea.lef_areas("MACRO PDLY2_1\n SIZE 6.240 BY 3.780 ;\nEND PDLY2_1\n", "cell")
    assert holdarea.ceiling(cell["PDLY2_1"] / (kit["A"] + kit["B"])) == "1"


# LEAST CHAIN
SMALL, LARGE = (chain("sd1"), Decimal("14.5152"), 180.0), (chain("sd3"), Decimal("16.3296"), 400.0)


@pytest.mark.parametrize("candidates", [[SMALL, LARGE], [LARGE, SMALL]])
def test_least_chain_is_the_smaller_that_reaches_in_either_order(candidates):
    assert holdarea.least(170.0, candidates) is SMALL
    assert holdarea.least(180.0, candidates) is SMALL  # a chain exactly at the delay reaches it
    assert holdarea.least(190.0, candidates) is LARGE
    assert holdarea.least(401.0, candidates) is None


@pytest.mark.parametrize("order", [1, -1])
def test_of_equal_areas_the_slower_chain_is_named(order):
    pair, single = (chain("buf1", "buf1"), Decimal("14.5152"), 146.0), (chain("sd2"), Decimal("14.5152"), 212.0)
    assert holdarea.least(140.0, [pair, single][::order]) is single


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cell_is_the_largest_ratio_in_either_order(order):
    fine = [holdarea.pick(code("DLYS2_1"), 150.0, Decimal("7.2576"), [SMALL])]
    poor = [holdarea.pick(code("DLYS4_1"), 150.0, Decimal("16.3296"), [SMALL])]
    results = [fine, poor][::order]
    assert holdarea.worst(results) is poor[0]
    assert holdarea.report(results)[-1] == "area_ratio = 1.125"


# SELECT CODES
def measured(delays: dict) -> dict:
    return {f"{name}_{edge}": (value * 1e-12, (6 if edge == "rise" else 11) * 1e-9 + value * 1e-12)
            for name, (rise, fall) in delays.items() for edge, value in (("rise", rise), ("fall", fall))}


@pytest.mark.parametrize("early, late", [((109, 130), (245, 241)), ((245, 241), (109, 130))])
def test_slowest_code_is_taken_in_either_order(early, late):
    runs = [code("PDLY2_1", (("S", 0),)), code("PDLY2_1", (("S", 1),))]
    found = [chain("sd1"), chain("sd3")]
    kit = {"sd1": Decimal("14.5152"), "sd3": Decimal("16.3296")}
    delays = {"pdly2_1_s0": early, "pdly2_1_s1": late, "chain_sd1_5f": (159, 180), "chain_sd3_5f": (398, 415)}
    results = holdarea.judge(runs, found, {"PDLY2_1": Decimal("23.5872")}, kit, measured(delays))
    slow_code = "s1" if late[0] > early[0] else "s0"
    slowest, fastest = results[0][0], results[0][-1]
    assert (slowest.code.label, slowest.delay, slowest.chain.cells) == (slow_code, 241.0, ("sd3",))
    assert fastest.chain.cells == ("sd1",)
    lines = holdarea.report(results)
    assert "pdly2_1_ratio = 1.444445" in lines and "pdly2_1_fastest_ratio = 1.625" in lines
    assert f"pdly2_1: slowest code {slow_code}, fastest code {'s0' if slow_code == 's1' else 's1'}" in lines
    assert lines[-1] == "area_ratio = 1.444445"


def test_shorter_edge_is_the_delay():
    assert Edges(245.0, 241.0).shorter == 241.0 and Edges(109.0, 130.0).shorter == 109.0


def test_no_chain_in_reach_gives_a_bound_and_says_so():
    lines = holdarea.report([[holdarea.pick(code(), 2000.0, Decimal("21.7728"), [SMALL, LARGE])]])
    bound = holdarea.ceiling(Decimal("21.7728") / AREA_BOUND)
    assert bound == "0.666667"
    assert "dlys2_1_bound = 0.666667" in lines and not any(line.startswith("dlys2_1_ratio") for line in lines)
    assert lines[-2:] == [f"area_ratio = {bound}", "area_ratio is a bound: no chain up to 32.6592 um2 reaches"
                                                   " dlys2_1, whose ratio is below 0.666667"]


# CHAIN SET
def test_chain_set_holds_every_order_up_to_the_bound():
    kit = {"buf1": Decimal("7.2576"), "buf2": Decimal("9.072"), "sd1": Decimal("14.5152"),
           "sd2": Decimal("14.5152"), "sd3": Decimal("16.3296")}
    found = {item.cells for item in holdarea.chains(kit, [5])}
    labels = list(kit)
    every = {cells for length in range(1, 6) for cells in itertools.product(labels, repeat=length)}
    assert found == {cells for cells in every if sum(kit[label] for label in cells) <= AREA_BOUND}
    assert len(found) == 82 and max(map(len, found)) == 4
    assert ("sd3", "sd3") in found and ("buf2", "buf1", "sd3") in found and ("buf1",) * 5 not in found


def test_committed_deck_is_the_generated_one():
    cells, runs, found, _ = holdarea.setup(ROOT)
    assert (ROOT / "benches" / "hold_area.sp").read_text() == holdarea.deck(cells, runs, found)


# POST SCRIPT ON A CASE PROJECT
@pytest.fixture
def project(tmp_path, monkeypatch):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.chdir(tmp_path / "project")
    (tmp_path / "project" / "benches").mkdir()
    assert holdarea.main(["deck"]) == 0
    _, runs, found, _ = holdarea.setup(tmp_path / "project")
    delays = {"dlys2_1": (158.7, 159.3), "pdly2_1_s0": (109.0, 130.3), "pdly2_1_s1": (245.1, 240.8)}
    for item in found:
        delays[item.name] = tuple(sum(STAGE[label][edge] for label in item.cells) for edge in (0, 1))
    lines = [f"{name:<20}= {value:e} targ= {target:e} trig= 0" for name, (value, target) in measured(delays).items()]
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "run.log").write_text("Measurements for Transient Analysis\n\n" + "\n".join(lines) + "\n")
    return tmp_path


def post(capsys):
    status = holdarea.main(["post"])
    out, err = capsys.readouterr()
    return status, out, err


def test_post_prints_each_ratio_and_chain(project, capsys):
    status, out, err = post(capsys)
    assert status == 0 and err == ""
    lines = out.splitlines()
    assert "dlys2_1_ratio = 0.5" in lines and "dlys2_1: chain sg13g2_dlygate4sd2_1" in lines
    assert "pdly2_1_s1: chain sg13g2_dlygate4sd3_1" in lines and "pdly2_1_ratio = 1.444445" in lines
    assert lines[-1] == "area_ratio = 1.444445"


def damaged(project, capsys, expected):
    status, out, err = post(capsys)
    assert status == 1 and "area_ratio" not in out and "ratio =" not in out
    assert len(err.splitlines()) == 1 and err.startswith("hold_area: ")
    assert re.search(expected, err), err


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_a_missing_measure_fails(project, capsys):
    log = project / "run" / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if "chain_sd3_5f_fall" not in line))
    damaged(project, capsys, "no measure chain_sd3_5f_fall")


def test_a_garbled_number_fails(project, capsys):
    edit(project / "run" / "run.log", "pdly2_1_s1_rise     = 2.451000e-10", "pdly2_1_s1_rise     = 2.45l000e-10")
    damaged(project, capsys, "pdly2_1_s1_rise reads '2.45l000e-10', not a number")


def test_a_crossing_past_the_fine_steps_fails(project, capsys):
    edit(project / "run" / "run.log", "targ= 6.090000e-09", "targ= 8.090000e-09")
    damaged(project, capsys, "past the fine steps")


def test_a_missing_lef_fails(project, capsys):
    (project / "project" / "lef" / "PDLY2_1.lef").unlink()
    damaged(project, capsys, "cannot read the LEF of PDLY2_1")


def test_a_kit_cell_without_area_fails(project, capsys):
    lef = project / "pdk" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    edit(lef, "  SIZE 2.4 BY 3.78 ;\n", "")
    damaged(project, capsys, "MACRO sg13g2_buf_2 has 0 SIZE lines")


def test_a_kit_cell_missing_from_the_lef_fails(project, capsys):
    lef = project / "pdk" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    edit(lef, "MACRO sg13g2_dlygate4sd1_1\n", "MACRO sg13g2_dlygate4sd1_2\n")
    edit(lef, "END sg13g2_dlygate4sd1_1\n", "END sg13g2_dlygate4sd1_2\n")
    damaged(project, capsys, "has no MACRO sg13g2_dlygate4sd1_1")


def test_a_kit_cell_with_two_sizes_fails(project, capsys):
    lef = project / "pdk" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    edit(lef, "  SIZE 4.32 BY 3.78 ;\n", "  SIZE 4.32 BY 3.78 ;\n  SIZE 4.8 BY 3.78 ;\n")
    damaged(project, capsys, "sg13g2_dlygate4sd3_1 has 2 SIZE lines")


def test_a_stale_deck_fails(project, capsys):
    edit(project / "project" / "signoff" / "bolt.toml", '"DLYS2_1", ', "")
    damaged(project, capsys, "is not the deck")


def test_a_missing_log_fails(project, capsys):
    (project / "run" / "run.log").unlink()
    damaged(project, capsys, "cannot read the run's log")


# KIT LIBERTY WORKED FROM ITS TABLES
def record(title):
    """Figures of one table of the bench record by figure and corner, ps."""
    section = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## |\Z)", RECORD.read_text(), re.M | re.S)
    assert section, title
    rows = [line for line in section.group(1).splitlines() if line.startswith("|")]
    assert [cell.strip() for cell in rows[0].strip("|").split("|")][1:4] == CORNERS
    found = {}
    for row in rows[2:]:
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        found[cells[0]] = dict(zip(CORNERS, map(float, cells[1:4])))
    return found


def kit_edges(corner, cell):
    tables = liberty.arc_tables(liberty.read(KIT_LIB / f"sg13g2_stdcell_{corner}.lib"), cell, "X", "A")
    return {edge: 1000 * tables[f"cell_{edge}"].at(0.0966, 0.005) for edge in ("rise", "fall")}


def test_hand_value_of_sd3_at_typ():
    # The kit's sd3 at typ between loads 0.001 and 0.0234 pF at the grid transition 0.0966 ns,
    # so only the load is interpolated: v = (0.005 - 0.001) / (0.0234 - 0.001) = 0.178571.
    tables = liberty.arc_tables(liberty.read(KIT_LIB / "sg13g2_stdcell_typ_1p20V_25C.lib"),
                                "sg13g2_dlygate4sd3_1", "X", "A")
    for edge in ("rise", "fall"):
        found = tables[f"cell_{edge}"]
        assert found.index_1[1] == 0.0966 and found.index_2[:2] == (0.001, 0.0234)
        low, high = found.values[1][0], found.values[1][1]
        assert found.at(0.0966, 0.005) == pytest.approx(low + (0.004 / 0.0224) * (high - low), rel=1e-12)
    assert 1000 * tables["cell_rise"].at(0.0966, 0.005) == pytest.approx(399.6, abs=0.05)


# The bench's kit cells are signoff's extraction of the kit layout, which the kit's Liberty
# follows within 2.1 % on sd3 at every corner. 3 % still fails a factor of 2, and rise and fall
# swapped, which test_a_swap_would_show holds at every corner.
TOLERANCE = 0.03


@pytest.mark.parametrize("corner", CORNERS)
def test_sd3_alone_matches_the_kit_liberty(corner):
    bench = record("Kit cells alone")
    hand = kit_edges(corner, "sg13g2_dlygate4sd3_1")
    for edge in ("rise", "fall"):
        assert bench[f"chain_sd3_5f_{edge}"][corner] == pytest.approx(hand[edge], rel=TOLERANCE), edge
    shorter = min(bench["chain_sd3_5f_rise"][corner], bench["chain_sd3_5f_fall"][corner])
    assert shorter == pytest.approx(min(hand.values()), rel=TOLERANCE)


@pytest.mark.parametrize("corner", CORNERS)
def test_a_swap_would_show(corner):
    bench = record("Kit cells alone")
    hand = kit_edges(corner, "sg13g2_dlygate4sd3_1")
    misses = [abs(bench[f"chain_sd3_5f_{edge}"][corner] / hand[other] - 1) > TOLERANCE
              for edge, other in (("rise", "fall"), ("fall", "rise"))]
    assert any(misses)
    assert all(abs(bench[f"chain_sd3_5f_{edge}"][corner] / (2 * hand[edge]) - 1) > TOLERANCE
               for edge in ("rise", "fall"))
