import pytest

import timing
from misses import record
from timing import CASES, TimingError

# Icarus rounds every annotated path delay to the precision of the models' timescale (1ns/1ps).
# The testbench itself runs at 1 fs, so an edge must come within half a picosecond of the SDF.
TOLERANCE = 0.0005 + 1e-6  # ns
OTHER_LOAD = 0.0234  # pF, the next index point, where the SDF and the specify delays differ
NETLISTS = ["cells", "cells_pdly2_first"]
RUNS = [(name, load) for name in NETLISTS for load in (timing.LOAD, OTHER_LOAD)]
GROUPS = [("DLYS2_1", "-"), ("DLYS4_1", "-"), ("PDLY2_1", "0"), ("PDLY2_1", "1")]


def run_id(run):
    return f"{run[0]}-{run[1] * 1000:g}fF"


def write_sdf(name, load, folder):
    sdf = folder / f"{name}.sdf"
    output = timing.sta(CASES / "write_sdf.tcl", CASES / f"{name}.v", load, SDF=sdf)
    assert output == "", output
    return sdf


@pytest.fixture(scope="module")
def annotated(tmp_path_factory):
    """SDF text and simulated edges of a netlist at a load, each run once."""
    done = {}

    def get(name, load):
        if (name, load) not in done:
            folder = tmp_path_factory.mktemp(run_id((name, load)))
            sdf = write_sdf(name, load, folder)
            done[name, load] = sdf.read_text(), timing.simulate(CASES / f"{name}.v", sdf, folder)
        return done[name, load]

    return get


def model_delay(cell, code, edge):
    state = () if code == "-" else (("S", int(code)),)
    return timing.models()[cell]["A", "X", state][timing.EDGES.index(edge)]


# THE SDF OF OPENSTA
@pytest.mark.parametrize("run", RUNS, ids=run_id)
def test_sdf_holds_the_kits_conditions(annotated, run):
    text, _ = annotated(*run)
    assert sorted(timing.read_sdf(text).conditions) == ["S == 1'b0", "S == 1'b1"]
    assert "!S" not in text


@pytest.mark.parametrize("name", NETLISTS)
def test_sdf_lists_the_cells_in_the_netlists_order(annotated, name):
    text, _ = annotated(name, OTHER_LOAD)
    sdf = timing.read_sdf(text)
    listed = [sdf.cells[instance].celltype for instance in sdf.order if instance]
    assert listed == [cell for cell, _ in timing.instances((CASES / f"{name}.v").read_text()).values()]
    if name == "cells_pdly2_first":
        assert listed.index("PDLY2_1") < listed.index("DLYS2_1")


# SIMULATED EDGES AGAINST THE SDF
def mismatches(run, cell, code, annotated):
    """Edges of one cell and code off their SDF delay, each with the figures that tell why."""
    text, edges = annotated(*run)
    sdf = timing.read_sdf(text)
    found = timing.pairs(edges, (CASES / f"{run[0]}.v").read_text(), sdf)
    (instance,) = [instance for instance in sdf.order if sdf.cells[instance].celltype == cell]
    unconditioned = sdf.cells[instance].paths["A", "X", None] if ("A", "X", None) in sdf.cells[instance].paths else None
    wrong = []
    for index, edge in enumerate(timing.EDGES):
        simulated, expected = found[cell, code, edge]
        if abs(simulated - expected) > TOLERANCE:
            plain = None if unconditioned is None else unconditioned[index]
            wrong.append((edge, simulated, expected, plain))
    return wrong


def describe(cell, code, wrong):
    return [f"{cell} S = {code} {edge}: simulated {simulated:.6f} ns, SDF {expected:.6f} ns, SDF without a "
            f"condition {plain:.6f} ns" if plain is not None else
            f"{cell} {edge}: simulated {simulated:.6f} ns, SDF {expected:.6f} ns" for edge, simulated, expected, plain in wrong]


