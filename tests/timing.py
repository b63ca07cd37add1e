import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sdf"
TYP = ROOT / "lib" / "bolt_typ_1p20V_25C.lib"
CELLS = ("DLYS2_1", "DLYS4_1", "PDLY2_1")
TRANSITION = 0.0966  # ns, the specify delays' reference point
LOAD = 0.005  # pF, one drive unit
IFNONE = "ifnone"
EDGES = ("rise", "fall")


class TimingError(ValueError):
    pass


# TOOLS

def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise TimingError(f"{name} is not on PATH")
    return path


def run(command: list, environment: dict | None = None, seconds: float = 60) -> str:
    """stdout of a command that must exit with 0 and write nothing to stderr."""
    try:
        done = subprocess.run([str(part) for part in command], capture_output=True, text=True, timeout=seconds,
                              env=environment)
    except subprocess.TimeoutExpired:
        raise TimingError(f"{Path(command[0]).name} ran past {seconds:g} s") from None
    if done.returncode != 0 or done.stderr:
        raise TimingError(f"{Path(command[0]).name} exited with {done.returncode}:\n{done.stdout[-3000:]}{done.stderr[-3000:]}")
    return done.stdout


def sta(script: Path, netlist: Path, load: float, **variables) -> str:
    """stdout of OpenSTA running one of our scripts on the typical Liberty and a netlist."""
    environment = dict(os.environ, LIBERTY=str(TYP), NETLIST=str(netlist), TRANSITION=repr(TRANSITION),
                       LOAD=repr(load), **{name: str(value) for name, value in variables.items()})
    return run([tool("sta"), "-no_init", "-no_splash", "-exit", script], environment)


# CONDITIONS
# A side state is a sorted tuple of (pin, level), () for none.

def verilog_state(text: str) -> tuple:
    """State of a Verilog or SDF condition of the kit's form, S == 1'b0 && B == 1'b1."""
    state = []
    for term in text.split("&&"):
        match = re.fullmatch(r"\s*(\w+) == 1'b([01])\s*", term)
        if not match:
            raise TimingError(f"condition {text!r} is not of the form S == 1'b0")
        state.append((match[1], int(match[2])))
    return tuple(sorted(state))


def liberty_state(text: str) -> tuple:
    """State of a Liberty condition as OpenSTA prints it, such as !S or A&!S."""
    state = []
    for term in re.split(r"[&*]", text):
        match = re.fullmatch(r"\s*(!?)(\w+)\s*", term)
        if not match:
            raise TimingError(f"condition {text!r} is not a product of pins")
        state.append((match[2], 0 if match[1] else 1))
    return tuple(sorted(state))


# VERILOG MODELS

SPECIFY = re.compile(r"\s*(?:if \((?P<condition>[^()]+)\) |(?P<ifnone>ifnone) )?"
                     r"\((?P<related>\w+) => (?P<output>\w+)\) = \((?P<rise>\d+\.\d+), (?P<fall>\d+\.\d+)\);(?:\s*//.*)?")


def specify_paths(text: str) -> dict:
    """(rise, fall) in ns of every specify path, by (related, output, state); state IFNONE for ifnone."""
    paths = {}
    for line in text.splitlines():
        if "=>" not in line:
            continue
        match = SPECIFY.fullmatch(line)
        if not match:
            raise TimingError(f"unparsed specify line: {line.strip()!r}")
        if match["ifnone"]:
            state = IFNONE
        elif match["condition"]:
            state = verilog_state(match["condition"])
        else:
            state = ()
        key = (match["related"], match["output"], state)
        if key in paths:
            raise TimingError(f"two specify paths {key}")
        paths[key] = (float(match["rise"]), float(match["fall"]))
    if not paths:
        raise TimingError("no specify path")
    return paths


def models() -> dict:
    return {cell: specify_paths((ROOT / "verilog" / f"{cell}.v").read_text()) for cell in CELLS}


# SDF

@dataclass
class SdfCell:
    celltype: str
    paths: dict = field(default_factory=dict)  # (rise, fall) ns by (related, output, state); state None unconditioned


@dataclass
class Sdf:
    cells: dict  # SdfCell by instance
    order: list  # instances as the file lists them
    conditions: list  # text of every COND


_SDF_TOKEN = re.compile(r'\s+|"[^"]*"|[()]|[^\s()"]+')


