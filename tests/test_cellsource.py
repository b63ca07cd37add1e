from pathlib import Path

import pytest

from boltcell.cellsource import MAX_FINGERS, Cell, CellSourceError, Stage, load
from boltcell.expression import Lit, signals

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ROOT / "tests" / "cases" / "sources"
CELLS = ROOT / "tests" / "cases" / "cells"
DEFAULTS = {"wn": 0.96, "wp": 1.23, "ln": 0.13, "lp": 0.13, "fingers": 1}


# GOOD SOURCES

def test_dlys2_1():
    cell = load(ROOT / "cells" / "DLYS2_1.toml", DEFAULTS)
    assert isinstance(cell, Cell)
    assert (cell.name, cell.function, cell.inputs, cell.outputs) == ("DLYS2_1", "X = A", ("A",), ("X",))
    assert cell.path == ROOT / "cells" / "DLYS2_1.toml"
    assert cell.footprint == "DLYS2"
    assert cell.stages == (
        Stage("D1", "A*2", Lit("A", 2), 0.15, 0.45, 0.13, 0.13, 1),
        Stage("X", "D1", Lit("D1"), 0.96, 1.23, 0.13, 0.13, 1),
    )


def test_dlys2_1_text():
    text = (ROOT / "cells" / "DLYS2_1.toml").read_text()
    assert text == (
        'name = "DLYS2_1"\nfunction = "X = A"\ninputs = ["A"]\noutputs = ["X"]\nfootprint = "DLYS2"\n'
        'shortest_interval_ns = 0.55  # doc/second_edge_interval.md\n\n'
        '[[stage]]\nout = "D1"\nf = "A*2"\nwn = 0.15\nwp = 0.45\n\n'
        '[[stage]]\nout = "X"\nf = "D1"\n'
    )


def test_every_size_given():
    cell = load(CELLS / "AOI_BANG.toml", DEFAULTS)
    stage = cell.stages[0]
    assert (stage.wn, stage.wp, stage.ln, stage.lp, stage.fingers) == (0.5, 1.23, 0.5, 0.13, 2)
    assert stage.f == "!((A.B)+C)"


def test_smallest_sizes_pass():
    cell = load(CELLS / "SMALL.toml", DEFAULTS)
    assert cell.stages[0].wn == 0.005
    assert cell.stages[1].tree == Lit("D1", 1)


def test_defaults_fill_and_stay_unchanged():
    defaults = dict(DEFAULTS, fingers=3, wn=2)
    cell = load(ROOT / "cells" / "DLYS2_1.toml", defaults)
    assert cell.stages[1].fingers == 3
    assert cell.stages[1].wn == 2.0 and isinstance(cell.stages[1].wn, float)
    assert defaults == dict(DEFAULTS, fingers=3, wn=2)


def test_footprints_of_the_library():
    # Hold repair takes only buffers whose footprint holds DEL, DLY or dlygate, as the resizer
    # reads it, with case. PDLY cells have two inputs, so a block instantiates them by name.
    marks = ("DEL", "DLY", "dlygate")
    for path in sorted((ROOT / "cells").glob("*.toml")):
        cell = load(path, DEFAULTS)
        held = any(mark in cell.footprint for mark in marks)
        assert held == cell.name.startswith(("DLYS", "HOLD")), cell.name
    assert load(ROOT / "cells" / "PDLY2_1.toml", DEFAULTS).footprint == "tapsel2"


def test_footprint_is_optional_and_must_be_a_name(tmp_path):
    text = (ROOT / "cells" / "DLYS2_1.toml").read_text()
    path = tmp_path / "DLYS2_1.toml"
    path.write_text(text.replace('footprint = "DLYS2"\n', ""))
    assert load(path, DEFAULTS).footprint == ""
    for bad, problem in (('"DLY S2"', "is not a valid Liberty name"), ("2", "footprint must be a string"),
                         ('""', "footprint is empty")):
        path.write_text(text.replace('"DLYS2"', bad))
        with pytest.raises(CellSourceError, match=problem):
            load(path, DEFAULTS)


# BAD SOURCES