@pytest.mark.parametrize("cell, code", [group for group in GROUPS if group != ("PDLY2_1", "0")],
                         ids=lambda value: value)
@pytest.mark.parametrize("run", RUNS, ids=run_id)
def test_every_edge_comes_at_its_sdf_delay(annotated, run, cell, code):
    wrong = mismatches(run, cell, code, annotated)
    assert not wrong, describe(cell, code, wrong)


# Icarus reads a COND entry and drops it, so PDLY2_1 at S = 0 takes the unconditioned IOPATH,
# the delay of S = 1. Such an edge is a listed miss; an edge at any other delay fails.
@pytest.mark.parametrize("run", RUNS, ids=run_id)
def test_early_code_of_pdly2_1_comes_at_its_sdf_delay(annotated, run):
    wrong = mismatches(run, "PDLY2_1", "0", annotated)
    dropped = [item for item in wrong if item[3] is not None and abs(item[1] - item[3]) <= TOLERANCE]
    assert wrong == dropped, describe("PDLY2_1", "0", wrong)
    record(f"sdf {run_id(run)}", [f"{line}, because Icarus drops COND" for line in describe("PDLY2_1", "0", dropped)])


@pytest.mark.parametrize("name", NETLISTS)
def test_sdf_delays_at_the_other_load_differ_from_the_models_own(annotated, name):
    # Without this an edge that kept its specify delay would pass the test above.
    text, edges = annotated(name, OTHER_LOAD)
    found = timing.pairs(edges, (CASES / f"{name}.v").read_text(), timing.read_sdf(text))
    assert len(found) == 8
    for (cell, code, edge), (_, expected) in found.items():
        assert abs(expected - model_delay(cell, code, edge)) > 4 * TOLERANCE, (cell, code, edge)


def test_an_edge_at_the_models_own_delay_fails(annotated, tmp_path):
    text, _ = annotated("cells_pdly2_first", OTHER_LOAD)
    netlist = CASES / "cells_pdly2_first.v"
    plain = timing.simulate(netlist, None, tmp_path)
    found = timing.pairs(plain, netlist.read_text(), timing.read_sdf(text))
    assert len(found) == 8
    assert all(abs(simulated - expected) > TOLERANCE for simulated, expected in found.values())
    for (cell, code, edge), (simulated, _) in found.items():
        assert abs(simulated - model_delay(cell, code, edge)) <= TOLERANCE


# FAULTS THAT MUST FAIL
def test_liberty_form_of_the_condition_stops_icarus(annotated, tmp_path):
    text, _ = annotated("cells_pdly2_first", OTHER_LOAD)
    garbled = tmp_path / "garbled.sdf"
    garbled.write_text(text.replace("S == 1'b0", "!S"))
    with pytest.raises(TimingError, match="unparsed simulation line: .*SDF ERROR"):
        timing.simulate(CASES / "cells_pdly2_first.v", garbled, tmp_path)
    with pytest.raises(TimingError, match="not of the form"):
        timing.read_sdf(garbled.read_text())


def test_missing_sdf_file_fails(tmp_path):
    with pytest.raises(TimingError, match="Unable to open SDF file"):
        timing.simulate(CASES / "cells.v", tmp_path / "none.sdf", tmp_path)


def test_without_iverilog_or_sta_the_run_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TimingError, match="iverilog is not on PATH"):
        timing.simulate(CASES / "cells.v", None, tmp_path)
    with pytest.raises(TimingError, match="sta is not on PATH"):
        write_sdf("cells", timing.LOAD, tmp_path)


@pytest.mark.parametrize("version, flags", [
    ("Icarus Verilog version 13.0 (stable) (v13_0)", ["-gspecify", "-Tmax", "-ginterconnect"]),
    ("Icarus Verilog version 12.0 (stable) ()", ["-gspecify", "-Tmax"]),
])
def test_icarus_flags_follow_the_version(version, flags):
    assert timing.icarus_flags(version) == flags


