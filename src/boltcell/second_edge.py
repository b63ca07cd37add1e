from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import build, cellsource, characterise, liberty, rules, views

CONFIG = Path("signoff/bolt.toml")
SETTINGS = Path("rules/characterise.toml")
RULES = Path("rules/sg13g2.toml")
DECK = Path("benches/second_edge.sp")

# A point of the characterisation grid, so that the Liberty holds the simulated value itself.
# At 5 fF its interpolation reads 2 % to 3 % low, which the 5 % bound would then take up.
TRANSITION = 0.0966  # ns
LOAD = 0.0234  # pF a drive unit

SHARE = 0.05  # of the Liberty delay
FLOOR_NS = 0.002  # 2 ps
STEP_PS = 1.0

MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)


class SecondEdgeError(RuntimeError):
    pass


# CASES

@dataclass(frozen=True)
class Case:
    """One measured edge of one cell in one side state, which follows the opposite edge by interval."""
    cell: str
    related: str
    output: str
    state: tuple  # (pin, level) of each side input
    edge: str  # of the output, rise or fall
    input_edge: str
    interval: float  # ns
    units: int  # drive units

    @property
    def name(self) -> str:
        return f"{self.cell}{''.join(f'_{pin}{level}' for pin, level in self.state)}_{self.edge}".lower()

    @property
    def load(self) -> float:
        return LOAD * self.units

    @property
    def when(self) -> str:
        return characterise.when(self.state)


