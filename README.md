# bolt-stack

bolt-stack draws static CMOS cells for IHP SG13G2 from their Boolean expressions, and holds a library of dense delay and hold-fix cells built with it. The library is meant to let block teams fix hold after clock-tree synthesis in less area than the kit's buffers and dlygate cells. OpenROAD's hold repair inserts one cell type, the buffer of most delay per area at the fast corner among those whose footprint contains DEL, DLY or dlygate. Since DLYS4_1's stack was drawn at L 0.20 um, that buffer is DLYS4_1 (20.4 ps/um2 at fast from our Liberty, against 17.3 ps/um2 for sg13g2_dlygate4sd3_1 from the kit's), as tests/test_hold_choice.py prints. Whether the lead saves area in a real block is the hold-fix study, which is not run yet. The runs of ORFS's gcd design for ihp-sg13g2 with block/bolt.mk included (2026-12-20), made while DLYS4_1 was drawn at minimum L, repaired hold on one placement with 37 sd3 (604.2 um2) with our cells offered, and with 56 DLYS4_1 (609.6 um2) with the kit's dlygate cells set dont_use, so the cells saved no area then (section Using the cells in a block).

A cell source (cells/CELL.toml) lists the stages of the cell, each one complex gate `OUT = !(f)`. The tool `boltcell` builds the NMOS network of every stage, takes the PMOS network as its dual graph, searches common Euler trails through both, orders and places the trails, routes poly and Metal1 inside the cell and writes a Magic Tcl script. Magic 8.3 draws the GDS and the LEF from it, and a KLayout step sets the pSD bands of the kit's template. The schematic is written from the columns of the placement that was routed, with the series orders of its cover, never from the drawn layout.

## Setting up and running

