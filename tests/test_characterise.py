import dataclasses
import os
from pathlib import Path

import pytest

from boltcell import build, cellsource, characterise, cli, rules
from boltcell.characterise import CharacteriseError, Corner, Job

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
SETTINGS = characterise.settings(ROOT / "rules" / "characterise.toml")
DEFAULTS = build.defaults(rules.load(ROOT / "rules" / "sg13g2.toml"))
TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
SLOW = Corner("slow_1p08V_125C", "ss", 1.08, 125.0)


def cell(name):
    return cellsource.load(ROOT / "cells" / f"{name}.toml", DEFAULTS)


# CORNERS AND SETTINGS
def test_corners_of_the_specification():
    found = characterise.corners(ROOT / "signoff" / "bolt.limits.toml")
    assert found == [TYP, SLOW, Corner("fast_1p32V_m40C", "ff", 1.32, -40.0)]


@pytest.mark.parametrize("text, problem", [
    ("", "has no \\[\\[corner\\]\\]"),
    ('[[corner]]\nname = "x"\nprocess = "tt"\ntemp = 25\n', "lacks a name, process, vdd or temp"),
    ('[[corner]]\nname = "x"\nprocess = "sf"\nvdd = 1.2\ntemp = 25\n', "process 'sf'"),
    ('[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 12\ntemp = 25\n', "out of range"),
    ("[[corner]\n", "is not TOML"),
])
def test_bad_corners_fail(tmp_path, text, problem):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=problem):
        characterise.corners(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.corners(tmp_path / "none.toml")


def test_settings_ramp_window_and_step():
    assert SETTINGS.ramp(0.0966) == pytest.approx(0.161)
    # twice the ramp, 2 ns, and 40 ns a pF
    assert SETTINGS.window(0.0966, 0.3) == pytest.approx(0.322 + 2 + 12)
    # the output edge of 0.01 + 4 x 0.001 = 0.014 ns is faster than the ramp: 0.7 ps, held at 1 ps
    assert SETTINGS.step(2.5074, 0.001) == 1.0
    # a 0.0966 ns ramp (0.161 ns) against an edge of 0.01 + 4 x 0.0234 = 0.1036 ns: 5.18 ps
    assert SETTINGS.step(0.0966, 0.0234) == pytest.approx(5.18)
    # 0.0186 ns (0.031 ns ramp) at 0.3 pF: the ramp is faster, 1.55 ps
    assert SETTINGS.step(0.0186, 0.3) == pytest.approx(1.55)
    # a slow ramp into a large load is held at 50 ps
    assert SETTINGS.step(2.5074, 0.3) == 50.0


def settings_text(**changes):
    text = (ROOT / "rules" / "characterise.toml").read_text()
    for key, value in changes.items():
        lines = [line for line in text.splitlines() if line.startswith(f"{key} =")]
        assert len(lines) == 1, key
        text = text.replace(lines[0], f"{key} = {value}" if value is not None else "")
    return text


@pytest.mark.parametrize("changes, problem", [
    ({"slew_low": 0.5}, "thresholds must rise"),
    ({"delay_threshold": 0.8}, "thresholds must rise"),
    ({"slew_high": 1.0}, "thresholds must rise"),
    ({"transitions": "[0.0966, 0.0186]"}, "rising order"),
    ({"loads": "[0.001]"}, "at least two"),
    ({"loads": "[0, 0.3]"}, "at least two positive"),
    ({"steps_per_ramp": 0}, "step limits"),
    ({"least_step_ps": 60.0}, "step limits"),
    ({"output_slew_ns": 0}, "output_slew_ns must be positive"),
    ({"reference_load": 0}, "must be positive"),
    ({"leakage_ns": None}, "lacks leakage_ns"),
    ({"leakage_ns": '"long"'}, "could not convert"),
])
def test_bad_settings_fail(tmp_path, changes, problem):
    path = tmp_path / "characterise.toml"
    path.write_text(settings_text(**changes))
    with pytest.raises(CharacteriseError, match=problem):
        characterise.settings(path)


def test_settings_limits_just_inside_pass(tmp_path):
    path = tmp_path / "characterise.toml"
    path.write_text(settings_text(slew_low=0.49, least_step_ps=50.0, steps_per_ramp=1))
    found = characterise.settings(path)
    assert (found.slew_low, found.least_step_ps, found.steps_per_ramp) == (0.49, 50.0, 1)


def test_unknown_setting_fails(tmp_path):
    path = tmp_path / "characterise.toml"
    path.write_text(settings_text() + "seed = 2\n")
    with pytest.raises(CharacteriseError, match="unknown key seed"):
        characterise.settings(path)


# ARCS
def test_arcs_of_the_delay_cells():
    assert characterise.arcs(cell("DLYS2_1")) == [characterise.Arc("X", "A", "positive_unate", ((),))]
    arc, = characterise.arcs(cell("PDLY2_1"))
    assert (arc.related, arc.sense, arc.states) == ("A", "positive_unate", ((("S", 0),), (("S", 1),)))
    assert [characterise.when(state) for state in arc.states] == ["!S", "S"]


def test_vectors_and_conditions():
    assert characterise.vectors(cell("PDLY2_1")) == [(("A", 0), ("S", 0)), (("A", 0), ("S", 1)),
                                                     (("A", 1), ("S", 0)), (("A", 1), ("S", 1))]
    assert characterise.when((("A", 0), ("S", 1))) == "!A&S"
    assert characterise.when(()) == ""


@pytest.mark.parametrize("function, problem", [
    ("X = B", "names B, which is not an input"),
    ("Y = A", "is not OUTPUT = EXPRESSION"),
    ("X = A = A", "is not OUTPUT = EXPRESSION"),
    ("X = A*2", "has a stack depth"),
    ("X = (A", "function"),
])
def test_bad_functions_fail(function, problem):
    source = dataclasses.replace(cell("DLYS2_1"), function=function)
    with pytest.raises(CharacteriseError, match=problem):
        characterise.arcs(source)


def test_function_of_two_inputs_gives_sensitising_states():
    source = dataclasses.replace(cell("PDLY2_1"), function="X = A.S")
    arcs = characterise.arcs(source)
    assert [(arc.related, arc.states) for arc in arcs] == [("A", ((("S", 1),),)), ("S", ((("A", 1),),))]


# DECKS
def test_timing_deck_scales_to_its_point():
    arc, = characterise.arcs(cell("PDLY2_1"))
    job = characterise.timing_job("PDLY2_1", ["X", "A", "S", "VDD", "VSS"], SLOW, SETTINGS, arc, (("S", 1),),
                                  1.263, 0.18, Path("/tmp/PDLY2_1.spice"))
    lines = job.deck.splitlines()
    ramp = 1.263 / 0.6  # 2.105 ns
    window = 2 * ramp + 2 + 40 * 0.18  # 13.41 ns
    assert job.windows == (pytest.approx(window), pytest.approx(window))
    assert lines[0] == "* PDLY2_1 A to X when S, 1.263 ns, 0.18 pF, slow_1p08V_125C"
    assert lines[1].endswith("cornerMOSlv.lib mos_ss") and ".temp 125" in lines and "VDD vdd 0 1.08" in lines
    assert f"VA a 0 PWL(0n 0 0.1n 0 {0.1 + ramp:.6g}n 1.08 {0.1 + window:.6g}n 1.08 {0.1 + window + ramp:.6g}n 0)" in lines
    assert "VS s 0 1.08" in lines and "XDUT x a s vdd vss PDLY2_1" in lines and "CLOAD x 0 0.18p" in lines
    # thresholds as shares of 1.08 V, and the step from the output edge of 0.73 ns: 36.5 ps
    assert any(line.startswith(".meas tran delay1 trig v(a) val=0.54 rise=1") for line in lines)
    assert any(line.startswith(".meas tran slew2 trig v(x) val=0.864 fall=1") and "val=0.216" in line for line in lines)
    assert f".tran 36.5p {0.1 + 2 * window:.6g}n 0 36.5p" in lines


def test_windows_grow_with_load_and_transition_in_either_order():
    arc, = characterise.arcs(cell("DLYS2_1"))
    pins = ["X", "A", "VDD", "VSS"]
    small = characterise.timing_job("DLYS2_1", pins, TYP, SETTINGS, arc, (), 0.0186, 0.3, Path("n"))
    large = characterise.timing_job("DLYS2_1", pins, TYP, SETTINGS, arc, (), 2.5074, 0.001, Path("n"))
    assert small.windows[0] == pytest.approx(2 * 0.031 + 2 + 12)
    assert large.windows[0] == pytest.approx(2 * 4.179 + 2 + 0.04)
    assert small.name != large.name


def test_leakage_and_pin_decks():
    pins = ["X", "A", "S", "VDD", "VSS"]
    leak = characterise.leakage_job("PDLY2_1", pins, TYP, SETTINGS, (("A", 1), ("S", 0)), Path("n"))
    assert "VA a 0 1.2" in leak.deck and "VS s 0 0" in leak.deck and leak.measures == ("current_vdd", "current_va")
    # 50 pA from VDD and 5 pA into the gate of A at 1.2 V: 66 pW
    assert characterise.leakage({"current_vdd": -5e-11, "current_va": -5e-12}, TYP) == pytest.approx(66.0)
    pin = characterise.pin_job("PDLY2_1", pins, TYP, SETTINGS, "S", (("A", 0),), 0.005, Path("n"))
    assert "CLOAD0 x 0 0.005p" in pin.deck and "VA a 0 0" in pin.deck
    assert ".meas tran input1 integ i(vs)" in pin.deck


def test_netlist_ports_must_be_one_subckt_of_the_cell():
    assert characterise.ports(".subckt DLYS2_1 X A VDD VSS\n.ends\n", "DLYS2_1") == ["X", "A", "VDD", "VSS"]
    for text in ("", ".subckt DLYS4_1 X A VDD VSS\n", ".subckt DLYS2_1 X A VDD VSS\n.subckt DLYS2_1 X A VDD VSS\n"):
        with pytest.raises(CharacteriseError, match="exactly one .subckt DLYS2_1"):
            characterise.ports(text, "DLYS2_1")


# OUTPUT OF A RUN
JOB = Job("case", "", ("delay1", "slew1"))


def test_output_with_every_measure_is_read():
    found = characterise.parse_output("delay1              =  1.7e-10 targ= 5e-10\nslew1 = 4e-11\n", "", 0, JOB, "deck.sp")
    assert found == {"delay1": 1.7e-10, "slew1": 4e-11}


@pytest.mark.parametrize("stdout, stderr, code, problem", [
    ("delay1 = 1e-10\n", "", 0, "measure slew1 was not printed"),
    ("delay1 = 1e-10\nslew1 = abc\n", "", 0, "slew1 is not a number"),
    ("delay1 = 1e-10\nslew1 = nan\n", "", 0, "slew1 is nan"),
    ("delay1 = 1e-10\nslew1 = 4e-11\n", "", 1, "exit 1"),
    ("delay1 = 1e-10\nslew1 = 4e-11\n", "Error: measure slew2 failed!\n", 0, "Error: measure"),
    ("delay1 = 1e-10\nslew1 = 4e-11\nTimestep too small\n", "", 0, "Timestep too small"),
])
def test_garbled_or_failed_output_fails_naming_the_deck(stdout, stderr, code, problem):
    with pytest.raises(CharacteriseError, match=f"deck.sp: .*{problem}"):
        characterise.parse_output(stdout, stderr, code, JOB, "deck.sp")


@pytest.mark.parametrize("fake, problem", [("ngspice_fails", "exit 1"), ("ngspice_garbled", "not a number"),
                                           ("ngspice_silent", "was not printed")])
def test_pool_stops_at_a_failed_run(tmp_path, fake, problem):
    jobs = [Job(f"cell/run{index}", "* title\n.end\n", ("delay1",)) for index in range(3)]
    with pytest.raises(CharacteriseError, match=f"run0/deck.sp: .*{problem}"):
        characterise.run_all(jobs, tmp_path, 2, str(CASES / fake))
    assert (tmp_path / "cell" / "run0" / ".spiceinit").read_text().startswith("set num_threads=1\nosdi ")


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot run ngspice"):
        characterise.run_all([Job("run", "", ("delay1",))], tmp_path, 1, str(tmp_path / "no-ngspice"))


def test_failed_run_writes_no_liberty(tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").symlink_to(CASES / "ngspice_fails")
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "lib"
    out.mkdir()
    (out / "bolt_typ_1p20V_25C.lib").write_text("stale\n")
    code = cli.main(["lib", "DLYS2_1", "--corners", "typ_1p20V_25C", "--out", str(out), "--runs", str(tmp_path / "runs"),
                     "--extracted", str(CASES), "--lef", str(ROOT / "lef"), "--jobs", "2",
                     "--limits", str(ROOT / "signoff" / "bolt.limits.toml"),
                     "--settings", str(ROOT / "rules" / "characterise.toml"), "--rules", str(ROOT / "rules" / "sg13g2.toml"),
                     "--sources", str(ROOT / "cells")])
    assert code == 1
    assert list(out.iterdir()) == []


def test_unknown_corner_is_refused(tmp_path, capsys):
    code = cli.main(["lib", "DLYS2_1", "--corners", "nokit_corner", "--out", str(tmp_path),
                     "--limits", str(ROOT / "signoff" / "bolt.limits.toml")])
    assert code == 1
    assert "corner nokit_corner is not in" in capsys.readouterr().err


# FIGURES
def test_energy_by_hand():
    # 2 pC drawn over a 10 ns window with 10 uA of leakage at the end: 1.2 x (2e-12 - 1e-13) J = 2.28 pJ
    job = Job("case", "", (), (10.0, 10.0))
    measured = {"charge1": -2e-12, "quiet1": -1e-5, "charge2": -1e-13, "quiet2": -1e-5}
    rise, fall = characterise.energies(measured, job, TYP)
    assert rise == pytest.approx(2.28)
    assert fall == pytest.approx(0.0)


def test_rising_output_loses_the_loads_cv2_only_on_its_rise():
    job = Job("case", "", (), (10.0, 10.0))
    measured = {"charge1": -2e-12, "quiet1": 0.0, "charge2": -1e-12, "quiet2": 0.0, "delay1": 1e-10,
                "slew1": 2e-11, "delay2": 3e-10, "slew2": 4e-11}
    positive = characterise.edge_figures(measured, job, TYP, 0.1, "positive_unate")
    # 2.4 pJ less 0.1 pF x 1.44 V^2 on the rise, 1.2 pJ on the fall
    assert positive == pytest.approx({"delay_rise": 0.1, "slew_rise": 0.02, "energy_rise": 2.4 - 0.144,
                                      "delay_fall": 0.3, "slew_fall": 0.04, "energy_fall": 1.2})
    negative = characterise.edge_figures(measured, job, TYP, 0.1, "negative_unate")
    assert negative["delay_fall"] == pytest.approx(0.1) and negative["energy_rise"] == pytest.approx(1.2 - 0.144)


def test_capacitance_is_charge_over_swing():
    # 2.4 fC into the pin on its rise and 2.16 fC out on its fall at 1.2 V: 2 fF and 1.8 fF
    rise, fall = characterise.capacitance({"input1": -2.4e-15, "input2": 2.16e-15}, TYP)
    assert (rise, fall) == (pytest.approx(0.002), pytest.approx(0.0018))


def point(rise, fall, tag):
    return {"delay_rise": rise, "slew_rise": tag, "energy_rise": tag, "delay_fall": fall, "slew_fall": tag, "energy_fall": tag}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_each_edge_from_its_slower_state_in_either_order(order):
    early, late = (("S", 0),), (("S", 1),)
    grids = {early: [[point(0.3, 0.1, 1.0)]], late: [[point(0.2, 0.4, 2.0)]]}
    states = [early, late]
    merged = characterise.worst({states[index]: grids[states[index]] for index in order})
    assert merged == [[{"delay_rise": 0.3, "slew_rise": 1.0, "energy_rise": 1.0,
                        "delay_fall": 0.4, "slew_fall": 2.0, "energy_fall": 2.0}]]


def test_worst_of_no_state_fails():
    with pytest.raises(CharacteriseError, match="no side state"):
        characterise.worst({})


def test_area_from_the_lef():
    assert characterise.area((ROOT / "lef" / "PDLY2_1.lef").read_text(), "PDLY2_1") == pytest.approx(6.24 * 3.78)
    with pytest.raises(CharacteriseError, match="0 SIZE statements"):
        characterise.area("MACRO X\nEND X\n", "X")
