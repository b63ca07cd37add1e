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


def remove(out: Path, cell: str) -> None:
    for path in paths(out, cell).values():
        path.unlink(missing_ok=True)
        _temporary(path).unlink(missing_ok=True)


def _temporary(path: Path) -> Path:
    return path.with_name(f".{path.name}.partial")


def stage(path: Path, content: str | bytes) -> Path:
    """Write content beside path under a temporary name; commit() renames it into place."""
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = _temporary(path)
    if isinstance(content, bytes):
        temporary.write_bytes(content)
    else:
        temporary.write_text(content)
    return temporary


def commit(path: Path) -> None:
    os.replace(_temporary(path), path)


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


# SCHEMATIC

def subckt_ports(text: str, cell: str) -> list:
    heads = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    if len(heads) != 1 or len(heads[0]) < 2 or heads[0][1] != cell:
        raise ViewError(f"the schematic of {cell} does not hold exactly one .subckt {cell}")
    return heads[0][2:]


# LEF

_SIZE = re.compile(r"SIZE ([0-9.]+) BY ([0-9.]+) ;")


def check_lef(text: str, cell: str, ports: list, width: int, height: int, site: str) -> None:
    """Magic's LEF of one cell must place it on the site with its full size, symmetry and every port."""
    macro = re.search(rf"^MACRO {re.escape(cell)}\n(.*?)^END {re.escape(cell)}\n", text, re.M | re.S)
    if not macro:
        raise ViewError(f"the LEF of {cell} has no complete MACRO {cell}")
    body = macro.group(1)
    statements = {line.strip() for line in body.splitlines()}
    for wanted in ("CLASS CORE ;", f"SITE {site} ;", "SYMMETRY X Y ;", "ORIGIN 0.000 0.000 ;"):
        if wanted not in statements:
            raise ViewError(f"the LEF of {cell} lacks '{wanted}'")

    sizes = _SIZE.findall(body)
    if len(sizes) != 1:
        raise ViewError(f"the LEF of {cell} has {len(sizes)} SIZE statements, not one")
    drawn = tuple(_nanometres(value) for value in sizes[0])
    if drawn != (width, height):
        raise ViewError(f"the LEF of {cell} has SIZE {sizes[0][0]} BY {sizes[0][1]}, "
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


def _nanometres(text: str) -> int:
    return round(float(text) * 1000)
