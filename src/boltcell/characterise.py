from __future__ import annotations

import itertools
import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import views
from .expression import And, ExpressionError, Lit, literals, parse, signals, value

MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"
PROCESSES = ("tt", "ss", "ff")
RUN_TIMEOUT = 600  # s, a guard against a hung ngspice; the longest point takes about a second
PAIR = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
TROUBLE = re.compile(r"error|failed|too small|aborted|interrupted|unable to open|unknown model", re.IGNORECASE)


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
    reference_transition: float
    reference_load: float
    settle_ns: float
    settle_ns_per_pf: float
    steps_per_ramp: int
    least_step_ps: float
    most_step_ps: float
    output_slew_ns: float
    output_slew_ns_per_pf: float
    leakage_ns: float

    def ramp(self, transition: float) -> float:
        """Full time of a straight input ramp whose thresholds lie transition apart, ns."""
        return transition / (self.slew_high - self.slew_low)

    def window(self, transition: float, load: float) -> float:
        """Time given to one edge and its settling, ns."""
        return 2 * self.ramp(transition) + self.settle_ns + self.settle_ns_per_pf * load

    def step(self, transition: float, load: float) -> float:
        """Largest time step of a run, ps: a share of the faster of the input ramp and the
        output edge that a drive unit gives into load."""
        edge = min(self.ramp(transition), self.output_slew_ns + self.output_slew_ns_per_pf * load)
        return min(max(1000 * edge / self.steps_per_ramp, self.least_step_ps), self.most_step_ps)


def settings(path: Path) -> Settings:
    data = _toml(path)
    names = [name for name in Settings.__dataclass_fields__]
    missing = [name for name in names if name not in data]
    if missing:
        raise CharacteriseError(f"{path} lacks {missing[0]}")
    extra = sorted(set(data) - set(names))
    if extra:
        raise CharacteriseError(f"{path} has an unknown key {extra[0]}")
    try:
        found = Settings(tuple(float(x) for x in data["transitions"]), tuple(float(x) for x in data["loads"]),
                         *(float(data[name]) for name in names[2:9]), int(data["steps_per_ramp"]),
                         *(float(data[name]) for name in names[10:]))
        if found.output_slew_ns <= 0 or found.output_slew_ns_per_pf < 0:
            raise ValueError("output_slew_ns must be positive and output_slew_ns_per_pf not negative")
    except (TypeError, ValueError) as error:
        raise CharacteriseError(f"{path}: {error}") from None
    for name in ("transitions", "loads"):
        index = getattr(found, name)
        if len(index) < 2 or index[0] <= 0 or any(b <= a for a, b in zip(index, index[1:])):
            raise CharacteriseError(f"{path}: {name} must be at least two positive values in rising order")
    if not 0 < found.slew_low < found.delay_threshold < found.slew_high < 1:
        raise CharacteriseError(f"{path}: thresholds must rise from slew_low through delay_threshold to slew_high within 0 to 1")
    if found.steps_per_ramp < 1 or not 0 < found.least_step_ps <= found.most_step_ps:
        raise CharacteriseError(f"{path}: the step limits must be positive and the least no more than the most")
    if min(found.reference_transition, found.reference_load, found.settle_ns, found.leakage_ns) <= 0 or found.settle_ns_per_pf < 0:
        raise CharacteriseError(f"{path}: reference point, settling and leakage times must be positive")
    return found


def _toml(path: Path) -> dict:
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise CharacteriseError(f"cannot read {path} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path} is not TOML: {error}") from None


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

@dataclass(frozen=True)
class Job:
    """One ngspice run: its folder, deck and the measures that it must print."""
    name: str
    deck: str
    measures: tuple
    windows: tuple = ()  # ns, of the first and second edge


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


def _two_edges(pin: str, corner: Corner, start: float, ramp: float, second: float) -> str:
    """A pin that rises at start and falls at second, each over ramp, times in ns."""
    vdd = f"{corner.vdd:g}"
    points = [(0, "0"), (start, "0"), (start + ramp, vdd), (second, vdd), (second + ramp, "0")]
    return f"V{pin} {pin.lower()} 0 PWL(" + " ".join(f"{time:.6g}n {level}" for time, level in points) + ")"


