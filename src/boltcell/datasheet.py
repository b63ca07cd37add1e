from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import characterise, liberty, views

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
KIT_CHAIN_CELLS = ("sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1",
                   "sg13g2_dlygate4sd3_1")
KIT_DLYGATES = KIT_CHAIN_CELLS[2:]
KIT_BUFFER = "sg13g2_buf_1"
KIT_MUX = "sg13g2_mux2_1"
LONGEST_CHAIN = 4  # kit cells in series
KIT_INPUT = "A"  # input pin of the kit's buffers and dlygate cells

# Layers of the picture, with the kit's names and the colours of its KLayout layer table
LAYERS = (("NWell", 31, 0, "#268c6b"), ("pSD", 14, 0, "#00cc66"), ("Activ", 1, 0, "#00ff00"),
          ("GatPoly", 5, 0, "#bf4026"), ("Cont", 6, 0, "#00ffff"), ("Metal1", 8, 0, "#39bfff"))


class DatasheetError(ValueError):
    pass


# FIGURES OF ONE ARC

@dataclass(frozen=True)
class Arc:
    """Delays and transitions in ns and internal energies in pJ of one arc at one point."""
    rise: float
    fall: float
    rise_transition: float
    fall_transition: float
    rise_energy: float | None = None
    fall_energy: float | None = None

    @property
    def shorter(self) -> float:
        return min(self.rise, self.fall)


def arc(library: liberty.Group, cell: str, output: str, related: str, when: str, transition: float,
        load: float) -> Arc:
    """The arc's tables read at one point, as a timer reads them."""
    try:
        tables = liberty.arc_tables(library, cell, output, related, when)
    except liberty.LibertyError as error:
        raise DatasheetError(str(error)) from None
    read = {kind: table.at(transition, load) for kind, table in tables.items()}
    energies = _energies(library, cell, output, related, when, transition, load)
    found = Arc(read["cell_rise"], read["cell_fall"], read["rise_transition"], read["fall_transition"], *energies)
    for name, value in (("cell_rise", found.rise), ("cell_fall", found.fall)):
        if not math.isfinite(value) or value < 0:
            raise DatasheetError(f"{cell}: {name} of {related} to {output} reads {value} ns")
    return found


def _energies(library, cell, output, related, when, transition, load) -> tuple:
    pin = library.one("cell", cell).one("pin", output)
    groups = [group for group in pin.find("internal_power")
              if group.attributes.get("related_pin") == related and group.attributes.get("when", "") == when]
    if len(groups) != 1:
        return None, None
    return tuple(liberty.table(groups[0].one(kind)).at(transition, load) for kind in ("rise_power", "fall_power"))


def input_capacitance(library: liberty.Group, cell: str, pin: str) -> tuple:
    """Rise and fall capacitance of an input pin, pF."""
    try:
        group = library.one("cell", cell).one("pin", pin)
        return float(group.attributes["rise_capacitance"]), float(group.attributes["fall_capacitance"])
    except (liberty.LibertyError, KeyError, ValueError) as error:
        raise DatasheetError(f"{cell}: pin {pin} has no rise and fall capacitance ({error})") from None


def area(library: liberty.Group, cell: str) -> float:
    try:
        value = float(library.one("cell", cell).attributes["area"])
    except (liberty.LibertyError, KeyError, ValueError) as error:
        raise DatasheetError(f"{cell} has no area in its Liberty ({error})") from None
    if not value > 0:
        raise DatasheetError(f"{cell} has an area of {value} um2")
    return value


# KIT CHAINS

@dataclass(frozen=True)
class Chain:
    cells: tuple
    area: float  # um2
    rise: float  # ns
    fall: float

    @property
    def shorter(self) -> float:
        return min(self.rise, self.fall)

    @property
    def text(self) -> str:
        return " + ".join(cell.removeprefix("sg13g2_") for cell in self.cells)


