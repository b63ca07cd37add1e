from __future__ import annotations

import itertools
import math
import os
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from decimal import ROUND_CEILING, Decimal, InvalidOperation
from pathlib import Path


class HoldAreaError(ValueError):
    pass


# SETTINGS
KIT = (  # short label and kit cell, in the order the chains are listed
    ("buf1", "sg13g2_buf_1"),
    ("buf2", "sg13g2_buf_2"),
    ("sd1", "sg13g2_dlygate4sd1_1"),
    ("sd2", "sg13g2_dlygate4sd2_1"),
    ("sd3", "sg13g2_dlygate4sd3_1"),
)
KIT_LEF = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

# Every chain up to twice sd3's area is simulated. Five buf_1 already exceed the bound, so the
# set holds every chain of any length under it, and a chain left out is larger than the bound.
AREA_BOUND = Decimal("32.6592")  # um2

TRANSITION = 0.0966  # ns, 20 % to 80 %
LOAD = 5  # fF a drive unit
FIRST_FALL = 1.0  # ns, not measured
SPACING = 5.0  # ns between edges
WINDOW = 2.0  # ns of fine steps after each measured edge
GRID = 15  # ps between step corners in the window
TMAX = 100  # ps elsewhere

CONFIG = Path("signoff/bolt.toml")
DECK = Path("benches/hold_area.sp")
COMMAND = ".venv/bin/python -m boltcell.holdarea"
RAILS = ("VDD", "VSS")


@dataclass(frozen=True)
class Chain:
    cells: tuple  # kit labels, input first
    load: int  # fF

    @property
    def name(self) -> str:
        return "chain_" + "_".join(self.cells) + f"_{self.load}f"

    def kit_cells(self) -> list:
        names = dict(KIT)
        return [names[label] for label in self.cells]


@dataclass(frozen=True)
class Code:
    cell: str
    ports: tuple  # as the schematic orders them
    selects: tuple  # (pin, level) of every input other than A
    load: int  # fF

    @property
    def label(self) -> str:
        return "_".join(f"{pin.lower()}{level}" for pin, level in self.selects)

    @property
    def name(self) -> str:
        return "_".join(filter(None, (self.cell.lower(), self.label)))


@dataclass(frozen=True)
class Edges:
    rise: float  # ps
    fall: float

    @property
    def shorter(self) -> float:
        return min(self.rise, self.fall)


@dataclass(frozen=True)
class Pick:
    code: Code
    delay: float  # ps, the shorter edge
    area: Decimal  # um2
    chain: Chain | None  # None when no simulated chain reaches the delay
    chain_area: Decimal | None
    chain_delay: float | None

    @property
    def bound(self) -> bool:
        return self.chain is None

    @property
    def ratio(self) -> Decimal:
        """The ratio, or with no chain in reach the bound that it lies below."""
        return self.area / (AREA_BOUND if self.chain is None else self.chain_area)


# AREAS

_MACRO = re.compile(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.M | re.S)
_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)


def lef_areas(text: str, where: str) -> dict:
    """Area of every macro of a LEF, um2, exact as its SIZE is written."""
    areas = {}
    for match in _MACRO.finditer(text):
        sizes = _SIZE.findall(match.group(2))
        if len(sizes) != 1:
            raise HoldAreaError(f"{where}: MACRO {match.group(1)} has {len(sizes)} SIZE lines, not one")
        width, height = (_decimal(value, f"{where}: SIZE of {match.group(1)}") for value in sizes[0])
        if width <= 0 or height <= 0:
            raise HoldAreaError(f"{where}: SIZE of {match.group(1)} is not positive")
        areas[match.group(1)] = width * height
    return areas


def _decimal(text: str, where: str) -> Decimal:
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise HoldAreaError(f"{where}: {text!r} is not a number") from None
    if not value.is_finite():
        raise HoldAreaError(f"{where}: {text!r} is not a finite number")
    return value


def _read(path: Path, what: str) -> str:
    try:
        return Path(path).read_text()
    except OSError as error:
        raise HoldAreaError(f"cannot read {what} {path} ({error.strerror or error})") from None


def kit_areas(lef: Path) -> dict:
    """Area of each kit cell of the chains by its label."""
    found = lef_areas(_read(lef, "the kit's LEF"), str(lef))
    missing = [cell for _, cell in KIT if cell not in found]
    if missing:
        raise HoldAreaError(f"{lef} has no MACRO {', '.join(missing)}")
    return {label: found[cell] for label, cell in KIT}


def cell_area(root: Path, cell: str) -> Decimal:
    path = root / "lef" / f"{cell}.lef"
    found = lef_areas(_read(path, f"the LEF of {cell}"), str(path))
    if cell not in found:
        raise HoldAreaError(f"{path} has no MACRO {cell}")
    return found[cell]


