# bolt-stack

bolt-stack draws static CMOS cells for IHP SG13G2 from their Boolean expressions, and holds a library of dense delay and hold-fix cells built with it. Block teams use the cells to fix hold after clock-tree synthesis in less area than the kit's buffers and dlygate cells.

A cell source (cells/CELL.toml) lists the stages of the cell, each one complex gate `OUT = !(f)`. The tool `boltcell` builds the NMOS network of every stage, takes the PMOS network as its dual graph, searches common Euler trails through both, orders and places the trails, routes poly and Metal1 inside the cell and writes a Magic Tcl script. Magic 8.3 draws the GDS and the LEF from it, and a KLayout step sets the pSD bands of the kit's template. The schematic is written from the columns of the placement that was routed, with the series orders of its cover, never from the drawn layout.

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

The brute force (tests/brute.py) builds both networks by the first method in every series order, tries every pairing of same-signal devices and every column order, and picks the source and drain orientations of each order with a dynamic programme along the row. It takes at most six columns, and the lecture's seven-column exercise S = AB + DC + BCD is run at seven, which took 1.3 s to 1.8 s in runs on this machine. A mismatch is written to tests/cases/misses.txt, which `make check` prints, and does not fail the tests. The list held no brute-force mismatch in the CI run of the table below.

`python3 tests/score.py --seed N --count M` draws M random gates of up to six columns from seed N and prints, as a score, how many have a break count above the brute force's and how many change their break count when respelled. Seed 1 with 200 gates gives 0 and 0, against 31 that would depend on the spelling if the search kept the spelled orders (50 s on one thread).

## Placement and routing

The search gives every cover of least cost, not only one: other groupings of the stages into trails, other paths inside a trail, and the same under other series orders, up to 128 covers. The placement stage (src/boltcell/placement.py) takes every order and direction of the trails of each cover, less mirror images, up to 8192 arrangements, and draws each one. Width beyond the least goes to the breaks, or centres a single trail.

A gap whose NMOS and PMOS contacts are one net other than a rail is a wall, because the Metal1 that joins the two contacts runs from row to row. Every net with a contact or a gate on both sides of a wall must cross it. A wall passes the Metal1 tracks that fit above its PMOS contact and below its NMOS contact, counted against the contacts of the same row nearer than two Metal1 pitches and the stacks that run to the rails, and one poly jog for each crossing net whose gate column is next to the wall. An arrangement whose worst wall is asked to pass more nets than it can is dropped before routing. The rest are ranked by the summed horizontal span of their nets, plus 1 um for each pair of neighbouring columns of two signals closer than two poly contacts side by side (0.48 um), and ties keep the order of enumeration.

The router (src/boltcell/route.py) works on a grid of nodes for one placement:

| node | where |
|---|---|
| Metal1 | at every stack and gate column, track point and poly contact site, and wherever the lines are more than half a Metal1 pitch apart |
| poly | in the gap between the rows where a poly wire keeps Gat.d from every Activ box, on and just off the column centres, beside a column and between columns |
| poly contact | where its poly keeps Gat.d and its cut Cnt.e from every Activ box, stepped parts and widened ends included, and where its poly either overlaps its own column or keeps Gat.b from every column |
| diffusion contact | at any cut position of a stack, a quarter of the cut pitch apart |

Every stack and every gate column of a net is a terminal, reached at any of its nodes, and VDD and VSS are reached at their rails. A node that comes nearer than the layer's space (M1.b or Gat.b) to a fixed shape of one net is that net's alone. Nets are routed by negotiated congestion. The first round routes every net, each from its first terminal to the nearest one left and on until all are joined, and a port goes on to two track points. A later round reroutes only the nets that come too near another net, a node costs more each round in which it was shared, and the present factor on nodes that other nets use grows by 1.8 a round from 0.5. After the routes are found, two cuts of one stack or one pad closer than the cut pitch keep one cut and a bar, every further cut that keeps M1.b from other nets is added, notches are filled, and a piece of Metal1 smaller than M1.d grows until it is large enough. Widths and spaces come only from the rule table.

Each arrangement is routed once, best first, eight at each width from the least to two sites more, and a cell that does not route stops with the net and the place where it failed. The counts were set from runs of PDLY2_1 (tests/cases/cells/PDLY2_1.toml) on this machine on 2026-12-19:

| item | count | measured on PDLY2_1 |
|---|---|---|
| covers | 128 | 96 covers of least cost in 0.19 s |
| arrangements | 8192 | 2304 drawn and judged in 2.3 s a width, 2172 of them dropped by a wall at 13 sites |
| placements routed at one width | 8 | 0.8 s to 1.8 s a placement, 10 ms to 19 ms a net routing, the fifth routed |
| rounds | 16 | 8 rounds for the placement that routed |
| sites added | 2 | none needed, the whole build took 10.7 s on one core |