def test_unknown_icarus_version_fails():
    with pytest.raises(TimingError, match="unknown iverilog version"):
        timing.icarus_flags("nokit simulator 1.0")


SDF = """(DELAYFILE
 (CELL (CELLTYPE "PDLY2_1") (INSTANCE u1)
  (DELAY (ABSOLUTE
   (IOPATH A X (0.2::0.3) (0.25::0.35))
   (COND S == 1'b0 (IOPATH A X (0.1::0.15) (0.12::0.17)))
  ))
 )
)
"""


def test_sdf_reader_takes_the_maximum_of_each_entry():
    sdf = timing.read_sdf(SDF)
    assert sdf.order == ["u1"] and sdf.conditions == ["S == 1'b0"]
    assert sdf.cells["u1"].paths == {("A", "X", None): (0.3, 0.35), ("A", "X", (("S", 0),)): (0.15, 0.17)}


@pytest.mark.parametrize("garbled", [
    SDF[:-3],
    SDF + ")",
    SDF.replace("(0.25::0.35)", ""),
    SDF.replace("(0.25::0.35)", "(0.25::)"),
    SDF.replace("S == 1'b0", "!S"),
    SDF.replace("S == 1'b0", "S = 1'b0"),
    SDF.replace("(IOPATH A X (0.2", "(PORT A X (0.2"),
    SDF.replace("ABSOLUTE", "INCREMENT"),
    SDF.replace("(IOPATH A X (0.1::0.15)", "(IOPATH A X (0.2::0.3) (0.25::0.35)) (IOPATH A X (0.1::0.15)"),
], ids=["cut", "extra", "one value", "no maximum", "liberty condition", "assignment", "unknown entry",
        "increment", "twice"])
def test_garbled_sdf_fails(garbled):
    with pytest.raises(TimingError):
        timing.read_sdf(garbled)


EDGES = "edge x_dlys2 - 1 0.212000\nedge x_dlys2 - 0 0.202000\ndone\n"
NETLIST = "  DLYS2_1 u2_dlys2 (.X(x_dlys2), .A(a_dlys2));\n"
ONE_CELL = "(DELAYFILE (CELL (CELLTYPE \"DLYS2_1\") (INSTANCE u2_dlys2) (DELAY (ABSOLUTE (IOPATH A X (::0.212) (::0.202))))))"


def test_edges_pair_with_their_sdf_entries():
    found = timing.pairs(timing.read_edges(EDGES), NETLIST, timing.read_sdf(ONE_CELL))
    assert found == {("DLYS2_1", "-", "rise"): (0.212, 0.212), ("DLYS2_1", "-", "fall"): (0.202, 0.202)}


@pytest.mark.parametrize("garbled", [
    EDGES.replace("done\n", ""),
    EDGES.replace("- 0 0.202000", "- x 0.202000"),
    EDGES.replace("edge x_dlys2 - 0", "edge x_dlys2 - 1"),
    "SDF ERROR: cells.sdf:35: Invalid/malformed COND\n" + EDGES,
    "",
], ids=["cut", "unknown level", "twice", "sdf error", "empty"])
def test_garbled_simulation_output_fails(garbled):
    with pytest.raises(TimingError):
        timing.read_edges(garbled)


@pytest.mark.parametrize("edges", [
    EDGES.replace("edge x_dlys2 - 0 0.202000\n", ""),
    EDGES.replace("done", "edge x_dlys4 - 1 0.309000\ndone"),
], ids=["missing edge", "edge of no cell"])
def test_missing_or_stray_edge_fails(edges):
    with pytest.raises(TimingError):
        timing.pairs(timing.read_edges(edges), NETLIST, timing.read_sdf(ONE_CELL))


def test_cell_missing_from_the_sdf_fails():
    with pytest.raises(TimingError, match="the SDF has no DLYS2_1"):
        timing.pairs(timing.read_edges(EDGES), NETLIST, timing.read_sdf(ONE_CELL.replace("u2_dlys2", "u9")))
