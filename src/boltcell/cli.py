from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import build, cellsource, rules as rule_table, views
from .cellsource import KIT_PREFIX, CellSourceError
from .expression import ExpressionError
from .layout import LayoutError

MAGICRC = "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
PSD_STEP = Path(__file__).with_name("psd.py")
CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
TOOL_TIMEOUT = 300  # s, a guard against a hung tool; a run of one cell takes about a second


class StepError(RuntimeError):
    pass


def _fail(message: str) -> int:
    print(f"boltcell: {message}", file=sys.stderr)
    return 1


def _refuse(out: Path, cell: str, message: str) -> int:
    _discard(out, cell)
    return _fail(message)


def _discard(out: Path, cell: str) -> None:
    # Views that bear a kit name are left alone, because an --out at the kit's library
    # folder would otherwise lose the kit's own sg13g2_stdcell views.
    if _kit_name(cell):
        return
    try:
        views.remove(out, cell)
    except OSError:
        pass  # the step's own message stands, and remove() has taken every view it could


def _kit_name(cell: str) -> bool:
    return cell.casefold().startswith(KIT_PREFIX)


def _reason(error: OSError) -> str:
    if error.filename is not None and error.strerror:
        return f"{error.filename}: {error.strerror}"
    return error.strerror or str(error)


def _check_out(out: Path) -> None:
    for folder in (out, *out.parents):
        if not folder.exists():
            continue
        if folder.is_dir():
            return
        if folder == out:
            raise StepError(f"--out {out} is not a folder")
        raise StepError(f"--out {out} is below {folder}, which is not a folder")


# Each step first removes the views that it writes, and every view of the cell when it
# fails, so build/ never holds a view that a complete run did not write.
def cmd_tcl(args) -> int:
    source = Path(args.source)
    out = Path(args.out)
    cell = source.stem
    try:
        _check_out(out)
        if not _kit_name(cell):
            views.remove(out, cell)
    except StepError as error:
        return _fail(str(error))
    except OSError as error:
        return _refuse(out, cell, f"cannot remove the old views of {cell} in {out} ({_reason(error)})")

    try:
        table = rule_table.load(args.rules)
        built = build.build(table, source)
    except (rule_table.RuleError, CellSourceError, ExpressionError, LayoutError) as error:
        return _refuse(out, cell, str(error))
    except BaseException:
        _discard(out, cell)
        raise

    targets = views.paths(out, cell)
    try:
        views.stage(targets["tcl"], built.tcl)
        views.stage(targets["spice"], built.spice)
        views.commit(targets["tcl"])
        views.commit(targets["spice"])
    except OSError as error:
        return _refuse(out, cell, f"cannot write the views of {cell} in {out} ({_reason(error)})")

    placement = built.placement
    least = "" if built.cover.exact else " (search limit reached, so not known to be the least)"
    print(f"{cell}: {len(built.cover.trails)} trails, {built.cover.breaks} breaks{least}, "
          f"row {placement.row_length / 1000:.3f} um, {placement.sites} sites, "
          f"{placement.width * table.t('height') / 1e6:.2f} um2, routed in {built.routed.rounds} rounds")
    return 0


def cmd_gds(args) -> int:
    cell = args.cell
    if not CELL_NAME.match(cell):
        return _fail(f"{cell!r} is not a cell name")
    if _kit_name(cell):
        return _fail(f"{cell} begins with {KIT_PREFIX}, the prefix of the kit's cells, "
                     "so it would shadow a kit cell in a block")
    out = Path(args.out)
    targets = views.paths(out, cell)
    try:
        _check_out(out)
        for kind in ("gds", "lef"):
            targets[kind].unlink(missing_ok=True)
        _gds(args, out, targets)
    except (StepError, views.ViewError, rule_table.RuleError) as error:
        return _refuse(out, cell, str(error))
    except OSError as error:
        return _refuse(out, cell, f"cannot build the GDS of {cell} ({_reason(error)})")
    except BaseException:
        _discard(out, cell)
        raise
    return 0


