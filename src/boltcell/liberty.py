from __future__ import annotations

import math
import re
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).with_name("templates")


class LibertyError(ValueError):
    pass


# WRITING

def written(value: float) -> str:
    """A number as the Liberty writes it."""
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def write(name: str, corner, setting, cells: list, command: str) -> str:
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True,
                                     lstrip_blocks=True, undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    environment.globals.update(num=written, row=lambda values: ", ".join(written(value) for value in values))
    template = environment.get_template("library.lib.j2")
    return template.render(
        name=name, corner=corner, cells=cells, command=command,
        transitions=setting.transitions, loads=setting.loads,
        max_transition=setting.transitions[-1], max_capacitance=setting.loads[-1],
        delay_pct=100 * setting.delay_threshold, low_pct=100 * setting.slew_low, high_pct=100 * setting.slew_high)


# READING
# A small reader of Liberty groups and attributes, enough for our libraries and the kit's.

@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)  # simple attributes, the last of each name
    complex: dict = field(default_factory=dict)  # complex attributes, a list of argument lists by name
    groups: list = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list:
        return [group for group in self.groups if group.kind == kind and (name is None or group.args[:1] == [name])]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = self.find(kind, name)
        if len(found) != 1:
            what = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}) has {len(found)} groups {what}, not one")
        return found[0]


_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def _tokens(text: str):
    position = 0
    for match in _TOKEN.finditer(text):
        if match.start() != position:
            raise LibertyError(f"unreadable text at offset {position}: {text[position:position + 20]!r}")
        position = match.end()
        token = match.group()
        if token.isspace() or token.startswith(("/*", "//")) or token == "\\\n":
            continue
        yield token
    if position != len(text):
        raise LibertyError(f"unreadable text at offset {position}")


def parse(text: str) -> Group:
    tokens = list(_tokens(text))
    group, position = _group(tokens, 0)
    if position != len(tokens):
        raise LibertyError(f"text after the end of {group.kind} ({', '.join(group.args)})")
    return group


def _unquote(token: str) -> str:
    return token[1:-1] if token.startswith('"') else token


def _group(tokens: list, position: int):
    kind, position = _take(tokens, position)
    args, position = _arguments(tokens, position)
    if _peek(tokens, position) != "{":
        raise LibertyError(f"{kind} is not a group")
    group = Group(kind, args)
    position += 1
    while _peek(tokens, position) != "}":
        name, after = _take(tokens, position)
        following = _peek(tokens, after)
        if following == ":":
            value, after = _take(tokens, after + 1)
            if _peek(tokens, after) == ";":
                after += 1
            group.attributes[name] = _unquote(value)
            position = after
        elif following == "(":
            arguments, after = _arguments(tokens, after)
            if _peek(tokens, after) == "{":
                child, position = _group(tokens, position)
                group.groups.append(child)
            else:
                if _peek(tokens, after) == ";":
                    after += 1
                group.complex.setdefault(name, []).append(arguments)
                position = after
        else:
            raise LibertyError(f"unexpected {following!r} after {name} in {kind}")
    return group, position + 1


def _arguments(tokens: list, position: int):
    if _peek(tokens, position) != "(":
        raise LibertyError(f"expected ( at token {position}")
    position += 1
    found = []
    while _peek(tokens, position) != ")":
        token, position = _take(tokens, position)
        if token != ",":
            found.append(_unquote(token))
    return found, position + 1


def _peek(tokens: list, position: int):
    if position >= len(tokens):
        raise LibertyError("the text ends inside a group")
    return tokens[position]


def _take(tokens: list, position: int):
    return _peek(tokens, position), position + 1


# CHECK BEFORE WRITING

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def check(text: str, name: str) -> None:
    """A Liberty that the lib step may write: every index rising as written, every number finite,
    and no delay or transition below zero."""
    try:
        library = parse(text)
    except LibertyError as error:
        raise LibertyError(f"the Liberty {name} would not read back: {error}") from None
    _check_group(library, name)


