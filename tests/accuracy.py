#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "src")]

from boltcell import build, cellsource, characterise, liberty, rules  # noqa: E402

REFERENCE_STEP_PS = 0.2
OFF_GRID = ((0.25, 0.01), (0.5, 0.05), (2.0, 0.25))  # ns, pF a drive unit
KINDS = {"delay": ("cell_rise", "cell_fall"), "slew": ("rise_transition", "fall_transition")}


class AccuracyError(RuntimeError):
    pass


# POINTS
def edge_points(setting) -> dict:
    """Loads by transition index of every point on the edges of the grid."""
    last_i, last_j = len(setting.transitions) - 1, len(setting.loads) - 1
    found = {}
    for i in range(last_i + 1):
        found[i] = list(range(last_j + 1)) if i in (0, last_i) else [0, last_j]
    return found


def figures(measured: dict, sense: str) -> dict:
    """Delay and transition in ns by Liberty table, from the measures of one run."""
    found = {}
    for edge in "12":
        rising = (sense == "positive_unate") == (edge == "1")
        for kind, (rise, fall) in KINDS.items():
            found[rise if rising else fall] = measured[f"{kind}{edge}"] * 1e9
    return found


def errors(tables: dict, transition: float, load: float, simulated: dict) -> list:
    """(table, library value, simulated value, error in %) of every table at one point."""
    found = []
    for name, value in simulated.items():
        if name not in tables:
            raise AccuracyError(f"no {name} table to compare with")
        if value <= 0:
            raise AccuracyError(f"{name} simulated as {value:g} ns")
        library = tables[name].at(transition, load)
        found.append((name, library, value, 100 * (library - value) / value))
    return found


def worst(rows: list):
    """The row of the largest error either way; rows are (label, table, library, simulated, error)."""
    if not rows:
        raise AccuracyError("no point was compared")
    return max(rows, key=lambda row: abs(row[-1]))


# RUNS
def reference_run(row: characterise.Row, load: float) -> characterise.Job:
    """One load of the row in a deck of its own, at the reference step throughout, the edge
    before included. A deck of seven loads at this step can run past the characteriser's time-out."""
    run = characterise.timing_run(row.setting, row.corner, row.arc, row.transition, load,
                                  row.setting.probe_window(row.transition, load), REFERENCE_STEP_PS)
    return row.deck([run], f"{row.name}/reference_{load!r}")


def study(cells, corner, setting, library, extracted: Path, runs: Path, jobs: int):
    tasks = []
    for cell in cells:
        netlist = (extracted / f"{cell.name}.spice").resolve()
        pins = tuple(characterise.ports(netlist.read_text(), cell.name))
        units = characterise.drive_units(cell)
        for arc in characterise.arcs(cell):
            for state in arc.states:
                condition = characterise.when(state)
                tables = liberty.arc_tables(library, cell.name, arc.output, arc.related, condition)
                label = f"{cell.name}{' when ' + condition if condition else ''}"
                for i, indices in edge_points(setting).items():
                    transition = setting.transitions[i]
                    row = characterise.Row(cell.name, pins, corner, setting, arc, state, transition, (), netlist)
                    for j in indices:
                        load = setting.loads[j] * units
                        tasks.append(("grid edge", label, arc, tables, transition, [load], reference_run(row, load)))
                for transition, load in OFF_GRID:
                    row = characterise.Row(cell.name, pins, corner, setting, arc, state, transition,
                                           (load * units,), netlist)
                    tasks.append(("off grid", label, arc, tables, transition, [load * units], row))

    init = characterise.spiceinit()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda task: characterise.execute(task[-1], runs, init), tasks))

    found = {"grid edge": [], "off grid": []}
    for (kind, label, arc, tables, transition, loads, task), result in zip(tasks, results):
        measured = characterise.split(result, len(loads)) if kind == "grid edge" else [result[0][0]]
        for load, point in zip(loads, measured):
            for name, library_value, value, error in errors(tables, transition, load, figures(point, arc.sense)):
                found[kind].append((f"{label} at {transition:g} ns, {load:g} pF", name, library_value, value, error))
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Liberty tables against runs at a 0.2 ps step on the grid's "
                                                 "edges and against direct runs off the grid")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--lib", default="build/lib", help="folder of bolt_CORNER.lib")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--runs", default="build/accuracy")
    parser.add_argument("--jobs", type=int, default=characterise.workers())
    args = parser.parse_args(argv)

    setting = characterise.settings(ROOT / "rules" / "characterise.toml")
    corner_list = [corner for corner in characterise.corners(ROOT / "signoff" / "bolt.limits.toml")
                   if corner.name == args.corner]
    if not corner_list:
        raise AccuracyError(f"corner {args.corner} is not in the specification")
    defaults = build.defaults(rules.load(ROOT / "rules" / "sg13g2.toml"))
    cells = [cellsource.load(ROOT / "cells" / f"{name}.toml", defaults) for name in args.cells]
    library = liberty.read(Path(args.lib) / f"bolt_{args.corner}.lib")
    found = study(cells, corner_list[0], setting, library, Path(args.extracted), Path(args.runs).resolve(), args.jobs)

    for kind, rows in found.items():
        print(f"{kind}: {len(rows)} table values")
        for label, name, library_value, value, error in rows:
            print(f"  {label} {name}: table {1000 * library_value:.2f} ps, run {1000 * value:.2f} ps, {error:+.2f} %")
        label, name, library_value, value, error = worst(rows)
        print(f"worst {kind}: {label} {name}, table {1000 * library_value:.2f} ps against {1000 * value:.2f} ps, {error:+.2f} %")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (AccuracyError, characterise.CharacteriseError, liberty.LibertyError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        sys.exit(1)
