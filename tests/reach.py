#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tests"), str(ROOT / "src")]

from boltcell.expression import ExpressionError, parse, signals  # noqa: E402
from misses import record  # noqa: E402

CORPUS = ROOT / "tests" / "cases" / "corpus.toml"
RULES = "rules/sg13g2.toml"
MAX_SIGNALS = 4
SIZES = {"full": {}, "aoi": {"wn": 0.74, "wp": 1.12}}  # um, gate stage only
SHAPES = ("alone", "inverter")
SHAPE_WORDS = {"alone": "alone", "inverter": "with inverter"}
CHECKS = ("drc", "lvs", "lef")
CONFIG = "reach.toml"  # signoff names the run after the file, so the report is build/signoff/reach/
PROCESS_TIMEOUT = 600  # s, each tcl or gds step
SIGNOFF_TIMEOUT = 7200  # s, the whole signoff run
ITEM_STATES = ("pass", "fail", "error")


class ReachError(RuntimeError):
    pass


class ReportError(ReachError):
    pass


@dataclass(frozen=True)
class Gate:
    name: str
    expression: str
    pmos: str = "dual"


@dataclass(frozen=True)
class Cell:
    name: str
    gate: Gate
    size: str
    shape: str


# CORPUS

def select(corpus, most=MAX_SIGNALS):
    """Gates whose first spelling uses at most `most` distinct signals, in corpus order."""
    if not isinstance(corpus, dict) or not isinstance(corpus.get("gate"), list):
        raise ReachError("the corpus has no [[gate]] list")
    chosen = []
    seen = {}
    for index, entry in enumerate(corpus["gate"]):
        if not isinstance(entry, dict):
            raise ReachError(f"gate {index} of the corpus is not a table")
        name = entry.get("name")
        spellings = entry.get("spellings")
        pmos = entry.get("pmos", "dual")
        if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise ReachError(f"gate {index} of the corpus has no usable name ({name!r})")
        if not isinstance(spellings, list) or not spellings or not isinstance(spellings[0], str):
            raise ReachError(f"gate {name} of the corpus has no spelling")
        if pmos not in ("dual", "mirror"):
            raise ReachError(f"gate {name} of the corpus has pmos = {pmos!r}")
        if name.upper() in seen:
            raise ReachError(f"gates {seen[name.upper()]} and {name} of the corpus give the same cell names")
        seen[name.upper()] = name
        try:
            tree = parse(spellings[0])
        except ExpressionError as error:
            raise ReachError(f"gate {name} of the corpus: {error}") from None
        if len(signals(tree)) <= most:
            chosen.append(Gate(name, spellings[0], pmos))
    return chosen


def read_corpus(path=CORPUS):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, ValueError) as error:
        raise ReachError(f"cannot read the corpus {path} ({error})") from None


def pick(gates, names):
    if not names:
        return gates
    known = {gate.name.casefold(): gate for gate in gates}
    unknown = [name for name in names if name.casefold() not in known]
    if unknown:
        raise ReachError(f"not a corpus gate of at most {MAX_SIGNALS} signals: {', '.join(unknown)}")
    wanted = {name.casefold() for name in names}
    return [gate for gate in gates if gate.name.casefold() in wanted]


# CELL SOURCES

def cells_of(gates):
    return [Cell(cell_name(gate, size, shape), gate, size, shape)
            for gate in gates for size in SIZES for shape in SHAPES]


def cell_name(gate, size, shape):
    return f"R_{gate.name.upper()}_{size.upper()}" + ("_INV" if shape == "inverter" else "")


def source_text(cell):
    """TOML cell source: the gate's stage alone, or driving an inner net into an output inverter."""
    gate = cell.gate
    inputs = signals(parse(gate.expression))
    boolean = re.sub(r"\s*\*\s*[0-9]+", "", gate.expression)

    # INNER NET
    taken = {name.casefold() for name in inputs} | {"y"}
    inner = next(f"N{index}" for index in range(1, len(taken) + 2) if f"n{index}" not in taken)

    if cell.shape == "alone":
        function, out = f"Y = !({boolean})", "Y"
    else:
        function, out = f"Y = {boolean}", inner
    lines = [
        f"name = {_quote(cell.name)}",
        f"function = {_quote(function)}",
        "inputs = [" + ", ".join(_quote(name) for name in inputs) + "]",
        'outputs = ["Y"]',
        "",
        "[[stage]]",
        f"out = {_quote(out)}",
        f"f = {_quote(gate.expression)}",
    ]
    lines += [f"{key} = {value}" for key, value in SIZES[cell.size].items()]
    if gate.pmos == "mirror":
        lines.append('pmos = "mirror"')
    if cell.shape == "inverter":
        lines += ["", "[[stage]]", 'out = "Y"', f"f = {_quote(inner)}"]
    return "\n".join(lines) + "\n"