def library(root: Path) -> tuple:
    """Cell names of the library and the Liberty files of each corner, from the sign-off configuration."""
    path = root / CONFIG
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise SecondEdgeError(f"cannot read {path} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SecondEdgeError(f"{path} is not TOML: {error}") from None
    names = data.get("library", {}).get("cells")
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise SecondEdgeError(f"{path} lists no cells under [library]")
    corners = {}
    for table in data.get("corner", []):
        files = table.get("lib")
        if not isinstance(table.get("name"), str) or not isinstance(files, list) or not files:
            raise SecondEdgeError(f"{path}: a [[corner]] lacks its name or its lib list")
        corners[table["name"]] = [root / item for item in files]
    return names, corners


def cells(root: Path, names: list) -> list:
    try:
        defaults = build.defaults(rules.load(root / RULES))
        found = [cellsource.load(root / "cells" / f"{name}.toml", defaults) for name in names]
    except (cellsource.CellSourceError, rules.RuleError) as error:
        raise SecondEdgeError(str(error)) from None
    return found


def cases(cell_list: list, intervals: dict | None = None) -> list:
    """Both measured edges of every arc and side state; intervals (ns by cell) replaces the stated ones."""
    found = []
    for cell in cell_list:
        interval = (intervals or {}).get(cell.name, cell.interval)
        if interval is None:
            raise SecondEdgeError(f"{cell.path}: cell {cell.name} states no shortest_interval_ns")
        try:
            arcs, units = characterise.arcs(cell), characterise.drive_units(cell)
        except characterise.CharacteriseError as error:
            raise SecondEdgeError(str(error)) from None
        for arc in arcs:
            for state in arc.states:
                for edge in ("rise", "fall"):
                    opposite = "fall" if edge == "rise" else "rise"
                    input_edge = edge if arc.sense == "positive_unate" else opposite
                    found.append(Case(cell.name, arc.related, arc.output, state, edge, input_edge, interval, units))
    return found


# DECK

def deck(case_list: list, ports: dict, setting: characterise.Settings, stop: float, step: float = STEP_PS) -> str:
    """The bench: one instance a case, its input at one level from the operating point, then the
    opposite edge at characterise.LEAD and the measured edge one interval later. ports holds each
    cell's port order."""
    ramp = setting.ramp(TRANSITION)
    threshold = f"{{{setting.delay_threshold:g}*vdd}}"
    listed = list(dict.fromkeys(case.cell for case in case_list))
    names = " and ".join([", ".join(listed[:-1]), listed[-1]] if len(listed) > 1 else listed)
    lines = [
        f"Second edge of {names} after the opposite edge by the shortest data interval, "
        f"{TRANSITION:g} ns and {1000 * LOAD:g} fF a drive unit",
        f"* Written by benches/second_edge.py from the cells of {CONFIG} and the shortest_interval_ns",
        "* of each cell source. Run `.venv/bin/python benches/second_edge.py deck` to write it again.",
        "",
        "VDD vdd 0 {vdd}",
    ]
    measures = []
    for case in case_list:
        first = characterise.LEAD
        second = first + case.interval
        start = "{vdd}" if case.input_edge == "rise" else "0"
        end = "0" if case.input_edge == "rise" else "{vdd}"
        nodes = {case.related: f"{case.related}_{case.name}".lower(), case.output: f"{case.output}_{case.name}".lower(),
                 "VDD": "vdd", "VSS": "0", **{pin: "vdd" if level else "0" for pin, level in case.state}}
        unknown = [port for port in ports[case.cell] if port not in nodes]
        if unknown:
            raise SecondEdgeError(f"{case.cell}: port {unknown[0]} is neither an input, the output nor a supply")
        related, output = nodes[case.related], nodes[case.output]
        lines += [
            "",
            f"* {case.cell}{' when ' + case.when if case.state else ''}, {case.related} "
            f"{'falls' if case.input_edge == 'rise' else 'rises'}, then {case.input_edge}s {case.interval:g} ns later",
            f"V{case.name} {related} 0 PWL(0 {start} {first:.6g}n {start} {first + ramp:.6g}n {end} "
            f"{second:.6g}n {end} {second + ramp:.6g}n {start})",
            f"X{case.name} {' '.join(nodes[port] for port in ports[case.cell])} {case.cell}",
            f"C{case.name} {output} 0 {1000 * case.load:g}f",
        ]
        measures.append(f".meas tran {case.name}_delay trig v({related}) val={threshold} {case.input_edge}=1 "
                        f"td={second:.6g}n targ v({output}) val={threshold} {case.edge}=1 td={second:.6g}n")
    lines += ["", f".tran {step:g}p {stop:.6g}n 0 {step:g}p", "", "* DELAY OF EACH SECOND EDGE", *measures,
              "", ".end"]
    return "\n".join(lines) + "\n"


def stop_time(case_list: list, setting: characterise.Settings) -> float:
    """End of the run, ns: the last measured edge and the characteriser's probe window after it."""
    return max(characterise.LEAD + case.interval + setting.probe_window(TRANSITION, case.load) for case in case_list)


def committed_deck(root: Path, intervals: dict | None = None, names: list | None = None,
                   step: float = STEP_PS) -> str:
    """The bench as written from the configuration, the cell sources and the committed schematics;
    names replaces the library's cells."""
    cell_list = cells(root, names or library(root)[0])
    case_list = cases(cell_list, intervals)
    try:
        setting = characterise.settings(root / SETTINGS)
    except characterise.CharacteriseError as error:
        raise SecondEdgeError(str(error)) from None
    ports = {}
    for cell in cell_list:
        path = root / "spice" / f"{cell.name}.spice"
        try:
            ports[cell.name] = views.subckt_ports(path.read_text(), cell.name)
        except OSError as error:
            raise SecondEdgeError(f"cannot read {path} ({error.strerror})") from None
        except views.ViewError as error:
            raise SecondEdgeError(f"{path}: {error}") from None
    return deck(case_list, ports, setting, stop_time(case_list, setting), step)


# FIGURES

def delays(text: str, case_list: list) -> dict:
    """Delay of every case from an ngspice log, ns."""
    printed = {}
    for match in MEASURE.finditer(text):
        printed.setdefault(match.group(1).lower(), match.group(2))
    found = {}
    for case in case_list:
        name = f"{case.name}_delay"
        if re.search(rf"^\s*\.?meas\w*\s+tran\s+{name}\s.*failed!", text, re.M | re.I):
            raise SecondEdgeError(f"measure {name} failed, so {case.cell} made no second {case.edge} at "
                                  f"{case.output} {case.interval:g} ns after the first")
        if name not in printed:
            raise SecondEdgeError(f"measure {name} was not printed")
        try:
            value = float(printed[name])
        except ValueError:
            raise SecondEdgeError(f"measure {name} is not a number: {printed[name]!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise SecondEdgeError(f"measure {name} is {printed[name]}, not a delay")
        found[case.name] = value * 1e9
    return found


def reference(groups: list, case: Case) -> float:
    """The Liberty's cell_rise or cell_fall of a case at the bench's grid point, ns, not interpolated.
    groups holds (path, library) of each Liberty file of the corner."""
    holding = [(path, group) for path, group in groups if group.find("cell", case.cell)]
    where = " or ".join(str(path) for path, _ in groups)
    arc = f"{case.cell} {case.related} to {case.output}{' when ' + case.when if case.when else ''}"
    if len(holding) != 1:
        raise SecondEdgeError(f"{where}: {len(holding)} files hold cell {case.cell}, not one")
    path, group = holding[0]
    try:
        pin = group.one("cell", case.cell).one("pin", case.output)
        timings = [timing for timing in pin.find("timing") if timing.attributes.get("related_pin") == case.related
                   and timing.attributes.get("when", "") == case.when]
        if len(timings) != 1:
            raise liberty.LibertyError(f"{len(timings)} timing groups, not one")
        found = liberty.table(timings[0].one(f"cell_{case.edge}"))
    except liberty.LibertyError as error:
        raise SecondEdgeError(f"{path}: no cell_{case.edge} of {arc}: {error}") from None
    i, j = _point(found.index_1, TRANSITION), _point(found.index_2, case.load)
    if i is None or j is None:
        raise SecondEdgeError(f"{path}: cell_{case.edge} of {arc} has no grid point at {TRANSITION:g} ns "
                              f"and {case.load:g} pF, so its value would be interpolated")
    return found.values[i][j]


def _point(index: tuple, value: float):
    matches = [position for position, item in enumerate(index) if math.isclose(item, value, rel_tol=1e-6)]
    return matches[0] if matches else None


def ratio(delay: float, expected: float) -> float:
    """Error of a delay against the Liberty as a share of 5 % of the Liberty or 2 ps, whichever is larger."""
    return abs(delay - expected) / max(SHARE * expected, FLOOR_NS)


def figures(case_list: list, measured: dict, expected: dict) -> list:
    """(name, value) of every case's delay, Liberty value (ps) and ratio, then error_ratio, the worst."""
    found, worst = [], None
    for case in case_list:
        value = ratio(measured[case.name], expected[case.name])
        found += [(f"{case.name}_delay_ps", 1000 * measured[case.name]),
                  (f"{case.name}_liberty_ps", 1000 * expected[case.name]), (f"{case.name}_ratio", value)]
        worst = value if worst is None else max(worst, value)
    if worst is None:
        raise SecondEdgeError("no case to judge")
    return found + [("error_ratio", worst)]


def post(root: Path, corner: str, folder: Path) -> list:
    """The figures of one run of the bench at one corner, from its log in folder."""
    names, corners = library(root)
    if corner not in corners:
        raise SecondEdgeError(f"corner {corner!r} is not in {root / CONFIG}")
    case_list = cases(cells(root, names))
    log = folder / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise SecondEdgeError(f"cannot read {log} ({error.strerror})") from None
    measured = delays(text, case_list)
    groups = []
    for path in corners[corner]:
        try:
            groups.append((path, liberty.read(path)))
        except liberty.LibertyError as error:
            raise SecondEdgeError(str(error) if str(path) in str(error) else f"{path}: {error}") from None
    expected = {case.name: reference(groups, case) for case in case_list}
    return figures(case_list, measured, expected)


def report(found: list) -> list:
    """Lines of name = value, as signoff reads them."""
    return [f"{name} = {value:.6g}" for name, value in found]
