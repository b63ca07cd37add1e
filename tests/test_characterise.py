import dataclasses
import os
import time
from pathlib import Path

import pytest

from boltcell import build, cellsource, characterise, cli, liberty, rules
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


def test_probe_window_and_step():
    assert SETTINGS.ramp(0.0966) == pytest.approx(0.161)
    # twice the ramp, 2 ns, and 40 ns a pF, in 100 steps
    assert SETTINGS.probe_window(0.0966, 0.3) == pytest.approx(0.322 + 2 + 12)
    assert SETTINGS.probe_step(0.0186, 0.001) == pytest.approx(1000 * (0.062 + 2.04) / 100)
    # a short step is held at the least, a long one at the most (14.322 ns / 100 = 143 ps)
    assert dataclasses.replace(SETTINGS, probe_points=100000).probe_step(0.0186, 0.001) == 0.2
    assert SETTINGS.probe_step(0.0966, 0.3) == 50.0


@pytest.mark.parametrize("slews, step", [((0.09, 0.1), 3.0), ((0.1, 0.09), 3.0), ((0.002, 0.1), 0.2),
                                         ((2.0, 3.0), 50.0)])
def test_scaled_step_follows_the_faster_edge_in_either_order(slews, step):
    assert SETTINGS.step(slews) == pytest.approx(step)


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
    ({"steps_per_edge": 0}, "step limits"),
    ({"probe_points": 0}, "step limits"),
    ({"least_step_ps": 60.0}, "step limits"),
    ({"reference_load": 0}, "must be positive"),
    ({"settled_share": 0}, "must be positive"),
    ({"settled_fj": -0.001}, "must be positive"),
    ({"settled_fj": 0}, "must be positive"),
    ({"probe_settle_ns": 0}, "must be positive"),
    ({"leakage_ns": None}, "lacks leakage_ns"),
    ({"leakage_ns": '"long"'}, "leakage_ns must be a number"),
    ({"steps_per_edge": 20.9}, "steps_per_edge must be an integer"),
    ({"settle_edges": "true"}, "settle_edges must be a number"),
    ({"loads": "[0.001, 0.0234, true]"}, "loads must be a number"),
    ({"loads": "0.001"}, "loads must be a list"),
    ({"settled_share": "nan"}, "settled_share must be finite"),
    ({"most_step_ps": "inf"}, "most_step_ps must be finite"),
])
def test_bad_settings_fail(tmp_path, changes, problem):
    path = tmp_path / "characterise.toml"
    path.write_text(settings_text(**changes))
    with pytest.raises(CharacteriseError, match=problem):
        characterise.settings(path)


def test_settings_limits_just_inside_pass(tmp_path):
    path = tmp_path / "characterise.toml"
    path.write_text(settings_text(slew_low=0.49, least_step_ps=50.0, steps_per_edge=1, settled_share=0.001))
    found = characterise.settings(path)
    assert (found.slew_low, found.least_step_ps, found.steps_per_edge, found.settled_share) == (0.49, 50.0, 1, 0.001)


def test_settings_are_read_by_name_in_any_order(tmp_path):
    lines = [line for line in settings_text().splitlines() if " = " in line and not line.startswith("#")]
    path = tmp_path / "characterise.toml"
    path.write_text("\n".join(reversed(lines)) + "\n")
    assert characterise.settings(path) == SETTINGS
    # two values swapped between their names reach the fields of those names
    swapped = settings_text(settled_share=0.5, settle_edges=0.1)
    path.write_text(swapped)
    found = characterise.settings(path)
    assert (found.settled_share, found.settle_edges) == (0.5, 0.1)
    assert isinstance(found.steps_per_edge, int) and isinstance(found.probe_points, int)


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
PDLY_PINS = ("X", "A", "S", "VDD", "VSS")


def row(name="PDLY2_1", corner=SLOW, transition=1.263, state=(("S", 1),)):
    arc, = characterise.arcs(cell(name))
    pins = PDLY_PINS if name == "PDLY2_1" else ("X", "A", "VDD", "VSS")
    loads = tuple(SETTINGS.loads)
    return characterise.Row(name, pins, corner, SETTINGS, arc, state, transition, loads, Path("/tmp/PDLY2_1.spice"))


