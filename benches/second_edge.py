import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from boltcell import characterise, liberty
from boltcell.second_edge import (DECK, STEP_PS, SecondEdgeError, cases, cells, committed_deck, delays, library, post,
                                  ratio, reference, report)

ROOT = Path(__file__).resolve().parents[1]

LIMITS = Path("signoff/bolt.limits.toml")
# ngspice errors other than a failed measure, which the sweep records as a lost pulse
TROUBLE = re.compile(r"^\s*(error|fatal)\b(?!.*\bmeasure\b)|timestep too small|aborted", re.I | re.M)


def cmd_deck(args) -> int:
    text = committed_deck(ROOT)
    (ROOT / DECK).write_text(text)
    print(f"wrote {DECK}")
    return 0


def cmd_post(args) -> int:
    corner, folder = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_DIR")
    if not corner or not folder:
        raise SecondEdgeError("SIGNOFF_CORNER and SIGNOFF_DIR must be set, as signoff sets them for a post script")
    print("\n".join(report(post(ROOT, corner, Path(folder)))))
    return 0


# SWEEP
# Every cell runs at each interval of the sweep in one deck, on the given netlists, and each
# second edge is judged against the given Liberty. A filtered pulse or a measure that fails is
# recorded, not raised, because the short end of a sweep is expected to lose pulses.

def sweep_deck(body: str, corner: characterise.Corner, netlists: Path, names: list, interval: float) -> str:
    models = os.path.expandvars(characterise.MODELS)
    head = [f"* second edge sweep at {interval:g} ns, {corner.name}", f".lib {models} mos_{corner.process}",
            ".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
            *(f".include {netlists / f'{name}.spice'}" for name in names)]
    return "\n".join(head + body.splitlines()[1:]) + "\n"


def sweep_run(folder: Path, text: str, init: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=1800,
                          env=dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder)))
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    trouble = TROUBLE.search(log)
    if done.returncode or trouble:
        raise SecondEdgeError(f"{folder / 'deck.sp'}: ngspice failed ({trouble.group(0) if trouble else done.returncode})")
    return log


def cmd_sweep(args) -> int:
    names, _ = library(ROOT)
    names = args.cells or names
    cell_list = cells(ROOT, names)
    corner_list = characterise.corners(ROOT / LIMITS)
    unknown = sorted(set(args.corners or []) - {corner.name for corner in corner_list})
    if unknown:
        raise SecondEdgeError(f"corner {unknown[0]} is not in {LIMITS}")
    corner_list = [corner for corner in corner_list if not args.corners or corner.name in args.corners]
    try:
        intervals = [float(item) for item in args.intervals.split(",")]
    except ValueError:
        raise SecondEdgeError(f"--intervals {args.intervals!r} is not a list of numbers of ns") from None
    netlists, libraries, out = Path(args.extracted).resolve(), Path(args.lib).resolve(), Path(args.out).resolve()
    init = characterise.spiceinit()
    jobs = []
    for corner in corner_list:
        for interval in intervals:
            body = committed_deck(ROOT, {name: interval for name in names}, names, args.step)
            folder = out / corner.name / f"{interval:g}"
            jobs.append((corner, interval, folder, sweep_deck(body, corner, netlists, names, interval)))
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        logs = list(pool.map(lambda job: sweep_run(job[2], job[3], init), jobs))

    # FIGURES
    rows = []
    for (corner, interval, folder, _), log in zip(jobs, logs):
        groups = [(path, liberty.read(path)) for path in sorted(libraries.glob(f"*_{corner.name}.lib"))]
        for case in cases(cell_list, {name: interval for name in names}):
            try:
                delay = delays(log, [case])[case.name]
            except SecondEdgeError:
                delay = None
            expected = reference(groups, case)
            value = ratio(delay, expected) if delay is not None else None
            rows.append((case.cell, case.name, corner.name, interval, delay, expected, value))
    with open(out / "sweep.csv", "w") as handle:
        handle.write("cell,case,corner,interval_ns,delay_ps,liberty_ps,ratio\n")
        for cell, name, corner, interval, delay, expected, value in rows:
            handle.write(f"{cell},{name},{corner},{interval:g},{'' if delay is None else f'{1000 * delay:.3f}'},"
                         f"{1000 * expected:.3f},{'lost' if value is None else f'{value:.4f}'}\n")

    # WORST RATIO OF EACH CELL
    for cell in names:
        print(f"\n{cell}, worst ratio over codes and edges")
        print("| interval, ns | " + " | ".join(corner.name for corner in corner_list) + " |")
        print("|---" * (len(corner_list) + 1) + "|")
        for interval in intervals:
            found = []
            for corner in corner_list:
                values = [row[6] for row in rows if row[0] == cell and row[2] == corner.name and row[3] == interval]
                found.append("lost" if None in values else f"{max(values):.3f}")
            print(f"| {interval:g} | " + " | ".join(found) + " |")
    print(f"\nwrote {out / 'sweep.csv'}")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="second_edge.py")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("deck", help=f"write {DECK} from the library's cells and their intervals")
    commands.add_parser("post", help="print the figures of one signoff run of the bench")
    sweep = commands.add_parser("sweep", help="run every cell at each interval against a Liberty")
    sweep.add_argument("--intervals", required=True, help="ns, separated by commas")
    sweep.add_argument("--extracted", default="build/extracted")
    sweep.add_argument("--lib", default="lib")
    sweep.add_argument("--out", default="build/second_edge/sweep")
    sweep.add_argument("--corners", nargs="*")
    sweep.add_argument("--cells", nargs="*")
    sweep.add_argument("--step", type=float, default=STEP_PS, help="ps, the step limit")
    args = parser.parse_args(argv)
    try:
        return {"deck": cmd_deck, "post": cmd_post, "sweep": cmd_sweep}[args.command](args)
    except (SecondEdgeError, characterise.CharacteriseError, liberty.LibertyError) as error:
        print(f"second_edge: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
