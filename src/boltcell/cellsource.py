import itertools
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .expression import ExpressionError, canonical, literals, parse, signals, value


class CellSourceError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    out: str
    f: str
    tree: object
    wn: float  # um, every NMOS device of the stage
    wp: float
    ln: float
    lp: float
    fingers: int
    pmos: str = "dual"  # "dual" or "mirror"


@dataclass(frozen=True)
class Cell:
    name: str
    function: str
    inputs: tuple
    outputs: tuple
    stages: tuple
    path: Path
    footprint: str = ""  # Liberty cell_footprint, shared by the drives of one cell
    interval: float | None = None  # ns, the shortest data interval, None where the source states none


SIZES = ("wn", "wp", "ln", "lp", "fingers")
MAX_FINGERS = 16
MAX_FOOTPRINT = 64  # characters
MAX_INTERVAL = 10.0  # ns; a larger value is a typing error, such as ps written for ns
PMOS = ("dual", "mirror")
MAX_MIRROR_SIGNALS = 12  # a mirror stage is checked on all 2^n input vectors
RAILS = ("VDD", "VSS")
_FOLDED_RAILS = {rail.casefold() for rail in RAILS}

_CELL_KEYS = ("name", "function", "inputs", "outputs", "stage")
_OPTIONAL_CELL_KEYS = ("footprint", "shortest_interval_ns")
_STAGE_KEYS = ("out", "f", "pmos") + SIZES
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
KIT_PREFIX = "sg13g2_"  # the kit's own cells, compared without case as SPICE does
_INTERNAL = re.compile(r"(.+)_[np][0-9]+\Z", re.IGNORECASE)


class _Where:
    def __init__(self, path, error=CellSourceError):
        self.path = path
        self.error = error
        self.cell = None
        self.stage = None

    def fail(self, problem):
        where = [str(self.path)]
        if self.cell is not None:
            where.append(f"cell {self.cell}")
        if self.stage is not None:
            index, out = self.stage
            where.append(f"stage {index}" + (f" (out {out})" if out is not None else ""))
        raise self.error(": ".join(where + [problem]))