def timing_job(cell: str, pins: list, corner: Corner, setting: Settings, arc: Arc, state: tuple,
               transition: float, load: float, netlist: Path) -> Job:
    """Both edges of one arc at one grid point and side state: delays, transitions and energies."""
    ramp = setting.ramp(transition)
    window = setting.window(transition, load)
    first, second = 0.1, 0.1 + window
    stop = second + window
    step = setting.step(transition, load)
    vdd = corner.vdd
    output, related = arc.output.lower(), arc.related.lower()
    out_first = "rise" if arc.sense == "positive_unate" else "fall"
    out_second = "fall" if out_first == "rise" else "rise"
    condition = when(state)
    lines = _head(f"{cell} {arc.related} to {arc.output}{' when ' + condition if condition else ''}, "
                  f"{transition:g} ns, {load:g} pF, {corner.name}", corner, netlist)
    lines.append(_two_edges(arc.related, corner, first, ramp, second))
    lines += [f"V{pin} {pin.lower()} 0 {_level(level, corner)}" for pin, level in state]
    lines += [_instance(cell, pins), f"CLOAD {output} 0 {load:g}p", f".tran {step:g}p {stop:.6g}n 0 {step:g}p"]

    delay, low, high = (setting.delay_threshold * vdd, setting.slew_low * vdd, setting.slew_high * vdd)
    tail = window / 10
    for edge, start, end, in_edge, out_edge in (("1", first, second, "rise", out_first),
                                                ("2", second, stop, "fall", out_second)):
        lines.append(f".meas tran delay{edge} trig v({related}) val={delay:g} {in_edge}=1 td={start:.6g}n "
                     f"targ v({output}) val={delay:g} {out_edge}=1 td={start:.6g}n")
        a, b = (low, high) if out_edge == "rise" else (high, low)
        lines.append(f".meas tran slew{edge} trig v({output}) val={a:g} {out_edge}=1 td={start:.6g}n "
                     f"targ v({output}) val={b:g} {out_edge}=1 td={start:.6g}n")
        lines.append(f".meas tran charge{edge} integ i(vdd) from={start:.6g}n to={end:.6g}n")
        lines.append(f".meas tran quiet{edge} avg i(vdd) from={end - tail:.6g}n to={end:.6g}n")
        lines.append(f".meas tran input{edge} integ i(v{related}) from={start:.6g}n to={end:.6g}n")
    lines.append(".end")
    measures = tuple(f"{kind}{edge}" for edge in "12" for kind in ("delay", "slew", "charge", "quiet", "input"))
    name = f"{cell}/{corner.name}/{arc.related}{_state_name(state)}_t{transition:g}_c{load:g}"
    return Job(name, "\n".join(lines) + "\n", measures, (window, window))


def pin_job(cell: str, pins: list, corner: Corner, setting: Settings, pin: str, state: tuple,
            load: float, netlist: Path) -> Job:
    """One input pin switched up and down at the reference transition: its charge and the supply's."""
    transition = setting.reference_transition
    ramp = setting.ramp(transition)
    window = setting.window(transition, load)
    first, second = 0.1, 0.1 + window
    stop = second + window
    step = setting.step(transition, load)
    lines = _head(f"{cell} pin {pin}{' when ' + when(state) if state else ''}, {corner.name}", corner, netlist)
    lines.append(_two_edges(pin, corner, first, ramp, second))
    lines += [f"V{side} {side.lower()} 0 {_level(level, corner)}" for side, level in state]
    outputs = [port for port in pins if port not in ("VDD", "VSS") and port.lower() not in
               {pin.lower(), *(side.lower() for side, _ in state)}]
    lines.append(_instance(cell, pins))
    lines += [f"CLOAD{index} {port.lower()} 0 {load:g}p" for index, port in enumerate(outputs)]
    lines.append(f".tran {step:g}p {stop:.6g}n 0 {step:g}p")
    tail = window / 10
    for edge, start, end in (("1", first, second), ("2", second, stop)):
        lines.append(f".meas tran charge{edge} integ i(vdd) from={start:.6g}n to={end:.6g}n")
        lines.append(f".meas tran quiet{edge} avg i(vdd) from={end - tail:.6g}n to={end:.6g}n")
        lines.append(f".meas tran input{edge} integ i(v{pin.lower()}) from={start:.6g}n to={end:.6g}n")
    lines.append(".end")
    measures = tuple(f"{kind}{edge}" for edge in "12" for kind in ("charge", "quiet", "input"))
    return Job(f"{cell}/{corner.name}/pin_{pin}{_state_name(state)}", "\n".join(lines) + "\n", measures, (window, window))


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


