#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
RUN = HERE.parents[1] / "build" / "review"
PAIR = re.compile(r"^(\w+)\s*=\s*(\S+)")

SELECT_DECKS = [("pdly2_select.sp", 1.2), ("pdly2_select_ss.sp", 1.08), ("pdly2_select_ff.sp", 1.32)]
AREA = {"DLYS2_1": 7.26, "DLYS4_1": 10.89}  # planned, um2
KIT_CELLS = ["sg13g2_buf_1", "sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1"]
TARGET_PS = 400.0
SECOND_EDGE = [("DLYS2_1", "second_edge_dlys2.sp"), ("DLYS4_1", "second_edge_dlys4.sp"),
               ("DLYL4_1", "second_edge_dlyl4.sp")]
FAILED = []


# RUNNING
# Each deck runs in its own folder with a copy of the kit's .spiceinit, because ngspice
# reads it only from the working folder and the repository holds no kit files.
def run(deck):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    folder = RUN / Path(deck).stem
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit, folder / ".spiceinit")
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", str(HERE / deck)], cwd=folder, env=env,
                            capture_output=True, text=True)
    seconds = time.monotonic() - start
    text = result.stdout + result.stderr
    problems = [line.strip() for line in text.splitlines()
                if re.search(r"error|fail|too small|aborted", line, re.IGNORECASE)]
    pairs = []
    for line in result.stdout.splitlines():
        match = PAIR.match(line.strip())
        if match:
            pairs.append((match.group(1), match.group(2)))
    print(f"# {deck}: {seconds:.1f} s, exit {result.returncode}")
    if result.returncode or problems:
        FAILED.append(deck)
    for line in problems:
        print(f"#   {line}")
    return pairs, seconds


def number(text):
    """A printed figure, or None after recording the failure, so that a missing or garbled figure fails the run."""
    if text is None:
        FAILED.append("a figure is missing")
        return None
    try:
        return float(text)
    except ValueError:
        FAILED.append(f"figure {text!r} is not a number")
        return None


def need(figures, name):
    if name not in figures:
        FAILED.append(f"{name} was not printed")
        return None
    return figures[name]


def ps(value):
    return "-" if value is None else f"{value * 1e12:.1f}"


# KIT LIBERTY
def liberty_path():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    return root / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def liberty_cell(text, cell):
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    body = text[start:end]
    area = float(re.search(r"area\s*:\s*([\d.]+)", body).group(1))
    tables = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        block = re.search(kind + r"\s*\([^)]*\)\s*\{(.*?)\}", body, re.S).group(1)
        index_1 = [float(v) for v in re.search(r'index_1\s*\("([^"]*)"', block).group(1).split(",")]
        index_2 = [float(v) for v in re.search(r'index_2\s*\("([^"]*)"', block).group(1).split(",")]
        rows = re.findall(r'"([^"]*)"', block.split("values", 1)[1])
        values = [[float(v) for v in row.split(",")] for row in rows]
        tables[kind] = (index_1, index_2, values)
    return area, tables


def bracket(index, x):
    for i in range(len(index) - 1):
        if index[i] <= x <= index[i + 1]:
            return i
    raise ValueError(f"{x} outside {index}")