def _sdf_tree(text: str) -> list:
    stack, position = [[]], 0
    for match in _SDF_TOKEN.finditer(text):
        if match.start() != position:
            break
        position = match.end()
        token = match.group()
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) == 1:
                raise TimingError("SDF: ) without its (")
            done = stack.pop()
            stack[-1].append(done)
        elif not token.isspace():
            stack[-1].append(token)
    if position != len(text):
        raise TimingError(f"SDF: unreadable text at offset {position}")
    if len(stack) != 1:
        raise TimingError("SDF: the text ends inside an entry")
    return stack[0]


def _maximum(value) -> float:
    # the simulation selects the maximum of each triple (iverilog -Tmax)
    if not isinstance(value, list) or len(value) != 1 or isinstance(value[0], list):
        raise TimingError(f"SDF: {value!r} is not one delay value")
    parts = value[0].split(":")
    try:
        return float(parts[-1])
    except ValueError:
        raise TimingError(f"SDF: {value[0]!r} has no maximum") from None


def _iopath(entry: list) -> tuple:
    if len(entry) != 5 or entry[0] != "IOPATH" or not all(isinstance(port, str) for port in entry[1:3]):
        raise TimingError(f"SDF: {entry!r} is not an IOPATH with a rise and a fall delay")
    return entry[1], entry[2], (_maximum(entry[3]), _maximum(entry[4]))


def read_sdf(text: str) -> Sdf:
    try:
        return _walk_sdf(_sdf_tree(text))
    except (IndexError, KeyError, TypeError, AttributeError) as error:
        raise TimingError(f"SDF: unexpected layout ({error!r})") from None


def _walk_sdf(tree: list) -> Sdf:
    if len(tree) != 1 or not isinstance(tree[0], list) or tree[0][:1] != ["DELAYFILE"]:
        raise TimingError("SDF: not one DELAYFILE")
    found = Sdf({}, [], [])
    for item in tree[0][1:]:
        if not isinstance(item, list):
            raise TimingError(f"SDF: {item!r} outside an entry")
        if item[0] != "CELL":
            continue
        fields = {entry[0]: entry for entry in item[1:]}
        instance = fields["INSTANCE"][1] if len(fields.get("INSTANCE", [])) > 1 else ""
        cell = SdfCell(fields["CELLTYPE"][1].strip('"'))
        if instance in found.cells:
            raise TimingError(f"SDF: two entries for instance {instance!r}")
        found.cells[instance] = cell
        found.order.append(instance)
        for delay in (entry for entry in item[1:] if entry[0] == "DELAY"):
            for absolute in delay[1:]:
                if absolute[0] != "ABSOLUTE":
                    raise TimingError(f"SDF: {absolute[0]} delays in {instance}")
                for entry in absolute[1:]:
                    if entry[0] == "INTERCONNECT":
                        continue
                    if entry[0] == "COND":
                        if not entry[1:-1] or not all(isinstance(token, str) for token in entry[1:-1]):
                            raise TimingError(f"SDF: unreadable COND {entry!r}")
                        condition = " ".join(entry[1:-1])
                        found.conditions.append(condition)
                        state, entry = verilog_state(condition), entry[-1]
                    elif entry[0] == "IOPATH":
                        state = None
                    else:
                        raise TimingError(f"SDF: unexpected {entry[0]} in {instance}")
                    related, output, delays = _iopath(entry)
                    if (related, output, state) in cell.paths:
                        raise TimingError(f"SDF: two IOPATH {related} {output} {state} in {instance}")
                    cell.paths[related, output, state] = delays
    return found


# OPENSTA DELAY CALCULATION

_EDGE_HEAD = re.compile(r"(\w+) -> (\w+) combinational")
_EDGE_CONDITION = re.compile(r"  Condition: (.+)")
_EDGE_ARC = re.compile(r"  ([\^v]) -> ([\^v]) (-?\d+\.\d+):(-?\d+\.\d+)")
_DCALC_ARC = re.compile(r"(\w+) ([\^v]) -> (\w+) ([\^v])")
_DCALC_POINT = re.compile(r"(?:-+|\|)\s+(input_net_transition|total_output_net_capacitance) = (\d+\.\d+)")
_DCALC_DELAY = re.compile(r"Delay = (-?\d+\.\d+)")
_DCALC_OTHER = re.compile(r"Arc sense: \w+|Arc type: combinational|P = .*|v\s+-+|\|(\s+\d+\.\d+)+"
                          r"|\d+\.\d+ \|(\s+-?\d+\.\d+)+|Table value = .*|PVT scale factor = .*|Slew = .*"
                          r"|Driver waveform slew = .*|\.+|")


