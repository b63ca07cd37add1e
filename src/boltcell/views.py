from __future__ import annotations

import os
import re
from pathlib import Path


class ViewError(ValueError):
    pass


# FILES OF A CELL

def paths(out: Path, cell: str) -> dict:
    """Every view of one cell under the build folder, by kind."""
    out = Path(out)
    return {
        "tcl": out / "mag" / f"{cell}.tcl",
        "spice": out / "spice" / f"{cell}.spice",
        "gds": out / "gds" / f"{cell}.gds",
        "lef": out / "lef" / f"{cell}.lef",
    }


def derived(out: Path, cell: str) -> list:
    """Views made from the layout of cell: its extracted netlist and Verilog model, and every
    Liberty of the build that holds the cell beside the others."""
    out = Path(out)
    return [out / "extracted" / f"{cell}.spice", out / "verilog" / f"{cell}.v", *holding(out / "lib", cell)]


def holding(folder: Path, cell: str) -> list:
    """Liberty files in folder that hold a cell group of this name. A file that cannot be read
    holds none, so another library's Liberty in the folder is never taken."""
    group = re.compile(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', re.MULTILINE)
    found = []
    for path in sorted(Path(folder).glob("*.lib")):
        try:
            text = path.read_text(errors="replace")
        except OSError:
            continue
        if group.search(text):
            found.append(path)
    return found


def remove(out: Path, cell: str) -> None:
    """Remove every view of cell, the views made from them and their partial files, then raise
    the first error met, if any."""
    failed = None
    for path in [*paths(out, cell).values(), *derived(out, cell)]:
        for each in (path, temporary(path)):
            try:
                each.unlink(missing_ok=True)
            except OSError as error:
                failed = failed or error
    if failed:
        raise failed


def temporary(path: Path) -> Path:
    return path.with_name(f".{path.name}.partial")


def stage(path: Path, content: str | bytes) -> Path:
    """Write content beside path under a temporary name; commit() renames it into place."""
    path.parent.mkdir(parents=True, exist_ok=True)
    staged = temporary(path)
    if isinstance(content, bytes):
        staged.write_bytes(content)
    else:
        staged.write_text(content)
    return staged


def commit(path: Path) -> None:
    os.replace(temporary(path), path)


# MAGIC SCRIPT

def end_line(cell: str) -> str:
    """Last line of every generated Magic script, which Magic echoes when it gets there."""
    return f'puts stdout "boltcell: end of {cell}"'


def end_marker(cell: str) -> str:
    return f"boltcell: end of {cell}"


def check_script(text: str, cell: str) -> int:
    """Width in nm of a complete Magic script of cell, taken from its FIXED_BBOX."""
    lines = text.rstrip("\n").split("\n")
    if lines[-1] != end_line(cell):
        raise ViewError(f"the Magic script of {cell} does not end in its end line, so it is cut short or not ours")
    boxes = [line for line in lines if line.startswith("property FIXED_BBOX ")]
    if len(boxes) != 1:
        raise ViewError(f"the Magic script of {cell} has {len(boxes)} FIXED_BBOX lines, not one")
    match = re.fullmatch(r'property FIXED_BBOX "0 0 ([0-9]+\.[0-9]{3}) ([0-9]+\.[0-9]{3})"', boxes[0])
    if not match:
        raise ViewError(f"the Magic script of {cell} has a FIXED_BBOX that does not start at 0 0: {boxes[0]}")
    return _nanometres(match.group(1))


# DEVICES
# The script names the gate and both devices of every column, so that the gds step can
# match the schematic to it before Magic runs.

DEVICES = "# DEVICES"
_DEVICE = re.compile(r"# gate (\S+) nmos (\S+) pmos (\S+)\Z")


def device_line(gate: str, nmos: str, pmos: str) -> str:
    return f"# gate {gate} nmos {nmos} pmos {pmos}"


def script_devices(text: str, cell: str) -> dict:
    """Gate of every device that the Magic script of cell places, by device id, in column order."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line == DEVICES]
    if len(heads) != 1:
        raise ViewError(f"the Magic script of {cell} has {len(heads)} DEVICES sections, not one")
    gates = {}
    for line in lines[heads[0] + 1:]:
        if not line.strip():
            break
        match = _DEVICE.fullmatch(line)
        if not match:
            raise ViewError(f"the Magic script of {cell} has a line in its DEVICES section that is not read: {line!r}")
        gate, nmos, pmos = match.groups()
        for device in (nmos, pmos):
            if device in gates:
                raise ViewError(f"the Magic script of {cell} places device {device} twice")
            gates[device] = gate
    if not gates:
        raise ViewError(f"the Magic script of {cell} names no device in its DEVICES section")
    return gates


# SCHEMATIC

def subckt_ports(text: str, cell: str) -> list:
    heads = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    if len(heads) != 1 or len(heads[0]) < 2 or heads[0][1] != cell:
        raise ViewError(f"the schematic of {cell} does not hold exactly one .subckt {cell}")
    return heads[0][2:]


def schematic_devices(text: str, cell: str) -> dict:
    """Gate of every device of the schematic of cell, by device id; its last line must be its .ends."""
    lines = [line.strip() for line in text.splitlines()]
    while lines and not lines[-1]:
        lines.pop()
    end = lines[-1].split() if lines else []
    if not end or end[0].lower() != ".ends" or end[1:] not in ([], [cell]):
        raise ViewError(f"the schematic of {cell} does not end in .ends, so it is cut short or not ours")
    subckt_ports(text, cell)
    head = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt"))
    gates = {}
    for index, line in enumerate(lines[:-1]):
        if index == head or not line or line.startswith("*"):
            continue
        fields = line.split()
        if index < head or line[0] not in "Xx" or len(fields) < 6 or len(fields[0]) < 2:
            raise ViewError(f"the schematic of {cell} has a line that is not read: {line!r}")
        device = fields[0][1:]
        if device in gates:
            raise ViewError(f"the schematic of {cell} has device {device} twice")
        gates[device] = fields[2]
    return gates


def check_devices(script: dict, schematic: dict, cell: str) -> None:
    """The schematic must hold exactly the devices of the Magic script, each on its gate."""
    for device, gate in script.items():
        if device not in schematic:
            raise ViewError(f"the schematic of {cell} lacks device {device} of the Magic script")
        if schematic[device] != gate:
            raise ViewError(f"the schematic of {cell} has device {device} on gate {schematic[device]}, "
                            f"not on {gate} as in the Magic script")
    extra = [device for device in schematic if device not in script]
    if extra:
        raise ViewError(f"the schematic of {cell} has device {extra[0]}, which the Magic script does not place")


# LEF

_SIZE = re.compile(r"SIZE ([0-9.]+) BY ([0-9.]+) ;")


def _macro(text: str, cell: str) -> str:
    macro = re.search(rf"^MACRO {re.escape(cell)}\n(.*?)^END {re.escape(cell)}\n", text, re.M | re.S)
    if not macro:
        raise ViewError(f"the LEF of {cell} has no complete MACRO {cell}")
    return macro.group(1)


def lef_size(text: str, cell: str) -> tuple:
    """Width and height in nm of the one SIZE of a cell's MACRO."""
    sizes = _SIZE.findall(_macro(text, cell))
    if len(sizes) != 1:
        raise ViewError(f"the LEF of {cell} has {len(sizes)} SIZE statements, not one")
    return tuple(_nanometres(value) for value in sizes[0])


def check_lef(text: str, cell: str, ports: list, width: int, height: int, site: str) -> None:
    """Magic's LEF of one cell must place it on the site with its full size, symmetry and every port."""
    body = _macro(text, cell)
    statements = {line.strip() for line in body.splitlines()}
    for wanted in ("CLASS CORE ;", f"SITE {site} ;", "SYMMETRY X Y ;", "ORIGIN 0.000 0.000 ;"):
        if wanted not in statements:
            raise ViewError(f"the LEF of {cell} lacks '{wanted}'")

    drawn = lef_size(text, cell)
    if drawn != (width, height):
        raise ViewError(f"the LEF of {cell} has SIZE {drawn[0] / 1000:.3f} BY {drawn[1] / 1000:.3f}, "
                        f"not {width / 1000:.3f} BY {height / 1000:.3f}")

    pins = dict(re.findall(r"^  PIN (\S+)\n(.*?)^  END \1\n", body, re.M | re.S))
    missing = [port for port in ports if port not in pins]
    if missing:
        raise ViewError(f"the LEF of {cell} has no pin {missing[0]}")
    extra = sorted(set(pins) - set(ports))
    if extra:
        raise ViewError(f"the LEF of {cell} has a pin {extra[0]} that the schematic does not")
    for name in ports:
        if not re.search(r"^\s+LAYER Metal1 ;\n\s+RECT ", pins[name], re.M):
            raise ViewError(f"the LEF of {cell} has no Metal1 shape on pin {name}")


# PIN ACCESS
# A block router reaches a pin at the points of its track grid, so every signal pin must
# hold at least two of them on Metal1, clear of the cell's sides.

_PORT_LINE = re.compile(r"LAYER (\S+) ;|RECT (-?[0-9.]+) (-?[0-9.]+) (-?[0-9.]+) (-?[0-9.]+) ;")


def pin_rects(text: str, cell: str, pin: str) -> list:
    """Metal1 rectangles of one pin of cell in its LEF, in nm; any other line of a PORT fails."""
    found = re.search(rf"^  PIN {re.escape(pin)}\n(.*?)^  END {re.escape(pin)}\n", _macro(text, cell), re.M | re.S)
    if not found:
        raise ViewError(f"the LEF of {cell} has no pin {pin}")
    rects = []
    for port in re.findall(r"^\s+PORT\n(.*?)^\s+END\n", found.group(1), re.M | re.S):
        layer = None
        for line in port.splitlines():
            match = _PORT_LINE.fullmatch(line.strip())
            if not match:
                raise ViewError(f"the LEF of {cell} has a line in pin {pin} that is not read: {line.strip()!r}")
            if match.group(1):
                layer = match.group(1)
            elif layer is None:
                raise ViewError(f"the LEF of {cell} has a RECT of pin {pin} before any LAYER")
            elif layer == "Metal1":
                rects.append(tuple(_nanometres(value) for value in match.groups()[1:]))
    return rects


def track_points(rects: list, width: int, height: int, pitch_x: int, pitch_y: int, margin: int) -> list:
    """Points of the track grid inside any of rects, edges included, at least margin from both sides."""
    points = set()
    for x1, y1, x2, y2 in rects:
        for x in range(-(-max(x1, margin) // pitch_x) * pitch_x, min(x2, width - margin) + 1, pitch_x):
            for y in range(-(-max(y1, 0) // pitch_y) * pitch_y, min(y2, height) + 1, pitch_y):
                points.add((x, y))
    return sorted(points)


def check_pin_access(text: str, cell: str, pins: list, width: int, height: int,
                     pitch_x: int, pitch_y: int, margin: int, least: int = 2) -> None:
    for pin in pins:
        points = track_points(pin_rects(text, cell, pin), width, height, pitch_x, pitch_y, margin)
        if len(points) < least:
            raise ViewError(f"pin {pin} of {cell} holds {len(points)} track points on Metal1 "
                            f"at least {margin / 1000:.2f} um from the sides, fewer than {least}")


def _nanometres(text: str) -> int:
    return round(float(text) * 1000)