def _quote(text):
    return json.dumps(text)


def config_text(names):
    cells = ", ".join(_quote(name) for name in names)
    return ('kind = "cells"\n'
            'kit = "ihp-sg13g2"\n\n'
            "[library]\n"
            f"cells = [{cells}]\n"
            'layout = "build/gds/{cell}.gds"\n'
            'schematic = "build/spice/{cell}.spice"\n'
            'lef = ["build/lef/{cell}.lef"]\n')


# REPORT

def read_report(path, cells):
    """Failures of each cell in the drc, lvs and lef checks of a report.json: an empty list is a pass."""
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ReportError(f"{path} not found") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise ReportError(f"cannot read {path} ({error})") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise ReportError(f"{path} has no checks")

    failures = {cell: [] for cell in cells}
    for check in CHECKS:
        result = checks.get(check)
        if not isinstance(result, dict) or not isinstance(result.get("items"), list):
            raise ReportError(f"{path} has no items of the {check} check")
        owned = {cell: [] for cell in cells}
        stray = []
        for item in result["items"]:
            if not (isinstance(item, dict) and isinstance(item.get("name"), str)
                    and item.get("status") in ITEM_STATES and isinstance(item.get("text", ""), str)):
                raise ReportError(f"{path}: unreadable item of the {check} check ({item!r})")
            owner = item["name"].split("/", 1)[0]
            (owned[owner] if owner in owned else stray).append(item)

        # Items that name no cell (run, pending/...) fail the whole check, so they fail every cell.
        broken = next((item for item in stray if item["status"] != "pass"), None)
        for cell in cells:
            missed = [item for item in owned[cell] if item["status"] != "pass"]
            if broken is not None:
                failures[cell].append(f"{check}: {_said(broken)}")
            elif missed:
                failures[cell].append(f"{check}: {_said(missed[0])}")
            elif not owned[cell]:
                failures[cell].append(f"{check}: no item for {cell} in report.json")
    return failures


def _said(item):
    text = " ".join(item.get("text", "").split()) or "no text"
    state = " (error)" if item["status"] == "error" else ""
    return f"{item['name']}{state}: {text}"


def first_failure(failures):
    if not failures:
        return None
    others = [failure.split(":", 1)[0] for failure in failures[1:]]
    return failures[0] + (f" (also {', '.join(others)})" if others else "")


# BUILD

_live = set()
_live_lock = threading.Lock()
_stopping = threading.Event()


def run(command, cwd, timeout, environment=None):
    """(exit code or None on a time-out, stdout, stderr), with the whole process group ended on a time-out."""
    with _live_lock:
        if _stopping.is_set():
            raise ReachError("stopped")
        process = subprocess.Popen(command, cwd=cwd, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                   text=True, errors="replace", start_new_session=True)
        _live.add(process)
    try:
        stdout, stderr = process.communicate(timeout=timeout)
        return process.returncode, stdout, stderr
    except subprocess.TimeoutExpired:
        _end(process)
        stdout, stderr = process.communicate()
        return None, stdout, stderr
    finally:
        with _live_lock:
            _live.discard(process)


