#!/usr/bin/env python3
import argparse
import random
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[1] / "src")]

from boltcell.cellsource import Cell, Stage  # noqa: E402
from boltcell.euler import cover, search  # noqa: E402
from boltcell.expression import And, Lit, Or, parse, render, signals  # noqa: E402
from boltcell.network import build  # noqa: E402
from brute import MAX_COLUMNS, brute_force  # noqa: E402

NAMES = "ABCDE"


def draw(generator, leaves, kind):
    if leaves == 1:
        depth = 2 if generator.random() < 0.1 else 1
        return Lit(generator.choice(NAMES), depth)
    parts = generator.randint(2, leaves)
    cuts = sorted(generator.sample(range(1, leaves), parts - 1))
    sizes = [second - first for first, second in zip([0] + cuts, cuts + [leaves])]
    other = Or if kind is And else And
    return kind(tuple(draw(generator, size, other) for size in sizes))


def respell(generator, tree):
    if isinstance(tree, Lit):
        return tree
    items = [respell(generator, item) for item in tree.items]
    generator.shuffle(items)
    return type(tree)(tuple(items))


def columns(tree):
    if isinstance(tree, Lit):
        return tree.depth
    return sum(columns(item) for item in tree.items)


def cell_of(tree, inverter):
    text = render(tree)
    stages = [Stage("Y", text, parse(text), 0.5, 0.7, 0.13, 0.13, 1)]
    if inverter:
        stages.append(Stage("X", "Y", parse("Y"), 0.96, 1.23, 0.13, 0.13, 1))
    return Cell("T", "", tuple(signals(stages[0].tree)), ("X",) if inverter else ("Y",), tuple(stages), None)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Break counts of random gates against the brute force, as a score.")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, required=True)
    arguments = parser.parse_args(argv)
    if arguments.count < 1:
        parser.error("--count must be at least 1")

    generator = random.Random(arguments.seed)
    above = []
    spelling = []
    spelled_only = 0
    for _ in range(arguments.count):
        while True:
            tree = draw(generator, generator.randint(2, MAX_COLUMNS), generator.choice((And, Or)))
            inverter = generator.random() < 0.5
            if columns(tree) + inverter <= MAX_COLUMNS:
                break
        other = respell(generator, tree)
        first = cover(cell_of(tree, inverter))
        second = cover(cell_of(other, inverter))
        best = brute_force(cell_of(tree, inverter))
        label = render(tree) + (" with output inverter" if inverter else "")
        if first.breaks > best[0]:
            above.append(f"{label}: {first.breaks} breaks, brute force {best[0]}")
        if first.breaks != second.breaks:
            spelling.append(f"{label}: {first.breaks} breaks, respelled {render(other)} {second.breaks}")
        fixed = [search(build(cell_of(item, inverter))).breaks for item in (tree, other)]
        spelled_only += fixed[0] != fixed[1]

    print(f"seed {arguments.seed}, {arguments.count} expressions")
    print(f"above the brute force: {len(above)}")
    print(f"depend on spelling: {len(spelling)}")
    print(f"depend on spelling with the spelled series orders only: {spelled_only}")
    for line in above + spelling:
        print(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