# Each garbled source with a piece of the message that it must give.
BAD = {
    "not_toml": "not valid TOML",
    "binary": "not valid TOML (not UTF-8 text: invalid start byte at byte 0)",
    "deep_array": "not valid TOML (arrays or tables nest too deeply to read)",
    "empty": "missing cell key 'name'",
    "missing_name": "missing cell key 'name'",
    "missing_function": "cell BAD: missing cell key 'function'",
    "missing_stage": "cell BAD: missing cell key 'stage'",
    "missing_out": "cell BAD: stage 0: missing stage key 'out'",
    "missing_f": "cell BAD: stage 0 (out X): missing stage key 'f'",
    "unknown_key": "cell BAD: unknown cell key 'inptus'",
    "unknown_stage_key": "cell BAD: stage 1 (out X): unknown stage key 'wnn'",
    "name_number": "name must be a string, not an integer",
    "name_bad": "is not a valid cell name",
    "sg13g2_inv_1": "cell sg13g2_inv_1: name 'sg13g2_inv_1' begins with sg13g2_, the prefix of the kit's cells",
    "kit_name_case": "cell SG13G2_Inv_1: name 'SG13G2_Inv_1' begins with sg13g2_",
    "kit_prefix_alone": "cell sg13g2_: name 'sg13g2_' begins with sg13g2_",
    "function_empty": "cell BAD: function is empty",
    "inputs_string": "cell BAD: inputs must be a list of strings, not a string",
    "inputs_empty": "cell BAD: inputs is empty",
    "inputs_repeat": "cell BAD: inputs: 'a' repeats 'A'",
    "input_rail": "cell BAD: inputs: 'vdd' is the name of a supply rail",
    "outputs_number": "cell BAD: outputs: an integer (1) is not a signal name",
    "stage_string": "cell BAD: stage must be an array of tables",
    "stage_empty": "cell BAD: no [[stage]] given",
    "out_number": "cell BAD: stage 1: out must be a string",
    "out_bad": "cell BAD: stage 1 (out X-1): out 'X-1' is not a valid signal name",
    "f_number": "cell BAD: stage 1 (out X): f must be a string",
    "wn_string": "cell BAD: stage 1 (out X): wn must be a number in um, not a string",
    "wn_bool": "cell BAD: stage 1 (out X): wn must be a number in um, not a boolean",
    "wn_zero": "cell BAD: stage 1 (out X): wn must be a positive size in um, not 0.0",
    "wn_nan": "cell BAD: stage 1 (out X): wn must be a positive size",
    "wp_inf": "cell BAD: stage 1 (out X): wp must be a positive size",
    "ln_negative": "cell BAD: stage 1 (out X): ln must be a positive size in um, not -0.13",
    "lp_zero_int": "cell BAD: stage 1 (out X): lp must be a positive size in um, not 0",
    "fingers_zero": "cell BAD: stage 1 (out X): fingers must be at least 1, not 0",
    "fingers_float": "cell BAD: stage 1 (out X): fingers must be an integer, not a float",
    "fingers_bool": "cell BAD: stage 1 (out X): fingers must be an integer, not a boolean",
    "fingers_17": "cell BAD: stage 1 (out X): fingers must be at most 16, not 17",
    "fingers_1000": "cell BAD: stage 1 (out X): fingers must be at most 16, not 1000",
    "expression_open": "cell BAD: stage 1 (out X): f: position 5 of '(D1.A': expected ')'",
    "expression_empty_operand": "cell BAD: stage 1 (out X): f: position 3 of 'D1+': expected a signal name",
    "expression_token": "cell BAD: stage 1 (out X): f: position 2 of 'D1&A': unexpected character '&'",
    "expression_depth": "cell BAD: stage 0 (out D1): f: position 2 of 'A*0': bad stack depth",
    "expression_inversion": "cell BAD: stage 1 (out X): f: position 3 of 'D1.!A': an inversion inside a stage",
    "expression_stack": "cell BAD: stage 0 (out D1): f: position 2 of 'A*99999999999999999999': "
                        "stack depth 99999999999999999999 is more than the 8 a stage may stack",
    "expression_nesting": "cell BAD: stage 1 (out X): f: position 32 of '((((",
    "unknown_signal": "cell BAD: stage 1 (out X): signal 'B' is neither a cell input nor the output of an earlier stage",
    "used_before": "cell BAD: stage 0 (out D1): signal 'D2' is used before its stage 1 drives it",
    "own_output": "cell BAD: stage 0 (out D1): f uses the stage's own output 'D1'",
    "duplicate_output": "cell BAD: stage 1 (out D1): output 'D1' is already driven by stage 0 (out D1)",
    "duplicate_output_case": "cell BAD: stage 1 (out d1): output 'd1' is already driven by stage 0 (out D1)",
    "shadow_input": "cell BAD: stage 1 (out A): output 'A' shadows the cell input 'A'",
    "undriven_output": "cell BAD: output 'Y' is driven by no stage",
    "output_is_input": "cell BAD: output 'A' is also a cell input",
    "unused_input": "cell BAD: input 'S' is used by no stage",
    "dead_stage": "cell BAD: stage 1 (out D2): output 'D2' drives neither a later stage nor a cell output",
    "internal_collision": "cell BAD: signal 'D1_n0' collides with the internal nets of stage output 'D1'",
    "pmos_unknown": "cell BAD: stage 1 (out X): pmos must be one of 'dual', 'mirror', not a string ('swapped')",
    "pmos_number": "cell BAD: stage 0 (out D1): pmos must be one of 'dual', 'mirror', not an integer (1)",
    "mirror_not_self_dual": "cell BAD: stage 0 (out XN): pmos = \"mirror\" needs a self-dual f, and f has the same "
                            "value at A=0 B=0 C=1 and at its inverse",
    "mirror_13_signals": "cell BAD: stage 0 (out X): pmos = \"mirror\" is checked on every input vector, so f may "
                         "have at most 12 signals, not 13",
}