def _arcs_of(section: list, cell: str) -> dict:
    """Delays of the arcs of one pair of pins: report_edges lines for their conditions, then report_dcalc."""
    edges, blocks = [], []
    for line in section:
        if match := _EDGE_HEAD.fullmatch(line):
            edges.append({"pins": (match[1], match[2]), "state": None, "delays": {}})
        elif match := _EDGE_CONDITION.fullmatch(line):
            edges[-1]["state"] = liberty_state(match[1])
        elif match := _EDGE_ARC.fullmatch(line):
            edges[-1]["delays"][match[2]] = (float(match[3]), float(match[4]))
        elif line.startswith("Library: "):
            blocks.append({"cell": None, "delays": {}, "points": set()})
        elif line.startswith("Cell: "):
            blocks[-1]["cell"] = line.removeprefix("Cell: ")
        elif match := _DCALC_ARC.fullmatch(line):
            blocks[-1]["arc"] = (match[1], match[3], match[4])
        elif match := _DCALC_DELAY.fullmatch(line):
            blocks[-1]["delays"][blocks[-1]["arc"][2]] = float(match[1])
        elif match := _DCALC_POINT.fullmatch(line):
            blocks[-1]["points"].add((match[1], float(match[2])))
        elif not _DCALC_OTHER.fullmatch(line):
            raise TimingError(f"unparsed OpenSTA line: {line!r}")
    if len(edges) != len(blocks):
        raise TimingError(f"{cell}: report_edges gave {len(edges)} arcs and report_dcalc {len(blocks)}")
    arcs = {}
    for edge, block in zip(edges, blocks):
        if block["cell"] != cell or sorted(block["delays"]) != ["^", "v"] or sorted(edge["delays"]) != ["^", "v"]:
            raise TimingError(f"{cell}: report_dcalc lacks a cell or an edge of arc {edge['pins']}")
        for output_edge, delay in block["delays"].items():
            if any(abs(delay - other) > 1e-6 for other in edge["delays"][output_edge]):
                raise TimingError(f"{cell}: report_dcalc and report_edges disagree on {edge['pins']} {edge['state']}")
        if block["points"] != {("input_net_transition", TRANSITION), ("total_output_net_capacitance", LOAD)}:
            raise TimingError(f"{cell}: report_dcalc read the tables at {sorted(block['points'])}")
        key = (*edge["pins"], edge["state"])
        if key in arcs:
            raise TimingError(f"{cell}: two arcs {key}")
        arcs[key] = (block["delays"]["^"], block["delays"]["v"])
    return arcs


def read_dcalc(text: str) -> dict:
    """(rise, fall) in ns of every arc by cell, then by (related, output, state); state None unconditioned."""
    lines = text.splitlines()
    if not lines or lines[-1] != "done":
        raise TimingError("the OpenSTA report is cut short")
    cells, cell, section = {}, None, []
    for line in lines[:-1] + ["pins"]:
        if line.startswith("pins"):
            if cell is not None:
                try:
                    cells.setdefault(cell, {}).update(_arcs_of(section, cell))
                except (IndexError, KeyError) as error:
                    raise TimingError(f"{cell}: OpenSTA's report is out of order ({error!r})") from None
            match = re.fullmatch(r"pins \S+ \S+ (\w+)", line)
            cell, section = (match[1] if match else None), []
        elif cell is None:
            raise TimingError(f"unparsed OpenSTA line: {line!r}")
        else:
            section.append(line)
    return cells


def compare(arcs: dict, paths: dict, tolerance: float = 1e-4) -> list:
    """Every difference between OpenSTA's arcs of one cell and the specify paths of its model."""
    problems = []
    conditioned = {(related, output) for related, output, state in arcs if state}
    left = dict(paths)
    for (related, output, state), delays in sorted(arcs.items(), key=str):
        if state is None:
            state = IFNONE if (related, output) in conditioned else ()
        name = f"{related} => {output}" + (f" {state}" if state else "")
        path = left.pop((related, output, state), None)
        if path is None:
            problems.append(f"no specify path {name} for an OpenSTA arc")
            continue
        for edge, model, calculated in zip(EDGES, path, delays):
            if abs(model - calculated) > tolerance:
                problems.append(f"{name} {edge}: specify {model:.5f} ns, OpenSTA {calculated:.6f} ns")
    problems += [f"specify path {key} has no OpenSTA arc" for key in left]
    return problems