def test_probe_deck_runs_every_load_in_one_process():
    job = row().probe()
    lines = job.deck.splitlines()
    ramp = 1.263 / 0.6  # 2.105 ns
    first = 2 * ramp + 2 + 40 * 0.001  # 6.25 ns at 1 fF
    last = 2 * ramp + 2 + 40 * 0.3  # 18.21 ns at 0.3 pF
    assert job.name == "PDLY2_1/slow_1p08V_125C/A_S1_t1.263/probe"
    assert job.windows[0] == (pytest.approx(first), pytest.approx(first))
    assert job.windows[-1] == (pytest.approx(last), pytest.approx(last))
    assert lines[0].startswith("* PDLY2_1 A to X when S, 1.263 ns, 0.001, 0.0234,")
    assert lines[1].endswith("cornerMOSlv.lib mos_ss") and ".temp 125" in lines and "VDD vdd 0 1.08" in lines
    # the probe rises from the operating point at 0.1 ns and falls one window later
    assert f"VA a 0 PWL(0n 0 0.1n 0 {0.1 + ramp:.6g}n 1.08 {0.1 + first:.6g}n 1.08 {0.1 + first + ramp:.6g}n 0)" in lines
    assert "VS s 0 1.08" in lines and "XDUT x a s vdd vss PDLY2_1" in lines and "CLOAD0 x 0 0.001p" in lines
    # the last run alters the load and the stimulus, and its step of 18.21 ns / 100 is held at 50 ps
    assert "alter cload0 0.3p" in lines
    assert f"alter @va[pwl] = [ 0n 0 0.1n 0 {0.1 + ramp:.6g}n 1.08 {0.1 + last:.6g}n 1.08 {0.1 + last + ramp:.6g}n 0 ]" in lines
    assert f"tran 50p {0.1 + 2 * last:.6g}n 0 50p" in lines
    assert f"tran 50p {0.1 + 2 * first:.6g}n 0 50p" in lines
    # thresholds as shares of 1.08 V, and every measure named by its run
    assert any(line.startswith("meas tran delay1_0 trig v(a) val=0.54 rise=1 td=0.1n") for line in lines)
    assert any(line.startswith("meas tran slew2_6 trig v(x) val=0.864 fall=1") and "val=0.216" in line for line in lines)
    assert len(job.measures) == 7 * 10 and lines[-3:] == ["quit", ".endc", ".end"]


@pytest.mark.parametrize("first, second", [(0.03, 0.06), (0.06, 0.03)])
def test_scaled_run_of_a_fast_edge_in_either_order(first, second):
    item = row("DLYS2_1", TYP, 0.0186, ())
    # the faster edge of 30 ps sets a 1 ps step, and both edges keep the probe's spacing of
    # 2.102 ns as their window, whatever the edges
    found = {"delay1": 0.075e-9, "slew1": first * 1e-9, "delay2": 0.075e-9, "slew2": second * 1e-9}
    fast = item.scaled_run(0.001, found)
    spacing = 0.062 + 2 + 0.04
    assert fast.step == pytest.approx(1.0)
    assert fast.windows == (pytest.approx(spacing), pytest.approx(spacing))
    assert fast.stop == pytest.approx(0.1 + 3 * spacing)


def test_scaled_run_holds_its_step_only_over_the_measured_edges():
    item = row("DLYS2_1", TYP, 0.0186, ())
    found = {"delay1": 0.075e-9, "slew1": 0.03e-9, "delay2": 0.075e-9, "slew2": 0.06e-9}
    fast = item.scaled_run(0.001, found)
    spacing = 0.031 + 0.031 + 2 + 0.04  # ns
    first, second = 0.1 + spacing, 0.1 + 2 * spacing
    # the probe's step, 2.102 ns / 100, outside the measured edges, each of which is fine from
    # its start for half the ramp, the delay and five transitions of the faster edge
    assert fast.tmax == pytest.approx(1000 * spacing / 100)
    assert fast.spans == (pytest.approx((first, first + 0.0155 + 0.075 + 5 * 0.03)),
                          pytest.approx((second, second + 0.0155 + 0.075 + 5 * 0.06)))
    deck = item.deck([fast], "x").deck
    assert f"VGRID0 grid0 0 PULSE(0 0 {first:.6g}n 0.0025n 0.0025n 0.0025n 0.01n 25)" in deck
    assert f"VGRID1 grid1 0 PULSE(0 0 {second:.6g}n 0.0025n 0.0025n 0.0025n 0.01n 40)" in deck
    assert f"tran 1p {fast.stop:.6g}n 0 21.02p" in deck


def test_grid_corners_cover_the_span_at_two_and_a_half_steps():
    # 2 ps steps: corners 5 ps apart, a period of four gaps, 5 periods to reach 0.1 ns
    assert characterise._grid((1.0, 1.1), 2.0) == "0 0 1n 0.005n 0.005n 0.005n 0.02n 5"
    assert characterise._grid((1.0, 1.1001), 2.0).endswith(" 6")
    assert characterise._grid((1.0, 1.0), 2.0).endswith(" 1")


def test_scaled_run_measures_each_edge_after_the_opposite_one():
    item = row("DLYS2_1", TYP, 0.0186, ())
    found = {"delay1": 0.075e-9, "slew1": 0.03e-9, "delay2": 0.075e-9, "slew2": 0.06e-9}
    fast = item.scaled_run(0.001, found)
    ramp, spacing = 0.031, 0.031 + 0.031 + 2 + 0.04
    first, second = 0.1 + spacing, 0.1 + 2 * spacing
    # high from the operating point, the edge before at 0.1 ns, then the measured rise and fall
    expected = ((0, 1.2), (0.1, 1.2), (0.1 + ramp, 0), (first, 0), (first + ramp, 1.2), (second, 1.2), (second + ramp, 0))
    assert [value for point in fast.points for value in point] == pytest.approx([value for point in expected for value in point])
    measures = dict(fast.measures)
    assert measures["delay1"].startswith(f"trig v(a) val=0.6 rise=1 td={first:.6g}n")
    assert measures["delay2"].startswith(f"trig v(a) val=0.6 fall=1 td={second:.6g}n")
    assert measures["charge1"] == f"integ i(vdd) from={first:.6g}n to={second:.6g}n"
    # the fall's charge runs a whole spacing too, and the last tenth of each window is watched
    assert measures["charge2"] == f"integ i(vdd) from={second:.6g}n to={second + spacing:.6g}n"
    assert measures["tail1"] == f"avg i(vdd) from={first + 0.9 * spacing:.6g}n to={second:.6g}n"
    assert measures["tail2"] == f"avg i(vdd) from={second + 0.9 * spacing:.6g}n to={second + spacing:.6g}n"