def load(path, defaults):
    """Read and check a cell source; defaults fills the sizes a stage leaves out."""
    path = Path(path)
    where = _Where(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        where.fail(f"cannot read the cell source ({error.strerror or error})")
    except UnicodeDecodeError as error:
        where.fail(f"not valid TOML (not UTF-8 text: {error.reason} at byte {error.start})")
    except RecursionError:
        where.fail("not valid TOML (arrays or tables nest too deeply to read)")
    except ValueError as error:
        where.fail(f"not valid TOML ({error})")

    # CELL KEYS
    if isinstance(data.get("name"), str):
        where.cell = data["name"]
    _keys(where, data, _CELL_KEYS, _CELL_KEYS + _OPTIONAL_CELL_KEYS, "cell")
    name = _string(where, data, "name")
    if not _NAME.match(name):
        where.fail(f"name {name!r} is not a valid cell name")
    if name.casefold().startswith(KIT_PREFIX):
        where.fail(f"name {name!r} begins with {KIT_PREFIX}, the prefix of the kit's cells, "
                   "so it would shadow a kit cell in a block")
    where.cell = name
    function = _string(where, data, "function")
    inputs = _names(where, data, "inputs")
    outputs = _names(where, data, "outputs")
    footprint = _string(where, data, "footprint") if "footprint" in data else ""
    if len(footprint) > MAX_FOOTPRINT:
        where.fail(f"footprint has {len(footprint)} characters, more than {MAX_FOOTPRINT}")
    if footprint and not _NAME.match(footprint):
        where.fail(f"footprint {footprint!r} is not a valid Liberty name")
    interval = _interval(where, data["shortest_interval_ns"]) if "shortest_interval_ns" in data else None
    sizes = _defaults(where, defaults)

    # STAGES
    tables = data["stage"]
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        where.fail("stage must be an array of tables ([[stage]])")
    if not tables:
        where.fail("no [[stage]] given")
    stages = []
    for index, table in enumerate(tables):
        out = table.get("out") if isinstance(table.get("out"), str) else None
        where.stage = (index, out)
        stages.append(_stage(where, table, sizes))
    where.stage = None

    _connect(where, inputs, outputs, stages)
    return Cell(name, function, inputs, outputs, tuple(stages), path, footprint, interval)


def _keys(where, table, required, allowed, what):
    unknown = sorted(key for key in table if key not in allowed)
    if unknown:
        where.fail(f"unknown {what} key {unknown[0]!r} (allowed: {', '.join(allowed)})")
    for key in required:
        if key not in table:
            where.fail(f"missing {what} key {key!r}")


def _string(where, table, key):
    value = table[key]
    if not isinstance(value, str):
        where.fail(f"{key} must be a string, not {_type(value)}")
    if not value.strip():
        where.fail(f"{key} is empty")
    return value


def _names(where, table, key):
    value = table[key]
    if not isinstance(value, list):
        where.fail(f"{key} must be a list of strings, not {_type(value)}")
    if not value:
        where.fail(f"{key} is empty")
    for item in value:
        if not isinstance(item, str):
            where.fail(f"{key}: {_type(item)} is not a signal name")
        if not _NAME.match(item):
            where.fail(f"{key}: {item!r} is not a valid signal name")
        if item.casefold() in _FOLDED_RAILS:
            where.fail(f"{key}: {item!r} is the name of a supply rail")
    _distinct(where, value, key)
    return tuple(value)


def _distinct(where, names, what):
    seen = {}
    for name in names:
        folded = name.casefold()
        if folded in seen:
            where.fail(f"{what}: {name!r} repeats {seen[folded]!r} (SPICE names ignore case)")
        seen[folded] = name


def _interval(where, value):
    # A NaN fails the comparison, and an integer too large for a float is compared without converting it.
    number = isinstance(value, (int, float)) and not isinstance(value, bool)
    if not number or not 0 < value <= MAX_INTERVAL:
        where.fail(f"shortest_interval_ns must be a positive number of ns, at most {MAX_INTERVAL:g}, "
                   f"not {_type(value)}")
    return float(value)


def _defaults(where, defaults):
    if not isinstance(defaults, dict):
        where.fail(f"defaults must be a dict, not {_type(defaults)}")
    sizes = {}
    for key in SIZES:
        if key not in defaults:
            where.fail(f"defaults: missing {key!r}")
        sizes[key] = _size(where, key, defaults[key], "defaults: ")
    return sizes


def _size(where, key, value, prefix=""):
    if key == "fingers":
        if isinstance(value, bool) or not isinstance(value, int):
            where.fail(f"{prefix}fingers must be an integer, not {_type(value)}")
        if value < 1:
            where.fail(f"{prefix}fingers must be at least 1, not {value}")
        if value > MAX_FINGERS:
            where.fail(f"{prefix}fingers must be at most {MAX_FINGERS}, not {value}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        where.fail(f"{prefix}{key} must be a number in um, not {_type(value)}")
    if not math.isfinite(value) or value <= 0:
        where.fail(f"{prefix}{key} must be a positive size in um, not {value}")
    return float(value)


def _stage(where, table, defaults):
    _keys(where, table, ("out", "f"), _STAGE_KEYS, "stage")
    out = _string(where, table, "out")
    if not _NAME.match(out):
        where.fail(f"out {out!r} is not a valid signal name")
    if out.casefold() in _FOLDED_RAILS:
        where.fail(f"out {out!r} is the name of a supply rail")
    f = table["f"]
    if not isinstance(f, str):
        where.fail(f"f must be a string, not {_type(f)}")
    try:
        tree = canonical(parse(f))
    except ExpressionError as error:
        where.fail(f"f: {error}")
    sizes = {key: _size(where, key, table[key]) if key in table else defaults[key] for key in SIZES}
    pmos = table.get("pmos", "dual")
    if pmos not in PMOS:
        where.fail(f"pmos must be one of {', '.join(repr(name) for name in PMOS)}, not {_type(pmos)}")
    if pmos == "mirror":
        _self_dual(where, tree)
    return Stage(out, f, tree, **sizes, pmos=pmos)


def _self_dual(where, tree):
    """A mirror PMOS network conducts on f of the inverted inputs, which is !f only for a self-dual f."""
    names = signals(tree)
    if len(names) > MAX_MIRROR_SIGNALS:
        where.fail(f"pmos = \"mirror\" is checked on every input vector, so f may have at most "
                   f"{MAX_MIRROR_SIGNALS} signals, not {len(names)}")
    for bits in itertools.product((0, 1), repeat=len(names)):
        values = dict(zip(names, bits))
        inverted = {name: 1 - bit for name, bit in values.items()}
        if value(tree, inverted) == value(tree, values):
            vector = " ".join(f"{name}={bit}" for name, bit in values.items())
            where.fail(f"pmos = \"mirror\" needs a self-dual f, and f has the same value at {vector} "
                       "and at its inverse, so the mirror network would not be complementary")


def _connect(where, inputs, outputs, stages):
    drivers = {stage.out: index for index, stage in enumerate(stages)}
    folded_inputs = {name.casefold(): name for name in inputs}
    driven = {}
    used = set()

    # STAGE OUTPUTS
    for index, stage in enumerate(stages):
        where.stage = (index, stage.out)
        if stage.out.casefold() in folded_inputs:
            where.fail(f"output {stage.out!r} shadows the cell input {folded_inputs[stage.out.casefold()]!r}")
        if stage.out.casefold() in driven:
            first = driven[stage.out.casefold()]
            where.fail(f"output {stage.out!r} is already driven by stage {first} (out {stages[first].out})")
        driven[stage.out.casefold()] = index

        # SIGNALS OF f
        for literal in literals(stage.tree):
            signal = literal.name
            used.add(signal)
            if signal in inputs or (signal in drivers and drivers[signal] < index):
                continue
            if signal == stage.out:
                where.fail(f"f uses the stage's own output {signal!r}")
            if signal in drivers:
                where.fail(f"signal {signal!r} is used before its stage {drivers[signal]} drives it")
            where.fail(f"signal {signal!r} is neither a cell input nor the output of an earlier stage")
    where.stage = None

    # PORTS
    for output in outputs:
        if output not in drivers:
            if output.casefold() in folded_inputs:
                where.fail(f"output {output!r} is also a cell input")
            where.fail(f"output {output!r} is driven by no stage")
    for name in inputs:
        if name not in used:
            where.fail(f"input {name!r} is used by no stage")
    for index, stage in enumerate(stages):
        if stage.out not in outputs and stage.out not in used:
            where.stage = (index, stage.out)
            where.fail(f"output {stage.out!r} drives neither a later stage nor a cell output")

    # NET NAMES
    signals = list(inputs) + [stage.out for stage in stages]
    folded_outs = {stage.out.casefold() for stage in stages}
    for name in signals:
        match = _INTERNAL.match(name)
        if match and match.group(1).casefold() in folded_outs:
            where.fail(f"signal {name!r} collides with the internal nets of stage output {match.group(1)!r}")


def _type(value):
    words = {bool: "a boolean", str: "a string", int: "an integer", float: "a float", list: "a list", dict: "a table"}
    word = words.get(type(value), type(value).__name__)
    return f"{word} ({value!r})" if isinstance(value, (bool, str, int, float)) else word
