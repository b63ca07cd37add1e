from __future__ import annotations

import re

NORTH = ("R0", "MY")  # orientations in a row of north orientation
SOUTH = ("MX", "R180")  # and in a flipped row
SUPPLIES = ("VDD", "VSS")
_AREA = re.compile(r"(die|core|cell)_area_um2 ([0-9.]+)\Z")
_INSTANCE = re.compile(r"instance (\S+) (\S+) (R0|R90|R180|R270|MX|MY|MXR90|MYR90) (\S+) (\S+)\Z")
_CORNER = re.compile(r"(\w+) setup_ns (-?[0-9.]+) hold_ns (-?[0-9.]+)\Z")


class BlockError(ValueError):
    pass


def read_report(text: str) -> dict:
    """Areas and bolt instances from the lines of block/report.tcl; other lines are the tool's own."""
    areas, instances = {}, []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(("die_area_um2", "core_area_um2", "cell_area_um2")):
            match = _AREA.match(line)
            if not match:
                raise BlockError(f"an area line is not read: {line!r}")
            areas[match.group(1)] = float(match.group(2))
        elif line.startswith("instance"):
            match = _INSTANCE.match(line)
            if not match:
                raise BlockError(f"an instance line is not read: {line!r}")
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
            found[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    for corner in corners:
        if corner not in found:
            raise BlockError(f"OpenSTA gave no slack for the {corner} corner")
        for kind, slack in zip(("setup", "hold"), found[corner]):
            if slack < 0:
                raise BlockError(f"{kind} slack at the {corner} corner is {slack:.3f} ns")
    return found