def test_probe_and_reference_runs_take_one_step_throughout():
    item = row("DLYS2_1", TYP, 0.0186, ())
    probe = item.probe_run(0.001)
    assert probe.spans == () and probe.tmax == probe.step
    assert "VGRID" not in item.probe().deck


def test_pin_deck_switches_the_pin_at_each_transition():
    pin = characterise.PinRow("PDLY2_1", PDLY_PINS, TYP, SETTINGS, "S", (("A", 0),), SETTINGS.transitions,
                              0.005, Path("n"))
    job = pin.job()
    assert job.name == "PDLY2_1/typ_1p20V_25C/pin_S_A0"
    assert "CLOAD0 x 0 0.005p" in job.deck and "VA a 0 0" in job.deck
    assert "meas tran input1_0 integ i(vs)" in job.deck and "meas tran input2_6 integ i(vs)" in job.deck
    # the step is a 30th of the ramp: 1.033 ps at 0.0186 ns
    assert "tran 1.03333p " in job.deck
    assert len(job.windows) == 7


def test_leakage_deck():
    leak = characterise.leakage_job("PDLY2_1", list(PDLY_PINS), TYP, SETTINGS, (("A", 1), ("S", 0)), Path("n"))
    assert "VA a 0 1.2" in leak.deck and "VS s 0 0" in leak.deck and leak.measures == ("current_vdd", "current_va")
    # 50 pA from VDD and 5 pA into the gate of A at 1.2 V: 66 pW
    assert characterise.leakage({"current_vdd": -5e-11, "current_va": -5e-12}, TYP) == pytest.approx(66.0)


def test_split_gives_each_run_its_measures():
    found = characterise.split({"delay1_0": 1.0, "slew1_0": 2.0, "delay1_1": 3.0, "quiet_1_1": 4.0}, 2)
    assert found == [{"delay1": 1.0, "slew1": 2.0}, {"delay1": 3.0, "quiet_1": 4.0}]


def test_workers_follow_the_affinity():
    assert characterise.workers() == len(os.sched_getaffinity(0))


def test_netlist_ports_must_be_one_subckt_of_the_cell():
    assert characterise.ports(".subckt DLYS2_1 X A VDD VSS\n.ends\n", "DLYS2_1") == ["X", "A", "VDD", "VSS"]
    for text in ("", ".subckt DLYS4_1 X A VDD VSS\n", ".subckt DLYS2_1 X A VDD VSS\n.subckt DLYS2_1 X A VDD VSS\n"):
        with pytest.raises(CharacteriseError, match="exactly one .subckt DLYS2_1"):
            characterise.ports(text, "DLYS2_1")


# OUTPUT OF A RUN
JOB = Job("case", "", ("delay1", "slew1"))


def test_operating_point_found_by_source_stepping_passes():
    stdout = "Note: Starting source stepping\nNote: Source stepping completed\ndelay1 = 1e-10\nslew1 = 4e-11\n"
    stderr = "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
    assert characterise.parse_output(stdout, stderr, 0, JOB, "deck.sp") == {"delay1": 1e-10, "slew1": 4e-11}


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
    ("delay1 = 1e-10\nslew1 = 4e-11\n", "Warning: Dynamic gmin stepping failed\n", 0, "gmin stepping failed"),
    ("delay1 = 1e-10\nslew1 = 4e-11\nNote: Source stepping completed\n", "Warning: Source stepping failed\n", 0,
     "Source stepping failed"),
    ("delay1 = 1e-10\nslew1 = 4e-11\nNote: Source stepping completed\n",
     "Warning: Dynamic gmin stepping failed\nError: measure slew2 failed!\n", 0, "Error: measure"),
])
def test_garbled_or_failed_output_fails_naming_the_deck(stdout, stderr, code, problem):
    with pytest.raises(CharacteriseError, match=f"deck.sp: .*{problem}"):
        characterise.parse_output(stdout, stderr, code, JOB, "deck.sp")


@pytest.mark.parametrize("fake, problem", [("ngspice_fails", "exit 1"), ("ngspice_garbled", "not a number"),
                                           ("ngspice_silent", "was not printed")])
