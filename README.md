# bolt-stack

bolt-stack draws static CMOS cells for IHP SG13G2 from their Boolean expressions, and holds a library of dense delay and hold-fix cells built with it. Block teams use the cells to fix hold after clock-tree synthesis in less area than the kit's buffers and dlygate cells.

A cell source (cells/CELL.toml) lists the stages of the cell, each one complex gate `OUT = !(f)`. The tool `boltcell` builds the NMOS network of every stage, takes the PMOS network as its dual graph, searches a common Euler trail through both, places the columns, routes poly and Metal1 inside the cell and writes a Magic Tcl script. Magic 8.3 draws the GDS and the LEF from it, and a KLayout step sets the pSD bands of the kit's template. The schematic is written from the graphs, never from the layout.

## Setting up and running

The machine needs Magic 8.3, netgen, KLayout, ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off command `signoff`. Python 3.11 with networkx and pytest is installed by `.ci/run`.

| command | what it does |
|---|---|
| `make` | builds the library: schematic, Magic Tcl, GDS and LEF of every drawn cell, in build/ |
| `make check` | builds what is stale, runs pytest, then runs `signoff run signoff/bolt.toml` whole on what was just built |

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, the list of what is not met or not built yet, which CI prints.

`make views` copies the built schematic, Magic Tcl and LEF over the committed ones in spice/, mag/ and lef/. signoff's rebuilt check compares the two.

## Cells

| cell | function | structure | trails | breaks | width | area |
|---|---|---|---|---|---|---|
| DLYS2_1 | X = A | inverter stacked two deep (W 0.15 um), output inverter (Wn 0.96 um, Wp 1.23 um) | 1 | 0 | 4 sites, 1.92 um | 7.26 um2 |

The figures come from `make cells` on 2026-12-19 (8 cores), which printed the trail count, break count, row length and sites of each cell.

DLYS2_1 keeps the architecture's four sites. Its row is 1.69 um of Activ, not 1.63 um, because the first stage at W 0.15 um is narrower than a contact needs (0.30 um), so the contacted end and the gap shared with the output inverter each step their Activ 0.07 um (Gat.d) away from the narrow gate, which adds 0.03 um to each. With the half Activ space at both sides the cell needs 1.90 um of its 1.92 um.

## Run times

| step | time | run |
|---|---|---|
| `make cells`, DLYS2_1 | 1 s | `make check` on 2026-12-19, 8 cores |
| `signoff run signoff/bolt.toml`, whole, with the lower_spacing fault | 22 s | the same run |

## Layout of the repository

| path | contents |
|---|---|
| src/boltcell/ | the package: expression, cellsource, network, euler, rules, layout, route, magic, schematic, psd, build, cli |
| cells/ | one cell source a cell |
| rules/sg13g2.toml | the rule table, read at run time |
| mag/, spice/, lef/ | generated views, committed |
| signoff/ | bolt.toml, bolt.limits.toml and pending |
| tests/ | pytest; tests/cases holds inputs we write, tests/faults the deliberate test bugs |
| doc/ | template.md and design_review.rst |
