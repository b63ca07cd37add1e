"""boltcell command line: schematic and Magic Tcl from a cell source, then GDS and LEF through Magic."""

from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from . import build, rules as rule_table
from .cellsource import CellSourceError
from .expression import ExpressionError
from .layout import LayoutError

MAGICRC = "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
PSD_STEP = Path(__file__).with_name("psd.py")


def _fail(message: str) -> int:
    print(f"boltcell: {message}", file=sys.stderr)
    return 1


def cmd_tcl(args) -> int:
    root = Path(args.root)
    try:
        table = rule_table.load(args.rules)
        built = build.build(table, Path(args.source), root)
    except (rule_table.RuleError, CellSourceError, ExpressionError, LayoutError) as error:
        return _fail(str(error))
    name = built.cell.name
    out = Path(args.out)
    for folder in ("mag", "spice"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    (out / "mag" / f"{name}.tcl").write_text(built.tcl)
    (out / "spice" / f"{name}.spice").write_text(built.spice)
    placement = built.placement
    print(f"{name}: {len(built.cover.trails)} trails, {built.cover.breaks} breaks, "
          f"row {placement.row_length / 1000:.3f} um, {placement.sites} sites, "
          f"{placement.width * 3780 / 1e6:.2f} um2, routed in {built.routed.attempts} attempts")
    return 0


def cmd_gds(args) -> int:
    out = Path(args.out)
    tcl = out / "mag" / f"{args.cell}.tcl"
    if not tcl.is_file():
        return _fail(f"{tcl} not found")
    magic = shutil.which("magic")
    if magic is None:
        return _fail("magic is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        return _fail("PDK_ROOT is not set")
    rc = os.path.expandvars(MAGICRC)
    if not Path(rc).is_file():
        return _fail(f"{rc} not found")
    work = out / "magic" / args.cell
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    raw = (out / "gds" / "raw" / f"{args.cell}.gds").resolve()
    lef = (out / "lef" / f"{args.cell}.lef").resolve()
    raw.parent.mkdir(parents=True, exist_ok=True)
    lef.parent.mkdir(parents=True, exist_ok=True)
    for stale in (raw, lef):
        stale.unlink(missing_ok=True)
    driver = work / "run.tcl"
    driver.write_text(
        f"source {tcl.resolve()}\n"
        "random seed 1\n"
        f"gds write {raw}\n"
        f"lef write {lef} -nomaster\n"
        "quit -noprompt\n")
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", rc, str(driver.resolve())],
                            cwd=work, capture_output=True, text=True, timeout=300)
    (work / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode or not raw.is_file() or not lef.is_file():
        return _fail(f"Magic did not write {args.cell}: see {work / 'magic.log'}")
    python = os.environ.get("PYTHON_EXE", sys.executable)
    final = out / "gds" / f"{args.cell}.gds"
    step = subprocess.run([python, str(PSD_STEP), args.rules, str(raw), str(final), args.cell],
                          capture_output=True, text=True, timeout=300)
    if step.returncode:
        return _fail(f"pSD step failed for {args.cell}: {step.stderr.strip() or step.stdout.strip()}")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="boltcell")
    commands = parser.add_subparsers(dest="command", required=True)
    tcl = commands.add_parser("tcl", help="schematic and Magic Tcl of one cell")
    tcl.add_argument("source")
    tcl.add_argument("--rules", default="rules/sg13g2.toml")
    tcl.add_argument("--out", default="build")
    tcl.add_argument("--root", default=".")
    tcl.set_defaults(run=cmd_tcl)
    gds = commands.add_parser("gds", help="GDS and LEF of one cell through Magic and the pSD step")
    gds.add_argument("cell")
    gds.add_argument("--rules", default="rules/sg13g2.toml")
    gds.add_argument("--out", default="build")
    gds.set_defaults(run=cmd_gds)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