def test_pool_stops_at_a_failed_run(tmp_path, fake, problem):
    jobs = [Job(f"cell/run{index}", "* title\n.end\n", ("delay1",)) for index in range(3)]
    with pytest.raises(CharacteriseError, match=f"run[0-2]/deck.sp: .*{problem}"):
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
                     "--verilog", str(tmp_path / "verilog"), "--extracted", str(CASES), "--lef", str(ROOT / "lef"), "--jobs", "2",
                     "--limits", str(ROOT / "signoff" / "bolt.limits.toml"),
                     "--settings", str(ROOT / "rules" / "characterise.toml"), "--rules", str(ROOT / "rules" / "sg13g2.toml"),
                     "--sources", str(ROOT / "cells")])
    assert code == 1
    assert list(out.iterdir()) == []


def test_unknown_corner_is_refused(tmp_path, capsys):
    code = cli.main(["lib", "DLYS2_1", "--corners", "nokit_corner", "--out", str(tmp_path),
                     "--verilog", str(tmp_path / "verilog"), "--limits", str(ROOT / "signoff" / "bolt.limits.toml")])
    assert code == 1
    assert "corner nokit_corner is not in" in capsys.readouterr().err


# FIGURES
SETTLED = (0.01, 2e-5)  # share of the edge's energy, and pJ


def settled_run(charges, tails, **more):
    """Measures of a run with the given charges (C) and mean supply currents over each window's last tenth (A)."""
    measured = dict(more)
    for edge, charge, tail in zip("12", charges, tails):
        measured.update({f"charge{edge}": charge, f"tail{edge}": tail})
    return measured


def test_energy_by_hand():
    # 2 pC drawn over a 10 ns window with 10 uA of leakage in the end state: 1.2 x (2e-12 - 1e-13) J = 2.28 pJ
    measured = settled_run((-2e-12, -1e-13), (-1e-5, -1e-5))
    rise, fall = characterise.energies(measured, (10.0, 10.0), TYP, (-1e-5, -1e-5), SETTLED, "run")
    assert rise == pytest.approx(2.28)
    assert fall == pytest.approx(0.0, abs=1e-12)


def test_each_edge_takes_off_the_leakage_of_its_own_end_state():
    # 1 uA leaks after the rise and 10 nA after the fall, over 10 ns windows
    measured = settled_run((-2e-12, -1e-12), (-1e-6, -1e-8))
    rise, fall = characterise.energies(measured, (10.0, 10.0), TYP, (-1e-6, -1e-8), SETTLED, "run")
    assert rise == pytest.approx(1.2 * (2e-12 - 1e-14) * 1e12)
    assert fall == pytest.approx(1.2 * (1e-12 - 1e-16) * 1e12)


@pytest.mark.parametrize("edge", ["1", "2"])
@pytest.mark.parametrize("sense", [1, -1])
def test_window_that_ends_before_the_cell_settles_fails(edge, sense):
    # 10 fC above 2 nA of leakage over a 2 ns window is 12 fJ. A tail 1 % under 1 % of that
    # passes and one 1 % over fails, drawn above the leakage or given back below it.
    leak, window = -2e-9, 2.0
    energy = 1.2 * 1e-14  # J
    for share, fails in ((0.99, False), (1.01, True)):
        excess = share * SETTLED[0] * energy / (1.2 * 0.1 * window * 1e-9)  # A over the last tenth
        tails = {"1": leak, "2": leak}
        tails[edge] = leak - sense * excess
        charges = tuple(leak * window * 1e-9 - 1e-14 for _ in "12")
        measured = settled_run(charges, (tails["1"], tails["2"]))
        call = lambda: characterise.energies(measured, (window, window), TYP, (leak, leak), SETTLED, "deck, 1 fF")
        if fails:
            with pytest.raises(CharacteriseError, match=f"deck, 1 fF: edge {edge} draws .* so the cell has not settled"):
                call()
        else:
            assert call() == (pytest.approx(0.012), pytest.approx(0.012))


@pytest.mark.parametrize("sense", [1, -1])
def test_edge_of_almost_no_energy_settles_within_the_floor(sense):
    # 0.1 fJ drawn, so 1 % is 1 aJ and the floor of 20 aJ holds: 0.99 of it passes and 1.01 fails
    leak, window = -2e-9, 2.0
    charges = (leak * window * 1e-9 - 1e-16 / 1.2,) * 2
    for share, fails in ((0.99, False), (1.01, True)):
        excess = share * 2e-17 / (1.2 * 0.1 * window * 1e-9)
        measured = settled_run(charges, (leak - sense * excess, leak))
        call = lambda: characterise.energies(measured, (window, window), TYP, (leak, leak), SETTLED, "pin run")
        if fails:
            with pytest.raises(CharacteriseError, match=r"edge 1 draws .* more than 0.02 fJ \(1 % of its 0.1 fJ or 0.02 fJ\)"):
                call()
        else:
            assert call() == (pytest.approx(1e-4), pytest.approx(1e-4))


def test_leakage_of_each_end_state_from_the_leakage_runs():
    supply = {frozenset({("A", 1), ("S", 0)}): -3e-9, frozenset({("A", 0), ("S", 0)}): -5e-9,
              frozenset({("A", 1), ("S", 1)}): -7e-9}
    assert characterise.end_leakage(supply, (("S", 0),), "A", "PDLY2_1") == (-3e-9, -5e-9)
    assert characterise.end_leakage(supply, (("A", 1),), "S", "PDLY2_1") == (-7e-9, -3e-9)
    with pytest.raises(CharacteriseError, match="PDLY2_1: no leakage run of the state !A&S"):
        characterise.end_leakage(supply, (("S", 1),), "A", "PDLY2_1")


