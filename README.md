# bolt-stack

bolt-stack draws static CMOS cells for IHP SG13G2 from their Boolean expressions, and holds a library of dense delay and hold-fix cells built with it. Block teams use the cells to fix hold after clock-tree synthesis in less area than the kit's buffers and dlygate cells.

A cell source (cells/CELL.toml) lists the stages of the cell, each one complex gate `OUT = !(f)`. The tool `boltcell` builds the NMOS network of every stage, takes the PMOS network as its dual graph, searches common Euler trails through both, places the columns, routes poly and Metal1 inside the cell and writes a Magic Tcl script. Magic 8.3 draws the GDS and the LEF from it, and a KLayout step sets the pSD bands of the kit's template. The schematic is written from the networks that the trail search chose, never from the layout.

## Setting up and running

The machine needs Magic 8.3, netgen, KLayout, ngspice 45, Python 3.11, the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off command `signoff`. A fresh machine is set up by the two commands below, run from the repository's root.

| command | what it does |
|---|---|
| `make` | installs boltcell with `pip install -e ".[test]"` (networkx, klayout and pytest come with it), then builds the library: schematic, Magic Tcl, GDS and LEF of every drawn cell, in build/ |
| `make check` | builds what is stale, runs pytest, then runs `signoff run signoff/bolt.toml` whole on what was just built |

After `make`, the `boltcell` command is on the PATH and `python3 -m pytest` runs the tests alone. A test that needs a built view fails with the command that builds it when the view is missing.

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, the list of what is not met or not built yet, which CI prints.

`make views` copies the built schematic, Magic Tcl and LEF over the committed ones in spice/, mag/ and lef/. signoff's rebuilt check compares the two.

### One cell by hand

| command | writes |
|---|---|
| `boltcell tcl cells/CELL.toml` | build/mag/CELL.tcl and build/spice/CELL.spice |
| `boltcell gds CELL` | build/gds/CELL.gds and build/lef/CELL.lef, through Magic and the pSD step |

Both take `--rules` (default rules/sg13g2.toml) and `--out` (default build). Each step first removes the views that it writes, writes them under temporary names and renames them into place only when the step is complete. A step that fails prints one line that starts with `boltcell:`, exits with 1 and leaves no view of that cell, so make and signoff never take a partial cell for a built one. The Makefile also deletes the target of any recipe that fails.

The gds step refuses a Magic script that does not end in its own end line, which Magic must also echo when it gets there. It then requires Magic's LEF to place the cell on CoreSite with symmetry X Y, at the width of the script's FIXED_BBOX and the template's height, with every port of the schematic as a Metal1 pin, and the GDS boundary (189/4) to be one box of that size.

### Limits of a cell source

Sizes and counts are checked against the rule table before anything is drawn. A size that cannot be drawn exactly is refused, never rounded.

| item | limit |
|---|---|
| cell name | equal to the file name of the source, because every view is named by the cell |
| W | on the 0.005 um grid, at least Act.a (0.15 um), at most the row window (Wn 0.96 um, Wp 1.23 um) |
| L | on the 0.005 um grid, at least Gat.a (0.13 um), at most 64 sites (30.72 um) |
| parentheses | at most 32 levels deep |
| stack depth (`A*N`) | at most 8 |
| fingers | at most 16 |
| row | the least row that the columns need (gates at their L, Gat.b between them, a contacted end at each side and Act.b for abutment) within 64 sites (30.72 um) |
| `pmos` | `"dual"` (the default) or `"mirror"`, and a mirror stage's f has at most 12 signals, because it is checked on every input vector |

## Networks and trails

A dual graph is unique only up to the order of the devices in each series group, so the order of every series group in both networks is a variable of the trail search, not of the spelling or of networkx's planar embedding. `(A.B)+(C.D)+E` and `(A.B)+E+(C.D)` get the same cover. The search tries every choice of orders, best lower bound first, and skips a choice whose bound cannot beat the best cover so far. Within one choice it is a depth-first search over (NMOS net, PMOS net, devices left) with memoisation. The cover keeps the networks of its orders, and the layout and the schematic are written from them, so LVS, benches and layout describe one netlist.

A stage whose function is self-dual may ask for `pmos = "mirror"`, which gives its PMOS network the NMOS topology and gates. The tool refuses it for any other stage after checking every input vector.

The search counts the states that it expands over all choices of orders and stops at 50000. It looks at no more than 5040 choices of orders (every order of one group of seven distinct items), the spelled orders first. When the state count is reached, the cover being searched is finished with the best-ranked moves. When either count is reached, the tcl step's summary line says that the cover is not known to be the least. A run of `euler.cover` on this checkout on 2026-12-19 counted 18662 states for the conventional adder (tests/cases/cells/FA_DUAL.toml), 18 for the mirror adder, 293 for PDLY2_1 and 3 for DLYS2_1.

The tests check the networks and the search against constructions of their own:

| test | what it compares |
|---|---|
| tests/test_network.py | for every AND/OR expression of up to six distinct inputs, and a fixed set with repeated signals and stacks, on every input vector: the NMOS network conducts exactly when f holds, and the PMOS network exactly when it does not, for the face dual in two series orders, the lecture's first method and, on self-dual stages, the mirror |
| tests/test_orders.py | the dual in any series order against the first method in that order, as labelled graphs; both spellings of every gate in tests/cases/corpus.toml against each other; the cover of every gate, alone and with an output inverter, against the brute force; the mirror adder's break count against the bound from its odd nets |
| tests/test_euler.py | the trail search on fixed orders against a separate exact programme, the validity function on broken covers, and the search limit |

The brute force (tests/brute.py) builds both networks by the first method in every series order, tries every pairing of same-signal devices and every column order, and picks the source and drain orientations of each order with a dynamic programme along the row. It takes at most six columns, and the lecture's seven-column exercise S = AB + DC + BCD is run at seven, which took 1.3 s to 1.8 s in runs on this machine. A mismatch is written to tests/cases/misses.txt, which `make check` prints, and does not fail the tests. The list was empty in the CI run of the table below.

`python3 tests/score.py --seed N --count M` draws M random gates of up to six columns from seed N and prints, as a score, how many have a break count above the brute force's and how many change their break count when respelled. Seed 1 with 200 gates gives 0 and 0, against 31 that would depend on the spelling if the search kept the spelled orders (50 s on one thread).

## Sign-off configuration

signoff/bolt.limits.toml holds the specification: the kit, the three corners (typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C) and the rows that every cell must meet. signoff/bolt.toml names the drawn cells, their views, the committed views that must equal the rebuilt ones, and the planted faults.

| fault | patch | must fail |
|---|---|---|
| lower_spacing | tests/faults/lower_spacing.patch lowers Gat.b in rules/sg13g2.toml from 0.18 um to 0.17 um | drc |

bolt.toml lists only cells that are drawn. A listed cell without a layout ends every drawn check in an error, and signoff's faults check then cannot count a fault's new failure in that check. The cells still to be drawn stand in signoff/pending under `plan:cell`.

## Cells

| cell | function | structure | trails | breaks | width | area |
|---|---|---|---|---|---|---|
| DLYS2_1 | X = A | inverter stacked two deep (Wn 0.15 um, Wp 0.45 um), output inverter (Wn 0.96 um, Wp 1.23 um) | 1 | 0 | 4 sites, 1.92 um | 7.26 um2 |

The figures come from `make cells` in the CI run of 2026-12-19 on this repository (8 cores), which printed the trail count, break count, row length and sites of each cell. The other cells of the architecture stand in signoff/pending until they are drawn.

DLYS2_1 keeps the architecture's four sites. Its row is 1.69 um of Activ, not 1.63 um, because the first-stage NMOS at W 0.15 um is narrower than a contact needs (0.30 um), so the contacted end and the gap shared with the output inverter each step their Activ 0.07 um (Gat.d) away from the narrow gate, which adds 0.03 um to each. With the half Activ space at both sides the cell needs 1.90 um of its 1.92 um. The first-stage PMOS is 0.45 um wide, not 0.15 um, because that evens the two edges and lengthens the shorter one, which is the one that fixes hold (note "Select glitch, hold edge and second edge", section Shorter edge for hold).

## Run times

| step | time | run |
|---|---|---|
| install (`pip install -e ".[test]"`) | 7 s | `bash .ci/run` in a fresh clone with an empty HOME and boltcell not installed, 2026-12-19, 8 cores |
| `make cells`, DLYS2_1 | 2 s | the same run |
| pytest, 583 tests, one thread | 48 s | the same run, whose log lists the ten slowest tests (the brute force on the corpus 6.7 s) |
| `signoff run signoff/bolt.toml`, whole, with the lower_spacing fault | 25 s | the same run |
| `bash .ci/run`, from the install step to the verdict | 83 s | the same run |

The study of the second review's cases (`python3 benches/review/run_review.py`) is not part of CI. It takes 100 s on one thread.

## Layout of the repository

| path | contents |
|---|---|
| src/boltcell/ | the package: expression, cellsource, sizes, network, euler, rules, layout, route, magic, schematic, psd, views, build, cli |
| cells/ | one cell source a cell |
| rules/sg13g2.toml | the rule table, read at run time |
| mag/, spice/, lef/ | generated views, committed |
| benches/review/ | ngspice decks and runner of the study of the second review's cases |
| signoff/ | bolt.toml, bolt.limits.toml and pending |
| tests/ | pytest, the first PMOS method (lecture.py), the brute force (brute.py) and the score command (score.py), with tests/cases for inputs we write (cell sources, rule tables, views, build cases, the corpus of small gates and the list of misses) and tests/faults for the deliberate test bugs |
| doc/ | template.md, design_review.rst and review_cases.md |