def run(job: Job, root: Path, init: str, ngspice: str = "ngspice") -> dict:
    """Run one job in its own folder; every measure it names must be printed as a number."""
    folder = root / job.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    deck = folder / "deck.sp"
    deck.write_text(job.deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=env, capture_output=True,
                                text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{deck}: ngspice did not end within {RUN_TIMEOUT} s") from None
    except OSError as error:
        raise CharacteriseError(f"{deck}: cannot run ngspice ({error.strerror})") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return parse_output(result.stdout, result.stderr, result.returncode, job, deck)


def parse_output(stdout: str, stderr: str, code: int, job: Job, deck) -> dict:
    if code:
        raise CharacteriseError(f"{deck}: ngspice ended with exit {code}")
    trouble = [line.strip() for line in (stdout + stderr).splitlines() if TROUBLE.search(line)]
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


def run_all(jobs: list, root: Path, workers: int, ngspice: str = "ngspice") -> list:
    """Results of every job in order, from a pool of workers; the first failure in job order stops it."""
    init = spiceinit()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, job, root, init, ngspice) for job in jobs]
        results = []
        for future in futures:
            try:
                results.append(future.result())
            except CharacteriseError:
                for other in futures:
                    other.cancel()
                raise
    return results


# FIGURES

def energies(measured: dict, job: Job, corner: Corner) -> tuple:
    """Internal energy of both edges of a run, pJ.

    The supply's energy over each edge's window, less the leakage of the state that the
    edge ends in, taken from the window's quiet tail.
    """
    found = []
    for edge, window in zip("12", job.windows):
        drawn = -measured[f"charge{edge}"]  # C from VDD
        leak = -measured[f"quiet{edge}"] * window * 1e-9
        found.append(corner.vdd * (drawn - leak) * 1e12)
    return tuple(found)


def edge_figures(measured: dict, job: Job, corner: Corner, load: float, sense: str) -> dict:
    """Delay and transition in ns and internal energy in pJ of both output edges, by output edge.

    On the output's rise the load's C V^2 comes from VDD too and is taken off.
    """
    figures = {}
    for edge, energy in zip("12", energies(measured, job, corner)):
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
    """The jobs of one cell at one corner, and where each result goes."""
    cell: object
    corner: Corner
    area: float
    pins: list
    arcs: list
    timing: list  # (arc, state, i, j, job)
    inputs: list  # (pin, state, job)
    leakage: list  # (state, job)

    def jobs(self) -> list:
        return ([entry[-1] for entry in self.timing] + [entry[-1] for entry in self.inputs]
                + [entry[-1] for entry in self.leakage])


def plan(cell, corner: Corner, setting: Settings, netlist: Path, lef: Path) -> Plan:
    try:
        text = netlist.read_text()
        lef_text = lef.read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read {error.filename} ({error.strerror})") from None
    pins = ports(text, cell.name)
    expected = [*cell.outputs, *cell.inputs, "VDD", "VSS"]
    if sorted(pins) != sorted(expected):
        raise CharacteriseError(f"the extracted netlist of {cell.name} has ports {' '.join(pins)}, not {' '.join(expected)}")
    units = drive_units(cell)
    found = arcs(cell)
    timing = []
    for arc in found:
        for state in arc.states:
            for i, transition in enumerate(setting.transitions):
                for j, load in enumerate(setting.loads):
                    job = timing_job(cell.name, pins, corner, setting, arc, state, transition, load * units, netlist)
                    timing.append((arc, state, i, j, job))
    inputs = []
    for pin in cell.inputs:
        sides = [side for side in cell.inputs if side != pin]
        for levels in itertools.product((0, 1), repeat=len(sides)):
            state = tuple(zip(sides, levels))
            job = pin_job(cell.name, pins, corner, setting, pin, state, setting.reference_load * units, netlist)
            inputs.append((pin, state, job))
    leakage = [(state, leakage_job(cell.name, pins, corner, setting, state, netlist)) for state in vectors(cell)]
    return Plan(cell, corner, area(lef_text, cell.name), pins, found, timing, inputs, leakage)