def _end(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def end_all():
    with _live_lock:
        _stopping.set()
        for process in list(_live):
            _end(process)


def builder_message(code, stdout, stderr):
    if code is None:
        return f"timed out after {PROCESS_TIMEOUT} s"
    said = [line.strip() for line in stderr.splitlines() if line.strip()]
    ours = [line for line in said if line.startswith("boltcell:")]
    if ours:
        return ours[-1].removeprefix("boltcell:").strip()
    if said:
        return said[-1]
    quiet = [line.strip() for line in stdout.splitlines() if line.strip()]
    if code < 0:
        return f"ended by signal {-code}"
    return quiet[-1] if quiet else f"exit {code} with no message"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def build(cell, folder, environment):
    """None when both steps wrote every view, else the miss."""
    source = folder / "cells" / f"{cell.name}.toml"
    out = shown(folder / "build")
    steps = {
        "tcl": [sys.executable, "-m", "boltcell.cli", "tcl", shown(source), "--rules", RULES, "--out", out],
        "gds": [sys.executable, "-m", "boltcell.cli", "gds", cell.name, "--rules", RULES, "--out", out],
    }
    log = []
    try:
        for step, command in steps.items():
            code, stdout, stderr = run(command, ROOT, PROCESS_TIMEOUT, environment)
            log += [f"$ {' '.join(command)}", stdout, stderr, f"exit {code}"]
            if code != 0:
                return f"{step}: {builder_message(code, stdout, stderr)}"
        missing = [kind for kind, suffix in (("gds", "gds"), ("lef", "lef"), ("spice", "spice"))
                   if not (folder / "build" / kind / f"{cell.name}.{suffix}").is_file()]
        if missing:
            return f"gds: the builder exited 0 but wrote no {', '.join(missing)}"
        return None
    finally:
        (folder / "logs" / f"{cell.name}.log").write_text("\n".join(log) + "\n")


# SIGN-OFF

def signoff(folder, names):
    (folder / CONFIG).write_text(config_text(names))
    report = folder / "build" / "signoff" / Path(CONFIG).stem / "report.json"
    shutil.rmtree(report.parent, ignore_errors=True)
    command = ["signoff", "run", CONFIG, "--only", ",".join(CHECKS)]
    code, stdout, stderr = run(command, folder, SIGNOFF_TIMEOUT)
    (folder / "logs" / "signoff.log").write_text(f"$ {' '.join(command)}\n{stdout}\n{stderr}\nexit {code}\n")
    if code is None:
        return {name: [f"signoff: timed out after {SIGNOFF_TIMEOUT} s"] for name in names}

    # Exit 1 is a verdict of FAIL, which failing cells give. Any other exit means the run itself broke.
    if code not in (0, 1):
        said = [line.strip() for line in (stderr + stdout).splitlines() if line.strip()]
        raise ReachError(f"signoff run exited {code}: {said[-1] if said else 'no message'}")
    return read_report(report, names)


# SCORE

def table(cells, misses):
    lines = [f"{'size':<6}{'shape':<16}{'passed':>7}{'tried':>7}"]
    for size in SIZES:
        for shape in SHAPES:
            group = [cell for cell in cells if (cell.size, cell.shape) == (size, shape)]
            passed = sum(cell.name not in misses for cell in group)
            lines.append(f"{size:<6}{SHAPE_WORDS[shape]:<16}{passed:>7}{len(group):>7}")
    passed = sum(cell.name not in misses for cell in cells)
    lines.append(f"{'total':<22}{passed:>7}{len(cells):>7}")
    return lines


def prepare(folder):
    """Empty the scratch folder's own parts, refusing a folder that holds anything else."""
    if folder.exists() and any(folder.iterdir()) and not (folder / CONFIG).exists():
        raise ReachError(f"{shown(folder)} is not empty and holds no {CONFIG}, so it is not a reach folder")
    for part in ("cells", "build", "logs"):
        shutil.rmtree(folder / part, ignore_errors=True)
        (folder / part).mkdir(parents=True)
    (folder / CONFIG).write_text(config_text([]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count the small corpus gates that build and pass drc, lvs and lef.")
    parser.add_argument("--out", default="build/reach", help="scratch folder (default build/reach)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="cells built at once")
    parser.add_argument("--only", nargs="+", metavar="NAME", help="corpus gates to take")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        return score(arguments)
    except ReachError as error:
        print(f"reach: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        end_all()
        print(f"reach: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        end_all()
        print("reach: interrupted", file=sys.stderr)
        return 130


def score(arguments):
    for tool in ("signoff", "magic"):
        if shutil.which(tool) is None:
            raise ReachError(f"{tool} is not on PATH")
    gates = pick(select(read_corpus()), arguments.only)
    cells = cells_of(gates)
    folder = Path(arguments.out)
    folder = folder if folder.is_absolute() else ROOT / folder
    prepare(folder)
    for cell in cells:
        (folder / "cells" / f"{cell.name}.toml").write_text(source_text(cell))

    # BUILD
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    start = time.monotonic()
    pool = ThreadPoolExecutor(max_workers=arguments.jobs)
    try:
        futures = {cell.name: pool.submit(build, cell, folder, environment) for cell in cells}
        built = {name: future.result() for name, future in futures.items()}
    finally:
        pool.shutdown(wait=False, cancel_futures=True)
    build_seconds = time.monotonic() - start
    misses = {name: miss for name, miss in built.items() if miss is not None}

    # SIGN-OFF
    start = time.monotonic()
    names = [cell.name for cell in cells if cell.name not in misses]
    if names:
        for name, failures in signoff(folder, names).items():
            if failures:
                misses[name] = first_failure(failures)
    signoff_seconds = time.monotonic() - start

    print(f"reach: {len(gates)} gates, {len(cells)} cells, {arguments.jobs} jobs, in {shown(folder)}")
    print("\n".join(table(cells, misses)))
    print(f"time: build {build_seconds:.0f} s, signoff {signoff_seconds:.0f} s")
    lines = [f"{name}: {misses[name]}" for name in sorted(misses)]
    if arguments.only:
        for line in lines:
            print(f"miss: reach: {line}")
        print("misses not recorded, because --only took a subset")
    else:
        record("reach", lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