def bilinear(table, slew, load):
    index_1, index_2, values = table
    i = bracket(index_1, slew)
    j = bracket(index_2, load)
    u = (slew - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


# PDLY2_1 SELECT
def select_glitch():
    total = 0.0
    for deck, vdd in SELECT_DECKS:
        pairs, seconds = run(deck)
        total += seconds
        figures = {name: number(value) for name, value in pairs}
        print("variant  S edge  A  S      X (V)    X off rail (mV)  X off rail (%)  Z off rail (mV)")
        for variant in ("drawn", "fix"):
            for edge in ("fast", "1n", "2n5"):
                for state, x_word, z_word in (("a1_sfall", "min", "zmax"), ("a1_srise", "min", "zmax"),
                                              ("a0_sfall", "max", "zmin"), ("a0_srise", "max", "zmin")):
                    x = need(figures, f"{variant}_{edge}_{state}_{x_word}")
                    z = need(figures, f"{variant}_{edge}_{state}_{z_word}")
                    if x is None or z is None:
                        print(f"{variant:7}  {edge:6}  {state[1]}  {state[3:]:5}  missing")
                        continue
                    x_off = vdd - x if x_word == "min" else x
                    z_off = z if z_word == "zmax" else vdd - z
                    print(f"{variant:7}  {edge:6}  {state[1]}  {state[3:]:5}  {x:7.4f}  "
                          f"{x_off * 1e3:15.2f}  {x_off / vdd * 100:14.3f}  {z_off * 1e3:15.1f}")
        print()

    pairs, seconds = run("pdly2_delay.sp")
    total += seconds
    figures = {name: number(value) for name, value in pairs}
    print("variant  S  rise (ps)  fall (ps)  mean (ps)")
    for variant in ("drawn", "fix"):
        delays = {}
        for select in ("s0", "s1"):
            rise = need(figures, f"{variant}_{select}_rise")
            fall = need(figures, f"{variant}_{select}_fall")
            mean = None if rise is None or fall is None else (rise + fall) / 2
            delays[select] = (rise, fall, mean)
            print(f"{variant:7}  {select[1]}  {ps(rise):>9}  {ps(fall):>9}  {ps(mean):>9}")
        steps = [None if low is None or high is None else high - low
                 for low, high in zip(delays["s0"], delays["s1"])]
        print(f"{variant:7}  step  {ps(steps[0]):>6}  {ps(steps[1]):>9}  {ps(steps[2]):>9}")
    print()
    return total


# HOLD DELAY
def cells_for_target(rise, fall):
    """Shorter edge in ps, and how many cells in series give TARGET_PS on both edges."""
    shorter = min(rise, fall) * 1e12
    return shorter, math.ceil(TARGET_PS / shorter - 1e-9)


def hold_row(name, area, rise, fall, rise_tran, fall_tran):
    if rise is None or fall is None:
        print(f"{name:28}  missing")
        return
    shorter, count = cells_for_target(rise, fall)
    print(f"{name:28} {area:6.2f} {ps(rise):>6} {ps(fall):>6} {ps((rise + fall) / 2):>6} "
          f"{shorter:6.1f} {shorter / area:6.1f} {count:3d} {count * area:6.2f} "
          f"{ps(rise_tran):>6} {ps(fall_tran):>6}")


def hold():
    header = (f"{'cell':28} {'um2':>6} {'rise':>6} {'fall':>6} {'mean':>6} {'min':>6} "
              f"{'min/um2':>6} {'n':>3} {'n um2':>6} {'trise':>6} {'tfall':>6}")  # n cells for 400 ps
    text = liberty_path().read_text()
    kit = {cell: liberty_cell(text, cell) for cell in KIT_CELLS}
    total = 0.0

    pairs, seconds = run("hold_dlys.sp")
    total += seconds
    figures = {name: number(value) for name, value in pairs}
    print(header)
    for cell in ("DLYS2_1", "DLYS4_1"):
        for width in ("015", "030", "045"):
            key = f"{cell.lower()}_wp{width}"
            hold_row(f"{cell} Wp 0.{width[1:]}", AREA[cell],
                     need(figures, f"{key}_rise"), need(figures, f"{key}_fall"),
                     need(figures, f"{key}_rise_tran"), need(figures, f"{key}_fall_tran"))

    pairs, seconds = run("hold_kit.sp")
    total += seconds
    figures = {name: number(value) for name, value in pairs}
    for cell in KIT_CELLS:
        key = cell.replace("sg13g2_", "")
        hold_row(f"{key} (ngspice)", kit[cell][0],
                 need(figures, f"{key}_rise"), need(figures, f"{key}_fall"),
                 need(figures, f"{key}_rise_tran"), need(figures, f"{key}_fall_tran"))
    for cell in KIT_CELLS:
        area, tables = kit[cell]
        values = [bilinear(tables[kind], 0.0966, 0.005) * 1e-9
                  for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
        hold_row(f"{cell.replace('sg13g2_', '')} (Liberty)", area, *values)
    print()

    pairs, seconds = run("hold_chain.sp")
    total += seconds
    figures = {name: number(value) for name, value in pairs}
    print(f"{'chain':24} {'rise':>6} {'fall':>6}  400 ps on both edges")
    chains = [key[:-5] for key, _ in pairs if key.endswith("_rise")]
    for name in chains:
        rise = need(figures, f"{name}_rise")
        fall = need(figures, f"{name}_fall")
        held = rise is not None and fall is not None and min(rise, fall) * 1e12 >= TARGET_PS
        print(f"{name:24} {ps(rise):>6} {ps(fall):>6}  {'yes' if held else 'no'}")
    print()
    return total


# SECOND EDGE
def second_edge_runs(pairs):
    runs = []
    for name, value in pairs:
        if name in ("gap", "long_gap"):
            runs.append({"gap": value, "long": name == "long_gap"})
        elif runs:
            runs[-1][name] = value
    return runs


# shortest interval from which every longer one stays within tolerance
def shortest(rows, tolerance):
    answer = None
    for gap, difference, reference in reversed(rows):
        if difference is None or abs(difference) > tolerance(reference):
            break
        answer = gap
    return answer


def second_edge():
    total = 0.0
    for cell, deck in SECOND_EDGE:
        pairs, seconds = run(deck)
        total += seconds
        runs = second_edge_runs(pairs)
        short = [entry for entry in runs if not entry["long"]]
        reference = {edge: number(short[-1].get(f"first_{edge}")) for edge in ("rise", "fall")}
        print(f"{cell}: single-edge rise {ps(reference['rise'])} ps, fall {ps(reference['fall'])} ps "
              f"(first edges of the {short[-1]['gap']} run)")
        print("long intervals are compared with the first edges of their own run")
        print(f"{'interval':>9} {'rise':>8} {'d rise':>7} {'fall':>8} {'d fall':>7}")
        rows = {"rise": [], "fall": []}
        for entry in runs:
            cells = []
            for edge, pulse in (("rise", "fall_rise_pulse"), ("fall", "rise_fall_pulse")):
                base = number(entry.get(f"first_{edge}")) if entry["long"] else reference[edge]
                if entry.get(pulse) == "filtered":
                    rows[edge].append((entry["gap"], None, base))
                    cells += ["filtered", ""]
                    continue
                second = number(entry.get(f"second_{edge}"))
                difference = None if second is None or base is None else second - base
                rows[edge].append((entry["gap"], difference, base))
                cells += [ps(second), ps(difference)]
            print(f"{entry['gap']:>9} {cells[0]:>8} {cells[1]:>7} {cells[2]:>8} {cells[3]:>7}")
        for label, tolerance in (("5 % or 2 ps", lambda base: max(0.05 * base, 2e-12)),
                                 ("2 ps", lambda base: 2e-12)):
            rise = shortest(rows["rise"], tolerance)
            fall = shortest(rows["fall"], tolerance)
            print(f"shortest interval within {label}: rise after fall {rise or 'not reached'}, "
                  f"fall after rise {fall or 'not reached'}")
        print()
    return total


PARTS = {"select": select_glitch, "hold": hold, "second_edge": second_edge}


def main(names):
    unknown = [name for name in names if name not in PARTS]
    if unknown:
        print(f"# unknown part {', '.join(unknown)}; the parts are {', '.join(PARTS)}")
        return 2
    total = sum(PARTS[name]() for name in names or PARTS)
    print(f"# total ngspice time {total:.1f} s")
    if FAILED:
        print(f"# failures: {'; '.join(FAILED)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
