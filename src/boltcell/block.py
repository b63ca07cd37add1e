from __future__ import annotations

import fnmatch
import math
import re

NORTH = ("R0", "MY")  # orientations in a row of north orientation
SOUTH = ("MX", "R180")  # and in a flipped row
SUPPLIES = ("VDD", "VSS")
_DECIMAL = r"[0-9]+(?:\.[0-9]+)?"  # ASCII digits only, because float() also takes nan, inf, 1_0 and other scripts
_AREA = re.compile(rf"(die|core|cell)_area_um2 ({_DECIMAL})\Z")
_INSTANCE = re.compile(r"instance (\S+) (\S+) (R0|R90|R180|R270|MX|MY|MXR90|MYR90) (\S+) (\S+)\Z")
_CORNER = re.compile(rf"(\w+) setup_ns (-?{_DECIMAL}) hold_ns (-?{_DECIMAL})\Z")


class BlockError(ValueError):
    pass


def _finite(text: str, line: str) -> float:
    # float() reads a decimal above 1.8e308 as inf
    value = float(text)
    if not math.isfinite(value):
        raise BlockError(f"a number is out of range: {line!r}")
    return value


def read_report(text: str) -> dict:
    """Areas and bolt instances from the lines of block/report.tcl; other lines are the tool's own."""
    areas, instances, names = {}, [], set()
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(("die_area_um2", "core_area_um2", "cell_area_um2")):
            match = _AREA.match(line)
            if not match:
                raise BlockError(f"an area line is not read: {line!r}")
            if match.group(1) in areas:
                raise BlockError(f"the block report gives the {match.group(1)} area twice")
            areas[match.group(1)] = _finite(match.group(2), line)
        elif line.startswith("instance"):
            match = _INSTANCE.match(line)
            if not match:
                raise BlockError(f"an instance line is not read: {line!r}")
            if match.group(1) in names:
                raise BlockError(f"the block report lists instance {match.group(1)} twice")
            names.add(match.group(1))
            instances.append(match.groups())
    missing = [kind for kind in ("die", "core", "cell") if kind not in areas]
    if missing:
        raise BlockError(f"the block report has no {missing[0]} area")
    return {"areas": areas, "instances": instances}


def check_instances(instances: list, cells: list) -> dict:
    """Every bolt cell placed in rows of both orientations with both supplies joined; counts by cell."""
    counts = {cell: {"north": 0, "south": 0} for cell in cells}
    for name, master, orient, *supplies in instances:
        if master not in counts:
            raise BlockError(f"instance {name} is a {master}, which is not a cell of the library")
        for pin, net in zip(SUPPLIES, supplies):
            if net != pin:
                raise BlockError(f"instance {name} has {pin} on {'no net' if net == '-' else net}")
        if orient in NORTH:
            counts[master]["north"] += 1
        elif orient in SOUTH:
            counts[master]["south"] += 1
        else:
            raise BlockError(f"instance {name} is placed {orient}, in no row orientation")
    for cell, count in counts.items():
        for row in ("north", "south"):
            if count[row] == 0:
                raise BlockError(f"{cell} has no instance in a {row} row")
    return counts


def read_slack(text: str, corners: list) -> dict:
    """Worst setup and hold slack in ns of each corner from the lines of block/sta.tcl; all must be met."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if line.split(" ", 1)[0] in corners and "setup_ns" in line:
            match = _CORNER.match(line)
            if not match:
                raise BlockError(f"a slack line is not read: {line!r}")
            if match.group(1) in found:
                raise BlockError(f"OpenSTA gave slack for the {match.group(1)} corner twice")
            found[match.group(1)] = (_finite(match.group(2), line), _finite(match.group(3), line))
    for corner in corners:
        if corner not in found:
            raise BlockError(f"OpenSTA gave no slack for the {corner} corner")
        for kind, slack in zip(("setup", "hold"), found[corner]):
            # A slack printed as -0.000 lies less than 0.5 ps below zero, and it is still unmet.
            if math.copysign(1.0, slack) < 0:
                raise BlockError(f"{kind} slack at the {corner} corner is {slack:.3f} ns")
    return found


# SYNTHESISED NETLIST
_MODULE = re.compile(r"module\s+(\\\S+|[A-Za-z_][\w$]*)\s*[(;]")
_CELL_INSTANCE = re.compile(r"(\w+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(\Z")


def read_netlist(text: str, cells: list) -> dict:
    """Module name and instances of the given cells (instance name to cell) of a one-module netlist from Yosys."""
    modules, ends, instances = [], 0, {}
    for line in text.splitlines():
        line = line.strip()
        first = line.split(maxsplit=1)[0] if line else ""
        if first == "module":
            match = _MODULE.match(line)
            if not match:
                raise BlockError(f"a module line is not read: {line!r}")
            modules.append(match.group(1).lstrip("\\"))
        elif first == "endmodule":
            ends += 1
        elif first in cells:
            match = _CELL_INSTANCE.match(line)
            if not match:
                raise BlockError(f"an instance line is not read: {line!r}")
            name = match.group(2).lstrip("\\")
            if name in instances:
                raise BlockError(f"instance {name} is declared twice")
            instances[name] = first
    if len(modules) != 1 or ends != 1:
        raise BlockError(f"the netlist has {len(modules)} module and {ends} endmodule lines, not one of each")
    return {"module": modules[0], "instances": instances}


def _some(items: list) -> str:
    shown = [f"{cell} {name}" for name, cell in items[:3]]
    if len(items) > 3:
        return f"{', '.join(shown)} and {len(items) - 3} more"
    return ", ".join(shown)


def compare_netlists(rtl: dict, netlist: dict, cells: list) -> dict:
    """Counts by cell when the netlist holds exactly the RTL's instances of the cells, by name and cell."""
    if netlist["module"] != rtl["module"]:
        raise BlockError(f"the netlist is of module {netlist['module']}, the RTL of {rtl['module']}")
    if not rtl["instances"]:
        raise BlockError(f"the RTL of {rtl['module']} instantiates none of {', '.join(cells)}")
    extra = sorted(set(netlist["instances"].items()) - set(rtl["instances"].items()))
    missing = sorted(set(rtl["instances"].items()) - set(netlist["instances"].items()))
    problems = []
    if extra:
        problems.append(f"has {_some(extra)}, which the RTL does not instantiate")
    if missing:
        problems.append(f"lacks {_some(missing)}, which the RTL instantiates")
    if problems:
        raise BlockError(f"the synthesised netlist {' and '.join(problems)}")
    masters = list(netlist["instances"].values())
    return {cell: masters.count(cell) for cell in cells}