def _check_group(group: Group, where: str) -> None:
    where = f"{where}/{group.kind}({','.join(group.args)})"
    for attribute, value in group.attributes.items():
        try:
            number = float(value)
        except ValueError:
            continue
        if not math.isfinite(number):
            raise LibertyError(f"{where}: {attribute} is {value}")
    for index in ("index_1", "index_2", "index_3"):
        for arguments in group.complex.get(index, []):
            values = _numbers(arguments, f"{where}: {index}")
            if any(b <= a for a, b in zip(values, values[1:])):
                raise LibertyError(f"{where}: {index} ({', '.join(arguments)}) does not rise")
    for arguments in group.complex.get("values", []):
        values = _numbers(arguments, f"{where}: values")
        if group.kind in TIMING_TABLES and any(value < 0 for value in values):
            raise LibertyError(f"{where}: a value is below zero ({min(values):g} ns)")
    for child in group.groups:
        _check_group(child, where)


def _numbers(arguments: list, where: str) -> list:
    values = []
    for argument in arguments:
        for item in argument.split(","):
            try:
                number = float(item)
            except ValueError:
                raise LibertyError(f"{where}: {item.strip()!r} is not a number") from None
            if not math.isfinite(number):
                raise LibertyError(f"{where}: {item.strip()} is not a finite number")
            values.append(number)
    return values


# TABLES

@dataclass(frozen=True)
class Table:
    index_1: tuple  # input transition, ns
    index_2: tuple  # load, pF
    values: tuple  # values[i][j] at index_1[i], index_2[j]

    def at(self, transition: float, load: float) -> float:
        return interpolate(self, transition, load)


def table(group: Group) -> Table:
    def numbers(text: str) -> tuple:
        try:
            found = tuple(float(item) for item in text.split(","))
        except ValueError:
            raise LibertyError(f"{group.kind}: {text!r} is not a list of numbers") from None
        if not all(math.isfinite(number) for number in found):
            raise LibertyError(f"{group.kind}: {text!r} holds a number that is not finite")
        return found

    try:
        index_1 = numbers(group.complex["index_1"][0][0])
        index_2 = numbers(group.complex["index_2"][0][0])
        rows = tuple(numbers(row) for row in group.complex["values"][0])
    except (KeyError, IndexError):
        raise LibertyError(f"{group.kind} lacks index_1, index_2 or values") from None
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"{group.kind}: values are not {len(index_1)} rows of {len(index_2)}")
    for index in (index_1, index_2):
        if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
            raise LibertyError(f"{group.kind}: an index is not at least two values in rising order")
    return Table(index_1, index_2, rows)


def _bracket(index: tuple, value: float) -> int:
    """Lower of the two index points that bound value, the end pair outside the range."""
    return min(max(bisect_right(index, value) - 1, 0), len(index) - 2)


def interpolate(found: Table, transition: float, load: float) -> float:
    """Bilinear interpolation, and linear extrapolation past the table's ends, as timers read a table."""
    i, j = _bracket(found.index_1, transition), _bracket(found.index_2, load)
    x1, x2 = found.index_1[i], found.index_1[i + 1]
    y1, y2 = found.index_2[j], found.index_2[j + 1]
    u, v = (transition - x1) / (x2 - x1), (load - y1) / (y2 - y1)
    q11, q12 = found.values[i][j], found.values[i][j + 1]
    q21, q22 = found.values[i + 1][j], found.values[i + 1][j + 1]
    return (1 - u) * (1 - v) * q11 + (1 - u) * v * q12 + u * (1 - v) * q21 + u * v * q22


def arc_tables(library: Group, cell: str, output: str, related: str, when: str = "") -> dict:
    """The four delay and transition tables of one arc, by kind; when "" is the unconditioned arc."""
    pin = library.one("cell", cell).one("pin", output)
    matches = [timing for timing in pin.find("timing")
               if timing.attributes.get("related_pin") == related and timing.attributes.get("when", "") == when]
    if len(matches) != 1:
        raise LibertyError(f"{cell} has {len(matches)} arcs {related} to {output}"
                           f"{' when ' + when if when else ' without a condition'}, not one")
    return {kind: table(matches[0].one(kind)) for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}


def read(path: Path) -> Group:
    try:
        return parse(Path(path).read_text())
    except OSError as error:
        raise LibertyError(f"cannot read {path} ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path} is not UTF-8 text ({error.reason} at byte {error.start})") from None