PDLY2_1 builds at two breaks and 13 sites (5.77 um of row, 23.59 um2), with its AOI22 at Wn 0.74 um and Wp 1.12 um. As built by `make cases`, PDLY2_1 and DLYS2_2 passed signoff's drc, lvs, lef, abutment and original checks in a scratch configuration that lists only them, outside the repository (`signoff run CONFIG --only drc,lvs,lef,abutment,original`, 2026-12-19). `make -j2 cells cases` builds DLYS2_1 and every cell source of tests/cases/cells in 18 s on 2 cores (`taskset -c 0,1`, 2026-12-19). Of those sources, AOI_BANG and SMALL are refused by design, and both adders stop with every placement dropped by a wall, which tests/cases/misses.txt lists.

### Reach

`make reach` (tests/reach.py) builds every single-stage gate of up to four inputs of tests/cases/corpus.toml, alone and with an output inverter, at the full rows and at Wn 0.74 um / Wp 1.12 um, in a scratch folder, then runs signoff's drc, lvs and lef on them in a scratch configuration. A gate passes when it builds and passes all three. The score is not part of CI, and the gates that fail are written to tests/cases/misses.txt with their messages.

| size | alone | with an output inverter |
|---|---|---|
| full rows | 25 of 25 | 21 of 25 |
| Wn 0.74 um, Wp 1.12 um | 25 of 25 | 21 of 25 |

The run of 2026-12-19 on 8 cores took 60 s (build 45 s, signoff 15 s) and passed 92 of 100. The eight misses are gates with an output inverter: majority and its mirror at both sizes, the lecture's AB + DC + BCD at both sizes, ((A.B)+C).D at the full rows and (A.B.C)+D at the AOI sizes. The router as it stood before this placement stage passed 24 of 100 in the same command.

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

DLYS2_1 keeps the architecture's four sites. Its row is 1.69 um of Activ, not 1.63 um, because the first-stage NMOS at W 0.15 um is narrower than a contact needs (0.30 um), so the contacted end and the gap shared with the output inverter each step their Activ 0.07 um (Gat.d) away from the narrow gate, which adds 0.03 um to each. With 0.11 um at both sides, which keeps pSD.c (0.18 um) inside the template's pSD band that ends 0.07 um beyond the cell, the cell needs 1.91 um of its 1.92 um. The first-stage PMOS is 0.45 um wide, not 0.15 um, because that evens the two edges and lengthens the shorter one, which is the one that fixes hold (note "Select glitch, hold edge and second edge", section Shorter edge for hold).

## Run times

| step | time | run |
|---|---|---|
| install (`pip install -e ".[test]"`) | 7 s | `bash .ci/run` in a fresh clone with an empty HOME and boltcell not installed, 2026-12-19, 8 cores |
| `make cells`, DLYS2_1 | 2 s | the same run |
| pytest, 769 tests, one thread | 85 s | the same run, whose log lists the ten slowest tests |
| `signoff run signoff/bolt.toml`, whole, with the lower_spacing fault | 24 s | the same run |
| `bash .ci/run`, from the install step to the verdict | 117 s | the same run |
| `make -j2 cells cases`, DLYS2_1 and every cell source of tests/cases/cells | 18 s | `taskset -c 0,1` on this machine, 2026-12-19 |
| `make reach`, 100 cells and signoff on them | 60 s | 8 jobs on this machine, 2026-12-19 |

The study of the second review's cases (`python3 benches/review/run_review.py`) is not part of CI. It takes 100 s on one thread.

## Layout of the repository

| path | contents |
|---|---|
| src/boltcell/ | the package: expression, cellsource, sizes, network, euler, rules, placement, layout, route, magic, schematic, psd, views, build, cli |
| cells/ | one cell source a cell |
| rules/sg13g2.toml | the rule table, read at run time |
| mag/, spice/, lef/ | generated views, committed |
| benches/review/ | ngspice decks and runner of the study of the second review's cases |
| signoff/ | bolt.toml, bolt.limits.toml and pending |
| tests/ | pytest, the first PMOS method (lecture.py), the brute force (brute.py), the score command (score.py) and the reach score (reach.py), with tests/cases for inputs we write (cell sources, rule tables, views, build and placement cases, the corpus of small gates and the list of misses) and tests/faults for the deliberate test bugs |
| doc/ | template.md, design_review.rst and review_cases.md |