def assemble(item: Plan, results: list, setting: Settings) -> dict:
    """The figures of one cell at one corner, as the Liberty template takes them."""
    cell, corner = item.cell, item.corner
    units = drive_units(cell)
    by_job = dict(zip((job.name for job in item.jobs()), results))
    output, tree = function(cell)
    related = {arc.related for arc in item.arcs}

    # TIMING AND ARC ENERGY
    timings, powers = [], []
    for arc in item.arcs:
        tables = {}
        for entry_arc, state, i, j, job in item.timing:
            if entry_arc != arc:
                continue
            grid = tables.setdefault(state, [[None] * len(setting.loads) for _ in setting.transitions])
            grid[i][j] = edge_figures(by_job[job.name], job, corner, setting.loads[j] * units, arc.sense)
        groups = [(when(state), tables[state]) for state in arc.states]
        if len(arc.states) > 1:
            groups.append(("", worst(tables)))
        for condition, grid in groups:
            timings.append({"related": arc.related, "sense": arc.sense, "when": condition,
                            **{name: _table(grid, key) for name, key in (
                                ("cell_rise", "delay_rise"), ("rise_transition", "slew_rise"),
                                ("cell_fall", "delay_fall"), ("fall_transition", "slew_fall"))}})
            powers.append({"related": arc.related, "when": condition,
                           "rise_power": _table(grid, "energy_rise"), "fall_power": _table(grid, "energy_fall")})

    # INPUT PINS
    pins = []
    for pin in cell.inputs:
        rises, falls, energies_of_pin = [], [], []
        for entry_pin, state, job in item.inputs:
            if entry_pin != pin:
                continue
            measured = by_job[job.name]
            rise, fall = capacitance(measured, corner)
            if rise <= 0 or fall <= 0:
                raise CharacteriseError(f"{job.name}: pin {pin} takes no charge ({rise:.4g} pF, {fall:.4g} pF)")
            rises.append(rise)
            falls.append(fall)
            if pin not in related:
                energy_rise, energy_fall = energies(measured, job, corner)
                energies_of_pin.append({"when": when(state), "rise": energy_rise, "fall": energy_fall})
        rise, fall = max(rises), max(falls)
        pins.append({"name": pin, "capacitance": (rise + fall) / 2, "rise_capacitance": rise,
                     "fall_capacitance": fall, "max_transition": setting.transitions[-1], "powers": energies_of_pin})

    # LEAKAGE
    leakages = []
    for state, job in item.leakage:
        leakages.append({"when": when(state), "value": leakage(by_job[job.name], corner)})
    return {
        "name": cell.name,
        "area": item.area,
        "leakage": sum(entry["value"] for entry in leakages) / len(leakages),
        "leakages": leakages,
        "inputs": pins,
        "output": {"name": output, "function": function_text(tree),
                   "max_capacitance": setting.loads[-1] * units, "loads": [load * units for load in setting.loads],
                   "timings": timings, "powers": powers},
    }


def _table(grid, key) -> list:
    return [[point[key] for point in row] for row in grid]


def characterise(cells: list, corner_list: list, setting: Settings, extracted: Path, lefs: Path,
                 runs: Path, workers: int, ngspice: str = "ngspice") -> dict:
    """Figures of every cell at every corner, by corner name, from one pool of runs."""
    extracted, runs = extracted.resolve(), runs.resolve()
    plans = [plan(cell, corner, setting, extracted / f"{cell.name}.spice", lefs / f"{cell.name}.lef")
             for corner in corner_list for cell in cells]
    jobs = [job for item in plans for job in item.jobs()]
    results = run_all(jobs, runs, workers, ngspice)
    found, position = {}, 0
    for item in plans:
        count = len(item.jobs())
        found.setdefault(item.corner.name, []).append(assemble(item, results[position:position + count], setting))
        position += count
    return found