def test_rising_output_loses_the_loads_cv2_only_on_its_rise():
    job = (10.0, 10.0)
    measured = settled_run((-2e-12, -1e-12), (0.0, 0.0), delay1=1e-10, slew1=2e-11, delay2=3e-10,
                           slew2=4e-11)
    figure = lambda sense: characterise.edge_figures(measured, job, TYP, 0.1, sense, (0.0, 0.0), SETTLED, "run")
    positive = figure("positive_unate")
    # 2.4 pJ less 0.1 pF x 1.44 V^2 on the rise, 1.2 pJ on the fall
    assert positive == pytest.approx({"delay_rise": 0.1, "slew_rise": 0.02, "energy_rise": 2.4 - 0.144,
                                      "delay_fall": 0.3, "slew_fall": 0.04, "energy_fall": 1.2})
    negative = figure("negative_unate")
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
    assert characterise.area((ROOT / "lef" / "PDLY2_1.lef").read_text(), "PDLY2_1") == pytest.approx(6.72 * 3.78)
    with pytest.raises(CharacteriseError, match="0 SIZE statements"):
        characterise.area("MACRO X\nEND X\n", "X")


# WORKER COUNT
def test_liberty_does_not_change_with_the_worker_count(tmp_path):
    # DLYS2_1 at typ on a 2 x 2 grid, with one worker and with three
    settings = tmp_path / "characterise.toml"
    settings.write_text(settings_text(transitions="[0.0186, 0.0966]", loads="[0.001, 0.0234]"))
    written = []
    for jobs in ("1", "3"):
        out = tmp_path / f"lib{jobs}"
        code = cli.main(["lib", "DLYS2_1", "--corners", "typ_1p20V_25C", "--out", str(out), "--jobs", jobs,
                         "--runs", str(tmp_path / f"runs{jobs}"), "--verilog", str(tmp_path / "verilog"),
                         "--extracted", str(CASES),
                         "--lef", str(ROOT / "lef"), "--settings", str(settings),
                         "--limits", str(ROOT / "signoff" / "bolt.limits.toml"),
                         "--rules", str(ROOT / "rules" / "sg13g2.toml"), "--sources", str(ROOT / "cells")])
        assert code == 0
        written.append((out / "bolt_typ_1p20V_25C.lib").read_text())
    assert written[0] == written[1]
    assert "cell_footprint : \"DLYS2\"" in written[0]


@pytest.mark.parametrize("jobs", ["0", "-1", "two", "1.5"])
def test_job_count_must_be_a_positive_whole_number(jobs, capsys, tmp_path):
    code = cli.main(["lib", "DLYS2_1", "--jobs", jobs, "--out", str(tmp_path), "--verilog", str(tmp_path / "verilog")])
    assert code == 1
    assert capsys.readouterr().err == f"boltcell: --jobs {jobs!r} is not a whole number from 1 to 1024\n"


# BAD INPUTS
def lib_step(tmp_path, *arguments, extracted=CASES, lef=ROOT / "lef", settings=ROOT / "rules" / "characterise.toml",
             limits=ROOT / "signoff" / "bolt.limits.toml", sources=ROOT / "cells", cells=("DLYS2_1",)):
    out = tmp_path / "lib"
    return cli.main(["lib", *cells, "--corners", "typ_1p20V_25C", "--out", str(out), "--runs", str(tmp_path / "runs"),
                     "--verilog", str(tmp_path / "verilog"), "--extracted", str(extracted), "--lef", str(lef),
                     "--jobs", "2", "--limits", str(limits), "--settings", str(settings),
                     "--rules", str(ROOT / "rules" / "sg13g2.toml"), "--sources", str(sources), *arguments])


def one_message(capsys):
    err = capsys.readouterr().err
    lines = err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("boltcell: "), err
    return lines[0]


def not_utf8(folder, name):
    folder.mkdir(exist_ok=True)
    (folder / name).write_bytes((CASES / "not_utf8.txt").read_bytes())
    return folder


@pytest.mark.parametrize("kind", ["extracted", "lef", "settings", "limits"])
def test_input_that_is_not_utf8_ends_in_one_message(kind, tmp_path, capsys):
    garbled = {
        "extracted": {"extracted": not_utf8(tmp_path / "extracted", "DLYS2_1.spice")},
        "lef": {"lef": not_utf8(tmp_path / "lef", "DLYS2_1.lef")},
        "settings": {"settings": not_utf8(tmp_path / "rules", "characterise.toml") / "characterise.toml"},
        "limits": {"limits": not_utf8(tmp_path / "signoff", "bolt.limits.toml") / "bolt.limits.toml"},
    }[kind]
    assert lib_step(tmp_path, **garbled) == 1
    assert "is not UTF-8 text" in one_message(capsys)