def test_every_listed_source_exists():
    assert [name for name in sorted(BAD) if not (SOURCES / f"{name}.toml").is_file()] == []


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_source(name):
    path = SOURCES / f"{name}.toml"
    with pytest.raises(CellSourceError) as caught:
        load(path, DEFAULTS)
    message = str(caught.value)
    assert message.startswith(f"{path}: ")
    assert BAD[name] in message
    assert "\n" not in message
    assert isinstance(caught.value, ValueError)


def test_most_fingers_pass():
    assert MAX_FINGERS == 16
    cell = load(SOURCES / "fingers_16.toml", DEFAULTS)
    assert [stage.fingers for stage in cell.stages] == [1, 16]


@pytest.mark.parametrize("name, cell", [("kit_prefix_no_underscore", "sg13g2inv_1"),
                                        ("kit_prefix_inside", "DLY_sg13g2_1")])
def test_name_near_the_kit_prefix_passes(name, cell):
    assert load(SOURCES / f"{name}.toml", DEFAULTS).name == cell


def test_nesting_message_names_the_limit():
    with pytest.raises(CellSourceError, match="parentheses nest deeper than 32 levels"):
        load(SOURCES / "expression_nesting.toml", DEFAULTS)


def test_folder_fails():
    with pytest.raises(CellSourceError) as caught:
        load(SOURCES, DEFAULTS)
    assert str(caught.value) == f"{SOURCES}: cannot read the cell source (Is a directory)"


def test_missing_file():
    path = SOURCES / "no_such_cell.toml"
    with pytest.raises(CellSourceError, match="cannot read the cell source"):
        load(path, DEFAULTS)


@pytest.mark.parametrize("change, fragment", [
    ({"wn": None}, "defaults: missing 'wn'"),
    ({"fingers": None}, "defaults: missing 'fingers'"),
    ({"wp": 0}, "defaults: wp must be a positive size"),
    ({"lp": -1e-9}, "defaults: lp must be a positive size"),
    ({"fingers": 0}, "defaults: fingers must be at least 1"),
    ({"fingers": 17}, "defaults: fingers must be at most 16"),
    ({"ln": "0.13"}, "defaults: ln must be a number"),
])
def test_bad_defaults(change, fragment):
    defaults = {key: value for key, value in dict(DEFAULTS, **change).items() if value is not None}
    with pytest.raises(CellSourceError) as caught:
        load(ROOT / "cells" / "DLYS2_1.toml", defaults)
    assert fragment in str(caught.value)


def test_defaults_not_a_dict():
    with pytest.raises(CellSourceError, match="defaults must be a dict"):
        load(ROOT / "cells" / "DLYS2_1.toml", None)


def test_limits_just_inside(tmp_path):
    source = tmp_path / "EDGE.toml"
    source.write_text(
        'name = "EDGE"\nfunction = "X = A"\ninputs = ["A"]\noutputs = ["X"]\n'
        '[[stage]]\nout = "X"\nf = "A*1"\nwn = 1e-9\nfingers = 1\n'
    )
    cell = load(source, DEFAULTS)
    assert cell.stages[0].wn == 1e-9
    assert cell.stages[0].tree == Lit("A", 1)


def test_mirror_at_the_most_signals():
    # The last product is absorbed by A.B, so f is the majority of A, B and C with twelve signals.
    cell = load(SOURCES / "mirror_12_signals.toml", DEFAULTS)
    assert cell.stages[0].pmos == "mirror" and cell.stages[1].pmos == "dual"
    assert len(signals(cell.stages[0].tree)) == 12


@pytest.mark.parametrize("length, problem", [(64, None), (65, "footprint has 65 characters, more than 64"),
                                             (100000, "footprint has 100000 characters, more than 64")])
def test_footprint_has_a_bound(length, problem, tmp_path):
    text = (ROOT / "cells" / "DLYS2_1.toml").read_text().replace('footprint = "DLYS2"', f'footprint = "{"D" * length}"')
    path = tmp_path / "DLYS2_1.toml"
    path.write_text(text)
    if problem is None:
        assert load(path, DEFAULTS).footprint == "D" * length
    else:
        with pytest.raises(CellSourceError, match=problem):
            load(path, DEFAULTS)