def read_abc_dont_use(text: str) -> list:
    """The -dont_use patterns of the one abc command with a Liberty that ORFS's synthesis logged."""
    commands = [line.split() for line in text.splitlines() if line.startswith("abc ") and " -liberty " in line]
    if len(commands) != 1:
        raise BlockError(f"the synthesis log has {len(commands)} abc commands with a Liberty, not one")
    words = commands[0]
    patterns = []
    for index, word in enumerate(words):
        if word == "-dont_use":
            if index + 1 == len(words):
                raise BlockError("the abc command ends in -dont_use")
            patterns.append(words[index + 1])
    return patterns


def check_kept_off(patterns: list, cells: list) -> None:
    """Every cell matches a -dont_use pattern of abc, which takes simple globs."""
    free = [cell for cell in cells if not any(fnmatch.fnmatchcase(cell, pattern) for pattern in patterns)]
    if free:
        raise BlockError(f"abc ran without -dont_use for {', '.join(free)}, so it could map logic onto them")


# BUFFERS OF THE RESIZER
_BUFFER_COUNT = re.compile(r"There are ([0-9]+) buffers ")
_WHOLE = re.compile(r"[0-9]+\Z")
_REAL = re.compile(rf"{_DECIMAL}(?:e[-+]?[0-9]+)?\Z")
_HOLD_CHOICE = re.compile(r"(\S+) is the buffer chosen for hold fixing\Z")
_TABLES = (("Buffer Report:", "buffers"), ("Filtered Buffer Report:", "filtered"))


def read_buffers(text: str) -> dict:
    """Both buffer tables (cell to footprint, None for N/A) and the hold choice of report_buffers -filtered."""
    lines = [line.strip() for line in text.splitlines()]
    report = {}
    for title, key in _TABLES:
        starts = [index for index, line in enumerate(lines) if line == title]
        if len(starts) != 1:
            raise BlockError(f"OpenROAD printed {len(starts)} '{title[:-1]}' sections, not one")
        report[key] = _buffer_table(lines, starts[0], title[:-1])
    choices = [match.group(1) for match in map(_HOLD_CHOICE.match, lines) if match]
    if len(choices) != 1:
        raise BlockError(f"OpenROAD printed {len(choices)} hold buffer choices, not one")
    if choices[0] == "-":
        raise BlockError("the resizer chose no buffer for hold fixing")
    report["hold"] = choices[0]
    return report


def _buffer_table(lines: list, start: int, title: str) -> dict:
    count = _BUFFER_COUNT.match(lines[start + 1]) if start + 1 < len(lines) else None
    if not count:
        raise BlockError(f"the {title} gives no count of buffers")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].endswith("Report:")), len(lines))
    headers = [index for index in range(start, end - 2) if lines[index].startswith("Cell ")]
    if not headers or not lines[headers[0] + 2].startswith("---"):
        raise BlockError(f"the {title} has no table")
    table = {}
    for line in lines[headers[0] + 3:end]:
        if not line:
            break
        fields = line.split()
        if (len(fields) != 7 or not all(_REAL.match(field) for field in fields[1:4])
                or not _WHOLE.match(fields[4])):
            raise BlockError(f"a row of the {title} is not read: {line!r}")
        for field in fields[1:4]:
            _finite(field, line)
        if fields[0] in table:
            raise BlockError(f"the {title} lists {fields[0]} twice")
        table[fields[0]] = None if fields[5] == "N/A" else fields[5]
    # compared as text, because int() refuses more than 4300 digits
    if str(len(table)) != count.group(1):
        raise BlockError(f"the {title} lists {len(table)} buffers where it counts {count.group(1)}")
    return table


def check_buffers(report: dict, buffers: list, others: list) -> dict:
    """Footprints of the cells that both tables must list as buffers; the others must be in neither."""
    for cell in buffers:
        for key, title in (("buffers", "buffer report"), ("filtered", "filtered buffer report")):
            if cell not in report[key]:
                raise BlockError(f"{cell} is not in the resizer's {title}")
    for cell in others:
        if cell in report["buffers"] or cell in report["filtered"]:
            raise BlockError(f"{cell} is listed as a buffer")
    return {cell: report["buffers"][cell] for cell in buffers}
