#!/usr/bin/env python3
import argparse
import json
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bench"
RULES = ROOT / "rules" / "sg13g2.toml"
COUNTS = ("states", "choices", "covers", "arrangements", "routes", "visits")
WIDTHS = {count: max(8, len(count)) for count in COUNTS}

# One build in a fresh interpreter, so that no cache of an earlier case helps the next.
CHILD = """
import json, sys
from boltcell import build, rules
from boltcell.cellsource import CellSourceError
from boltcell.layout import LayoutError
work = {}
try:
    built = build.build(rules.load(sys.argv[2]), sys.argv[1], work=work)
    result = f"built, {built.placement.sites} sites"
except (CellSourceError, LayoutError) as error:
    result = f"stopped: {error}"
print(json.dumps({"result": result, "work": work}))
"""


class BenchError(RuntimeError):
    pass


def run(source: Path, python: str = sys.executable) -> dict:
    source = source.resolve()
    shown = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source
    start = time.monotonic()
    done = subprocess.run([python, "-c", CHILD, str(shown), str(RULES.relative_to(ROOT))], capture_output=True,
                          text=True, cwd=ROOT)
    seconds = time.monotonic() - start
    return parse(source.stem, done.returncode, done.stdout, done.stderr, seconds)


def parse(name: str, returncode: int, stdout: str, stderr: str, seconds: float) -> dict:
    if returncode:
        said = [line for line in stderr.splitlines() if line.strip()]
        raise BenchError(f"{name}: the build ended with exit {returncode}: {said[-1] if said else 'no message'}")
    lines = [line for line in stdout.splitlines() if line.strip()]
    if len(lines) != 1:
        raise BenchError(f"{name}: the build printed {len(lines)} lines, not one")
    try:
        found = json.loads(lines[0])
    except json.JSONDecodeError:
        raise BenchError(f"{name}: the build printed a line that is not read: {lines[0][:80]!r}") from None
    if not isinstance(found, dict) or not isinstance(found.get("result"), str) or not isinstance(found.get("work"), dict):
        raise BenchError(f"{name}: the build printed no result and work counts")
    work = found["work"]
    missing = [count for count in COUNTS if not isinstance(work.get(count), int) or isinstance(work.get(count), bool)]
    if missing:
        raise BenchError(f"{name}: the build gave no count of {missing[0]}")
    return {"name": name, "seconds": seconds, "result": found["result"], "work": work}


def row(found: dict) -> str:
    counts = "  ".join(f"{found['work'][count]:>{WIDTHS[count]}}" for count in COUNTS)
    result = found["result"] if len(found["result"]) <= 100 else found["result"][:97] + "..."
    return f"{found['name']:<12} {found['seconds']:>7.1f}  {counts}  {result}"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="bench", description="the worst cell sources within the stated limits, "
                                     "built one after the other")
    parser.add_argument("cases", nargs="*", help="cell sources (default: every source of tests/cases/bench)")
    args = parser.parse_args(argv)
    sources = [Path(case) for case in args.cases] or sorted(CASES.glob("*.toml"))
    if not sources:
        print(f"bench: no cell source in {CASES}", file=sys.stderr)
        return 1
    print(f"{'case':<12} {'time, s':>7}  " + "  ".join(f"{count:>{WIDTHS[count]}}" for count in COUNTS) + "  result")
    try:
        for source in sources:
            if not source.is_file():
                raise BenchError(f"{source}: no such cell source")
            print(row(run(source)), flush=True)
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