def kit_lef() -> Path:
    if not os.environ.get("PDK_ROOT"):
        raise HoldAreaError("PDK_ROOT is not set, so the kit's LEF cannot be found")
    return Path(os.path.expandvars(KIT_LEF))


# CHAINS AND CELLS

def chains(areas: dict, loads: list) -> list:
    """Every series chain of kit cells whose area is at most AREA_BOUND, at each load."""
    if min(areas.values()) <= 0:
        raise HoldAreaError("a kit cell has no area")
    found, growing = [], [()]
    while growing:
        longer = []
        for prefix in growing:
            for label, _ in KIT:
                sequence = prefix + (label,)
                if sum(areas[item] for item in sequence) <= AREA_BOUND:
                    longer.append(sequence)
        found += longer
        growing = longer
    return [Chain(sequence, load) for load in sorted(set(loads)) for sequence in found]


def library(root: Path) -> list:
    config = root / CONFIG
    try:
        with open(config, "rb") as handle:
            cells = tomllib.load(handle)["library"]["cells"]
    except OSError as error:
        raise HoldAreaError(f"cannot read {config} ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise HoldAreaError(f"{config} is not TOML ({error})") from None
    except KeyError:
        raise HoldAreaError(f"{config} has no [library] cells") from None
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) and re.fullmatch(r"[A-Za-z]\w*", cell) for cell in cells):
        raise HoldAreaError(f"{config}: [library] cells is not a list of cell names")
    return list(cells)


def drive(cell: str) -> int:
    match = re.search(r"_([0-9]+)\Z", cell)
    if not match or int(match.group(1)) < 1:
        raise HoldAreaError(f"{cell} does not end in its drive (_1, _2 and so on)")
    return int(match.group(1))