# SIMULATION

_EDGE_LINE = re.compile(r"edge (\w+) ([-01]) ([01]) (-?\d+\.\d+)")


def read_edges(text: str) -> dict:
    """Delay in ns of every output edge that the testbench printed, by (output net, select code, edge)."""
    lines = text.splitlines()
    if not lines or lines[-1] != "done":
        raise TimingError("the simulation ended before its last edge")
    found = {}
    for line in lines[:-1]:
        match = _EDGE_LINE.fullmatch(line)
        if not match:
            raise TimingError(f"unparsed simulation line: {line!r}")
        key = (match[1], match[2], "rise" if match[3] == "1" else "fall")
        if key in found:
            raise TimingError(f"two edges {key}")
        found[key] = float(match[4])
    return found


def instances(netlist: str) -> dict:
    """(cell, instance) of every cell of our netlists by the net on its X."""
    found = {}
    for match in re.finditer(r"^\s*(\w+) (\w+) \((\..*)\);$", netlist, re.M):
        output = re.search(r"\.X\((\w+)\)", match[3])
        if not output:
            raise TimingError(f"instance {match[2]} has no X")
        found[output[1]] = (match[1], match[2])
    if not found:
        raise TimingError("no instance in the netlist")
    return found


def icarus_flags(version_text: str) -> list:
    """iverilog options for the version that iverilog -V prints."""
    match = re.match(r"Icarus Verilog version (\d+)\.", version_text)
    if not match:
        raise TimingError(f"unknown iverilog version {version_text[:80]!r}")
    # OpenSTA writes each delay as min::max with no typical value. Icarus takes the typical value
    # by default and then keeps the model's own delays with no message, so -Tmax is given.
    # Icarus 13 annotates INTERCONNECT entries only with -ginterconnect and stops on them without it.
    # Icarus 12, which Debian ships, has no such option and skips them.
    return ["-gspecify", "-Tmax"] + (["-ginterconnect"] if int(match[1]) >= 13 else [])


def simulate(netlist: Path, sdf: Path | None, folder: Path) -> dict:
    """Output edges of the testbench run on the netlist and our models, SDF annotated unless sdf is None."""
    iverilog = tool("iverilog")
    vvp = Path(iverilog).with_name("vvp")
    flags = icarus_flags(run([iverilog, "-V"]))
    program = folder / f"{netlist.stem}.vvp"
    define = [f'-DSDF_FILE="{sdf}"'] if sdf else []
    run([iverilog, *flags, *define, "-o", program, CASES / "testbench.v", netlist,
         *(ROOT / "verilog" / f"{cell}.v" for cell in CELLS)])
    # vvp exits with 0 after SDF errors, which its output alone shows
    return read_edges(run([vvp, "-n", program]))


def pairs(edges: dict, netlist: str, sdf: Sdf) -> dict:
    """(simulated, SDF) delay in ns by (cell, select code, edge); every expected edge exactly once."""
    left = dict(edges)
    found = {}
    for net, (cell, instance) in instances(netlist).items():
        if instance not in sdf.cells or sdf.cells[instance].celltype != cell:
            raise TimingError(f"the SDF has no {cell} {instance}")
        paths = sdf.cells[instance].paths
        states = [state for *_, state in paths if state] or [None]
        for state in states:
            if state is not None and (len(state) != 1 or state[0][0] != "S"):
                raise TimingError(f"{cell}: the testbench sets S alone, not {state}")
            code = "-" if state is None else str(state[0][1])
            matching = [delays for (*_, other), delays in paths.items() if other == state]
            if len(matching) != 1:
                raise TimingError(f"{cell}: {len(matching)} IOPATH entries at {state}, not one")
            delays = matching[0]
            for edge, expected in zip(EDGES, delays):
                if (cell, code, edge) in found:
                    raise TimingError(f"two instances of {cell}")
                simulated = left.pop((net, code, edge), None)
                if simulated is None:
                    raise TimingError(f"the simulation has no {edge} of {cell} at code {code}")
                found[cell, code, edge] = (simulated, expected)
    if left:
        raise TimingError(f"edges of no cell: {sorted(left)}")
    return found