def chain(kit: liberty.Group, cells: tuple, transition: float, load: float, read=None) -> Chain:
    """A chain of the kit's non-inverting cells from its Liberty: each stage read at the output
    transition of the one before, loaded by the next one's input, the last by load."""
    read = read or _Reader(kit)
    rise = fall = 0.0
    rise_in = fall_in = transition
    for index, cell in enumerate(cells):
        if index + 1 < len(cells):
            rise_load, fall_load = read.capacitance(cells[index + 1])
        else:
            rise_load = fall_load = load
        rising = read.arc(cell, rise_in, rise_load)
        falling = read.arc(cell, fall_in, fall_load)
        rise += rising.rise
        fall += falling.fall
        rise_in, fall_in = rising.rise_transition, falling.fall_transition
    return Chain(tuple(cells), sum(read.area(cell) for cell in cells), rise, fall)


class _Reader:
    """The kit's figures that a set of chains reads again and again, each read once."""

    def __init__(self, kit: liberty.Group):
        self.kit, self.tables, self.capacitances, self.areas = kit, {}, {}, {}

    def arc(self, cell: str, transition: float, load: float) -> Arc:
        if cell not in self.tables:
            try:
                self.tables[cell] = liberty.arc_tables(self.kit, cell, "X", KIT_INPUT)
            except liberty.LibertyError as error:
                raise DatasheetError(str(error)) from None
        tables = self.tables[cell]
        return Arc(*(tables[kind].at(transition, load)
                     for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")))

    def capacitance(self, cell: str) -> tuple:
        if cell not in self.capacitances:
            self.capacitances[cell] = input_capacitance(self.kit, cell, KIT_INPUT)
        return self.capacitances[cell]

    def area(self, cell: str) -> float:
        if cell not in self.areas:
            self.areas[cell] = area(self.kit, cell)
        return self.areas[cell]


def chains(kit: liberty.Group, transition: float, load: float, cells=KIT_CHAIN_CELLS,
           longest: int = LONGEST_CHAIN) -> list:
    """Every chain of up to longest of cells, in every order."""
    read = _Reader(kit)
    return [chain(kit, order, transition, load, read)
            for length in range(1, longest + 1) for order in itertools.product(cells, repeat=length)]


def least_chain(candidates: list, delay: float) -> Chain | None:
    """The chain of least area whose shorter edge is at least delay; of equal areas, the slower,
    then the first given. None when no chain reaches delay."""
    reaching = [item for item in candidates if item.shorter >= delay]
    if not reaching:
        return None
    return min(reaching, key=lambda item: (item.area, -item.shorter, candidates.index(item)))


def nearest(delay: float, kit_delays: dict) -> str:
    """The kit cell whose delay lies nearest delay; of two as near, the first given."""
    if not kit_delays:
        raise DatasheetError("no kit cell to compare with")
    names = list(kit_delays)
    return min(names, key=lambda name: (abs(kit_delays[name] - delay), names.index(name)))


@dataclass(frozen=True)
class HoldArea:
    ratio: float | None  # None when no chain reaches the cell's delay
    chain: Chain | None
    bound: float  # the ratio is under this when chain is None

    @property
    def text(self) -> str:
        if self.chain is None:
            return f"under {self.bound:.2f}, no chain of up to {LONGEST_CHAIN} reaches the cell"
        return f"{self.ratio:.2f}"


def hold_area(cell_area: float, delay: float, candidates: list) -> HoldArea:
    """The cell's area over the least area of a kit chain whose shorter edge is at least delay."""
    if not candidates:
        raise DatasheetError("no kit chain to compare with")
    found = least_chain(candidates, delay)
    if found is None:
        return HoldArea(None, None, cell_area / max(item.area for item in candidates))
    return HoldArea(cell_area / found.area, found, 0.0)


# A CELL AT THREE CORNERS

@dataclass
class Corner:
    name: str
    codes: dict  # side state text ("" for a cell without one) to Arc
    worst: Arc  # the unconditioned arc, the slower code of a PDLY cell
    leakage: float  # pW, the mean over states
    leakages: dict  # when to pW
    per_area: float  # ps/um2 on the worst arc's shorter edge
    kit: dict  # kit cell to (shorter edge in ns, ps/um2)
    hold: HoldArea
    fastest_hold: HoldArea | None = None
    mux: tuple | None = None  # (mux delay in ns, chain, area of the kit's way) of a PDLY cell


@dataclass
class Sheet:
    cell: object
    area: float  # um2
    width: float  # um
    height: float
    sites: int
    pins: list  # (name, direction, rise pF, fall pF) at typ
    corners: list = field(default_factory=list)
    nearest: str = ""
    sources: dict = field(default_factory=dict)


def figures(cell, libraries: dict, kits: dict, lef_text: str, setting, site: float) -> Sheet:
    """Every figure of the datasheet; libraries and kits map corner names to parsed Liberty."""
    missing = [name for name in CORNERS if name not in libraries or name not in kits]
    if missing:
        raise DatasheetError(f"no Liberty of ours and the kit's at the corner {missing[0]}")
    try:
        width, height = (value / 1000 for value in views.lef_size(lef_text, cell.name))
    except views.ViewError as error:
        raise DatasheetError(str(error)) from None
    cell_area = width * height
    units = characterise.drive_units(cell)
    transition, load = setting.reference_transition, setting.reference_load * units
    output, _ = characterise.function(cell)
    arcs = characterise.arcs(cell)
    if len(arcs) < 1:
        raise DatasheetError(f"{cell.name} has no timing arc")
    main = next((item for item in arcs if item.related == cell.inputs[0]), arcs[0])

    typical = libraries[CORNERS[0]]
    pins = [(output, "output", None, None)]
    for pin in cell.inputs:
        rise, fall = input_capacitance(typical, cell.name, pin)
        pins.append((pin, "input", rise, fall))
    sheet = Sheet(cell, cell_area, width, height, round(width / site), pins)

    for name in CORNERS:
        ours, kit = libraries[name], kits[name]
        codes = {characterise.when(state): arc(ours, cell.name, output, main.related, characterise.when(state),
                                               transition, load) for state in main.states}
        worst = codes[""] if "" in codes else arc(ours, cell.name, output, main.related, "", transition, load)
        try:
            group = ours.one("cell", cell.name)
            leakage = float(group.attributes["cell_leakage_power"])
            leakages = {entry.attributes.get("when", ""): float(entry.attributes["value"])
                        for entry in group.find("leakage_power")}
        except (liberty.LibertyError, KeyError, ValueError) as error:
            raise DatasheetError(f"{cell.name}: no leakage in the Liberty of {name} ({error})") from None
        kit_figures = {}
        for kit_cell in (*KIT_DLYGATES, KIT_BUFFER):
            delay = arc(kit, kit_cell, "X", KIT_INPUT, "", transition, load).shorter
            kit_figures[kit_cell] = (delay, 1000 * delay / area(kit, kit_cell))
        candidates = chains(kit, transition, load)
        corner = Corner(name, codes, worst, leakage, leakages, 1000 * worst.shorter / cell_area, kit_figures,
                        hold_area(cell_area, worst.shorter, candidates))
        if len(codes) > 1:
            fastest = min(codes.values(), key=lambda item: item.shorter)
            corner.fastest_hold = hold_area(cell_area, fastest.shorter, candidates)
            corner.mux = kit_mux(kit, worst.shorter, transition, load)
        sheet.corners.append(corner)

    typical_delays = {kit_cell: sheet.corners[0].kit[kit_cell][0] for kit_cell in KIT_DLYGATES}
    sheet.nearest = nearest(sheet.corners[0].worst.shorter, typical_delays)
    return sheet


def kit_mux(kit: liberty.Group, late: float, transition: float, load: float) -> tuple:
    """The kit's own way to select two delays: sg13g2_mux2_1, whose A1 input comes through the
    least chain that, with the mux's own delay from A1, reaches late. (mux delay, chain, area)"""
    mux_arc = arc(kit, KIT_MUX, "X", "A1", "", transition, load)
    rise_load, fall_load = input_capacitance(kit, KIT_MUX, "A1")
    candidates = chains(kit, transition, (rise_load + fall_load) / 2)
    shifted = [Chain(item.cells, item.area, item.rise + mux_arc.rise, item.fall + mux_arc.fall) for item in candidates]
    found = least_chain(shifted, late)
    mux_area = area(kit, KIT_MUX)
    return mux_arc.shorter, found, mux_area + (found.area if found else math.inf)


# MARKDOWN

def _ps(value: float) -> str:
    return f"{1000 * value:.1f}"


def _code_name(when: str) -> str:
    return {"": "", "S": "S = 1", "!S": "S = 0"}.get(when, when)


def markdown(sheet: Sheet, command: str, sources: list) -> str:
    cell = sheet.cell
    lines = [f"<!-- Generated by `{command}` from {', '.join(sources)}; do not edit. -->", "",
             f"# {cell.name}", ""]
    interval = f" Its shortest data interval is {cell.interval:g} ns." if cell.interval else ""
    lines += [f"{cell.function}, in {sheet.sites} sites of 0.48 um: {sheet.width:.2f} um by {sheet.height:.2f} um, "
              f"{sheet.area:.2f} um2.{interval} Figures are read from our Liberty and the kit's sg13g2_stdcell "
              f"Liberty at an input transition of 0.0966 ns and 5 fF a drive unit, as a timer reads them.", ""]

    lines += ["## Pins", "", "| pin | direction | rise capacitance at typ | fall capacitance at typ |", "|---|---|---|---|"]
    for name, direction, rise, fall in sheet.pins:
        if rise is None:
            lines.append(f"| {name} | {direction} | | |")
        else:
            lines.append(f"| {name} | {direction} | {1000 * rise:.3f} fF | {1000 * fall:.3f} fF |")

    header = "| figure | " + " | ".join(corner.name for corner in sheet.corners) + " |"
    rule = "|---|" + "---|" * len(sheet.corners)
    lines += ["", "## Timing and power", "", header, rule]
    codes = list(sheet.corners[0].codes)
    for when in codes:
        label = f", {_code_name(when)}" if when else ""
        for title, pick in (("rise delay", lambda item: _ps(item.rise)), ("fall delay", lambda item: _ps(item.fall)),
                            ("shorter edge", lambda item: _ps(item.shorter)),
                            ("rise transition", lambda item: _ps(item.rise_transition)),
                            ("fall transition", lambda item: _ps(item.fall_transition)),
                            ("energy of a rise at X", lambda item: f"{1000 * item.rise_energy:.2f}"),
                            ("energy of a fall at X", lambda item: f"{1000 * item.fall_energy:.2f}")):
            unit = "fJ" if title.startswith("energy") else "ps"
            lines.append(f"| {title}{label}, {unit} | " + " | ".join(pick(corner.codes[when]) for corner in sheet.corners)
                         + " |")
    lines.append("| leakage, mean of the states, pW | " + " | ".join(f"{corner.leakage:.1f}" for corner in sheet.corners)
                 + " |")
    for when in sheet.corners[0].leakages:
        lines.append(f"| leakage when {when}, pW | "
                     + " | ".join(f"{corner.leakages[when]:.1f}" for corner in sheet.corners) + " |")

    lines += ["", "## Delay per area", "",
              f"On the shorter edge{' of the slower code' if len(codes) > 1 else ''}, against {sheet.nearest}, the kit's "
              "dlygate cell nearest in delay at typ, and sg13g2_buf_1.", "", header, rule]
    lines.append(f"| {cell.name}, ps/um2 | " + " | ".join(f"{corner.per_area:.1f}" for corner in sheet.corners) + " |")
    for kit_cell in (sheet.nearest, KIT_BUFFER):
        lines.append(f"| {kit_cell}, ps/um2 | " + " | ".join(f"{corner.kit[kit_cell][1]:.1f}" for corner in sheet.corners)
                     + " |")
        lines.append(f"| {kit_cell}, shorter edge, ps | "
                     + " | ".join(_ps(corner.kit[kit_cell][0]) for corner in sheet.corners) + " |")

    lines += ["", "## Hold area", "",
              f"The cell's area over the least area of a chain of up to {LONGEST_CHAIN} of the kit's sg13g2_buf_1, buf_2, "
              "dlygate4sd1_1, sd2_1 and sd3_1, in any order, whose shorter-edge delay is at least the cell's. Chain "
              "delays are the kit's Liberty summed stage by stage, each stage at the transition of the one before and "
              "loaded by the next one's input, the last by 5 fF. The specification's hold_area bench simulates the "
              "chains instead.", "", header, rule]
    lines.append("| hold_area | " + " | ".join(corner.hold.text for corner in sheet.corners) + " |")
    lines.append("| kit chain | " + " | ".join(corner.hold.chain.text if corner.hold.chain else "" for corner in sheet.corners)
                 + " |")
    lines.append("| chain area, um2 | " + " | ".join(f"{corner.hold.chain.area:.2f}" if corner.hold.chain else ""
                                                    for corner in sheet.corners) + " |")
    lines.append("| chain shorter edge, ps | " + " | ".join(_ps(corner.hold.chain.shorter) if corner.hold.chain else ""
                                                           for corner in sheet.corners) + " |")
    if sheet.corners[0].fastest_hold is not None:
        lines.append("| hold_area of the faster code | " + " | ".join(corner.fastest_hold.text for corner in sheet.corners)
                     + " |")

    if sheet.corners[0].mux is not None:
        order = sorted((when for when in codes if when), key=lambda when: sheet.corners[0].codes[when].shorter)
        lines += ["", "## Tap select", "", header, rule]
        for when in order:
            lines.append(f"| shorter edge, {_code_name(when)}, ps | "
                         + " | ".join(_ps(corner.codes[when].shorter) for corner in sheet.corners) + " |")
        lines.append("| step, the smaller of the rise and fall steps, ps | "
                     + " | ".join(_ps(step(corner, order)) for corner in sheet.corners) + " |")
        lines += ["", f"A block team would otherwise draw {KIT_MUX} with its A1 input through a chain of the kit's cells "
                  "that, with the mux's own delay, reaches the late tap.", "", header, rule]
        lines.append(f"| {KIT_MUX} delay from A1, ps | " + " | ".join(_ps(corner.mux[0]) for corner in sheet.corners) + " |")
        lines.append("| chain | " + " | ".join(corner.mux[1].text if corner.mux[1] else "none of up to four"
                                              for corner in sheet.corners) + " |")
        lines.append("| area of the mux and chain, um2 | " + " | ".join(f"{corner.mux[2]:.2f}" for corner in sheet.corners)
                     + " |")
        lines.append(f"| {cell.name}'s area over it | " + " | ".join(f"{sheet.area / corner.mux[2]:.2f}"
                                                                     for corner in sheet.corners) + " |")
    return "\n".join(lines) + "\n"


def step(corner: Corner, order: list) -> float:
    """The smallest increase of delay from one code to the next, over both edges."""
    steps = []
    for early, late in zip(order, order[1:]):
        steps.append(min(corner.codes[late].rise - corner.codes[early].rise,
                         corner.codes[late].fall - corner.codes[early].fall))
    if not steps:
        raise DatasheetError("a step needs two codes")
    return min(steps)


# PDF

def pdf(sheet: Sheet, gds: Path, libraries: dict, setting, target: Path) -> None:
    """One page: the tables' main figures, the layout drawn from the GDS and delay against load."""
    from matplotlib import pyplot
    from matplotlib.backends.backend_pdf import PdfPages

    figure = page(sheet, gds, libraries, setting)
    target.parent.mkdir(parents=True, exist_ok=True)
    with PdfPages(target, metadata={"Creator": "boltcell datasheet", "CreationDate": None}) as document:
        document.savefig(figure)
    pyplot.close(figure)


def page(sheet: Sheet, gds: Path, libraries: dict, setting):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.patches import Patch, Rectangle

    shapes = layout_shapes(gds, sheet.cell.name)
    figure = pyplot.figure(figsize=(8.27, 11.69))
    figure.suptitle(f"{sheet.cell.name}  {sheet.cell.function}  {sheet.sites} sites, {sheet.area:.2f} um2", fontsize=14)

    # LAYOUT
    axes = figure.add_axes((0.08, 0.66, 0.84, 0.24))
    for name, layer, datatype, colour in LAYERS:
        for x1, y1, x2, y2 in shapes.get((layer, datatype), []):
            axes.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, facecolor=colour, edgecolor=colour, alpha=0.35,
                                     linewidth=0.3))
    axes.add_patch(Rectangle((0, 0), sheet.width, sheet.height, fill=False, edgecolor="black", linewidth=0.8))
    axes.set_xlim(-0.4, sheet.width + 0.4)
    axes.set_ylim(-0.4, sheet.height + 0.6)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("layout")
    axes.legend(handles=[Patch(facecolor=colour, alpha=0.35, label=name) for name, _, _, colour in LAYERS],
                loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=7)

    # DELAY AGAINST LOAD
    axes = figure.add_axes((0.1, 0.36, 0.55, 0.21))
    output, _ = characterise.function(sheet.cell)
    main = characterise.arcs(sheet.cell)[0]
    units = characterise.drive_units(sheet.cell)
    for name in CORNERS:
        tables = liberty.arc_tables(libraries[name], sheet.cell.name, output, main.related, "")
        loads = tables["cell_rise"].index_2
        for kind, style in (("cell_rise", "-"), ("cell_fall", "--")):
            delays = [1000 * tables[kind].at(setting.reference_transition, load) for load in loads]
            axes.plot([1000 * load for load in loads], delays, style, marker=".",
                      label=f"{name.split('_')[0]} {kind.split('_')[1]}")
    axes.set_xlabel(f"load, fF ({units} drive unit{'s' if units > 1 else ''})")
    axes.set_ylabel("delay, ps")
    axes.set_title(f"delay at {setting.reference_transition:g} ns input transition")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))

    # TABLE
    rows = [["shorter edge, ps"] + [_ps(corner.worst.shorter) for corner in sheet.corners],
            ["slower output transition, ps"] + [_ps(max(corner.worst.rise_transition, corner.worst.fall_transition))
                                                for corner in sheet.corners],
            ["leakage, mean, pW"] + [f"{corner.leakage:.1f}" for corner in sheet.corners],
            [f"{sheet.cell.name}, ps/um2"] + [f"{corner.per_area:.1f}" for corner in sheet.corners],
            [f"{sheet.nearest}, ps/um2"] + [f"{corner.kit[sheet.nearest][1]:.1f}" for corner in sheet.corners],
            [f"{KIT_BUFFER}, ps/um2"] + [f"{corner.kit[KIT_BUFFER][1]:.1f}" for corner in sheet.corners],
            ["hold_area"] + [corner.hold.text for corner in sheet.corners],
            ["kit chain"] + [corner.hold.chain.text.replace("dlygate4", "") if corner.hold.chain else ""
                             for corner in sheet.corners]]
    if sheet.corners[0].mux is not None:
        order = sorted((when for when in sheet.corners[0].codes if when),
                       key=lambda when: sheet.corners[0].codes[when].shorter)
        rows += [[f"shorter edge, {_code_name(when)}, ps"] + [_ps(corner.codes[when].shorter) for corner in sheet.corners]
                 for when in order]
        rows.append(["step, ps"] + [_ps(step(corner, order)) for corner in sheet.corners])
        rows.append([f"area over {KIT_MUX} and chain"] + [f"{sheet.area / corner.mux[2]:.2f}" for corner in sheet.corners])
    if sheet.cell.interval:
        rows.append(["shortest data interval, ns"] + [f"{sheet.cell.interval:g}"] * len(sheet.corners))
    axes = figure.add_axes((0.05, 0.02, 0.9, 0.3))
    axes.axis("off")
    table = axes.table(cellText=rows, colLabels=["at 0.0966 ns, 5 fF a drive unit"] + [corner.name for corner in sheet.corners],
                       colWidths=[0.37, 0.21, 0.21, 0.21], loc="upper center", cellLoc="left")
    table.auto_set_font_size(False)
    table.set_fontsize(8)
    table.scale(1, 1.4)
    return figure


def layout_shapes(gds: Path, cell: str) -> dict:
    """Bounding boxes in um of the polygons of the picture's layers, by (layer, datatype)."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DatasheetError(f"cannot read the GDS {gds} ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise DatasheetError(f"the GDS {gds} holds no cell {cell}")
    found = {}
    for _, layer, datatype, _ in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        boxes = []
        for polygon in region.decompose_trapezoids_to_region().each():
            box = polygon.bbox()
            boxes.append(tuple(value * layout.dbu for value in (box.left, box.bottom, box.right, box.top)))
        found[(layer, datatype)] = boxes
    if not any(found.values()):
        raise DatasheetError(f"the GDS {gds} holds no shape of the picture's layers in {cell}")
    return found


def page_count(path: Path) -> int:
    """Pages of a PDF, counted by its page objects."""
    import re

    data = Path(path).read_bytes()
    return len(re.findall(rb"/Type\s*/Page(?![s\w])", data))
