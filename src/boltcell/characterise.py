from __future__ import annotations

import itertools
import math
import os
import re
import subprocess
import threading
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from . import views
from .liberty import written
from .expression import And, ExpressionError, Lit, literals, parse, signals, value

MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"
PROCESSES = ("tt", "ss", "ff")
RUN_TIMEOUT = 600  # s, a guard against a hung ngspice; the longest point takes a few seconds
POLL = 0.5  # s between looks at the pool for a failure
QUIET_SHARE = 0.1  # end of each edge's window, over which the cell must have settled
PAIR = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
TROUBLE = re.compile(r"error|failed|too small|aborted|interrupted|unable to open|unknown model", re.IGNORECASE)
# A run that starts with the input high has floating inner stack nodes, and ngspice may give up
# gmin stepping before source stepping finds the operating point. Those two warnings pass only
# in a run where source stepping completed.
HOMOTOPY = ("Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed")
SOURCE_STEPPING = "Note: Source stepping completed"


class CharacteriseError(RuntimeError):
    pass


# CORNERS AND SETTINGS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path: Path) -> list:
    """The [[corner]] tables of the specification, in order."""
    data = _toml(path)
    found = []
    for index, table in enumerate(data.get("corner", [])):
        where = f"{path}: corner {index + 1}"
        try:
            corner = Corner(str(table["name"]), str(table["process"]), float(table["vdd"]), float(table["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CharacteriseError(f"{where} lacks a name, process, vdd or temp ({error})") from None
        if corner.process not in PROCESSES:
            raise CharacteriseError(f"{where}: process {corner.process!r} is not one of {', '.join(PROCESSES)}")
        if not 0 < corner.vdd < 2:
            raise CharacteriseError(f"{where}: vdd {corner.vdd} V is out of range")
        found.append(corner)
    if not found:
        raise CharacteriseError(f"{path} has no [[corner]]")
    return found


@dataclass(frozen=True)
class Settings:
    transitions: tuple  # ns
    loads: tuple  # pF a drive unit
    delay_threshold: float
    slew_low: float
    slew_high: float
    reference_transition: float  # ns
    reference_load: float  # pF a drive unit
    probe_settle_ns: float
    probe_settle_ns_per_pf: float
    probe_points: int
    steps_per_edge: int
    settle_edges: float
    settled_share: float
    settled_fj: float
    least_step_ps: float
    most_step_ps: float
    leakage_ns: float

    def ramp(self, transition: float) -> float:
        """Full time of a straight input ramp whose thresholds lie transition apart, ns."""
        return transition / (self.slew_high - self.slew_low)

    def probe_window(self, transition: float, load: float) -> float:
        """Time given to one edge of a probe run, long enough for any cell of the library, ns."""
        return 2 * self.ramp(transition) + self.probe_settle_ns + self.probe_settle_ns_per_pf * load

    def probe_step(self, transition: float, load: float) -> float:
        """Largest time step of a probe run, ps."""
        return self.clamp(1000 * self.probe_window(transition, load) / self.probe_points)

    def fine(self, transition: float, delay: float, slew: float) -> tuple:
        """Start and end of the stretch that takes the fine step, from the start of an input edge
        whose delay and output transition are known, ns: from one delay before the input's
        midpoint, or its start, until the output has settled."""
        middle = self.ramp(transition) / 2
        return max(0.0, middle - delay), middle + delay + self.settle_edges * slew

    def step(self, slews) -> float:
        """Largest time step of a run whose output edges are known, ps: a share of the faster one."""
        return self.clamp(1000 * min(slews) / self.steps_per_edge)

    def clamp(self, step: float) -> float:
        return min(max(step, self.least_step_ps), self.most_step_ps)


# Largest value of each setting. Each is far past any cell of the library, so a value past it is
# a typing error (a load in fF written as pF) that would otherwise reach ngspice.
BOUNDS = {
    "transitions": 10.0, "loads": 1.0, "delay_threshold": 1.0, "slew_low": 1.0, "slew_high": 1.0,
    "reference_transition": 10.0, "reference_load": 1.0, "probe_settle_ns": 100.0, "probe_settle_ns_per_pf": 1000.0,
    "probe_points": 10000, "steps_per_edge": 1000, "settle_edges": 100.0, "settled_share": 1.0, "settled_fj": 1000.0,
    "least_step_ps": 1000.0, "most_step_ps": 1000.0, "leakage_ns": 1000.0,
}
MAX_INDEX = 16  # values on each axis of the grid


def settings(path: Path) -> Settings:
    """Characterisation settings by name, each of its own type."""
    data = _toml(path)
    fields = Settings.__dataclass_fields__
    missing = [name for name in fields if name not in data]
    if missing:
        raise CharacteriseError(f"{path} lacks {missing[0]}")
    extra = sorted(set(data) - set(fields))
    if extra:
        raise CharacteriseError(f"{path} has an unknown key {extra[0]}")
    values = {}
    for name, field in fields.items():
        value = data[name]
        if field.type == "tuple":
            if not isinstance(value, list):
                raise CharacteriseError(f"{path}: {name} must be a list of numbers, not {value!r}")
            values[name] = tuple(_number(path, name, item, float) for item in value)
        else:
            values[name] = _number(path, name, value, int if field.type == "int" else float)
    for name, value in values.items():
        if max(value if isinstance(value, tuple) else (value,), default=0) > BOUNDS[name]:
            raise CharacteriseError(f"{path}: {name} must be at most {BOUNDS[name]:g}, not {value!r}")
    found = Settings(**values)
    for name in ("transitions", "loads"):
        index = getattr(found, name)
        if len(index) < 2 or index[0] <= 0 or any(b <= a for a, b in zip(index, index[1:])):
            raise CharacteriseError(f"{path}: {name} must be at least two positive values in rising order")
        if len(index) > MAX_INDEX:
            raise CharacteriseError(f"{path}: {name} has {len(index)} values, more than {MAX_INDEX}")
        # The Liberty gives six significant digits, so two values that round alike would make
        # an index that does not rise.
        for a, b in zip(index, index[1:]):
            if written(a) == written(b):
                raise CharacteriseError(f"{path}: {name} {a!r} and {b!r} are both written {written(a)} in the Liberty")
    if not 0 < found.slew_low < found.delay_threshold < found.slew_high < 1:
        raise CharacteriseError(f"{path}: thresholds must rise from slew_low through delay_threshold to slew_high within 0 to 1")
    if min(found.probe_points, found.steps_per_edge) < 1 or not 0 < found.least_step_ps <= found.most_step_ps:
        raise CharacteriseError(f"{path}: the step limits must be positive and the least no more than the most")
    if min(found.reference_transition, found.reference_load, found.probe_settle_ns, found.settle_edges,
           found.settled_share, found.settled_fj, found.leakage_ns) <= 0 or found.probe_settle_ns_per_pf < 0:
        raise CharacteriseError(f"{path}: reference point, settling, leakage time and the settled share and energy must be positive")
    return found


def _number(path: Path, name: str, value, kind):
    """A setting of its own kind: an integer or a float where a number is due, an integer where an
    integer is due, and never a boolean."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
        what = "an integer" if kind is int else "a number"
        raise CharacteriseError(f"{path}: {name} must be {what}, not {value!r}")
    try:
        finite = math.isfinite(value)
    except OverflowError:
        raise CharacteriseError(f"{path}: {name} is outside the range of a floating-point number") from None
    if not finite:
        raise CharacteriseError(f"{path}: {name} must be finite, not {value!r}")
    return kind(value)


def _toml(path: Path) -> dict:
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise CharacteriseError(f"cannot read {path} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path} is not TOML: {error}") from None
    except UnicodeDecodeError as error:
        raise CharacteriseError(f"{path} is not UTF-8 text ({error.reason} at byte {error.start})") from None


# ARCS

@dataclass(frozen=True)
class Arc:
    output: str
    related: str
    sense: str  # positive_unate or negative_unate
    states: tuple  # side input levels under which the arc switches, each a tuple of (pin, level)


def function(cell) -> tuple:
    """Output and expression tree of a cell's stated function, such as X = A."""
    parts = [part.strip() for part in cell.function.split("=")]
    if len(parts) != 2 or parts[0] not in cell.outputs or len(cell.outputs) != 1:
        raise CharacteriseError(f"{cell.name}: function {cell.function!r} is not OUTPUT = EXPRESSION of its one output")
    try:
        tree = parse(parts[1])
    except ExpressionError as error:
        raise CharacteriseError(f"{cell.name}: function {cell.function!r}: {error}") from None
    unknown = [name for name in signals(tree) if name not in cell.inputs]
    if unknown:
        raise CharacteriseError(f"{cell.name}: function {cell.function!r} names {unknown[0]}, which is not an input")
    if any(literal.depth != 1 for literal in literals(tree)):
        raise CharacteriseError(f"{cell.name}: function {cell.function!r} has a stack depth")
    return parts[0], tree


def arcs(cell) -> list:
    """Every timing arc of the cell, with the side states that let it switch."""
    output, tree = function(cell)
    found = []
    for related in cell.inputs:
        if related not in signals(tree):
            continue
        sides = [pin for pin in cell.inputs if pin != related]
        states, senses = [], set()
        for levels in itertools.product((0, 1), repeat=len(sides)):
            state = tuple(zip(sides, levels))
            low = value(tree, {**dict(state), related: 0})
            high = value(tree, {**dict(state), related: 1})
            if low != high:
                states.append(state)
                senses.add("positive_unate" if high else "negative_unate")
        if len(senses) != 1:
            raise CharacteriseError(f"{cell.name}: {related} to {output} is not unate")
        found.append(Arc(output, related, senses.pop(), tuple(states)))
    return found


def when(state) -> str:
    """Liberty condition of a side state, such as S or !S&B; empty without side inputs."""
    return "&".join(pin if level else f"!{pin}" for pin, level in state)


def sdf_condition(state) -> str:
    """SDF and Verilog form of a side state, as the kit writes it: S == 1'b0 && B == 1'b1."""
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in state)


def vectors(cell) -> list:
    """Every input state of the cell, each a tuple of (pin, level)."""
    return [tuple(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


def drive_units(cell) -> int:
    output, _ = function(cell)
    for stage in cell.stages:
        if stage.out == output:
            return stage.fingers
    raise CharacteriseError(f"{cell.name}: no stage drives {output}")


# DECKS
# The runs of one row of the grid share one ngspice process, which reads the kit's models once.
# Each run alters the load and the stimulus, then makes its own transient analysis and measures,
# whose names carry the run's index.

@dataclass(frozen=True)
class Run:
    """One transient analysis: its load, stimulus, step and measures."""
    load: float  # pF
    points: tuple  # (ns, V) of the switched pin's PWL source
    step: float  # ps
    stop: float  # ns
    measures: tuple  # (name, rest of the .meas line)
    windows: tuple = ()  # ns, of the first and second edge
    most_step: float = 0.0  # ps, the largest step outside spans; 0 for step
    spans: tuple = ()  # (start, end) in ns of each stretch held to step

    @property
    def tmax(self) -> float:
        return max(self.step, self.most_step)


@dataclass(frozen=True)
class Job:
    """One ngspice process: its folder, deck and the measures that it must print."""
    name: str
    deck: str
    measures: tuple
    windows: tuple = ()  # of each run


def ports(netlist: str, cell: str) -> list:
    heads = [line.split() for line in netlist.splitlines() if line.lower().startswith(".subckt")]
    if len(heads) != 1 or len(heads[0]) < 3 or heads[0][1] != cell:
        raise CharacteriseError(f"the extracted netlist of {cell} does not hold exactly one .subckt {cell}")
    return heads[0][2:]


def _head(title: str, corner: Corner, netlist: Path) -> list:
    return [
        f"* {title}",
        f".lib {os.path.expandvars(MODELS)} mos_{corner.process}",
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".include {netlist}",
        f"VDD vdd 0 {corner.vdd:g}",
        "VSS vss 0 0",
    ]


def _instance(cell: str, pins: list) -> str:
    return f"XDUT {' '.join(pin.lower() for pin in pins)} {cell}"


def _level(level: int, corner: Corner) -> str:
    return f"{corner.vdd if level else 0:g}"


def _two_edges(corner: Corner, start: float, ramp: float, second: float) -> tuple:
    """PWL points of a pin that rises at start and falls at second, each over ramp, times in ns."""
    return ((0.0, 0.0), (start, 0.0), (start + ramp, corner.vdd), (second, corner.vdd), (second + ramp, 0.0))


def _pwl(points) -> str:
    return " ".join(f"{time:.6g}n {level:g}" for time, level in points)


def _grid(span: tuple, step: float) -> str:
    """PULSE parameters of zero amplitude whose corners lie POINTS_APART steps apart over span.
    ngspice lands a step on every corner of a source, so the corners hold the step fine there
    while the run's tmax stays coarse elsewhere."""
    start, end = span
    gap = POINTS_APART * step / 1000  # ns
    # A period of four gaps keeps the corners apart. With three, the fall's end and the next
    # rise can lie a rounding apart, and ngspice then takes steps of a few attoseconds.
    count = max(1, math.ceil(round((end - start) / (4 * gap), 6)))
    return f"0 0 {start:.6g}n {gap:.6g}n {gap:.6g}n {gap:.6g}n {4 * gap:.6g}n {count}"


def shared_deck(name: str, title: str, corner: Corner, netlist: Path, cell: str, pins: list, switched: str,
                state: tuple, loaded: list, runs: list) -> Job:
    """One deck of several runs: switched takes each run's stimulus and every port in loaded its load."""
    lines = _head(title, corner, netlist)
    lines.append(f"V{switched} {switched.lower()} 0 PWL({_pwl(runs[0].points)})")
    lines += [f"V{pin} {pin.lower()} 0 {_level(level, corner)}" for pin, level in state]
    lines.append(_instance(cell, pins))
    lines += [f"CLOAD{index} {port.lower()} 0 {runs[0].load:g}p" for index, port in enumerate(loaded)]
    for number, span in enumerate(runs[0].spans):
        lines += [f"VGRID{number} grid{number} 0 PULSE({_grid(span, runs[0].step)})", f"RGRID{number} grid{number} 0 1k"]
    lines.append(".control")
    measures = []
    for index, item in enumerate(runs):
        if index:
            lines += [f"alter cload{number} {item.load:g}p" for number in range(len(loaded))]
            lines.append(f"alter @v{switched.lower()}[pwl] = [ {_pwl(item.points)} ]")
            lines += [f"alter @vgrid{number}[pulse] = [ {_grid(span, item.step)} ]" for number, span in enumerate(item.spans)]
        lines.append(f"tran {item.step:.6g}p {item.stop:.6g}n 0 {item.tmax:.6g}p")
        for measure, text in item.measures:
            lines.append(f"meas tran {measure}_{index} {text}")
            measures.append(f"{measure}_{index}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return Job(name, "\n".join(lines) + "\n", tuple(measures), tuple(item.windows for item in runs))


def split(measured: dict, count: int) -> list:
    """The measures of a shared deck by run, without the run's index."""
    found = [{} for _ in range(count)]
    for name, number in measured.items():
        measure, index = name.rsplit("_", 1)
        found[int(index)][measure] = number
    return found


def _edges(corner: Corner, ramp: float, times: tuple, high: bool) -> tuple:
    """PWL points of a pin that starts high or low and toggles at each of times, every edge
    over ramp, in ns."""
    level = corner.vdd if high else 0.0
    points = [(0.0, level)]
    for time in times:
        points.append((time, level))
        level = corner.vdd - level
        points.append((time + ramp, level))
    return tuple(points)


LEAD = 0.1  # ns from the operating point to the edge before

# After each corner of a source ngspice starts at a tenth of the gap to the next one, and a step
# grows at most twofold, so corners 2.5 steps apart keep the largest step near one step.
POINTS_APART = 2.5  # steps


def timing_run(setting: Settings, corner: Corner, arc: Arc, transition: float, load: float,
               spacing: float, step: float, coarse: float = 0.0, spans: tuple = (), before: bool = True) -> Run:
    """Both edges of one arc at one grid point: delays, transitions and energies.

    The input starts high and falls at LEAD, the edge before, which is not measured. It rises
    spacing later and falls spacing after that, so each measured edge follows the opposite one by
    the same spacing, and the run ends spacing after the fall. Each edge's window is the spacing,
    over which the supply's charge is integrated, and the cell must have settled in its last tenth.
    Without before, the input starts low and the rise at LEAD is measured from the operating point,
    as a probe may. Without coarse the whole run takes step. With it, step holds only over spans, the
    (begin, end) of each measured edge's fine stretch from that edge's start, and coarse is the
    largest step elsewhere. Spacing and spans in ns, steps in ps."""
    ramp = setting.ramp(transition)
    first = LEAD + spacing if before else LEAD
    second = first + spacing
    stop = second + spacing
    vdd = corner.vdd
    output, related = arc.output.lower(), arc.related.lower()
    out_first = "rise" if arc.sense == "positive_unate" else "fall"
    out_second = "fall" if out_first == "rise" else "rise"
    delay, low, high = (setting.delay_threshold * vdd, setting.slew_low * vdd, setting.slew_high * vdd)
    measures = []
    for edge, start, end, in_edge, out_edge in (("1", first, second, "rise", out_first),
                                                ("2", second, stop, "fall", out_second)):
        tail = (end - start) * QUIET_SHARE
        a, b = (low, high) if out_edge == "rise" else (high, low)
        measures += [
            (f"delay{edge}", f"trig v({related}) val={delay:g} {in_edge}=1 td={start:.6g}n "
                             f"targ v({output}) val={delay:g} {out_edge}=1 td={start:.6g}n"),
            (f"slew{edge}", f"trig v({output}) val={a:g} {out_edge}=1 td={start:.6g}n "
                            f"targ v({output}) val={b:g} {out_edge}=1 td={start:.6g}n"),
            (f"charge{edge}", f"integ i(vdd) from={start:.6g}n to={end:.6g}n"),
            _tail(edge, end - tail, end),
            (f"input{edge}", f"integ i(v{related}) from={start:.6g}n to={end:.6g}n"),
        ]
    points = _edges(corner, ramp, (LEAD, first, second) if before else (first, second), before)
    fine = ()
    if coarse:
        fine = tuple((start + begin, start + min(end, spacing)) for start, (begin, end) in zip((first, second), spans))
    return Run(load, points, step, stop, tuple(measures), (spacing, spacing), coarse, fine)


def _tail(edge: str, start: float, end: float) -> tuple:
    """Measure of the mean supply current over the end of an edge's window. A mean and not a
    peak, because the trapezoidal rule rings on the currents of capacitors at a coarse step."""
    return f"tail{edge}", f"avg i(vdd) from={start:.6g}n to={end:.6g}n"


@dataclass(frozen=True)
class Row:
    """One arc in one side state at one input transition, over every load of the grid.

    The row is run twice, each time in one ngspice process: a probe at a coarse step finds the
    delays and output edges at every load, and the runs that count take their step and fine
    stretches from them. Every edge has the probe's window. In the runs that count, each measured
    edge follows the opposite one by that window, because the floating inner nodes of a stack
    remember the edge before and an edge depends on how long ago that was. The probe itself starts
    from the operating point, which is close enough to size steps."""
    cell: str
    pins: tuple
    corner: Corner
    setting: Settings
    arc: Arc
    state: tuple
    transition: float  # ns
    loads: tuple  # pF
    netlist: Path

    @property
    def name(self) -> str:
        return f"{self.cell}/{self.corner.name}/{self.arc.related}{_state_name(self.state)}_t{self.transition!r}"

    def deck(self, runs: list, name: str) -> Job:
        condition = when(self.state)
        title = (f"{self.cell} {self.arc.related} to {self.arc.output}{' when ' + condition if condition else ''}, "
                 f"{self.transition:g} ns, {', '.join(f'{run.load:g}' for run in runs)} pF, {self.corner.name}")
        return shared_deck(name, title, self.corner, self.netlist, self.cell, list(self.pins), self.arc.related,
                           self.state, [self.arc.output], runs)

    def probe_run(self, load: float) -> Run:
        return timing_run(self.setting, self.corner, self.arc, self.transition, load,
                          self.setting.probe_window(self.transition, load),
                          self.setting.probe_step(self.transition, load), before=False)

    def probe(self) -> Job:
        return self.deck([self.probe_run(load) for load in self.loads], f"{self.name}/probe")

    def scaled_run(self, load: float, probed: dict) -> Run:
        """The run scaled to what the probe found at one load."""
        setting = self.setting
        slews = [probed[f"slew{edge}"] * 1e9 for edge in "12"]
        spans = tuple(setting.fine(self.transition, probed[f"delay{edge}"] * 1e9, slew)
                      for edge, slew in zip("12", slews))
        return timing_run(setting, self.corner, self.arc, self.transition, load,
                          setting.probe_window(self.transition, load), setting.step(slews),
                          setting.probe_step(self.transition, load), spans)

    def execute(self, root: Path, init: str, ngspice: str = "ngspice") -> list:
        """(measures, windows) at every load, from the scaled runs."""
        probed = split(run(self.probe(), root, init, ngspice), len(self.loads))
        scaled = [self.scaled_run(load, found) for load, found in zip(self.loads, probed)]
        finals = split(run(self.deck(scaled, self.name), root, init, ngspice), len(scaled))
        return [(found, item.windows) for found, item in zip(finals, scaled)]


@dataclass(frozen=True)
class PinRow:
    """One input pin switched up and down at several transitions, the other inputs held in one
    state and every output loaded: its charge and the supply's, in one ngspice process."""
    cell: str
    pins: tuple
    corner: Corner
    setting: Settings
    pin: str
    state: tuple
    transitions: tuple  # ns
    load: float  # pF on every output
    netlist: Path

    def job(self) -> Job:
        setting = self.setting
        runs = []
        for transition in self.transitions:
            ramp = setting.ramp(transition)
            window = setting.probe_window(transition, self.load)
            first, second = 0.1, 0.1 + window
            stop = second + window
            tail = window * QUIET_SHARE
            measures = []
            for edge, start, end in (("1", first, second), ("2", second, stop)):
                measures += [(f"charge{edge}", f"integ i(vdd) from={start:.6g}n to={end:.6g}n"),
                             _tail(edge, end - tail, end),
                             (f"input{edge}", f"integ i(v{self.pin.lower()}) from={start:.6g}n to={end:.6g}n")]
            runs.append(Run(self.load, _two_edges(self.corner, first, ramp, second),
                            setting.clamp(1000 * ramp / setting.steps_per_edge), stop, tuple(measures), (window, window)))
        held = {self.pin.lower(), *(side.lower() for side, _ in self.state)}
        outputs = [port for port in self.pins if port not in ("VDD", "VSS") and port.lower() not in held]
        name = f"{self.cell}/{self.corner.name}/pin_{self.pin}{_state_name(self.state)}"
        title = (f"{self.cell} pin {self.pin}{' when ' + when(self.state) if self.state else ''}, "
                 f"{', '.join(f'{transition:g}' for transition in self.transitions)} ns, {self.corner.name}")
        return shared_deck(name, title, self.corner, self.netlist, self.cell, list(self.pins), self.pin,
                           self.state, outputs, runs)

    def execute(self, root: Path, init: str, ngspice: str = "ngspice") -> list:
        job = self.job()
        return list(zip(split(run(job, root, init, ngspice), len(self.transitions)), job.windows))


def leakage_job(cell: str, pins: list, corner: Corner, setting: Settings, state: tuple, netlist: Path) -> Job:
    """Currents from VDD and from every input held high, with the inputs in one state, from the operating point."""
    lines = _head(f"{cell} leakage when {when(state)}, {corner.name}", corner, netlist)
    lines += [f"V{pin} {pin.lower()} 0 {_level(level, corner)}" for pin, level in state]
    lines.append(_instance(cell, pins))
    stop = setting.leakage_ns
    lines.append(f".tran {stop / 100:g}n {stop:g}n")
    sources = ["vdd", *(f"v{pin.lower()}" for pin, level in state if level)]
    lines += [f".meas tran current_{source} avg i({source}) from={stop / 2:g}n to={stop:g}n" for source in sources]
    lines.append(".end")
    return Job(f"{cell}/{corner.name}/leakage{_state_name(state)}", "\n".join(lines) + "\n",
               tuple(f"current_{source}" for source in sources))


def leakage(measured: dict, corner: Corner) -> float:
    """Leakage power in pW: what VDD and the inputs held at VDD deliver."""
    return -corner.vdd * sum(measured.values()) * 1e12


def _state_name(state) -> str:
    return "".join(f"_{pin}{level}" for pin, level in state)


# RUNNING

def spiceinit() -> str:
    """Start-up lines of every run: one thread and the kit's compiled device models."""
    folder = Path(os.path.expandvars(OSDI))
    models = sorted(folder.glob("*.osdi"))
    if not models:
        raise CharacteriseError(f"no compiled device models in {folder}")
    return "\n".join(["set num_threads=1", *(f"osdi {path}" for path in models)]) + "\n"


_RUNNING = set()  # ngspice processes under way, which a failure or an interrupt stops
_RUNNING_LOCK = threading.Lock()
_STOPPED = threading.Event()  # no new process starts once set


def run(job: Job, root: Path, init: str, ngspice: str = "ngspice") -> dict:
    """Run one job in its own folder; every measure it names must be printed as a number."""
    folder = root / job.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    deck = folder / "deck.sp"
    deck.write_text(job.deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    with _RUNNING_LOCK:
        if _STOPPED.is_set():
            raise CharacteriseError(f"{deck}: not run, because the runs were stopped")
        try:
            process = subprocess.Popen([ngspice, "-b", deck.name], cwd=folder, env=env, stdout=subprocess.PIPE,
                                       stderr=subprocess.PIPE, text=True)
        except OSError as error:
            raise CharacteriseError(f"{deck}: cannot run ngspice ({error.strerror})") from None
        _RUNNING.add(process)
    try:
        stdout, stderr = process.communicate(timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        raise CharacteriseError(f"{deck}: ngspice did not end within {RUN_TIMEOUT} s") from None
    finally:
        with _RUNNING_LOCK:
            _RUNNING.discard(process)
    (folder / "run.log").write_text(stdout + stderr)
    return parse_output(stdout, stderr, process.returncode, job, deck)


def stop_running() -> None:
    """Kill every ngspice process under way and start no other."""
    with _RUNNING_LOCK:
        _STOPPED.set()
        for process in _RUNNING:
            process.kill()


def parse_output(stdout: str, stderr: str, code: int, job: Job, deck) -> dict:
    if code:
        raise CharacteriseError(f"{deck}: ngspice ended with exit {code}")
    lines = [line.strip() for line in (stdout + stderr).splitlines()]
    stepped = SOURCE_STEPPING in lines
    trouble = [line for line in lines if TROUBLE.search(line) and not (stepped and line in HOMOTOPY)]
    if trouble:
        raise CharacteriseError(f"{deck}: {trouble[0]}")
    found = {}
    for line in stdout.splitlines():
        match = PAIR.match(line)
        if match and match.group(1) in job.measures:
            try:
                number = float(match.group(2))
            except ValueError:
                raise CharacteriseError(f"{deck}: measure {match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(number):
                raise CharacteriseError(f"{deck}: measure {match.group(1)} is {match.group(2)}")
            found[match.group(1)] = number
    missing = [name for name in job.measures if name not in found]
    if missing:
        raise CharacteriseError(f"{deck}: measure {missing[0]} was not printed")
    return found


def execute(task, root: Path, init: str, ngspice: str = "ngspice"):
    """What a task gives: a row's list of (measures, windows), a plain job's measures."""
    if isinstance(task, Job):
        return run(task, root, init, ngspice)
    return task.execute(root, init, ngspice)


def run_all(tasks: list, root: Path, workers: int, ngspice: str = "ngspice") -> list:
    """Results of every task in order, from a pool of workers. The first failure, or an
    interrupt, cancels the tasks not started and kills the runs under way."""
    init = spiceinit()
    _STOPPED.clear()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(execute, task, root, init, ngspice) for task in tasks]
        try:
            pending = futures
            while pending:
                # a timeout keeps the wait open to an interrupt
                _, pending = wait(pending, timeout=POLL, return_when=FIRST_EXCEPTION)
                failed = [future for future in futures if future.done() and future.exception() is not None]
                if failed:
                    raise failed[0].exception()
        except BaseException:
            for future in futures:
                future.cancel()
            stop_running()
            raise
    return [future.result() for future in futures]


def workers() -> int:
    """ngspice runs at once: the cores that this process may use, not the machine's."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


# FIGURES

def energies(measured: dict, windows: tuple, corner: Corner, leaks: tuple, settled: tuple, where: str) -> tuple:
    """Internal energy of both edges of a run, pJ.

    The supply's energy over each edge's window, less the leakage of the state that the edge
    ends in. leaks holds the supply current of each end state from its own leakage run, A as
    ngspice gives it. What the supply draws above that leakage over the last tenth of the window
    must be at most settled[0] of the edge's energy or settled[1] pJ, whichever is larger, or
    the cell is still switching there and part of its energy lies past the window.
    """
    share, floor = settled
    found = []
    for edge, window, leak in zip("12", windows, leaks):
        drawn = -measured[f"charge{edge}"]  # C from VDD
        energy = corner.vdd * (drawn + leak * window * 1e-9) * 1e12
        tail = -corner.vdd * (measured[f"tail{edge}"] - leak) * QUIET_SHARE * window * 1e-9 * 1e12
        bound = max(share * abs(energy), floor)
        if not abs(tail) <= bound:
            raise CharacteriseError(f"{where}: edge {edge} draws {tail * 1e3:.4g} fJ above the end state's leakage over "
                                    f"the last tenth of its {window:.6g} ns window, more than {bound * 1e3:.4g} fJ "
                                    f"({100 * share:g} % of its {energy * 1e3:.4g} fJ or {floor * 1e3:g} fJ), "
                                    f"so the cell has not settled")
        found.append(energy)
    return tuple(found)


def edge_figures(measured: dict, windows: tuple, corner: Corner, load: float, sense: str, leaks: tuple,
                 settled: tuple, where: str) -> dict:
    """Delay and transition in ns and internal energy in pJ of both output edges, by output edge.

    On the output's rise the load's C V^2 comes from VDD too and is taken off.
    """
    figures = {}
    for edge, energy in zip("12", energies(measured, windows, corner, leaks, settled, where)):
        rising = (sense == "positive_unate") == (edge == "1")
        name = "rise" if rising else "fall"
        figures[f"delay_{name}"] = measured[f"delay{edge}"] * 1e9
        figures[f"slew_{name}"] = measured[f"slew{edge}"] * 1e9
        figures[f"energy_{name}"] = energy - (load * corner.vdd ** 2 if rising else 0.0)
    return figures


def capacitance(measured: dict, corner: Corner) -> tuple:
    """Rise and fall capacitance of a switched input pin in pF, its charge over the swing."""
    rise = -measured["input1"] / corner.vdd * 1e12
    fall = measured["input2"] / corner.vdd * 1e12
    return rise, fall


def worst(tables: dict) -> dict:
    """Tables of the unconditioned arc: at each point and edge, the side state of the larger delay.

    tables maps a side state to its figures, each a grid of dicts; the delay, transition and
    energy of one edge at one point all come from the state whose delay is largest there.
    """
    states = list(tables)
    if not states:
        raise CharacteriseError("no side state to take the worst of")
    grid = tables[states[0]]
    merged = [[{} for _ in row] for row in grid]
    for i, row in enumerate(grid):
        for j, _ in enumerate(row):
            for edge in ("rise", "fall"):
                slowest = max(states, key=lambda state: (tables[state][i][j][f"delay_{edge}"], -states.index(state)))
                for kind in ("delay", "slew", "energy"):
                    merged[i][j][f"{kind}_{edge}"] = tables[slowest][i][j][f"{kind}_{edge}"]
    return merged


# LIBRARY

def function_text(tree) -> str:
    """A function in the operators that Liberty and Verilog share, & and |."""
    if isinstance(tree, Lit):
        return tree.name
    joined = (" & " if isinstance(tree, And) else " | ").join(
        function_text(item) if isinstance(item, Lit) else f"({function_text(item)})" for item in tree.items)
    return joined


def area(lef: str, cell: str) -> float:
    """Cell area in um2 from the SIZE of its LEF."""
    try:
        width, height = views.lef_size(lef, cell)
    except views.ViewError as error:
        raise CharacteriseError(str(error)) from None
    return width * height / 1e6


@dataclass
class Plan:
    """The runs of one cell at one corner, and where each result goes."""
    cell: object
    corner: Corner
    area: float
    pins: list
    arcs: list
    timing: list  # (arc, state, i, row), i the transition's index
    inputs: list  # (pin, state, indices, row), indices those of the row's transitions
    leakage: list  # (state, job)

    def tasks(self) -> list:
        return ([entry[-1] for entry in self.timing] + [entry[-1] for entry in self.inputs]
                + [entry[-1] for entry in self.leakage])


def read_text(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read {path} ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise CharacteriseError(f"{path} is not UTF-8 text ({error.reason} at byte {error.start})") from None


def plan(cell, corner: Corner, setting: Settings, netlist: Path, lef: Path) -> Plan:
    text, lef_text = read_text(netlist), read_text(lef)
    pins = ports(text, cell.name)
    expected = [*cell.outputs, *cell.inputs, "VDD", "VSS"]
    if sorted(pins) != sorted(expected):
        raise CharacteriseError(f"the extracted netlist of {cell.name} has ports {' '.join(pins)}, not {' '.join(expected)}")
    if setting.reference_transition not in setting.transitions:
        raise CharacteriseError(f"the reference transition {setting.reference_transition:g} ns is not in the grid")
    units = drive_units(cell)
    loads = loads_of(setting, units)
    found = arcs(cell)
    related = {arc.related for arc in found}
    timing = []
    for arc in found:
        for state in arc.states:
            for i, transition in enumerate(setting.transitions):
                timing.append((arc, state, i, Row(cell.name, tuple(pins), corner, setting, arc, state, transition,
                                                  loads, netlist)))

    # A side pin gets its energy at every transition. A pin that drives an arc, whose energy
    # is the arc's, gets only its capacitance at the reference transition.
    inputs = []
    reference = setting.transitions.index(setting.reference_transition)
    for pin in cell.inputs:
        sides = [side for side in cell.inputs if side != pin]
        indices = (reference,) if pin in related else tuple(range(len(setting.transitions)))
        for levels in itertools.product((0, 1), repeat=len(sides)):
            state = tuple(zip(sides, levels))
            row = PinRow(cell.name, tuple(pins), corner, setting, pin, state,
                         tuple(setting.transitions[i] for i in indices), setting.reference_load * units, netlist)
            inputs.append((pin, state, indices, row))
    leakage = [(state, leakage_job(cell.name, pins, corner, setting, state, netlist)) for state in vectors(cell)]
    return Plan(cell, corner, area(lef_text, cell.name), pins, found, timing, inputs, leakage)


def assemble(item: Plan, results: list, setting: Settings) -> dict:
    """The figures of one cell at one corner, as the Liberty template takes them; results holds
    what every task of the plan gave, in order."""
    cell, corner = item.cell, item.corner
    units = drive_units(cell)
    timing_results = results[:len(item.timing)]
    input_results = results[len(item.timing):len(item.timing) + len(item.inputs)]
    leakage_results = results[len(item.timing) + len(item.inputs):]
    output, tree = function(cell)
    related = {arc.related for arc in item.arcs}
    supply = {frozenset(state): measured["current_vdd"] for (state, _), measured in zip(item.leakage, leakage_results)}
    settled = (setting.settled_share, setting.settled_fj * 1e-3)

    # TIMING AND ARC ENERGY
    timings, powers = [], []
    for arc in item.arcs:
        tables = {}
        for (entry_arc, state, i, entry), row in zip(item.timing, timing_results):
            if entry_arc != arc:
                continue
            grid = tables.setdefault(state, [[None] * len(setting.loads) for _ in setting.transitions])
            leaks = end_leakage(supply, state, arc.related, cell.name)
            for j, (measured, windows) in enumerate(row):
                load = setting.loads[j] * units
                grid[i][j] = edge_figures(measured, windows, corner, load, arc.sense, leaks, settled,
                                          f"{entry.name}, {load:g} pF")
        groups = [(state, tables[state]) for state in arc.states]
        if len(arc.states) > 1:
            groups.append(((), worst(tables)))
        for state, grid in groups:
            timings.append({"related": arc.related, "sense": arc.sense, "when": when(state),
                            "sdf_cond": sdf_condition(state),
                            **{name: _table(grid, key) for name, key in (
                                ("cell_rise", "delay_rise"), ("rise_transition", "slew_rise"),
                                ("cell_fall", "delay_fall"), ("fall_transition", "slew_fall"))}})
            powers.append({"related": arc.related, "when": when(state),
                           "rise_power": _table(grid, "energy_rise"), "fall_power": _table(grid, "energy_fall")})

    # INPUT PINS
    reference = setting.transitions.index(setting.reference_transition)
    pins = []
    for pin in cell.inputs:
        rises, falls, tables_of_pin = [], [], []
        for (entry_pin, state, indices, entry), row in zip(item.inputs, input_results):
            if entry_pin != pin:
                continue
            measured, windows = row[indices.index(reference)]
            rise, fall = capacitance(measured, corner)
            if rise <= 0 or fall <= 0:
                raise CharacteriseError(f"{entry.job().name}: pin {pin} takes no charge ({rise:.4g} pF, {fall:.4g} pF)")
            rises.append(rise)
            falls.append(fall)
            if pin not in related:
                leaks = end_leakage(supply, state, pin, cell.name)
                name = entry.job().name
                edges = [energies(measured, windows, corner, leaks, settled, f"{name}, {transition:g} ns")
                         for (measured, windows), transition in zip(row, entry.transitions)]
                tables_of_pin.append({"when": when(state), "rise_power": [edge[0] for edge in edges],
                                      "fall_power": [edge[1] for edge in edges]})
        if len(tables_of_pin) > 1:
            tables_of_pin.append({"when": "", **{kind: [max(values) for values in zip(
                *(entry[kind] for entry in tables_of_pin))] for kind in ("rise_power", "fall_power")}})
        rise, fall = max(rises), max(falls)
        pins.append({"name": pin, "capacitance": (rise + fall) / 2, "rise_capacitance": rise,
                     "fall_capacitance": fall, "max_transition": setting.transitions[-1], "powers": tables_of_pin})

    # LEAKAGE
    leakages = [{"when": when(state), "value": leakage(measured, corner)}
                for (state, _), measured in zip(item.leakage, leakage_results)]
    return {
        "name": cell.name,
        "footprint": cell.footprint,
        "area": item.area,
        "leakage": sum(entry["value"] for entry in leakages) / len(leakages),
        "leakages": leakages,
        "inputs": pins,
        "output": {"name": output, "function": function_text(tree),
                   "max_capacitance": setting.loads[-1] * units, "loads": list(loads_of(setting, units)),
                   "timings": timings, "powers": powers},
    }


def end_leakage(supply: dict, state: tuple, pin: str, cell: str) -> tuple:
    """Supply current of the states that pin's rise and fall end in, the other inputs held in
    state, from the leakage runs by input state."""
    found = []
    for level in (1, 0):
        end = frozenset({*state, (pin, level)})
        if end not in supply:
            raise CharacteriseError(f"{cell}: no leakage run of the state {when(sorted(end))}")
        found.append(supply[end])
    return tuple(found)


def loads_of(setting: Settings, units: int) -> tuple:
    return tuple(load * units for load in setting.loads)


def _table(grid, key) -> list:
    return [[point[key] for point in row] for row in grid]


def characterise(cells: list, corner_list: list, setting: Settings, extracted: Path, lefs: Path,
                 runs: Path, workers: int, ngspice: str = "ngspice") -> dict:
    """Figures of every cell at every corner, by corner name, from one pool of runs."""
    extracted, runs = extracted.resolve(), runs.resolve()
    plans = [plan(cell, corner, setting, extracted / f"{cell.name}.spice", lefs / f"{cell.name}.lef")
             for corner in corner_list for cell in cells]
    tasks = [task for item in plans for task in item.tasks()]
    results = run_all(tasks, runs, workers, ngspice)
    found, position = {}, 0
    for item in plans:
        count = len(item.tasks())
        found.setdefault(item.corner.name, []).append(assemble(item, results[position:position + count], setting))
        position += count
    return found
