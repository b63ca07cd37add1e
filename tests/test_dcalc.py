import pytest

import timing
from timing import CASES, CELLS, IFNONE, TimingError

EARLY, LATE = (("S", 0),), (("S", 1),)
LIMIT = 1e-4  # ns, the bound of compare


@pytest.fixture(scope="module")
def report():
    return timing.sta(CASES / "dcalc.tcl", CASES / "cells.v", timing.LOAD)


@pytest.fixture(scope="module")
def arcs(report):
    return timing.read_dcalc(report)


def shifted(paths, key, edge, amount):
    changed = dict(paths)
    delays = list(changed[key])
    delays[timing.EDGES.index(edge)] = round(delays[timing.EDGES.index(edge)] + amount, 6)
    changed[key] = tuple(delays)
    return changed


def without_last_arc(text):
    start = text.rindex("Library: ")
    return text[:start] + text[text.index("done", start):]


# OPENSTA AGAINST THE SPECIFY DELAYS
def test_every_cell_has_its_arcs(arcs):
    assert {cell: sorted(found, key=str) for cell, found in arcs.items()} == {
        "DLYS2_1": [("A", "X", None)],
        "DLYS4_1": [("A", "X", None)],
        "PDLY2_1": sorted([("A", "X", None), ("A", "X", EARLY), ("A", "X", LATE)], key=str),
    }


@pytest.mark.parametrize("cell", CELLS)
def test_every_specify_delay_is_the_opensta_delay(arcs, cell):
    assert timing.compare(arcs[cell], timing.models()[cell]) == []


def test_ifnone_carries_the_slower_code(arcs):
    opensta, model = arcs["PDLY2_1"], timing.models()["PDLY2_1"]
    for index in range(2):
        slower = max(opensta["A", "X", EARLY][index], opensta["A", "X", LATE][index])
        assert opensta["A", "X", None][index] == pytest.approx(slower, abs=LIMIT)
        slower = max(model["A", "X", EARLY][index], model["A", "X", LATE][index])
        assert model["A", "X", IFNONE][index] == pytest.approx(slower, abs=LIMIT)


# FAULTS THAT MUST FAIL
@pytest.mark.parametrize("amount", [0.0002, -0.0002, 0.00011, -0.00011], ids=["+0.2ps", "-0.2ps", "+0.11ps", "-0.11ps"])
def test_a_specify_delay_moved_past_the_limit_is_caught(arcs, amount):
    for cell, paths in timing.models().items():
        for key in paths:
            for edge in timing.EDGES:
                problems = timing.compare(arcs[cell], shifted(paths, key, edge, amount))
                assert len(problems) == 1 and problems[0].endswith(" ns") and f" {edge}: " in problems[0], problems


@pytest.mark.parametrize("amount", [0.00009, -0.00009], ids=["+0.09ps", "-0.09ps"])
def test_a_specify_delay_moved_within_the_limit_passes(arcs, amount):
    for cell, paths in timing.models().items():
        for key in paths:
            for edge in timing.EDGES:
                assert timing.compare(arcs[cell], shifted(paths, key, edge, amount)) == []


def test_a_missing_or_extra_specify_path_is_caught(arcs):
    paths = timing.models()["PDLY2_1"]
    for key in paths:
        assert len(timing.compare(arcs["PDLY2_1"], {other: delays for other, delays in paths.items() if other != key})) == 1
    extra = {**paths, ("S", "X", ()): (0.1, 0.1)}
    assert timing.compare(arcs["PDLY2_1"], extra) == ["specify path ('S', 'X', ()) has no OpenSTA arc"]


def test_a_plain_path_in_place_of_ifnone_is_caught(arcs):
    paths = timing.models()["PDLY2_1"]
    plain = {(related, output, () if state == IFNONE else state): delays for (related, output, state), delays in paths.items()}
    assert len(timing.compare(arcs["PDLY2_1"], plain)) == 2


@pytest.mark.parametrize("line", [
    "    if (!S) (A => X) = (0.10688, 0.12662);",
    "    if (S) (A => X) = (0.10688, 0.12662);",
    "    (A => X) = (0.10688);",
    "    (A => X) = (0.10688, 0.12662, 0.1);",
    "    if (S == 1'b0) (A *> X) = (0.10688, 0.12662);",
], ids=["liberty form", "bare pin", "one delay", "three delays", "full path"])
def test_garbled_specify_line_fails(line):
    with pytest.raises(TimingError):
        timing.specify_paths(f"  specify\n{line}\n  endspecify\n")


def test_model_without_a_specify_path_fails():
    with pytest.raises(TimingError, match="no specify path"):
        timing.specify_paths("module DLYS2_1 (X, A);\nendmodule\n")


def test_two_paths_of_one_condition_fail():
    line = "    if (S == 1'b0) (A => X) = (0.10688, 0.12662);\n"
    with pytest.raises(TimingError, match="two specify paths"):
        timing.specify_paths(line + line)


def test_report_is_read_whole(report):
    assert report.count("\nDelay = ") == 10
    assert len(timing.read_dcalc(report)["PDLY2_1"]) == 3


@pytest.mark.parametrize("change", [
    lambda text: text.removesuffix("done\n"),
    lambda text: text.replace("Arc type: combinational\n", "Arc type: nokit\n", 1),
    lambda text: text.replace("Delay = ", "Wire delay = ", 1),
    lambda text: text.replace("  Condition: !S\n", "  Condition: S == 1'b0\n"),
    lambda text: text.replace("total_output_net_capacitance = 0.005000", "total_output_net_capacitance = 0.023400", 1),
    lambda text: text.replace("input_net_transition = 0.096600", "input_net_transition = 0.174000", 1),
    without_last_arc,
    lambda text: text.replace("  ^ -> ^ 0.", "  ^ -> ^ 1.", 1),
    lambda text: "Warning: nokit\n" + text,
], ids=["cut", "unknown line", "no delay", "condition", "load", "transition", "missing arc", "disagree", "warning"])
def test_garbled_report_fails(report, change):
    garbled = change(report)
    assert garbled != report
    with pytest.raises(TimingError):
        timing.read_dcalc(garbled)


def test_without_sta_the_report_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TimingError, match="sta is not on PATH"):
        timing.sta(CASES / "dcalc.tcl", CASES / "cells.v", timing.LOAD)
