from pathlib import Path

import pytest

import direct
from boltcell import liberty

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "bolt_typ_1p20V_25C.lib"
VDD = direct.VDD
TRANSITION, LOAD = 0.6408, 0.001  # ns and pF, a point of the grid
STEP_PS = 1.0
TAIL = 5.0  # ns after the measured fall
QUIET = 0.5  # ns before each end over which a state's leakage is averaged
BAND = 20e-9  # A, how far a settled supply current strays from its leakage

# The select code of each arc: the S level, and the Liberty's when
ARCS = [("DLYS2_1", None, ""), ("DLYS4_1", None, ""), ("PDLY2_1", 1, "S"), ("PDLY2_1", 0, "!S")]


class Unsettled(AssertionError):
    pass


# DIRECT RUN
def sequence() -> tuple:
    """Edge times of the characteriser's sequence, ns: A high, falling at 0.1 ns, rising one
    spacing later and falling one spacing after that. The run goes on for TAIL."""
    spacing = direct.spacing(TRANSITION, LOAD)
    rise = 0.1 + spacing
    fall = rise + spacing
    return rise, fall, fall + TAIL


def deck(cell: str, select) -> str:
    rise, fall, stop = sequence()
    title = f"{cell} A to X{'' if select is None else f' with S = {select}'}, settled energy of both edges"
    lines = direct.head(title, cell, TRANSITION, rise, fall)
    if select is not None:
        lines.append(f"VS s 0 {VDD if select else 0}")
    lines += [
        f"XDUT {' '.join(port.lower() for port in ports(direct.netlist(cell), cell))} {cell}",
        f"CLOAD x 0 {LOAD}p",
        ".control",
        f"tran {STEP_PS}p {stop:.6g}n 0 {STEP_PS}p",
        "wrdata supply.txt i(vdd)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def ports(netlist: Path, cell: str) -> list:
    heads = [line.split() for line in netlist.read_text().splitlines() if line.lower().startswith(f".subckt {cell.lower()} ")]
    assert len(heads) == 1, f"{netlist} holds {len(heads)} subcircuits {cell}"
    return heads[0][2:]


def supply(tmp_path: Path, cell: str, select) -> list:
    """(s, A) of the current into VDD's positive end, every step of the run."""
    run = direct.run(tmp_path, deck(cell, select))
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return waveform(tmp_path / "supply.txt")


def waveform(path: Path) -> list:
    points = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        assert len(fields) == 2, f"{path}:{number}: {line!r}"
        points.append((float(fields[0]), float(fields[1])))
    assert len(points) > 2, f"{path} holds no waveform"
    assert all(b[0] > a[0] for a, b in zip(points, points[1:])), f"{path}: time does not rise"
    return points


# ARITHMETIC
def charge(points: list, start: float, end: float) -> float:
    """Integral of the current from start to end, C, trapezoids cut at both ends."""
    total = 0.0
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        low, high = max(t0, start), min(t1, end)
        if high <= low:
            continue
        at = lambda t: i0 + (i1 - i0) * (t - t0) / (t1 - t0)
        total += (at(low) + at(high)) / 2 * (high - low)
    return total


def leakage(points: list, start: float, end: float) -> float:
    """Mean current over a stretch in which the cell must be settled, A."""
    inside = [current for time, current in points if start <= time <= end]
    assert inside, f"no point from {start:g} s to {end:g} s"
    mean = charge(points, start, end) / (end - start)
    stray = max(abs(current - mean) for current in inside)
    if stray > BAND:
        raise Unsettled(f"the supply current strays {stray * 1e9:.3g} nA from {start * 1e9:g} ns to {end * 1e9:g} ns")
    return mean


def energies(points: list) -> tuple:
    """Internal energy of the measured rise and fall, pJ, each integrated until the cell has
    settled and less the leakage of its end state taken where the cell is settled."""
    rise, fall, stop = (time * 1e-9 for time in sequence())
    quiet = QUIET * 1e-9
    low = leakage(points, rise - quiet, rise)  # A low, before the rise
    high = leakage(points, fall - quiet, fall)  # A high, before the fall
    end = leakage(points, stop - quiet, stop)  # A low again, after the fall
    if abs(end - low) > BAND:
        raise Unsettled(f"the supply current after the fall, {end * 1e9:.3g} nA, is not the {low * 1e9:.3g} nA before the rise")
    drawn_rise = -(charge(points, rise, fall) - high * (fall - rise))
    drawn_fall = -(charge(points, fall, stop) - low * (stop - fall))
    return VDD * drawn_rise * 1e12 - LOAD * VDD ** 2, VDD * drawn_fall * 1e12


# COMMITTED LIBERTY AGAINST THE DIRECT RUN
def table_entry(cell: str, when: str, kind: str) -> float:
    pin = liberty.read(LIBRARY).one("cell", cell).one("pin", "X")
    groups = [group for group in pin.find("internal_power")
              if group.attributes.get("related_pin") == "A" and group.attributes.get("when", "") == when]
    assert len(groups) == 1, f"{cell} has {len(groups)} internal_power groups of A when {when!r}"
    table = liberty.table(groups[0].one(kind))
    return table.values[table.index_1.index(TRANSITION)][table.index_2.index(LOAD)]


@pytest.mark.parametrize("cell, select, when", ARCS, ids=[f"{cell}{'_' + when if when else ''}" for cell, _, when in ARCS])
def test_liberty_energy_is_the_settled_energy_of_a_direct_run(tmp_path, cell, select, when):
    rise, fall = energies(supply(tmp_path, cell, select))
    assert table_entry(cell, when, "rise_power") == pytest.approx(rise, rel=0.05), f"rise, direct {rise * 1e3:.3f} fJ"
    assert table_entry(cell, when, "fall_power") == pytest.approx(fall, rel=0.05), f"fall, direct {fall * 1e3:.3f} fJ"


# TESTS OF THE ARITHMETIC
def flat(level: float, pulses=()) -> list:
    """A current of level over the whole sequence at 1 ps, plus (start, end, current) pulses, s and A."""
    stop = sequence()[2] * 1e-9
    times = [index * 1e-12 for index in range(int(round(stop * 1e12)) + 1)]
    return [(time, level + sum(current for start, end, current in pulses if start <= time <= end)) for time in times]


def test_energy_of_a_square_pulse_by_hand():
    rise, fall, _ = sequence()
    # 10 uA for 1 ns on 1 nA of leakage: 10 fC, 12 fJ at 1.2 V; the rise loses 1 fF x 1.44 V^2.
    # The trapezoids at each end of the pulse add one step of half its current, 0.1 %.
    points = flat(-1e-9, [(rise * 1e-9 + 1e-10, rise * 1e-9 + 1.1e-9, -1e-5), (fall * 1e-9 + 1e-10, fall * 1e-9 + 1.1e-9, -1e-5)])
    found = energies(points)
    assert found[0] == pytest.approx(0.012 + 0.000012 - 0.00144, rel=1e-4)
    assert found[1] == pytest.approx(0.012 + 0.000012, rel=1e-4)


def test_leakage_is_taken_off_at_its_own_level():
    # a flat 5 uA draws no internal energy on either edge, the load's C V^2 aside
    found = energies(flat(-5e-6))
    assert found[0] == pytest.approx(-0.00144, abs=1e-9)
    assert found[1] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_tail_just_past_the_band_is_unsettled_in_either_sense(sign):
    # the last stretch sits off the level before the rise by the pulse
    _, _, stop = sequence()
    start = (stop - QUIET - 0.1) * 1e-9
    energies(flat(-1e-9, [(start, stop * 1e-9, sign * 0.9 * BAND)]))
    with pytest.raises(Unsettled):
        energies(flat(-1e-9, [(start, stop * 1e-9, sign * 1.1 * BAND)]))


def test_still_switching_before_an_edge_is_unsettled():
    rise, _, _ = sequence()
    with pytest.raises(Unsettled, match="strays"):
        energies(flat(-1e-9, [((rise - 0.2) * 1e-9, (rise - 0.1) * 1e-9, -1e-5)]))


def test_garbled_or_empty_waveform_fails(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("1e-12 -1e-9 extra\n")
    with pytest.raises(AssertionError, match="supply.txt:1"):
        waveform(path)
    path.write_text("")
    with pytest.raises(AssertionError, match="no waveform"):
        waveform(path)
    with pytest.raises(FileNotFoundError):
        waveform(tmp_path / "none.txt")