def test_liberty_that_is_not_utf8_ends_the_verilog_step_in_one_message(tmp_path, capsys):
    library = not_utf8(tmp_path, "bolt_typ_1p20V_25C.lib") / "bolt_typ_1p20V_25C.lib"
    code = cli.main(["verilog", "DLYS2_1", "--lib", str(library), "--out", str(tmp_path / "verilog")])
    assert code == 1
    assert "is not UTF-8 text" in one_message(capsys)


@pytest.mark.parametrize("cells, problem", [
    (("DLYS2_1", "DLYS2_1"), "DLYS2_1 is named twice"),
    (("../cells/DLYS2_1",), "'../cells/DLYS2_1' is not a cell name"),
    (("sg13g2_buf_1",), "the prefix of the kit's cells"),
])
def test_bad_cell_list_ends_in_one_message(cells, problem, tmp_path, capsys):
    assert lib_step(tmp_path, cells=cells) == 1
    assert problem in one_message(capsys)


def test_source_named_other_than_its_file_is_refused(tmp_path, capsys):
    sources = tmp_path / "cells"
    sources.mkdir()
    (sources / "OTHER.toml").write_text((ROOT / "cells" / "DLYS2_1.toml").read_text())
    assert lib_step(tmp_path, sources=sources, cells=("OTHER",)) == 1
    assert "cell DLYS2_1: the name differs from the file name OTHER.toml" in one_message(capsys)