def codes(root: Path, cell: str) -> list:
    """One entry for each select code of a cell, every code of its inputs other than A."""
    schematic = root / "spice" / f"{cell}.spice"
    heads = [line.split() for line in _read(schematic, f"the schematic of {cell}").splitlines()
             if line.lower().startswith(".subckt")]
    if len(heads) != 1 or heads[0][1:2] != [cell]:
        raise HoldAreaError(f"{schematic} does not hold exactly one .subckt {cell}")
    ports = tuple(heads[0][2:])

    source = root / "cells" / f"{cell}.toml"
    try:
        with open(source, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise HoldAreaError(f"cannot read the cell source {source} ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise HoldAreaError(f"{source} is not TOML ({error})") from None
    inputs, outputs = list(data.get("inputs", [])), list(data.get("outputs", []))
    if outputs != ["X"] or "A" not in inputs:
        raise HoldAreaError(f"{source}: the bench takes cells with input A and the one output X")
    if sorted(ports) != sorted(inputs + outputs + list(RAILS)):
        raise HoldAreaError(f"{schematic}: the ports {' '.join(ports)} are not the source's pins and VDD, VSS")

    selects = [pin for pin in inputs if pin != "A"]
    load = LOAD * drive(cell)
    return [Code(cell, ports, tuple(zip(selects, levels)), load)
            for levels in itertools.product((0, 1), repeat=len(selects))]


# DECK

def deck(cells: list, runs: list, found: list) -> str:
    """The deck of every select code of the cells in runs beside every chain of found."""
    rise_at, fall_at = FIRST_FALL + SPACING, FIRST_FALL + 2 * SPACING
    stop = fall_at + WINDOW
    periods = math.ceil(WINDOW * 1000 / (4 * GRID))
    loads = sorted({code.load for code in runs})
    kit = [cell for _, cell in KIT]
    lines = [
        f"Hold area of {_listed(cells)} against chains of kit buffers and dlygate cells",
        "",
        *_comment(f"Written by `{COMMAND} deck` from the cells of signoff/bolt.toml, so do not edit it. The post"
                  f" script `{COMMAND} post` reads the measures back and picks each cell's least chain."),
        "",
        "* EDGES",
        *_comment("Edge times are 20 % to 80 %, as in the kit Liberty, so the ramp is the time over 0.6."),
        f".param ramp={{{TRANSITION}n/0.6}}",
        "",
        "* STIMULUS",
        *_comment(f"A falls at {FIRST_FALL:g} ns, rises at {rise_at:g} ns and falls at {fall_at:g} ns. Only the"
                  f" last two edges are measured, so each follows the opposite edge by {SPACING:g} ns, as in the"
                  " characterisation. A stacked stage keeps the charge of the edge before, and an edge from DC"
                  " would read our cells slow."),
        "VDD vdd 0 {vdd}",
        f"VA a 0 PWL(0 {{vdd}} {FIRST_FALL:g}n {{vdd}} {{{FIRST_FALL:g}n+ramp}} 0 {rise_at:g}n 0 {{{rise_at:g}n+ramp}}"
        f" {{vdd}} {fall_at:g}n {{vdd}} {{{fall_at:g}n+ramp}} 0)",
        "",
        "* STEP GRID",
        *_comment(f"Sources of zero amplitude put a corner every {GRID} ps over {WINDOW:g} ns after each measured"
                  f" edge. ngspice lands a step on every corner, so the step stays fine there and {TMAX} ps"
                  " elsewhere. The post script refuses a crossing after the window."),
    ]
    for number, start in enumerate((rise_at, fall_at)):
        lines += [f"VGRID{number} grid{number} 0 PULSE(0 0 {start:g}n {GRID}p {GRID}p {GRID}p {4 * GRID}p {periods})",
                  f"RGRID{number} grid{number} 0 1k"]

    lines += ["", "* CELLS", *_comment(f"Every select code of each cell, X loaded with {LOAD} fF a drive unit.")]
    for code in runs:
        levels = dict(code.selects)
        nets = {"X": f"x_{code.name}", "A": "a", "VDD": "vdd", "VSS": "0"}
        nets.update({pin: "vdd" if level else "0" for pin, level in levels.items()})
        lines += [f"X{code.name} {' '.join(nets[port] for port in code.ports)} {code.cell}",
                  f"C{code.name} x_{code.name} 0 {code.load}f"]

    lines += ["", "* CHAINS"]
    lines += _comment(f"Every series chain of {_listed(kit)} whose LEF area is at most {AREA_BOUND} um2, twice"
                      " sd3, in every order. Each cell loads the next with its own input and the last takes the"
                      f" load of {_listed([f'{load} fF' for load in loads])}. Five buf_1 already exceed the"
                      " bound, so the set holds every chain under it, and a cell whose least chain would be"
                      " larger gets a bound, not a ratio. signoff drops an .include of the kit's stdcell"
                      " netlist and supplies the kit cells from its own extraction of their layout, as it does"
                      " ours, so the deck includes nothing.")
    for chain in found:
        net = "a"
        for index, cell in enumerate(chain.kit_cells(), 1):
            lines.append(f"X{chain.name}_{index} {chain.name}_{index} {net} vdd 0 {cell}")
            net = f"{chain.name}_{index}"
        lines.append(f"C{chain.name} {net} 0 {chain.load}f")

    lines += ["", f".tran 10p {stop:g}n 0 {TMAX}p", "", "* DELAY, 50 % TO 50 %"]
    outputs = [(code.name, f"x_{code.name}") for code in runs]
    outputs += [(chain.name, f"{chain.name}_{len(chain.cells)}") for chain in found]
    for name, net in outputs:
        for edge, at in (("rise", rise_at), ("fall", fall_at)):
            after = f"td={at - SPACING / 2:g}n {edge}=1"
            lines.append(f".meas tran {name}_{edge} trig v(a) val={{0.5*vdd}} {after}"
                         f" targ v({net}) val={{0.5*vdd}} {after}")
    lines += ["", ".end"]
    return "\n".join(lines) + "\n"


def _comment(text: str) -> list:
    return textwrap.wrap(text, 100, initial_indent="* ", subsequent_indent="* ")


def _listed(items: list) -> str:
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def setup(root: Path) -> tuple:
    """Cells, select codes, chains and kit areas of the bench, from the configuration and the kit's LEF."""
    cells = library(root)
    runs = [code for cell in cells for code in codes(root, cell)]
    kit = kit_areas(kit_lef())
    return cells, runs, chains(kit, [code.load for code in runs]), kit


# MEASURES

_MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)(?:\s+targ=\s*(\S+))?")


def measures(text: str) -> dict:
    """Value and target time of every measure that ngspice printed, seconds."""
    found = {}
    for line in text.splitlines():
        match = _MEASURE.match(line)
        if not match or match.group(3) is None:
            continue
        name = match.group(1).lower()
        if name in found:
            raise HoldAreaError(f"the measure {name} is printed twice")
        found[name] = (_number(match.group(2), name), _number(match.group(3), f"{name} targ"))
    return found


def _number(text: str, name: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise HoldAreaError(f"the measure {name} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise HoldAreaError(f"the measure {name} reads {text}, not a finite number")
    return value


def edges(found: dict, name: str) -> Edges:
    delays = {}
    for edge, at in (("rise", FIRST_FALL + SPACING), ("fall", FIRST_FALL + 2 * SPACING)):
        key = f"{name}_{edge}"
        if key not in found:
            raise HoldAreaError(f"no measure {key} in the run's log")
        delay, target = found[key]
        if delay <= 0:
            raise HoldAreaError(f"the measure {key} is {delay:g} s, not a delay")
        if target > (at + WINDOW) * 1e-9:
            raise HoldAreaError(f"{key} ends at {target * 1e9:g} ns, past the fine steps that end at"
                                f" {at + WINDOW:g} ns")
        delays[edge] = delay * 1e12
    return Edges(**delays)


# CHOICE

def least(delay: float, candidates: list):
    """The chain of least area whose delay is at least delay, the slower of equal areas, or None."""
    reaching = [item for item in candidates if item[2] >= delay]
    if not reaching:
        return None
    return min(reaching, key=lambda item: (item[1], -item[2], item[0].name))


def pick(code: Code, delay: float, area: Decimal, candidates: list) -> Pick:
    found = least(delay, candidates)
    if found is None:
        return Pick(code, delay, area, None, None, None)
    return Pick(code, delay, area, found[0], found[1], found[2])


def judge(runs: list, found: list, areas: dict, kit: dict, measured: dict) -> list:
    """Every cell's picks, slowest code first and fastest last."""
    candidates = {}
    for chain in found:
        area = sum(kit[label] for label in chain.cells)
        candidates.setdefault(chain.load, []).append((chain, area, edges(measured, chain.name).shorter))
    results = []
    for cell in dict.fromkeys(code.cell for code in runs):
        picks = [pick(code, edges(measured, code.name).shorter, areas[cell], candidates[code.load])
                 for code in runs if code.cell == cell]
        results.append(sorted(picks, key=lambda item: -item.delay))
    return results


def worst(results: list) -> Pick:
    return max((picks[0] for picks in results), key=lambda item: item.ratio)


# REPORT

def ceiling(value: Decimal) -> str:
    """A ratio to six decimals, rounded up, so the printed figure never passes a limit that it misses."""
    return f"{value.quantize(Decimal('0.000001'), rounding=ROUND_CEILING).normalize():f}"


def report(results: list) -> list:
    lines = []
    for picks in results:
        if len(picks) == 1:
            lines += _pick_lines(picks[0], picks[0].code.name)
            continue
        for item in picks:
            lines += _pick_lines(item, item.code.name)
        slowest, fastest = picks[0], picks[-1]
        stem = slowest.code.cell.lower()
        lines += [f"{stem}_{_kind(slowest)} = {ceiling(slowest.ratio)}",
                  f"{stem}_fastest_{_kind(fastest)} = {ceiling(fastest.ratio)}",
                  f"{stem}: slowest code {slowest.code.label}, fastest code {fastest.code.label}"]
    top = worst(results)
    lines.append(f"area_ratio = {ceiling(top.ratio)}")
    if top.bound:
        lines.append(f"area_ratio is a bound: no chain up to {AREA_BOUND} um2 reaches {top.code.name},"
                     f" whose ratio is below {ceiling(top.ratio)}")
    return lines


def _area(value: Decimal) -> str:
    return f"{value.normalize():f}"


def _kind(item: Pick) -> str:
    return "bound" if item.bound else "ratio"


def _pick_lines(item: Pick, stem: str) -> list:
    lines = [f"{stem}_delay_ps = {item.delay:.2f}", f"{stem}_area_um2 = {_area(item.area)}"]
    if item.bound:
        return lines + [f"{stem}_bound = {ceiling(item.ratio)}",
                        f"{stem}: no chain up to {AREA_BOUND} um2 reaches {item.delay:.2f} ps, so the ratio"
                        f" is below the bound"]
    return lines + [f"{stem}_chain_area_um2 = {_area(item.chain_area)}",
                    f"{stem}_chain_delay_ps = {item.chain_delay:.2f}",
                    f"{stem}_ratio = {ceiling(item.ratio)}",
                    f"{stem}: chain {' '.join(item.chain.kit_cells())}"]


# STEPS

def post(root: Path, folder: Path) -> list:
    """Figures of one run of the deck, from the run's log in folder."""
    cells, runs, found, kit = setup(root)
    if _read(root / DECK, "the deck") != deck(cells, runs, found):
        raise HoldAreaError(f"{DECK} is not the deck that `{COMMAND} deck` writes now; run it again")
    areas = {cell: cell_area(root, cell) for cell in cells}
    measured = measures(_read(folder / "run.log", "the run's log"))
    return report(judge(runs, found, areas, kit, measured))


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    root = Path.cwd()
    try:
        if argv == ["deck"]:
            cells, runs, found, _ = setup(root)
            (root / DECK).write_text(deck(cells, runs, found))
            print(f"{DECK}: {len(runs)} cell codes and {len(found)} chains")
        elif argv == ["post"]:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise HoldAreaError("SIGNOFF_DIR is not set; signoff runs this step after the deck")
            print("\n".join(post(root, Path(folder))))
        else:
            print(f"usage: {COMMAND} deck|post", file=sys.stderr)
            return 2
    except HoldAreaError as error:
        print(f"hold_area: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