The machine needs Magic 8.3, netgen, KLayout, ngspice 45, Python 3.11 with its venv module (Debian's python3.11-venv), the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off command `signoff`. A fresh machine is set up by the two commands below, run from the repository's root.

| command | what it does |
|---|---|
| `make` | creates the virtual environment .venv from python3.11 and installs boltcell there with `pip install -e ".[test]"` (networkx, klayout, jinja2, matplotlib and pytest come with it), then builds the library in build/: schematic, Magic Tcl, GDS and LEF of every drawn cell, its extracted netlist, the Liberty of each corner, the Verilog models and the datasheets |
| `make check` | builds what is stale, runs pytest, then runs `signoff run signoff/bolt.toml` whole on what was just built, printing the time of each step |

After `make`, the tool is `.venv/bin/boltcell` and `.venv/bin/python -m pytest` runs the tests alone. Every target of the Makefile runs the interpreter of .venv, so two clones never share an install. The pSD step alone runs `$PYTHON_EXE` where that is set, which must have the klayout module. A test that needs a built view fails with the command that builds it when the view is missing.

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, the list of what is not met or not built yet, which CI prints.

make remakes any view in build/ that is missing, with the views made from it. A missing cell source, rules/sg13g2.toml, rules/characterise.toml or signoff/bolt.limits.toml stops make with its own message ("No rule to make target"), so a stale view is never taken for an up-to-date one. The Makefile relies on `.NOTINTERMEDIATE`, which GNU make has had since 4.4.

`make views` copies the built schematic, Magic Tcl, LEF, Liberty and Verilog over the committed ones in spice/, mag/, lef/, lib/ and verilog/, then writes the datasheets from the Liberty just copied and copies them to doc/datasheets. signoff's rebuilt check compares the two, the Liberty within 1 % or 0.5 ps.

### One cell by hand

| command | writes |
|---|---|
| `.venv/bin/boltcell tcl cells/CELL.toml` | build/mag/CELL.tcl and build/spice/CELL.spice |
| `.venv/bin/boltcell gds CELL` | build/gds/CELL.gds and build/lef/CELL.lef, through Magic and the pSD step |

Both take `--rules` (default rules/sg13g2.toml) and `--out` (default build). Each step first removes the views that it writes, writes them under temporary names and renames them into place only when the step is complete. A step that fails prints one line that starts with `boltcell:`, exits with 1 and leaves no view of that cell, so make and signoff never take a partial cell for a built one. The Makefile also deletes the target of any recipe that fails.

Both steps refuse a cell name that begins with `sg13g2_` in any case, because the cell would shadow a kit cell in a block, and they neither remove nor write a file of such a name. A file error, such as an `--out` that is not a folder or an input that cannot be read, also ends the step with one `boltcell:` line.

The gds step refuses a Magic script that does not end in its own end line, which Magic must also echo when it gets there. Before Magic runs, it requires the schematic to end in its `.ends` and to hold every device of the script's DEVICES section (the gate and the NMOS and PMOS device of each column) on the same gate, and no other device. It then requires Magic's LEF to place the cell on CoreSite with symmetry X Y, at the width of the script's FIXED_BBOX and the template's height, with every port of the schematic as a Metal1 pin, and the GDS boundary (189/4) to be one box of that size. Every signal pin in that LEF must hold at least two points of the block's track grid (x = 0.48 i um, y = 0.42 j um) inside its Metal1 rectangles, edges included, at least 0.24 um from the cell's sides, which is where a block router reaches it. views.track_points finds these points (um) in the committed LEF files of 2026-12-20, DLYS4_1's from its build at L 0.20 um and PDLY2_1's from its build in 14 sites:

| cell | X | A | S |
|---|---|---|---|
| DLYS2_1 | (1.44, 1.26), (1.44, 2.10) | (0.96, 2.10), (0.96, 2.52) | |
| DLYS4_1 | (2.40, 1.26), (2.40, 2.10) | (1.44, 0.84), (1.44, 1.26) | |
| PDLY2_1 | (6.24, 1.26), (6.24, 2.52) | (1.44, 2.52), (1.92, 2.52) | (4.32, 2.10), (4.80, 2.10) |

### Limits of a cell source

Sizes and counts are checked against the rule table before anything is drawn. A size that cannot be drawn exactly is refused, never rounded. Every rule value of the rule table must be positive, and so must the grid, the cell height, the site, the rail width, the tie height, the tie contact pitch and both track pitches. The NWell edges, the NWell and pSD overhangs, the row gap and the pin margin may be zero, and only the lower edge of the tie's pSD band may be negative.

| item | limit |
|---|---|
| cell name | equal to the file name of the source, because every view is named by the cell, and not beginning with `sg13g2_` |
| W | on the 0.005 um grid, at least Act.a (0.15 um), at most the row window (Wn 0.96 um, Wp 1.23 um) |
| L | on the 0.005 um grid, at least Gat.a (0.13 um), at most 64 sites (30.72 um) |
| parentheses | at most 32 levels deep |
| stack depth (`A*N`) | at most 8 |
| fingers | at most 16 |
| row | the least row that the columns need (gates at their L, Gat.b between them, a contacted end at each side and Act.b for abutment) within 64 sites (30.72 um), and after the trail search the row of the least cover within 64 sites too |
| gate columns | at most 24 in the cell, stacks and fingers included, because the work of a build grows with them (section Bounded work) |
| `pmos` | `"dual"` (the default) or `"mirror"`, and a mirror stage's f has at most 12 signals, because it is checked on every input vector |
| footprint | optional, a name of letters, digits and underscores of at most 64 characters, written as the cell's Liberty cell_footprint |
| shortest_interval_ns | optional, the cell's shortest data interval, a positive number of ns of at most 10, which the second_edge bench reads and refuses a library cell without |

### Limits of the characterisation settings

rules/characterise.toml is read by name, each value with its own type. Where a number is due, an integer or a float is taken (`probe_settle_ns = 2` reads as 2.0). Where an integer is due (probe_points, steps_per_edge), a float is refused. A boolean is refused everywhere, and so is a value that is not finite or lies outside the range of a floating-point number. A value past its bound is refused with one message before any run, because it is a typing error that would otherwise reach ngspice (a load of 300 written for 0.3 pF). Two transitions or two loads that the Liberty would write alike, with six significant digits (0.0966 and 0.09660001), are refused with one message that names both.

| item | limit |
|---|---|
| transitions, ns | at least two, at most 16, positive and rising, each at most 10 |
| loads, pF a drive unit | at least two, at most 16, positive and rising, each at most 1 |
| delay_threshold, slew_low, slew_high | rising in that order between 0 and 1, ends excluded |
| reference_transition | positive, at most 10 ns, and one of the transitions |
| reference_load | positive, at most 1 pF |
| probe_settle_ns, probe_settle_ns_per_pf | positive and at most 100 ns; at least 0 and at most 1000 ns a pF |
| probe_points, steps_per_edge | integers from 1 to 10000 and from 1 to 1000 |
| settle_edges | positive and at most 100 |
| settled_share, settled_fj | positive, at most 1; positive, at most 1000 fJ |
| least_step_ps, most_step_ps | positive, the least no more than the most, at most 1000 ps |
| leakage_ns | positive, at most 1000 ns |

## Networks and trails

Every stage is put in a canonical form right after parsing: the items of each AND and OR are sorted by their text, at every level. `(A.B)+C` and `C+(B.A)` are then one tree, so the spelling reaches neither the enumeration of covers and placements nor the names of inner nets and devices, and both spellings give the same cell. The stage's own text is kept for messages.

A dual graph is unique only up to the order of the devices in each series group, so the order of every series group in both networks is a variable of the trail search, not of networkx's planar embedding. The distinct orders of a group are generated directly, each sequence of equal items once, so a group of eleven copies of one signal has one order. The search tries every choice of orders, best lower bound first, and skips a choice whose bound cannot beat the best cover so far. Within one choice it is a depth-first search over (NMOS net, PMOS net, devices left) with memoisation. The cover keeps the networks of its orders, and the layout and the schematic are written from them, so LVS, benches and layout describe one netlist.

A stage whose function is self-dual may ask for `pmos = "mirror"`, which gives its PMOS network the NMOS topology and gates. The tool refuses it for any other stage after checking every input vector.

The search has one count: the states expanded by the search for the least cover and by the enumeration of the other covers of its cost (section Placement and routing) together, which stops at 120000. It looks at no more than 5040 choices of orders (every order of one group of seven distinct items), the canonical orders first, and builds each choice once for both. When the state count is reached, the cover being searched is finished with the best-ranked moves. When either count is reached, the tcl step's summary line says that the cover is not known to be the least. Runs of `euler.cover` on this checkout on 2026-12-20 counted 103930 states for the conventional adder (tests/cases/cells/FA_DUAL.toml, 2304 choices, all of one lower bound, the least cover found at the 1225th), 15 for the mirror adder, 293 for PDLY2_1 and 3 for DLYS2_1. The adder's count set the limit.

The tests check the networks and the search against constructions of their own:

| test | what it compares |
|---|---|
| tests/test_network.py | for every AND/OR expression of up to six distinct inputs, and a fixed set with repeated signals and stacks, on every input vector: the NMOS network conducts exactly when f holds, and the PMOS network exactly when it does not, for the face dual in two series orders, the lecture's first method and, on self-dual stages, the mirror |
| tests/test_orders.py | the dual in any series order against the first method in that order, as labelled graphs; both spellings of every gate in tests/cases/corpus.toml against each other; the cover of every gate, alone and with an output inverter, against the brute force; the mirror adder's break count against the bound from its odd nets |
| tests/test_euler.py | the trail search on fixed orders against a separate exact programme, the validity function on broken covers, and the search limit |
| tests/test_canonical.py | both spellings of every corpus gate against each other as canonical trees, the two spellings of AOI21 with an output inverter as whole Magic scripts, the distinct orders of groups with repeated items against every permutation, and every coordinate of cells with odd gate lengths against the grid |

The brute force (tests/brute.py) builds both networks by the first method in every series order, tries every pairing of same-signal devices and every column order, and picks the source and drain orientations of each order with a dynamic programme along the row. It takes at most six columns, and the lecture's seven-column exercise S = AB + DC + BCD is run at seven, which took 1.3 s to 1.8 s in runs on this machine. A mismatch is written to tests/cases/misses.txt, which `make check` prints, and does not fail the tests. The list held no brute-force mismatch in the CI run of the table below.

`.venv/bin/python tests/score.py --seed N --count M` draws M random gates of up to six columns from seed N and prints, as a score, how many have a break count above the brute force's and how many change their break count when respelled. Seed 1 with 200 gates gives 0 and 0, against 31 that would depend on the spelling if the search kept the spelled orders (50 s on one thread).

## Placement and routing

The search gives every cover of least cost, not only one: other groupings of the stages into trails, other paths inside a trail, and the same under other series orders, up to 128 covers. The placement stage (src/boltcell/placement.py) takes every order and direction of the trails of each cover, less mirror images, and draws each one. At one width it draws at most 8192 arrangements and at most 32768 columns, so a cell of more than four columns gets fewer arrangements (INV24's 24 columns get 1365). Width beyond the least goes to the breaks, or centres a single trail.

A gap whose NMOS and PMOS contacts are one net other than a rail is a wall, because the Metal1 that joins the two contacts runs from row to row. Every net with a contact or a gate on both sides of a wall must cross it. A wall passes the Metal1 tracks that fit above its PMOS contact and below its NMOS contact, counted against the contacts of the same row nearer than two Metal1 pitches and the stacks that run to the rails, and one poly jog for each crossing net whose gate column is next to the wall. An arrangement whose worst wall is asked to pass more nets than it can is dropped before routing. The rest are ranked by the summed horizontal span of their nets, plus 1 um for each pair of neighbouring columns of two signals closer than two poly contacts side by side (0.48 um), and ties keep the order of enumeration.

The router (src/boltcell/route.py) works on a grid of nodes for one placement:

| node | where |
|---|---|
| Metal1 | at every stack and gate column, track point and poly contact site, and wherever the lines are more than half a Metal1 pitch apart |
| poly | in the gap between the rows where a poly wire keeps Gat.d from every Activ box, on and just off the column centres, beside a column and between columns |
| poly contact | where its poly keeps Gat.d and its cut Cnt.e from every Activ box, stepped parts and widened ends included, and where its poly either overlaps its own column or keeps Gat.b from every column |
| diffusion contact | at any cut position of a stack, a quarter of the cut pitch apart |

Every stack and every gate column of a net is a terminal, reached at any of its nodes, and VDD and VSS are reached at their rails. A node that comes nearer than the layer's space (M1.b or Gat.b) to a fixed shape of one net is that net's alone. Nets are routed by negotiated congestion. The first round routes every net, each from its first terminal to the nearest one left and on until all are joined, and a port goes on to two track points. A later round reroutes only the nets that come too near another net, a node costs more each round in which it was shared, and the present factor on nodes that other nets use grows by 1.8 a round from 0.5. After the routes are found, two cuts of one stack or one pad closer than the cut pitch keep one cut and a bar, every further cut that keeps M1.b from other nets is added, notches are filled, and a piece of Metal1 smaller than M1.d grows until it is large enough. Widths and spaces come only from the rule table.

The eight best arrangements at each width, from the least to two sites more, are routed as enumerated and then, in the same order, mirrored, because the router is not symmetric under a mirror image. A cell that does not route stops with the net and the place where it failed. The path searches of one cell may visit at most 4000000 grid nodes over every placement tried, and a cell that reaches that count stops with a message that says so. The counts were set from runs of PDLY2_1 on this machine on 2026-12-20, with the other cores busy, when its source was still in tests/cases with a first-stage Wp of 0.15 um:

| item | count | measured on PDLY2_1 |
|---|---|---|
| covers | 128 | 96 covers of least cost in 0.24 s, 2987 states with the search |
| arrangements | 8192, and 32768 columns | 2304 drawn and judged in 3.3 s a width, 2172 of them dropped by a wall at 13 sites |
| placements routed at one width | 8, each in both orientations | 1.6 s to 3.3 s and 105000 to 220000 grid visits a placement, the sixth as enumerated routed |
| rounds | 16 | 8 rounds for the placement that routed |
| grid visits | 4000000 | 951697 for the whole build |
| sites added | 2 | none needed, the tcl step took 19 s on one core |

PDLY2_1 routes at two breaks and 13 sites in the cover of the second review's R8 (section Cells). As built by `make cases`, DLYS2_2 of tests/cases passed signoff's drc, lvs, lef, abutment and original checks in a scratch configuration that lists only it and PDLY2_1, outside the repository (`signoff run CONFIG --only drc,lvs,lef,abutment,original`, 2026-12-20). `make -j2 cells cases` builds the three cells and every cell source of tests/cases/cells in 28 s on 2 cores (`taskset -c 0,1`, 2026-12-20). Of those sources, AOI_BANG and SMALL are refused by design, and both adders stop with every placement dropped by a wall, which tests/cases/misses.txt lists.

### Reach

`make reach` (tests/reach.py) builds every single-stage gate of up to four inputs of tests/cases/corpus.toml, alone and with an output inverter, at the full rows and at Wn 0.74 um / Wp 1.12 um, in both of its spellings, in a scratch folder, then runs signoff's drc, lvs and lef on them in a scratch configuration. A gate passes when it builds and passes all three. The Magic scripts of the two spellings of each case are compared line by line, apart from the line that quotes the source and with the cell name replaced. The score is not part of CI, and the gates that fail, and the cases whose spellings differ, are written to tests/cases/misses.txt with their messages.

| size | alone | with an output inverter |
|---|---|---|
| full rows | 25 of 25 | 22 of 25 |
| Wn 0.74 um, Wp 1.12 um | 25 of 25 | 22 of 25 |

The run of 2026-12-20 on 4 cores took 360 s (build 308 s, signoff 52 s) and passed 94 of 100 in each spelling, with no case whose spellings differ in Tcl or in result. The six misses are gates with an output inverter: majority and its mirror at both sizes, and the lecture's AB + DC + BCD at both sizes, which reaches the count of grid visits. The run of 2026-12-19, before the canonical form, passed 92 of 100 in the first spelling.

### Bounded work

Every step of a build stops at a count, never at a time, and a source past a stated limit is refused with one message before any of them:

| step | count |
|---|---|
| cell source | at most 24 gate columns, stacks and fingers included, and the least row of the cover within 64 sites |
| series orders | at most 5040 choices, the distinct orders of each group generated directly |
| trail search and the enumeration of other covers | 120000 states together, at most 128 covers |
| placement, at each width | at most 8192 arrangements and 32768 columns drawn |
| routing | 8 placements a width in both orientations, 16 rounds each, 3 widths, and 4000000 grid nodes visited over the whole cell |

`make bench` (tests/bench.py) builds the worst source of each kind in tests/cases/bench one after the other, each in an interpreter of its own, and prints its time, its work counts and its result. It is a benchmark, not a test, and not part of `make check`. AND90, OR45_AND2 and INV40 are the sources that ran past 2 minutes before these limits, and AND24, OR12_AND2 and INV24 are the same kinds at the column limit. The run of 2026-12-20, `taskset -c 0 make bench` on this machine with the other cores busy, took 148 s in all:

| case | source | time | states | choices | covers | arrangements | routes | grid visits | result |
|---|---|---|---|---|---|---|---|---|---|
| AND24 | one-stage AND of 24 inputs | 62.1 s | 5866 | 5040 | 128 | 384 | 48 | 2603768 | does not route in 29 sites |
| AND90 | one-stage AND of 90 inputs | 0.6 s | | | | | | | refused, 90 gate columns |
| INV24 | chain of 24 inverters | 12.1 s | 813 | 1 | 128 | 1365 | 1 | 89568 | built, 39 sites |
| INV40 | chain of 40 inverters | 0.6 s | | | | | | | refused, 40 gate columns |
| OR12_AND2 | OR of 12 two-input ANDs | 69.2 s | 120000 | 5040 | 1 | 1365 | 11 | 4000001 | stopped at the count of grid visits, at 32 sites |
| OR45_AND2 | OR of 45 two-input ANDs | 0.4 s | | | | | | | refused, 90 gate columns |
| OR_A11 | OR of 11 copies of A | 0.7 s | 51 | 1 | 4 | 4 | 1 | 20289 | built, 13 sites |
| OR_A24 | OR of 24 copies of A | 1.5 s | 116 | 1 | 4 | 4 | 1 | 88047 | built, 27 sites |
| WIDE64 | one inverter at L 29.8 um, 64 sites | 0.6 s | 1 | 1 | 2 | 2 | 1 | 2069 | built, 64 sites |

## Liberty and Verilog

`make lib` characterises every drawn cell at the three corners of the specification and writes build/lib/bolt_CORNER.lib and build/verilog/CELL.v. The netlist is build/extracted/CELL.spice, which `signoff extract` writes, so the tables describe the very netlist that signoff's arcs and logic checks simulate. Every ngspice process has a folder of its own under build/characterise, the kit's MOS models of the corner (cornerMOSlv.lib, mos_tt, mos_ss or mos_ff), the kit's compiled PSP models, `.option seed=1` and one thread. The processes go to a pool of as many workers as the process may use by its CPU affinity (`--jobs` sets another count), so `taskset -c 0,1` gives two.

| item | value |
|---|---|
| input transition, ns | 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 |
| load, pF a drive unit | 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 |
| thresholds | delay at 50 %, transition from 20 % to 80 %, of VDD |
| input edge | a straight ramp, 0 to VDD in the transition over 0.6 |
| spacing of the edges, and window of each edge | twice the ramp, then 2 ns and 40 ns a pF of load |
| probe step limit | the window in 100 steps, held within 0.2 ps and 50 ps |
| settled cell | over the last tenth of each edge's window, the supply draws at most 1 % of the edge's energy, or 0.02 fJ if that is larger, above the end state's leakage |
| scaled step limit over each measured edge | a 30th of the faster output transition, held within 0.2 ps and 50 ps, from one delay before the input's midpoint (or the edge's start) until five output transitions after the output's midpoint |
| scaled step limit elsewhere | the probe's |

The index is the kit's own 7 x 7 grid, so our tables compare with the kit's point by point, and the largest load is the kit's max_capacitance of a _1 cell. rules/characterise.toml holds these values, and each is read by its name and type.

- Every arc gets one row of runs for each input transition and each side state, with every load of the grid in one ngspice process, which reads the kit's models once (0.2 s of a run of about 0.35 s). Each run alters the load and the input, then makes its own transient analysis.
- Both measured edges are second edges. The input starts high at the operating point and falls at 0.1 ns, the edge before, which is not measured. It rises one spacing later and falls one spacing after that, so the rise follows a fall and the fall follows a rise by the same spacing.
- A row is run twice. The probe starts from the operating point with the input low, rises at 0.1 ns and falls one spacing later, and finds the delay and output transition of both edges at every load. The run that counts gives each load the step scaled to what its probe found, and ends one spacing after the measured fall.
- The scaled step holds only over each measured edge. Elsewhere, the edge before and the quiet time between the edges included, the run takes the probe's step limit. ngspice has one step limit a transient analysis, so two PULSE sources of zero amplitude (VGRID0 and VGRID1) put a corner every 2.5 scaled steps over the two measured edges. ngspice lands a step on every corner of a source and starts the next gap at a tenth of it, so the largest step there stays near the scaled step. A step held to the scaled step over the whole run took 65 % longer for the three cells at typ, and a step held to the input ramp, as at first, ran 1 ps steps over windows of up to 28 ns.
- Each run gives the delay and transition of both output edges and their internal energy. The energy is the supply's charge over the edge's window times VDD, less the leakage of the state that the edge ends in and, on the output's rise, the load's C V^2. The leakage is that input state's supply current in its own leakage run.
- Every window is the whole spacing, because inner nodes may go on switching long after the output has settled (PDLY2_1's late tap switches for about 600 ps after X has fallen through the early tap at typ). A run fails unless the supply draws at most 1 % of the edge's energy above the end state's leakage over the last tenth of each window. The check takes the mean current there, because the trapezoidal rule rings on capacitor currents at the coarse step. Some of S's edges draw almost nothing while inner nodes drift a few nA off their operating point, so a tail of up to 0.02 fJ always passes. A side pin's energies are taken the same way.
- PDLY2_1's arc from A to X has tables `when` S, `when` !S and an unconditioned one, which at each point and edge takes the delay, transition and energy of the slower select code. Each conditioned arc has an `sdf_cond` in the kit's form (`S == 1'b0`).
- Pin capacitance is the charge into the pin over the swing, on both edges at 0.0966 ns and 5 fF, the larger over the other inputs' states. S also gets its internal energy against input transition, one table for each level of A and an unconditioned one that takes the larger at each point, as the kit writes its select pins.
- Leakage is measured for every input state from the operating point, as the power that VDD and every input held at VDD deliver. cell_leakage_power is the mean over the states.
- Each cell carries the `cell_footprint` of its cell source. The hold cells carry a footprint that contains DLY (DLYS2 on DLYS2_1, DLYS4 on DLYS4_1), which OpenROAD's hold repair looks for, and PDLY2_1 carries tapsel2, because it has two inputs and a block instantiates it by name in its RTL.
- A run that fails, prints an error or lacks a measure stops `make lib` with the path of its deck. A run that starts with the input high has floating inner stack nodes, and ngspice may give up gmin stepping before source stepping finds the operating point. Those two warnings pass only in a run whose log says that source stepping completed. The first failure, or an interrupt, cancels the runs not yet started and kills the ngspice processes under way, so an interrupted step exits within a second with one `boltcell:` line.
- The library name (`--library`, bolt by default) is letters, digits and underscores, and a name whose files would begin with the kit's prefix sg13g2_ in any case is refused. Once the corners are read, the step removes exactly the Liberty files that it will write (NAME_CORNER.lib of each corner run, with their staged copies), and the Verilog models of its cells, before any run. A step that fails writes neither, so no view of an older input survives it. Limits that cannot be read name no corner, so the Liberty files then stay. `--jobs` takes a whole number from 1 to 1024.
- The step reads back every Liberty before it writes one and writes none unless every index rises as written, every number is finite and no delay or transition is below zero. The verilog step refuses a table value that is not finite and a specify delay below zero, and writes no model.
- A tcl or gds step that refuses a cell removes its extracted netlist and model, and every Liberty in the build's lib folder that holds a cell group of that name.

Both measured edges follow the opposite edge by the spacing, not the operating point. The floating inner nodes of the stacks keep the charge of the edge before, so an edge comes sooner the shorter the time since the edge before it. Runs that started every fall from the operating point read DLYS4_1's fall up to 5.5 % slower (fast corner), and the rise from the operating point is the slowest rise too. Against a start from DC the tables therefore read short, which is the side of hold, the cells' purpose, and optimistic for setup by as much. tests/test_history.py runs DLYS4_1's sequence directly at typ, 0.0966 ns and 23.4 fF with a 1 ps step throughout, and holds both edges of the committed Liberty at that grid point to it within 0.5 %. tests/test_energy.py runs the same sequence at typ, 0.6408 ns and 1 fF for DLYS2_1, DLYS4_1 and both select codes of PDLY2_1, integrates the supply current of the rise until the fall and of the fall for 5 ns, and holds the rise and fall energy of the committed Liberty to it within 5 %. Over the last 0.5 ns before each end the current must stay within 20 nA of its mean, which is taken off as the end state's leakage, and the current after the fall must come back within 20 nA of the level before the rise.

`.venv/bin/python tests/accuracy.py CELL... --corner CORNER` compares a Liberty with two sets of runs, and is not part of CI. The reference runs take a 0.2 ps step throughout, the edge before included, one load a deck. The runs of 2026-12-20 (`--jobs 4`, with the other cores busy) read DLYS2_1 and PDLY2_1 from the first Liberty characterised with the held step and the edge before (commit 5678e15, PDLY2_1 still in 13 sites, extracted netlists of that commit). DLYS4_1 at L 0.20 um and PDLY2_1 in 14 sites were not in that study.

| comparison | table values a corner | worst error of the table, typ / slow / fast |
|---|---|---|
| every point on the edges of the grid (1 fF, 0.3 pF, 0.0186 ns, 2.5074 ns), both arcs of PDLY2_1, against the same stimulus at a 0.2 ps step | 288 | +0.28 % / +0.29 % / +0.29 %, delays within 0.21 % / 0.29 % / 0.19 % |
| direct runs off the grid at 0.25 ns and 10 fF, 0.5 ns and 50 fF, 2.0 ns and 0.25 pF | 36 | delays -3.57 % / -2.99 % / -3.76 %, transitions +7.33 % / +7.80 % / +5.27 % |

On the grid's edges the worst error is a transition of PDLY2_1 (at S = 1, 1.263 ns and 1 fF at typ, 21.61 ps against 21.55 ps). Off the grid the error is the grid's, largest at 0.25 ns and 10 fF, between the loads of 1 fF and 23.4 fF, where delay and transition bend most (PDLY2_1 at S = 0, its rise transition). Before the held step, with the first edge from DC, the same study on all three cells gave +0.30 % / -0.23 % / +0.22 % on the grid's edges and transitions up to +5.72 % off it. ngspice runs of single points with the held step against the same sequence at a 0.2 ps step, on ten points of the three cells at the three corners, gave delays within 0.03 % and transitions within 0.34 % (PDLY2_1 at S = 1, 2.5074 ns and 1 fF).

The Verilog model of a cell is its stated function as a continuous assignment and one specify path for each arc of the typical Liberty. Each path carries the Liberty's cell_rise and cell_fall at an input transition of 0.0966 ns and a load of 5 fF a drive unit, interpolated bilinearly as a timer reads the tables and given in ns to five decimals, and a comment on the path names that point. PDLY2_1 has a path `if (S == 1'b0)`, one `if (S == 1'b1)` and an `ifnone` path with the slower code.

The conditions of the models and the Liberty's sdf_cond take the kit's form `S == 1'b0`, because Icarus stops reading an SDF file at a COND of the form `!S` and every cell after it keeps its specify delays. The Liberty's `when` keeps the form `!S`, which OpenSTA's Liberty reader needs.

Icarus (12 and 13 on this machine) reads a COND entry of an SDF file but does not apply it. It gives the unconditioned IOPATH, which carries the slower code, to all three paths of PDLY2_1. In an annotated Icarus simulation PDLY2_1 at S = 0 therefore switches with the delay of S = 1, about 0.1 ns too late at typ, which hides hold faults on the early tap. tests/test_sdf.py writes those two edges to tests/cases/misses.txt as misses, which do not fail the tests, and fails an edge of any other delay. A block team that simulates PDLY2_1 with SDF in Icarus must know this.

| test | second path |
|---|---|
| tests/test_verilog.py | each specify delay against our interpolation of the typical Liberty at the point that its comment names, in every model |
| tests/test_dcalc.py | OpenSTA's report_dcalc on every arc of the three cells at 0.0966 ns and 5 fF with the typical Liberty, against the specify delays within 0.1 ps on both edges of every path |
| tests/test_sdf.py | OpenSTA's write_sdf for a netlist of the three cells at 0.0966 ns and at loads of 5 fF and 23.4 fF, annotated in Icarus on the models: every output edge at the SDF's delay for its edge and select code within 0.5 ps, with PDLY2_1 first in the SDF and last, and the SDF's conditions `S == 1'b0` and `S == 1'b1` |
| tests/test_liberty.py | our interpolation at 0.13 ns and 10 fF, between grid points, against the bilinear sum worked from the four values, and the kit's sg13g2_buf_1 at 0.0966 ns and 5 fF against the hand value of 95.2 ps |
| tests/test_spec_benches.py | the figures of the out_transition and pdly2_step benches against our Liberty at 0.0966 ns and 5 fF, within 6 % at every corner |

A characteriser run at 5 fF itself gave the benches' figures for PDLY2_1 within 0.2 % at typ (2026-12-20). The rest of the difference, up to 4.8 %, is the linear interpolation across the load step from 1 fF to 23.4 fF.

## Datasheets

`make datasheets` writes build/datasheets/CELL.md and a one-page build/datasheets/CELL.pdf for every drawn cell (`boltcell datasheet CELL`). The Markdown is committed in doc/datasheets, and signoff's rebuilt check compares it with the build. The PDF is not committed, like the GDS. Both read the committed Liberty of the three corners, the LEF, the cell source and the kit's sg13g2_stdcell Liberty, and the PDF draws the layout from build/gds/CELL.gds.

| cell | function | sites | area | shorter edge at typ | ps/um2 at typ / slow / fast | the kit's nearest dlygate cell, ps/um2 |
|---|---|---|---|---|---|---|
| DLYS2_1 | X = A | 4 | 7.26 um2 | 154.3 ps | 21.3 / 30.8 / 15.3 | sg13g2_dlygate4sd1_1, 11.1 / 16.6 / 7.6 |
| DLYS4_1 | X = A | 6 | 10.89 um2 | 323.0 ps | 29.7 / 50.0 / 20.4 | sg13g2_dlygate4sd3_1, 24.5 / 37.1 / 17.3 |
| PDLY2_1 | X = A, S = 1 takes the late tap | 14 | 25.40 um2 | 626.8 ps (S = 1), 105.6 ps (S = 0) | 24.7 / 37.4 / 16.9 | sg13g2_dlygate4sd3_1, 24.5 / 37.1 / 17.3 |

Every figure is read at 0.0966 ns and 5 fF a drive unit, the shorter of rise and fall, as a timer reads the tables (bilinear interpolation). A datasheet gives the pins with their capacitance, the delays, transitions, energies and leakage of every select code at three corners, delay per um2 beside the kit's dlygate cell nearest in delay at typ and sg13g2_buf_1, hold_area with the kit chain that it is compared with, and the shortest data interval of the cell source. hold_area there is worked from the kit's Liberty, each chain of up to four kit cells in any order summed stage by stage with each stage loaded by the next one's input, while the specification's hold_area bench simulates the chains. A PDLY cell's datasheet adds its codes, its step and its area against sg13g2_mux2_1 with a chain of kit cells on A1 that reaches the late tap. PDLY2_1 takes 0.52 of that area at every corner.

tests/test_datasheet.py holds delay per um2 and hold_area at one point to the bilinear sum worked from the four table values, a two-stage kit chain to its stages, DLYS4_1's rise and fall at 5 fF to a direct ngspice run of the characteriser's sequence on the extracted netlist within 6 % (the grid's interpolation across 1 fF to 23.4 fF reads up to 5 % short there, and the two edges differ by a fifth), and the typical shorter edge of every committed datasheet to the committed Liberty. It also holds the picks of the nearest kit cell and the least chain in both orders, requires a one-page PDF, and ends the step in one `boltcell:` line for a missing or garbled Liberty, LEF, GDS or kit Liberty.

## Specification benches

signoff's spec check runs every bench of benches/ at the three corners on the extracted netlists. Each drives its inputs with a 0.0966 ns ramp and loads X with 5 fF, apart from second_edge, which loads X with 23.4 fF, a point of the Liberty's grid. The note doc/second_edge_interval.md holds the second_edge runs and the sweep that set each cell's interval. benches/hold_area.md holds the hold_area runs, the chains that the bench simulates (every order of the five kit cells up to twice sd3's area, which leaves out no chain that could be the least) and why the kit cells run on signoff's extraction of the kit's layout. benches/results.md holds every figure of the out_transition and pdly2_step runs of 2026-12-20 (`signoff sim`) on the cells as now drawn. The pdly2_glitch figures are from `signoff sim signoff/bolt.toml pdly2_glitch --corner CORNER` on PDLY2_1 in 14 sites (2026-12-20), and the note "Select glitch, hold edge and second edge" holds the earlier runs and the cases.

| row | limit | typ | slow | fast |
|---|---|---|---|---|
| out_transition, the slowest output edge of the three cells (DLYS4_1's fall) | at most 0.15 ns | 0.088 ns | 0.137 ns | 0.059 ns |
| pdly2_step, the smaller of the rise and fall steps from S = 0 to S = 1 | at least 5 ps | 502.9 ps | 773.9 ps | 341.3 ps |
| pdly2_glitch, X off its rail while S changes | at most 5 % of VDD | 0.276 % | 0.323 % | 0.347 % |
| second_edge, the worst second edge at the cell's shortest interval against the Liberty, over 5 % or 2 ps | at most 1 | 0.087 | 0.449 | 0.053 |
| hold_area, the worst cell's area over the least kit chain that reaches its shorter edge (PDLY2_1 at S = 1 against sd3 with sd3) | at most 1 | 0.778 | 0.778 | 0.778 |

## Using the cells in a block

A block that ORFS builds on the ihp-sg13g2 platform takes our cells with two lines of its own config.mk:

```make
export BOLT_ROOT = /path/to/bolt-stack
include $(BOLT_ROOT)/block/bolt.mk
```

BOLT_ROOT is the absolute path of a checkout in which `make cells` has run, because the LEF and GDS come from its build/ folder. The Liberty is the committed lib/. The fragment adds to each list with `+=`, so it is included after the block's own settings of those lists and of PRE_FLOORPLAN_TCL.

The fragment checks the checkout when it is included and stops make at once with one message:

- A relative BOLT_ROOT is refused. ORFS runs make in its own flow folder, so the path would be read from there, and the message names the absolute path that it means from the folder of the makefile that included bolt.mk.
- A checkout without build/lef/CELL.lef or build/gds/CELL.gds of any cell is refused with the command to run there (`make cells`), and one without its committed Liberty is refused too.
- The fragment never builds the views itself, because two flows could then write one build folder at once, with ORFS's PYTHON_EXE in place of the checkout's .venv.

| variable | bolt.mk adds | read by |
|---|---|---|
| ADDITIONAL_LEFS | build/lef/CELL.lef of every cell | every OpenROAD step |
| ADDITIONAL_GDS | build/gds/CELL.gds of every cell | the final GDS merge |
| ADDITIONAL_TYP_LIBS | lib/bolt_typ_1p20V_25C.lib | Yosys, and OpenROAD when CORNERS is not set |
| ADDITIONAL_SLOW_LIBS | lib/bolt_slow_1p08V_125C.lib | OpenROAD at the slow corner |
| ADDITIONAL_FAST_LIBS | lib/bolt_fast_1p32V_m40C.lib | OpenROAD at the fast corner |
| DONT_USE_CELLS | PDLY2_1 | Yosys (abc and dfflibmap) and OpenROAD (set_dont_use) |
| DONT_USE_CELLS, for the target do-yosys alone | DLYS2_1 and DLYS4_1 | Yosys (abc and dfflibmap) |
| PRE_FLOORPLAN_TCL | block/bolt_dont_touch.tcl, which first sources the block's own hook, kept in BOLT_BLOCK_PRE_FLOORPLAN_TCL | the floorplan step |
| BOLT_CELLS | every cell of the library | block/bolt_dont_touch.tcl |

Our DLYS cells have one input, one output and X = A, so the resizer takes them for buffers, and remove_buffers in global placement and the unbuffer move of repair_timing would delete an instance that a block places by name. The fragment's floorplan hook therefore runs the block's own PRE_FLOORPLAN_TCL, if the block set one before the include or on make's command line, then joins VDD and VSS of every instance with the platform's rules and sets dont_touch on every instance of our cells. global_connect skips dont_touch instances, so the supplies are joined first. A block that places none of our cells passes the hook.

tests/test_fragment.py includes the fragment from scratch config.mk files run by make from another folder: this checkout, a relative BOLT_ROOT, an unbuilt clone and a clone without one Liberty. It runs the hook in openroad on small netlists (tests/cases/block/hook.v), with a block hook set in config.mk and on the command line, and requires the block's marker before our dont_touch lines, every instance of ours dont_touch on VDD and VSS, and none of the kit's. It also runs `make -n block` with FLOW_HOME unset, empty and without the platform.

We took these rules from the ORFS scripts under FLOW_HOME. The platform never reads ADDITIONAL_LIBS. Yosys reads LIB_FILES, which the platform makes of the typical list, whether CORNERS is set or not. With CORNERS set, every OpenROAD step defines those corners and reads the list of each corner (SLOW_LIB_FILES, FAST_LIB_FILES), and not LIB_FILES.

Only the PDLY cells are in DONT_USE_CELLS. ORFS applies the list again with set_dont_use at global placement, resizing, CTS and global route, and the resizer drops dont_use buffers from its list before hold repair looks at footprints, so a hold cell in the list is never inserted (design review, R18). A dont_use attribute in the Liberty has the same effect, because OpenROAD reads it too. report_buffers on a copy of our fast Liberty with dont_use on DLYS2_1 no longer listed DLYS2_1 (2026-12-20).

Synthesis is kept off the hold cells another way. Yosys maps logic onto Liberty cells in abc alone, since dfflibmap maps flip-flops and the tie cells and insbuf name kit cells. abc leaves out a cell that its -dont_use names or that the Liberty marks dont_use. Without either, ABC puts DLYS2_1 and DLYS4_1 in its class of X = A cells beside sg13g2_buf_1 and the dlygate cells (`read_lib` and `print_lib` of both typical Liberty files in yosys-abc), where its buffer, upsize and dnsize steps may take them. ORFS builds abc's -dont_use from DONT_USE_CELLS, so bolt.mk adds the hold cells to that list for do-yosys, the target that runs ORFS's synthesis script, and for no other. Instances that the RTL names stay in the netlist. The target name belongs to ORFS and may change with it, so `make block` reads the abc command back from the synthesis log.

PDLY2_1, unlike the DLYS cells, has two inputs and is not a buffer to the resizer, so hold repair never chooses it. A block instantiates it by name in its RTL, as holdfix.v does.

Hold repair inserts copies of one cell, which `report_buffers -filtered` names in its line "... is the buffer chosen for hold fixing". In the OpenROAD source that we read (RepairHold::findHoldBuffer), the candidates are the buffers that are not dont_use, only those whose footprint contains DEL, DLY or dlygate when any does, and the choice is the one with the most delay per area, each taking the lesser edge delay into its own input load at its fastest corner, or a smaller one within 95 % of that. On one placement of ORFS's gcd design for ihp-sg13g2 with this fragment included (2026-12-20), with DLYS4_1 still at minimum L, repair with a hold margin that forced it inserted 37 sd3 (604.2 um2). With the kit's dlygate cells set dont_use it inserted 56 DLYS4_1 (609.6 um2), 1.5 times as many as sd3, their area ratio, so the area came out the same. A saving needs a clear lead in delay per area at the fast corner. DLYS4_1 at L 0.20 um now reads 20.4 ps/um2 there against sd3's 17.3 ps/um2 (each Liberty at 0.0966 ns and 5 fF, shorter edge), and the resizer chooses it. `make block` and tests/test_hold_choice.py print the choice and do not judge it. With DLYS4_1 at L 0.20 um, `.venv/bin/python -m pytest -q -s tests/test_hold_choice.py` printed DLYS4_1 for the kit's fast Liberty with ours (2026-12-20). It printed sg13g2_dlygate4sd3_1 before that change.

tests/test_hold_choice.py runs openroad on a netlist of two flip-flops (tests/cases/hold) with the kit's fast Liberty (sg13g2_stdcell_fast_1p32V_m40C.lib under PDK_ROOT) and ours, and with the kit's LEF and ours, because the resizer counts a Liberty cell as a buffer only when it has a LEF master. It requires DLYS2 on DLYS2_1 and DLYS4 on DLYS4_1 in both tables of report_buffers -filtered and PDLY2_1 in neither, and that set_dont_use takes both DLYS cells out of the tables. A missing openroad fails it. The two tests take about a second.

OpenROAD warns `NOWIREEXTENSIONATPIN statement is obsolete in version 5.6 or later` (LEFPARS-2008) once for each of our LEF files, because Magic writes that statement. OpenROAD ignores the statement. The warning appears in ORFS's 1_synth.log and in the test's run.

## Demonstration block

`holdfix` (block/) is a small block that ORFS places and routes on the ihp-sg13g2 platform with our LEF, GDS and Liberty, and signoff's routed check judges it. It has eight lanes, each a launch register, DLYS2_1, a register, DLYS4_1, a register, PDLY2_1 and a register, so every cell has eight instances. PDLY2_1's S comes from a register, and the 33 flip-flops (sg13g2_dfrbpq_1) give clock tree synthesis a tree to build. The SDC has one clock of 4 ns with 0.8 ns of input and output delay.

| file | contents |
|---|---|
| block/holdfix.v | the block, with our cells instantiated by name |
| block/holdfix.sdc | clock and port constraints |
| block/bolt.mk | the fragment for block teams: our views and the dont_use lists (Using the cells in a block) |
| block/config.mk | ORFS configuration: bolt.mk, CORNERS = slow fast, fill without decap, the floorplan and the POST_CTS_TCL hook |
| block/bolt_dont_touch.tcl | the fragment's PRE_FLOORPLAN_TCL hook, which sources the block's own hook, joins the supply pins and sets dont_touch on every instance of our cells |
| block/hold_choice.tcl | the POST_CTS_TCL hook, which runs report_buffers -filtered after hold repair |
| block/make_tracks.tcl | tracks of 0.48 um by 0.42 um on Metal1 to Metal5 |
| block/synth.ys | the elaborated RTL (build/block/holdfix_rtl.v) and a stand-alone Yosys synthesis with our typical Liberty linked |
| block/sta.tcl | stand-alone OpenSTA of the routed netlist and SPEF at the slow and fast corners |
| block/report.tcl | areas and the orientation and supply nets of every instance of our cells, from the routed odb |

config.mk includes bolt.mk, which sets dont_touch on every instance of our cells before floorplan repair, and only PDLY2_1 is in DONT_USE_CELLS, so the resizer and CTS may add DLYS cells of their own. In the run below they added none, as CTS built its tree of nine sg13g2_buf_2 and hold repair found no violation. Die and core edges are multiples of 0.48 um in x and of the row height in y, so every pin point of our cells lands on a track. The platform's own Liberty of the kit cells is an earlier revision than the kit's under PDK_ROOT, and synth.ys and sta.tcl read the platform's, as ORFS does.

`make block` first stops with one message when FLOW_HOME is unset or empty or has no platforms/ihp-sg13g2, before anything is built. It then runs synth.ys, then ORFS up to synthesis with every file under build/block/work on 2 cores. The netlist step (`boltcell netlist`) fails unless ORFS's netlist holds exactly the instances of our cells that the elaborated RTL holds, by name and cell, and the abc command in ORFS's synthesis log gives -dont_use for every cell of ours. ORFS then finishes the block, and `make block` copies 6_final.odb, .gds, .v and .spef and the CTS log to build/block and runs report.tcl and sta.tcl. The block step (`boltcell block`) fails unless every cell has an instance in a north row (R0 or MY) and one in a south row (MX or R180), every instance has VDD and VSS on the nets of those names, and the setup and hold slack of both corners is at least 0. A slack printed as -0.000 counts as unmet. Every area and slack must be a plain decimal number that is finite as a floating-point number, and a corner, area or instance reported twice fails the step. The hold step (`boltcell hold`), run by every `make block`, reads report_buffers from the CTS log, fails unless DLYS2_1 and DLYS4_1 are among the resizer's buffers and PDLY2_1 is not, and prints the hold choice. tests/test_block.py holds these steps to their limits. signoff's routed check then judges that the block uses every row cell as now drawn and passes DRC and LVS.

A run of 2026-12-20 (`taskset -c 0,1,2,3 make block`, 156 s, on the cells as now drawn, with DLYS4_1's stack at L 0.20 um and PDLY2_1 in 14 sites) gave:

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| worst setup slack | 2.432 ns | 2.914 ns |
| worst hold slack | 0.490 ns | 0.202 ns |

| figure | value |
|---|---|
| die | 107.52 um by 105.84 um, 11379.92 um2 |
| core | 69.12 um by 68.04 um, 18 rows, 4702.92 um2 |
| cells, fill left out | 2251.67 um2 |
| our cells in north and south rows | DLYS2_1 5 and 3, DLYS4_1 4 and 4, PDLY2_1 5 and 3 |
| hold choice of the resizer in the CTS step | DLYS4_1 |
| signoff routed (`signoff run signoff/bolt.toml --only routed`) | 1470 devices match in LVS, no DRC violation |

The worst setup path at slow and the worst hold path at fast run through a PDLY2_1. Hold repair found no violation, so it inserted no cell. Runs of the same day with DLYS4_1 at minimum L and PDLY2_1 in 13 sites gave 2.381 ns and 0.476 ns at slow, 2.890 ns and 0.196 ns at fast, with the recovery check of rst_n as the worst setup path, and sg13g2_dlygate4sd3_1 as the hold choice.

## Sign-off configuration

signoff/bolt.limits.toml holds the specification: the kit, the three corners (typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C) and the rows that every cell must meet. signoff/bolt.toml names the drawn cells, their views, the Liberty of each corner, the committed views that must equal the rebuilt ones, the benches of the specification rows, the routed demonstration block and the planted faults.

| fault | patch | must fail |
|---|---|---|
| lower_spacing | tests/faults/lower_spacing.patch lowers Gat.b in rules/sg13g2.toml from 0.18 um to 0.17 um | drc |
| merge_break | tests/faults/merge_break.patch makes the Magic script writer paint Activ across every diffusion break, so PDLY2_1's trails merge | lvs |
| swap_select | tests/faults/swap_select.patch swaps A and S in PDLY2_1's stages, so the cell gives X = S | logic |

bolt.toml lists only cells that are drawn. A listed cell without a layout ends every drawn check in an error, and signoff's faults check then cannot count a fault's new failure in that check. The cells still to be drawn stand in signoff/pending under `plan:cell`.

## Cells

| cell | function | structure | trails | breaks | row | width | area |
|---|---|---|---|---|---|---|---|
| DLYS2_1 | X = A | inverter stacked two deep (Wn 0.15 um, Wp 0.45 um), output inverter | 1 | 0 | 1.69 um | 4 sites, 1.92 um | 7.26 um2 |
| DLYS4_1 | X = A | inverter stacked four deep at L 0.20 um (Wn 0.15 um, Wp 0.45 um), output inverter | 1 | 0 | 2.59 um | 6 sites, 2.88 um | 10.89 um2 |
| PDLY2_1 | X = A, S = 1 takes the late tap | select inverter, inverter stacked two deep at L 0.30 um (Wn 0.15 um, Wp 0.45 um) and inverter to the late tap T1 at L 0.50 um, AOI22 tap select (Wn 0.74 um, Wp 1.12 um), output inverter | 3 | 2 | 6.48 um | 14 sites, 6.72 um | 25.40 um2 |

Stages without sizes take the full rows (Wn 0.96 um, Wp 1.23 um). The row is the Activ from the first trail's start to the last one's end, and the cell adds 0.11 um at each side, which keeps pSD.c (0.18 um) inside the template's pSD band that ends 0.07 um beyond the cell. The figures come from `make cells` in the CI run named under Run times, which printed the trail count, break count, row length and sites of each cell, and tests/test_layout.py holds every row to a hand sum. The other cells of the architecture stand in signoff/pending until they are drawn.

DLYS2_1 and DLYS4_1 keep the architecture's width in sites, and PDLY2_1 takes one site more than its 13 (below). DLYS2_1's row is 1.69 um, not 1.63 um, because the first-stage NMOS at W 0.15 um is narrower than a contact needs (0.30 um). The contacted end and the gap shared with the output inverter then each step their Activ 0.07 um (Gat.d) away from the narrow gate, which adds 0.03 um to each. DLYS4_1's stack is drawn at L 0.20 um, which fills the six sites that the row at minimum L needs anyway (0.11 + 0.37 + 4 x 0.20 + 3 x 0.18 + 0.41 + 0.13 + 0.34 + 0.11 = 2.81 um with the sides, the architecture's figure), and gives it more delay per area than sg13g2_dlygate4sd3_1 at every corner (section Using the cells in a block). With the sides, DLYS2_1 needs 1.91 um of its 1.92 um and DLYS4_1 2.81 um of its 2.88 um. The first-stage PMOS of the stacked stages is 0.45 um wide, not 0.15 um, because that evens the two edges and lengthens the shorter one, which is the one that fixes hold (note "Select glitch, hold edge and second edge", section Shorter edge for hold).

PDLY2_1 has two breaks, the least count that the trail search finds with every series order free, because every trail of the AOI22 ends in one row on a net inside it (design review, R12). Its trails are [Z S] (output inverter and select inverter), [S SN A T1] (the AOI22) and [D1 A A] (tap inverter and stacked stage). The row of 6.48 um is the hand sum of those trails and two breaks of 0.21 um (Act.b). At minimum L the same trails gave 5.77 um and 13 sites, the architecture's width. The late tap was then 241 ps at typ, short of sg13g2_dlygate4sd3_1, so its hold_area read 1.44 at every corner. The note "PDLY2_1's late tap" gives the trials. No 13-site structure came near the kit chain of the cell's own area, and 14 sites with the stack at L 0.30 um and T1 at L 0.50 um put the late tap 9 % to 10 % past sd3 with sd2 at every corner.

## Run times

| step | time | run |
|---|---|---|
| install (.venv from python3.11, then `pip install -e ".[test]"`) | 37 s | `taskset -c 0,1 bash .ci/run` under `env -i`, HOME an empty folder and PATH the system folders alone, in a fresh clone of commit 660ede3, 2026-12-21, on 2 cores of this machine, beside the run below on cores 2 to 7 |
| `make cells`, DLYS2_1, DLYS4_1 and PDLY2_1 | 42 s | the same run |
| `make lib`, extraction, 7 x 7 tables of three cells at three corners in 168 ngspice processes of probe and scaled runs (84 rows of seven loads) and 42 more for pins and leakage, Liberty and Verilog | 352 s | the same run, 2 workers |
| `make datasheets`, three datasheets and their PDFs | 18 s | the same run |
| pytest, 1612 tests, one thread | 254 s | the same run, whose log lists the ten slowest tests |
| `make block`, synthesis, the netlist step, ORFS, the reports and the block and hold steps | 101 s | the same run, ORFS on 2 cores |
| `signoff run signoff/bolt.toml`, whole, with the routed block, the hold_area and second_edge benches and the lower_spacing, merge_break and swap_select faults | 316 s | the same run |
| `bash .ci/run`, from the install step to the verdict | 1120 s | the same run |
| `bash .ci/run` with the session's environment and HOME an empty folder | 826 s | a fresh clone of the same commit, `taskset -c 2-7` beside the run above, 2026-12-21 (make lib 124 s on 6 workers, pytest 287 s, make block 105 s, signoff 200 s) |
| `make -j2 cells cases`, the three cells and every cell source of tests/cases/cells | 28 s | `taskset -c 0,1` on this machine, 2026-12-20 |
| `make cells`, the three cells | 20 s | `taskset -c 0` on this machine, 2026-12-20 |
| `make reach`, 200 cells and signoff on them | 360 s | 4 jobs on this machine, 2026-12-20 |
| `make bench`, nine sources one after the other | 148 s | one core on this machine, 2026-12-20 |

The study of the second review's cases (`python3 benches/review/run_review.py`) is not part of CI. It took 189 s on one thread on 2026-12-20. The machine's speed varied from run to run, and with other work on the machine. In the 2-core clean-clone CI runs of 2026-12-20 after both edges became second edges, `make lib` took 277 s to 315 s and pytest 169 s to 239 s for 1482 to 1593 tests, against budgets of 6 and 3 minutes. pytest took 211 s in a run of commit 6e6f56f with nothing else on the machine, so its budget is not met reliably, and signoff/pending lists it. Before that change, `make lib` took 257 s to 325 s. Every edge's window became the whole spacing in commit 660ede3. Run side by side on 2 cores each (2026-12-21, `boltcell lib` of the three cells on the same extracted netlists), the characteriser of commit 91dc317 took 213 s and that of 660ede3 226 s, 6 % longer. In the 2-core CI run above `make lib` took 352 s, 8 s within its budget. Four builds of DLYS2_1 at a rule of 5 nm, which took up to 6 s each, were cut to one after the run above. The two adder searches take about 20 s each of pytest's time.

## Layout of the repository

| path | contents |
|---|---|
| src/boltcell/ | the package: expression, cellsource, sizes, network, euler, rules, placement, layout, route, magic, schematic, psd, views, build, characterise, liberty (with its template in templates/), verilog, datasheet, second_edge, holdarea, cli |
| cells/ | one cell source a cell |
| rules/sg13g2.toml | the rule table, read at run time |
| rules/characterise.toml | the characterisation grid, thresholds, and the windows and steps of the probe and scaled runs |
| mag/, spice/, lef/, lib/, verilog/ | generated views, committed |
| benches/ | ngspice decks of the specification rows (out_transition.sp, pdly2_step.sp, pdly2_glitch.sp, second_edge.sp, hold_area.sp), which signoff's spec check runs at every corner on the extracted netlists, results.md and hold_area.md, the records of their runs, and second_edge.py, which writes second_edge.sp, judges its runs against the Liberty and sweeps the interval (src/boltcell/holdarea.py writes hold_area.sp and judges its runs) |
| benches/review/ | ngspice decks and runner of the study of the second review's cases |
| signoff/ | bolt.toml, bolt.limits.toml and pending |
| tests/ | pytest, the first PMOS method (lecture.py), the brute force (brute.py), the score command (score.py), the reach score (reach.py), the benchmark of the worst sources (bench.py), the accuracy study of the Liberty (accuracy.py) and the OpenSTA and Icarus runners of the timing tests (timing.py), with tests/cases for inputs we write (cell sources, rule tables, views, build, placement, grid, characterisation, benchmark, block, hold and SDF cases, the corpus of small gates and the list of misses) and tests/faults for the deliberate test bugs |
| block/ | the fragment bolt.mk for block teams, and the demonstration block: RTL, SDC, ORFS configuration and hooks, Yosys and OpenSTA scripts |
| doc/ | template.md, design_review.rst, review_cases.md, the study notes second_edge_interval.md and pdly2_late_tap.md, and datasheets/, one generated datasheet a cell |