def test_failed_step_leaves_no_liberty_and_no_model_of_its_cells(tmp_path, capsys):
    # settings that cannot be read fail before any run, and still take the old views of the
    # corner run and the cells named
    for name in ("lib/bolt_typ_1p20V_25C.lib", "lib/bolt_slow_1p08V_125C.lib", "lib/.bolt_typ_1p20V_25C.lib.partial",
                 "verilog/DLYS2_1.v", "verilog/OTHER.v"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text("from an earlier build\n")
    assert lib_step(tmp_path, settings=tmp_path / "none.toml") == 1
    assert "cannot read" in one_message(capsys)
    left = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*") if path.is_file())
    assert left == ["lib/bolt_slow_1p08V_125C.lib", "verilog/OTHER.v"]


def test_limits_that_cannot_be_read_leave_every_liberty(tmp_path, capsys):
    # no corner is known, so no Liberty is known to be the step's own
    for name in ("lib/bolt_typ_1p20V_25C.lib", "verilog/DLYS2_1.v"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text("from an earlier build\n")
    assert lib_step(tmp_path, limits=tmp_path / "none.toml") == 1
    assert "cannot read" in one_message(capsys)
    left = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*") if path.is_file())
    assert left == ["lib/bolt_typ_1p20V_25C.lib"]


def test_interrupt_ends_the_step_in_one_message(tmp_path, capsys, monkeypatch):
    def interrupted(*arguments):
        raise KeyboardInterrupt

    monkeypatch.setattr(characterise, "characterise", interrupted)
    assert lib_step(tmp_path) == 130
    assert "interrupted" in one_message(capsys)


class Interrupt:
    def execute(self, root, init, ngspice):
        time.sleep(0.5)
        raise KeyboardInterrupt


def test_interrupt_kills_the_runs_under_way_and_starts_no_other(tmp_path):
    # one task is interrupted while the other worker runs an ngspice that would take a minute,
    # and ten wait; the freed worker may take one of them before the pool is stopped
    hanging = [Job(f"cell/run{index}", "* title\n.end\n", ("delay1",)) for index in range(11)]
    start = time.monotonic()
    with pytest.raises(KeyboardInterrupt):
        characterise.run_all([Interrupt(), *hanging], tmp_path, 2, str(CASES / "ngspice_hangs"))
    assert time.monotonic() - start < 10
    assert len(list((tmp_path / "cell").iterdir())) <= 2


# SETTINGS PAST THEIR BOUNDS
def test_every_setting_has_a_bound():
    assert set(characterise.BOUNDS) == set(characterise.Settings.__dataclass_fields__)


@pytest.mark.parametrize("name, past", [("loads", "[0.001, 0.0234, 1.0001]"), ("loads", "[0.001, 300]"),
                                        ("transitions", "[0.0186, 0.0966, 10.01]"), ("probe_points", 10001),
                                        ("steps_per_edge", 1001), ("leakage_ns", 1000.5), ("settled_share", 1.001),
                                        ("settled_fj", 1000.1)])
def test_setting_past_its_bound_is_refused(name, past, tmp_path):
    path = tmp_path / "characterise.toml"
    path.write_text(settings_text(**{name: past}))
    with pytest.raises(CharacteriseError, match=f"{name} must be at most"):
        characterise.settings(path)


def test_settings_at_their_bounds_pass(tmp_path):
    path = tmp_path / "characterise.toml"
    path.write_text(settings_text(loads="[0.001, 1.0]", transitions="[0.0966, 10.0]", probe_points=10000,
                                  steps_per_edge=1000, leakage_ns=1000.0, settled_share=1.0, settled_fj=1000.0))
    found = characterise.settings(path)
    assert (found.loads[-1], found.transitions[-1], found.steps_per_edge) == (1.0, 10.0, 1000)


def test_grid_of_more_than_sixteen_values_is_refused(tmp_path):
    path = tmp_path / "characterise.toml"
    sixteen = ", ".join(f"{0.01 * (index + 1):g}" for index in range(16))
    path.write_text(settings_text(loads=f"[{sixteen}]"))
    assert len(characterise.settings(path).loads) == 16
    path.write_text(settings_text(loads=f"[{sixteen}, 0.5]"))
    with pytest.raises(CharacteriseError, match="loads has 17 values, more than 16"):
        characterise.settings(path)


class Failure:
    def execute(self, root, init, ngspice):
        time.sleep(0.2)
        raise CharacteriseError("late task failed")


def test_failure_late_in_the_list_stops_the_runs_before_it(tmp_path):
    hanging = [Job(f"cell/run{index}", "* title\n.end\n", ("delay1",)) for index in range(3)]
    start = time.monotonic()
    with pytest.raises(CharacteriseError, match="late task failed"):
        characterise.run_all([hanging[0], Failure(), *hanging[1:]], tmp_path, 2, str(CASES / "ngspice_hangs"))
    assert time.monotonic() - start < 10


# SETTINGS AS THE LIBERTY WRITES THEM
@pytest.mark.parametrize("name, values, shown", [
    ("transitions", "[0.0186, 0.0966, 0.09660001, 0.174]", "0.0966 and 0.09660001 are both written 0.0966"),
    ("loads", "[0.001, 0.0234, 0.02340000001]", "0.0234 and 0.02340000001 are both written 0.0234"),
])
def test_values_that_the_liberty_writes_alike_are_refused(name, values, shown, tmp_path):
    path = tmp_path / "characterise.toml"
    path.write_text(settings_text(**{name: values}))
    with pytest.raises(CharacteriseError, match=f"{name} {shown} in the Liberty"):
        characterise.settings(path)


def test_values_one_digit_apart_as_written_pass(tmp_path):
    # six significant digits: 0.0966001 is written as it is
    path = tmp_path / "characterise.toml"
    path.write_text(settings_text(transitions="[0.0186, 0.0966, 0.0966001, 0.174]"))
    assert characterise.settings(path).transitions[2] == 0.0966001


def test_run_folders_differ_for_values_that_print_alike():
    near = dataclasses.replace(row(transition=0.0966), transition=0.09660001)
    assert row(transition=0.0966).name != near.name


def test_integer_where_a_number_is_due_is_taken(tmp_path):
    path = tmp_path / "characterise.toml"
    path.write_text(settings_text(probe_settle_ns=2))
    found = characterise.settings(path)
    assert found.probe_settle_ns == 2.0 and isinstance(found.probe_settle_ns, float)


@pytest.mark.parametrize("name", ["probe_settle_ns", "probe_points"])
def test_number_past_the_float_range_is_refused(name, tmp_path):
    path = tmp_path / "characterise.toml"
    path.write_text(settings_text(**{name: "1" + "0" * 400}))
    with pytest.raises(CharacteriseError, match=f"{name} is outside the range of a floating-point number"):
        characterise.settings(path)


# LIBRARY NAME AND WHAT THE STEP REMOVES
def kept_files(folder):
    folder.mkdir(parents=True, exist_ok=True)
    kept = {"sg13g2_stdcell_typ_1p20V_25C.lib": "library (sg13g2_stdcell) {}\n",
            "other_typ_1p20V_25C.lib": "library (other_typ_1p20V_25C) {}\n",
            "bolt_slow_1p08V_125C.lib": "library (bolt_slow_1p08V_125C) {}\n"}
    for name, text in kept.items():
        (folder / name).write_text(text)
    return kept


@pytest.mark.parametrize("library, problem", [
    ("sg13g2", "gives files that begin with sg13g2_"),
    ("SG13G2_stdcell", "gives files that begin with sg13g2_"),
    ("*", "is not letters, digits and underscores"),
    ("../kit/sg13g2", "is not letters, digits and underscores"),
    ("", "is not letters, digits and underscores"),
])
def test_library_name_is_refused_and_removes_nothing(library, problem, tmp_path, capsys):
    kept = kept_files(tmp_path / "lib")
    assert lib_step(tmp_path, "--library", library) == 1
    assert problem in one_message(capsys)
    assert {path.name: path.read_text() for path in (tmp_path / "lib").iterdir()} == kept


def test_good_run_removes_and_writes_only_its_own_liberty(tmp_path):
    kept = kept_files(tmp_path / "lib")
    (tmp_path / "lib" / "bolt_typ_1p20V_25C.lib").write_text("from an earlier build\n")
    settings = tmp_path / "characterise.toml"
    settings.write_text(settings_text(transitions="[0.0186, 0.0966]", loads="[0.001, 0.0234]"))
    assert lib_step(tmp_path, settings=settings) == 0
    found = {path.name: path.read_text() for path in (tmp_path / "lib").iterdir()}
    assert found.pop("bolt_typ_1p20V_25C.lib").startswith("/*") and found == kept


def test_model_that_cannot_be_removed_is_named_as_a_model(tmp_path, capsys):
    (tmp_path / "verilog" / "DLYS2_1.v").mkdir(parents=True)
    assert lib_step(tmp_path) == 1
    assert "cannot remove the Verilog model" in one_message(capsys)


@pytest.mark.parametrize("jobs, problem", [("1024", None), ("1025", "from 1 to 1024"),
                                            ("99999999999999999999", "from 1 to 1024")])
def test_job_count_has_a_bound(jobs, problem):
    if problem is None:
        assert cli._jobs(jobs) == 1024
    else:
        with pytest.raises(cli.StepError, match=problem):
            cli._jobs(jobs)


# LIBERTY CHECKED BEFORE IT IS WRITTEN
GOOD_LIBERTY = (ROOT / "lib" / "bolt_typ_1p20V_25C.lib").read_text()
FIRST_ROW = 'values ( \\\n            "'


def spoiled(old, new, count=1):
    assert old in GOOD_LIBERTY
    return GOOD_LIBERTY.replace(old, new, count)


def first_value():
    start = GOOD_LIBERTY.index(FIRST_ROW) + len(FIRST_ROW)
    return start, GOOD_LIBERTY.index(",", start)


def with_first_value(text):
    start, end = first_value()
    return GOOD_LIBERTY[:start] + text + GOOD_LIBERTY[end:]


def test_committed_liberty_passes_the_check():
    liberty.check(GOOD_LIBERTY, "bolt_typ_1p20V_25C")


@pytest.mark.parametrize("text, problem", [
    (lambda: with_first_value("nan"), "nan is not a finite number"),
    (lambda: with_first_value("inf"), "inf is not a finite number"),
    (lambda: with_first_value("-0.001"), "below zero"),
    (lambda: spoiled('index_1 ("0.0186, 0.0966,', 'index_1 ("0.0186, 0.0186,'), "does not rise"),
    (lambda: spoiled("cell_leakage_power : ", "cell_leakage_power : nan; x : "), "cell_leakage_power is nan"),
    (lambda: GOOD_LIBERTY[:-40], "would not read back"),
])
def test_liberty_check_refuses(text, problem):
    with pytest.raises(liberty.LibertyError, match=problem):
        liberty.check(text(), "bolt_typ_1p20V_25C")


def test_zero_delay_passes_the_check():
    liberty.check(with_first_value("0"), "bolt_typ_1p20V_25C")


def test_invalid_liberty_is_never_written(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(characterise, "characterise", lambda *arguments: {"typ_1p20V_25C": []})
    monkeypatch.setattr(liberty, "write", lambda *arguments: with_first_value("-0.001"))
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "bolt_typ_1p20V_25C.lib").write_text("from an earlier build\n")
    assert lib_step(tmp_path) == 1
    assert "below zero" in one_message(capsys)
    assert list((tmp_path / "lib").iterdir()) == []


# VERILOG FROM A BAD LIBERTY
def reference_row_value(text):
    # DLYS2_1's cell_rise at 0.0966 ns and 1 fF, one of the four values read at 0.0966 ns and 5 fF
    start = GOOD_LIBERTY.index(FIRST_ROW) + len(FIRST_ROW)
    second = GOOD_LIBERTY.index('"', GOOD_LIBERTY.index("\n", start)) + 1
    end = GOOD_LIBERTY.index(",", second)
    return GOOD_LIBERTY[:second] + text + GOOD_LIBERTY[end:]


@pytest.mark.parametrize("value, problem", [("nan", "not finite"), ("inf", "not finite"),
                                            ("-5", "cell_rise of A to X reads -4.0"),
                                            ("-0.3", "below zero")])
def test_verilog_step_refuses_a_bad_delay(value, problem, tmp_path, capsys):
    library = tmp_path / "bolt_typ_1p20V_25C.lib"
    library.write_text(reference_row_value(value))
    out = tmp_path / "verilog"
    code = cli.main(["verilog", "DLYS2_1", "--lib", str(library), "--out", str(out),
                     "--settings", str(ROOT / "rules" / "characterise.toml"), "--rules", str(ROOT / "rules" / "sg13g2.toml"),
                     "--sources", str(ROOT / "cells")])
    assert code == 1
    assert problem in one_message(capsys)
    assert not (out / "DLYS2_1.v").exists()


def test_verilog_model_that_cannot_be_written_is_named(tmp_path, capsys):
    out = tmp_path / "verilog"
    (out / ".DLYS2_1.v.partial").mkdir(parents=True)
    code = cli.main(["verilog", "DLYS2_1", "--lib", str(ROOT / "lib" / "bolt_typ_1p20V_25C.lib"), "--out", str(out),
                     "--settings", str(ROOT / "rules" / "characterise.toml"), "--rules", str(ROOT / "rules" / "sg13g2.toml"),
                     "--sources", str(ROOT / "cells")])
    assert code == 1
    assert "cannot write the Verilog model" in one_message(capsys)


@pytest.mark.parametrize("delay, begin", [(0.5, 2.0895 - 0.5), (2.5, 0.0)])
def test_fine_stretch_starts_one_delay_before_the_input_midpoint(delay, begin):
    # 2.5074 ns between 20 % and 80 % is a ramp of 4.179 ns, whose midpoint is 2.0895 ns in
    assert SETTINGS.fine(2.5074, delay, 0.02) == (pytest.approx(begin), pytest.approx(2.0895 + delay + 5 * 0.02))