def _gds(args, out: Path, targets: dict) -> None:
    cell = args.cell
    for kind in ("tcl", "spice"):
        if not targets[kind].exists():
            raise StepError(f"{targets[kind]} not found: run the tcl step of {cell} first")
        if not targets[kind].is_file():
            raise StepError(f"{targets[kind]} is not a file")
    table = rule_table.load(args.rules)
    script, schematic = (_read(targets[kind]) for kind in ("tcl", "spice"))
    width = views.check_script(script, cell)
    ports = views.subckt_ports(schematic, cell)
    views.check_devices(views.script_devices(script, cell), views.schematic_devices(schematic, cell), cell)

    magic = shutil.which("magic")
    if magic is None:
        raise StepError("magic is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise StepError("PDK_ROOT is not set")
    rc = os.path.expandvars(MAGICRC)
    if not Path(rc).is_file():
        raise StepError(f"{rc} not found")

    # MAGIC, in a run folder of its own
    work = (out / "magic" / cell).resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    raw, lef = work / f"{cell}.gds", work / f"{cell}.lef"
    driver = work / "run.tcl"
    driver.write_text(
        f"source {targets['tcl'].resolve()}\n"
        "random seed 1\n"
        f"gds write {raw}\n"
        f"lef write {lef} -nomaster\n"
        "quit -noprompt\n")
    result = _run([magic, "-dnull", "-noconsole", "-rcfile", rc, str(driver)], work, "Magic", cell)
    log = result.stdout + result.stderr
    (work / "magic.log").write_text(log)
    if result.returncode or not raw.is_file() or not lef.is_file():
        raise StepError(f"Magic did not write {cell}: see {work / 'magic.log'}")
    if views.end_marker(cell) not in result.stdout:
        raise StepError(f"Magic stopped before the end of the script of {cell}: see {work / 'magic.log'}")
    lef_text = lef.read_text(errors="replace")
    views.check_lef(lef_text, cell, ports, width, table.t("height"), "CoreSite")
    signals = [port for port in ports if port not in ("VDD", "VSS")]
    views.check_pin_access(lef_text, cell, signals, width, table.t("height"),
                           table.t("track_x"), table.t("track_y"), table.t("pin_margin"))

    # PSD BANDS AND BOUNDARY
    python = os.environ.get("PYTHON_EXE", sys.executable)
    final = work / f"{cell}.final.gds"
    step = _run([python, str(PSD_STEP), str(Path(args.rules).resolve()), str(raw), str(final), cell, str(width)], work, "the pSD step", cell)
    if step.returncode:
        said = [line for line in (step.stderr + step.stdout).splitlines() if line.strip()]
        if said:
            reason = said[-1].strip()
        elif step.returncode < 0:
            reason = f"ended by signal {-step.returncode}"
        else:
            reason = f"exit {step.returncode}"
        raise StepError(f"pSD step failed for {cell}: {reason}")
    if not final.is_file():
        raise StepError(f"pSD step wrote no GDS for {cell}")

    # INTO PLACE, the GDS last because make judges the cell by it
    views.stage(targets["lef"], f"# Generated by boltcell through Magic's lef write from build/mag/{cell}.tcl; "
                "do not edit.\n" + lef_text)
    views.stage(targets["gds"], final.read_bytes())
    views.commit(targets["lef"])
    views.commit(targets["gds"])


def _read(path: Path) -> str:
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise StepError(f"cannot read {path} ({error.strerror or error})") from None


def _run(command: list, work: Path, tool: str, cell: str) -> subprocess.CompletedProcess:
    try:
        return subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=TOOL_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise StepError(f"{tool} did not finish {cell} within {TOOL_TIMEOUT} s") from None


def cmd_lib(args) -> int:
    from . import characterise, liberty

    out, models = Path(args.out), Path(args.verilog)
    targets = {}
    try:
        _check_out(out)
        _check_out(models)
        library = _library_name(args.library)
        names = _cell_list(args.cells)
        workers = _jobs(args.jobs) or characterise.workers()
        _remove_models(models, names)
        corner_list = characterise.corners(Path(args.limits))
        unknown = [name for name in args.corners or [] if name not in [corner.name for corner in corner_list]]
        if unknown:
            raise StepError(f"corner {unknown[0]} is not in {args.limits}")
        if args.corners:
            corner_list = [corner for corner in corner_list if corner.name in args.corners]
        targets = {corner.name: out / f"{library}_{corner.name}.lib" for corner in corner_list}
        _remove_liberty(targets.values())
        setting = characterise.settings(Path(args.settings))
        defaults = build.defaults(rule_table.load(args.rules))
        cells = []
        for name in names:
            source = Path(args.sources) / f"{name}.toml"
            cell = cellsource.load(source, defaults)
            if cell.name != name:
                raise StepError(f"{source}: cell {cell.name}: the name differs from the file name {source.name}")
            cells.append(cell)
        found = characterise.characterise(cells, corner_list, setting, Path(args.extracted), Path(args.lef),
                                          Path(args.runs), workers)
        command = f"boltcell lib {' '.join(names)}"
        texts = {}
        for corner in corner_list:
            name = f"{library}_{corner.name}"
            texts[corner.name] = liberty.write(name, corner, setting, found[corner.name], command)
            liberty.check(texts[corner.name], name)
        for corner in corner_list:
            views.stage(targets[corner.name], texts[corner.name])
        for target in targets.values():
            views.commit(target)
    except (StepError, characterise.CharacteriseError, CellSourceError, ExpressionError,
            rule_table.RuleError, liberty.LibertyError) as error:
        return _fail_lib(targets.values(), str(error))
    except OSError as error:
        return _fail_lib(targets.values(), f"cannot write the Liberty ({_reason(error)})")
    except KeyboardInterrupt:
        _fail_lib(targets.values(), "interrupted, the runs under way were stopped and no Liberty was written")
        return 130
    for target in targets.values():
        print(f"wrote {target}")
    return 0


def _cell_list(names: list) -> list:
    """Cell names of the lib step: names, not paths, each once and none of the kit's."""
    seen = set()
    for name in names:
        if not CELL_NAME.match(name):
            raise StepError(f"{name!r} is not a cell name")
        if _kit_name(name):
            raise StepError(f"{name} begins with {KIT_PREFIX}, the prefix of the kit's cells")
        if name in seen:
            raise StepError(f"{name} is named twice")
        seen.add(name)
    return list(names)


MAX_JOBS = 1024  # ngspice runs at once


def _jobs(text) -> int:
    """ngspice runs at once, or 0 for the default."""
    if text is None:
        return 0
    value = int(text) if re.fullmatch(r"[0-9]{1,5}", text) else 0
    if not 1 <= value <= MAX_JOBS:
        raise StepError(f"--jobs {text!r} is not a whole number from 1 to {MAX_JOBS}")
    return value


LIBRARY_NAME = re.compile(r"[A-Za-z0-9_]+\Z")


def _library_name(name: str) -> str:
    """A library name of letters, digits and underscores, whose files never take the kit's prefix."""
    if not LIBRARY_NAME.match(name):
        raise StepError(f"library name {name!r} is not letters, digits and underscores")
    if _kit_name(f"{name}_"):
        raise StepError(f"library name {name} gives files that begin with {KIT_PREFIX}, the prefix of the kit's Liberty")
    return name


def _remove_models(models: Path, cells: list) -> None:
    """The Verilog models of the cells, which derive from the Liberty."""
    for path in (models / f"{cell}.v" for cell in cells):
        try:
            path.unlink(missing_ok=True)
        except OSError as error:
            raise StepError(f"cannot remove the Verilog model {path} ({_reason(error)})") from None


def _remove_liberty(targets) -> None:
    """Exactly the Liberty files that the step writes, with their staged copies."""
    for target in targets:
        for path in (target, views.temporary(target)):
            try:
                path.unlink(missing_ok=True)
            except OSError as error:
                raise StepError(f"cannot remove the Liberty {path} ({_reason(error)})") from None


def _fail_lib(targets, message: str) -> int:
    try:
        _remove_liberty(targets)
    except StepError:
        pass  # the step's own message stands
    return _fail(message)


def cmd_verilog(args) -> int:
    from . import characterise, liberty, verilog

    out = Path(args.out)
    target = out / f"{args.cell}.v"
    try:
        _check_out(out)
        target.unlink(missing_ok=True)
        setting = characterise.settings(Path(args.settings))
        source = Path(args.sources) / f"{args.cell}.toml"
        cell = cellsource.load(source, build.defaults(rule_table.load(args.rules)))
        library = liberty.read(Path(args.lib))
        text = verilog.write(cell, library, setting, library.args[0], str(source))
    except (StepError, characterise.CharacteriseError, CellSourceError, ExpressionError, rule_table.RuleError,
            liberty.LibertyError) as error:
        return _fail(f"{args.cell}: {error}")
    except OSError as error:
        return _fail(f"cannot write the Verilog model of {args.cell} ({_reason(error)})")
    try:
        views.stage(target, text)
        views.commit(target)
    except OSError as error:
        return _fail(f"cannot write the Verilog model {target} ({_reason(error)})")
    print(f"wrote {target}")
    return 0


KIT_LIBERTY = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"


def cmd_datasheet(args) -> int:
    from . import characterise, datasheet, liberty

    cell_name = args.cell
    out = Path(args.out)
    markdown, page = out / f"{cell_name}.md", out / f"{cell_name}.pdf"
    try:
        if not CELL_NAME.match(cell_name):
            raise StepError(f"{cell_name!r} is not a cell name")
        _check_out(out)
        for path in (markdown, page):
            path.unlink(missing_ok=True)
        table = rule_table.load(args.rules)
        source = Path(args.sources) / f"{cell_name}.toml"
        cell = cellsource.load(source, build.defaults(table))
        setting = characterise.settings(Path(args.settings))
        kit_folder = Path(os.path.expandvars(args.kit))
        libraries, kits, read = {}, {}, []
        for corner in datasheet.CORNERS:
            path = Path(args.lib) / f"bolt_{corner}.lib"
            libraries[corner] = liberty.read(path)
            read.append(str(path))
            kits[corner] = liberty.read(kit_folder / f"sg13g2_stdcell_{corner}.lib")
        lef = Path(args.lef) / f"{cell_name}.lef"
        sheet = datasheet.figures(cell, libraries, kits, _read(lef), setting, table.t("site") / 1000)
        sources = [str(source), *read, str(lef), "the kit's sg13g2_stdcell Liberty of each corner"]
        text = datasheet.markdown(sheet, f"boltcell datasheet {cell_name}", sources)
        if not args.no_pdf:
            datasheet.pdf(sheet, Path(args.gds) / f"{cell_name}.gds", libraries, setting, views.temporary(page))
            if datasheet.page_count(views.temporary(page)) != 1:
                raise StepError(f"the PDF of {cell_name} is not one page")
        views.stage(markdown, text)
        views.commit(markdown)
        if not args.no_pdf:
            views.commit(page)
    except (StepError, characterise.CharacteriseError, CellSourceError, ExpressionError, rule_table.RuleError,
            liberty.LibertyError, datasheet.DatasheetError) as error:
        _remove_quietly(markdown, page, views.temporary(page))
        return _fail(f"datasheet {cell_name}: {error}")
    except OSError as error:
        _remove_quietly(markdown, page, views.temporary(page))
        return _fail(f"cannot write the datasheet of {cell_name} ({_reason(error)})")
    print(f"wrote {markdown}{'' if args.no_pdf else f' and {page}'}")
    return 0


def _remove_quietly(*paths) -> None:
    for path in paths:
        try:
            path.unlink(missing_ok=True)
        except OSError:
            pass  # the step's own message stands


def cmd_block(args) -> int:
    from . import block

    try:
        report = block.read_report(_read(Path(args.report)))
        counts = block.check_instances(report["instances"], args.cells)
        slack = block.read_slack(_read(Path(args.sta)), args.corners)
    except (StepError, block.BlockError) as error:
        return _fail(f"block: {error}")
    for cell, count in counts.items():
        print(f"{cell}: {count['north']} in north rows, {count['south']} in south rows")
    for corner, (setup, hold) in slack.items():
        print(f"{corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
    return 0


def cmd_netlist(args) -> int:
    from . import block

    try:
        rtl = block.read_netlist(_read(Path(args.rtl)), args.cells)
        netlist = block.read_netlist(_read(Path(args.netlist)), args.cells)
        counts = block.compare_netlists(rtl, netlist, args.cells)
        block.check_kept_off(block.read_abc_dont_use(_read(Path(args.synth_log))), args.cells)
    except (StepError, block.BlockError) as error:
        return _fail(f"netlist: {error}")
    print(f"netlist: {', '.join(f'{cell} {count}' for cell, count in counts.items())}, as the RTL instantiates")
    print(f"netlist: abc ran with -dont_use for {', '.join(args.cells)}")
    return 0


def cmd_hold(args) -> int:
    from . import block

    try:
        report = block.read_buffers(_read(Path(args.report)))
        footprints = block.check_buffers(report, args.buffers, args.not_buffers)
    except (StepError, block.BlockError) as error:
        return _fail(f"hold: {error}")
    listed = ", ".join(f"{cell} (footprint {footprint or 'none'})" for cell, footprint in footprints.items())
    print(f"hold: {listed} among the resizer's buffers")
    for cell in args.not_buffers:
        print(f"hold: {cell} is not a buffer")
    print(f"hold: {report['hold']} is the buffer chosen for hold fixing")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="boltcell")
    commands = parser.add_subparsers(dest="command", required=True)
    tcl = commands.add_parser("tcl", help="schematic and Magic Tcl of one cell")
    tcl.add_argument("source")
    tcl.add_argument("--rules", default="rules/sg13g2.toml")
    tcl.add_argument("--out", default="build")
    tcl.set_defaults(run=cmd_tcl)
    gds = commands.add_parser("gds", help="GDS and LEF of one cell through Magic and the pSD step")
    gds.add_argument("cell")
    gds.add_argument("--rules", default="rules/sg13g2.toml")
    gds.add_argument("--out", default="build")
    gds.set_defaults(run=cmd_gds)
    lib = commands.add_parser("lib", help="Liberty of cells at the specification's corners, from ngspice runs")
    lib.add_argument("cells", nargs="+")
    lib.add_argument("--library", default="bolt")
    lib.add_argument("--corners", nargs="*", help="names of the corners to run, all by default")
    lib.add_argument("--limits", default="signoff/bolt.limits.toml")
    lib.add_argument("--settings", default="rules/characterise.toml")
    lib.add_argument("--rules", default="rules/sg13g2.toml")
    lib.add_argument("--sources", default="cells")
    lib.add_argument("--extracted", default="build/extracted")
    lib.add_argument("--lef", default="build/lef")
    lib.add_argument("--runs", default="build/characterise")
    lib.add_argument("--out", default="build/lib")
    lib.add_argument("--verilog", default="build/verilog", help="folder of the Verilog models, which the step removes")
    lib.add_argument("--jobs", help="ngspice runs at once, by default the cores that the process may use")
    lib.set_defaults(run=cmd_lib)
    model = commands.add_parser("verilog", help="Verilog model of one cell with specify delays from a Liberty")
    model.add_argument("cell")
    model.add_argument("--lib", default="build/lib/bolt_typ_1p20V_25C.lib")
    model.add_argument("--settings", default="rules/characterise.toml")
    model.add_argument("--rules", default="rules/sg13g2.toml")
    model.add_argument("--sources", default="cells")
    model.add_argument("--out", default="build/verilog")
    model.set_defaults(run=cmd_verilog)
    sheet = commands.add_parser("datasheet", help="datasheet of one cell from our Liberty, LEF and GDS and the kit's Liberty")
    sheet.add_argument("cell")
    sheet.add_argument("--lib", default="lib", help="folder of bolt_CORNER.lib")
    sheet.add_argument("--lef", default="lef", help="folder of CELL.lef")
    sheet.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    sheet.add_argument("--kit", default=KIT_LIBERTY, help="folder of the kit's sg13g2_stdcell_CORNER.lib")
    sheet.add_argument("--sources", default="cells")
    sheet.add_argument("--settings", default="rules/characterise.toml")
    sheet.add_argument("--rules", default="rules/sg13g2.toml")
    sheet.add_argument("--out", default="build/datasheets")
    sheet.add_argument("--no-pdf", action="store_true", help="the Markdown alone")
    sheet.set_defaults(run=cmd_datasheet)
    block = commands.add_parser("block", help="bolt instances, supplies and slack of the routed demonstration block")
    block.add_argument("report", help="what block/report.tcl printed on the routed block")
    block.add_argument("--sta", required=True, help="what block/sta.tcl printed")
    block.add_argument("--cells", nargs="+", required=True)
    block.add_argument("--corners", nargs="+", default=["slow", "fast"])
    block.set_defaults(run=cmd_block)
    netlist = commands.add_parser("netlist", help="our cells in a synthesised block against its RTL, and abc's list")
    netlist.add_argument("rtl", help="the block's RTL as Yosys elaborated it, before mapping")
    netlist.add_argument("netlist", help="the netlist of ORFS's synthesis")
    netlist.add_argument("--synth-log", required=True, help="the log of ORFS's synthesis")
    netlist.add_argument("--cells", nargs="+", required=True)
    netlist.set_defaults(run=cmd_netlist)
    hold = commands.add_parser("hold", help="our cells among the resizer's buffers, and its hold choice")
    hold.add_argument("report", help="what report_buffers -filtered printed")
    hold.add_argument("--buffers", nargs="+", required=True, help="cells that must be buffers to the resizer")
    hold.add_argument("--not-buffers", nargs="*", default=[], help="cells that must not be")
    hold.set_defaults(run=cmd_hold)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
