Design review
=============

The plan was reviewed before any design work by three reviewers who each looked for one kind of failure (ordinary operation, limits and errors, budgets) and reported only faults they could show with a case. A second round followed two measurements of the landed tool, a third read the landed placement and router beside a probe of 151 bad inputs, a fourth read the changed sections on models, density and the block flow with the landed Liberty, Verilog and routed block, and a fifth read the sections changed after the 7 x 7 Liberty and the block fragment were measured on ORFS's gcd design. A probe of the lib, verilog and block steps ran beside the fifth. The tables keep every finding with the test or run that covers it now, or the open item and the work that will cover it. A second reading of the plan raised three more cases, which follow the tables.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - finding
     - change to the plan
     - covered by
   * - R1
     - An NMOS row from 0.41 um to 1.51 um puts its gate 0.23 um from the substrate tie's pSD band (pSD.j needs 0.30 um) and its Activ 0.24 um from NWell (NW.d needs 0.31 um).
     - The NMOS row is 0.48 um to 1.44 um, derived at run time from pSD.j, NW.d and the bands. Output inverters use the full row, so every cell draws the band edges.
     - tests/test_rules.py ``test_nmos_row_window_matches_hand_values`` against 0.48 and 1.44 um, and signoff drc and abutment on DLYS2_1, DLYS4_1 and PDLY2_1 in every CI run.
   * - R2
     - The planned widths were short: DLYS4_1 with a four-deep output stage needed over 7 sites, PDLY2_1 has four odd NMOS nets and needs a break, DLYS4_2 needed 11 sites.
     - Widths are computed from the rule table for every cell with the plain output inverter.
     - tests/test_layout.py holds each drawn cell to a hand sum of its row, with 0.11 um of margin at each side, which pSD.c sets: ``test_dlys2_1_row_length_matches_hand_value`` (1.91 um, four sites), ``test_dlys4_1_row_length_matches_hand_value`` (2.81 um with the stack at L 0.20 um, six sites) and ``test_pdly2_1_row_length_matches_hand_value`` (two breaks, 6.48 um of row with the late tap at long L, 14 sites). ``test_wide_first_stage_gives_the_architecture_arithmetic`` and ``test_dlys4_1_with_a_wide_first_stage_gives_the_architecture_arithmetic`` hold the architecture's 1.85 um and 2.47 um for a first stage wide enough for a contact. tests/test_route.py ``test_pdly2_1_builds_at_two_breaks_and_fourteen_sites`` holds the routed cell to the same figures.
   * - R3
     - The ihp-sg13g2 platform never reads ADDITIONAL_LIBS, and OpenSTA stops linking at the fast corner without our fast Liberty.
     - Our Liberty goes in through ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS, and the fast corner is characterised with the first Liberty.
     - block/config.mk links our Liberty of all three corners, and ``make block`` places and routes ``holdfix`` with CORNERS = slow fast in every CI run. block/sta.tcl links the slow and fast Liberty and reports both corners. The run of 2026-12-20 (``make block`` on 2 cores) gave setup slack of 2.387 ns at slow and 2.889 ns at fast, and hold slack of 0.480 ns and 0.197 ns, and signoff's routed check passed.
   * - R4
     - remove_buffers in global placement deletes our X = A cells, so the block does not use every cell.
     - A hook before floorplan repair sets set_dont_touch on every instance of our cells.
     - block/bolt_dont_touch.tcl is the PRE_FLOORPLAN_TCL hook that block/bolt.mk sets for every block that includes it (R28), and holdfix takes it from there. Our cells were then in DONT_USE_CELLS. In the run of 2026-12-20 all 24 instances of holdfix.v (8 of each cell) reached the routed block, signoff's routed check found every row cell as now drawn, and the block step of ``make block`` found each cell in rows of both orientations with both supplies joined. That run found that global_connect skips dont_touch instances, so the hook joins the supply pins first.
   * - R5
     - Four-deep stacked output stages gave 149 ps (typ) and 230 ps (slow) of output transition into 5 fF, and long L in both stages up to 639 ps.
     - Every delay cell ends in a plain minimum-L inverter at the full row widths. The out_transition row is 0.15 ns at every corner.
     - Every cell is drawn so (spice/\*.spice). benches/out_transition.sp holds the row at the three corners on the extracted netlists in every CI run. The runs of 2026-12-20 (``signoff sim signoff/bolt.toml out_transition`` at each corner, recorded in benches/results.md) gave 0.062 ns at typ, 0.102 ns at slow and 0.042 ns at fast, DLYS4_1 being the slowest.
   * - R6
     - One deck with 49 copies of DLYS4_1 took 283 s for one edge and then stopped, which breaks CI's hour.
     - One ngspice run a grid point, 5 x 5 points from the kit's index, a pool of nproc workers, ``make lib`` within 13 minutes on 2 cores.
     - ``make lib`` runs one ngspice deck for each grid point and side state in a pool of workers, and every CI log prints its time. The overview "bolt-stack", section Run times, gives it with its run. signoff's liberty and arcs checks pass on the three cells at every corner.
   * - R7
     - A brute force over all placements of six columns took 28 s a gate in Python.
     - Orders and pairings are enumerated, orientations are picked by a dynamic programme along the row, and six columns is the cap.
     - tests/test_orders.py ``test_corpus_against_the_brute_force`` runs the brute force of tests/brute.py on every gate of tests/cases/corpus.toml in both spellings, alone and with an output inverter. It enumerates series orders, pairings and column orders, with orientations by a dynamic programme along the row, and takes 7 s for the corpus on one thread. ``test_brute_force_refuses_more_columns`` holds the cap at six columns. CI prints the duration of every slow test.

Noted and not a fault: whether specify delays taken from the typical table could fall outside the slow table's range. No case was shown.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - finding
     - change to the plan
     - covered by
   * - orders
     - The break count depended on how the expression was spelled, because the spelling set the NMOS series orders and networkx's embedding the PMOS ones, and neither the search nor the brute force permuted them. ``(A.B)+(C.D)+E`` got one break and ``(A.B)+E+(C.D)`` none.
     - The order of every series group in both networks is a variable of the trail search, and the cover keeps the networks of its orders for the layout and the schematic.
     - tests/test_orders.py: ``test_both_spellings_cost_the_same`` on every gate of the corpus, ``test_brute_force_finds_the_order_that_the_spelling_hides`` on the case above, ``test_reordered_dual_is_the_first_method_in_that_order``, and in tests/test_schematic.py ``test_schematic_has_the_orders_of_the_cover``. The score command (tests/score.py) finds no gate whose break count depends on the spelling in 200 random gates from seed 1.
   * - R8
     - PDLY2_1's trail orders ask two or three nets to cross a trail where one Metal1 track passes.
     - Placement enumerates every least-cost cover and drops a placement whose crossing demand exceeds a trail's capacity.
     - tests/test_placement.py: ``test_wall_at_capacity_keeps_the_placement_and_one_more_drops_it``, ``test_worst_wall_decides_in_either_order``, ``test_walls_split_kept_and_dropped_plans``, ``test_dlys2_1_walls_match_hand_values`` and ``test_walls_count_only_nets_on_both_sides``. PDLY2_1 routes in the cover that the finding names, as trails [Z S], [S SN A T1] and [D1 A A], and passes signoff's drawn checks in every CI run.
   * - R9
     - The router costs 58 ms a net on PDLY2_1, which breaks the budget of ``make cells`` at 48 placements and 10 rounds.
     - Placements are pruned first, later rounds reroute only the nets in conflict, and the counts come from a measurement of PDLY2_1.
     - The overview "bolt-stack", section Placement and routing, gives the counts and the runs of PDLY2_1 on 2026-12-19 that set them (10 ms to 19 ms a net routing, 0.8 s to 1.8 s a placement). ``make -j2 cells cases`` took 18 s on 2 cores in a run of the same day. tests/test_route.py ``test_routes_of_a_cell_are_bounded_by_placements_orientations_and_sites`` holds a build to at most eight placements at each of three widths, each in both orientations (R14).
   * - R10
     - A pad centred in DLYS2_1's second A column overlaps the stepped VSS Activ beside it.
     - Each pad window is clipped against the Activ of both neighbouring gaps.
     - tests/test_route.py ``test_pad_sites_keep_clear_of_activ_and_other_gates`` draws every pad site of every corpus gate of up to four inputs, at the full rows and at the AOI sizes, and checks Gat.d and Cnt.e to Activ with KLayout, apart from the router's own check. ``test_every_gate_column_reaches_a_pad_site`` runs on the same gates.
   * - R11
     - An equal-cost cover with the AOI22's NMOS stacks swapped fails LVS if it is placed after the schematic is written.
     - The schematic is written from the columns of the placement that the router accepted.
     - tests/test_route.py ``test_schematic_follows_the_columns`` on DLYS2_1 and PDLY2_1, ``test_schematic_refuses_columns_that_disagree`` and ``test_schematic_refuses_a_device_placed_twice``, and signoff lvs on PDLY2_1 in every CI run.
   * - R12
     - Every trail of the AOI22 ends in one row on a net inside it, so PDLY2_1 needs two breaks and 13 sites.
     - The plan states two breaks and 13 sites.
     - tests/test_euler.py ``test_pdly2_1_over_every_series_order`` holds the break count at two under every series order, tests/test_layout.py ``test_pdly2_1_row_length_matches_hand_value`` holds the row to its hand sum, and tests/test_route.py ``test_pdly2_1_builds_at_two_breaks_and_fourteen_sites`` holds the routed cell to the same. The cell was 5.77 um and 13 sites at minimum L. Its late tap is now drawn at long L, which gives 6.48 um and 14 sites (R20). PDLY2_1 passes signoff's drawn checks in every CI run.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - finding
     - change to the plan
     - covered by
   * - R13
     - AOI21 with an output inverter at the AOI sizes built at 6 sites spelled ``(A.B)+C`` and at 7 sites spelled ``C+(A.B)``, because the spelling decided which arrangements were enumerated and routed. 15 of the 100 reach cases changed with the spelling.
     - Every stage is put in a canonical form right after parsing, the items of each AND and OR sorted by their text. Each arrangement that is routed is routed as enumerated and, when that fails, mirrored.
     - tests/test_canonical.py: ``test_both_spellings_of_every_corpus_gate_give_one_network`` on every gate of the corpus, ``test_both_spellings_of_aoi21_with_inverter_give_one_script`` on the case above (6 sites in both spellings), and ``test_spellings_give_one_tree``. ``make reach`` builds every reach case in both spellings and compares their Magic scripts.
   * - R14
     - The test of the bounded count of router runs used a cell that routes once spelled the other way.
     - The bound is tested with a router that always fails, and the cells that no arrangement routes are kept apart.
     - tests/test_route.py ``test_routes_of_a_cell_are_bounded_by_placements_orientations_and_sites`` with a router that always fails, and ``test_adders_route_or_are_listed`` for the two adders, which every placement's walls stop.
   * - R15
     - A gate length of 0.135 um put column centres at 0.447 um, off the 5 nm grid, and Magic snapped the pad to 0.445 um.
     - The centre of a column of odd L is taken half a grid step left of its middle, so its poly and Metal1 nodes, pads and wires stay on the grid.
     - tests/test_canonical.py ``test_every_coordinate_of_an_odd_length_cell_is_on_the_grid`` on two cells with L of 0.135, 0.145 and 0.255 um, and ``test_column_centre_stays_on_the_grid``.
   * - R16
     - Eleven copies of one signal in a series group took 164 s, and a one-stage AND of 90 inputs, an OR of 45 two-input ANDs and a chain of 40 inverters ran past 2 minutes.
     - Distinct orders of a group are generated directly. A cell may have at most 24 gate columns, and its least row must fit 64 sites. The search has one count of states, the arrangements drawn at one width are bounded by a count of columns too, and the routes of one cell by a count of grid nodes visited.
     - tests/test_canonical.py ``test_each_distinct_order_once_the_spelled_one_first`` and ``test_eleven_copies_of_one_signal_have_one_order``, tests/test_sizes.py ``test_one_column_past_the_limit_fails``, tests/test_placement.py ``test_least_covers_stop_at_the_state_limit``, tests/test_route.py ``test_routes_stop_at_the_count_of_grid_visits``. ``make bench`` builds the worst sources of each kind within the limits, and the overview "bolt-stack", section Bounded work, gives its run.
   * - R17
     - A cell named sg13g2_inv_1 built with exit 0 and wrote a macro of the kit's name, a schematic cut after a build passed the gds step, and an output folder that cannot be written gave a traceback.
     - Names with the kit's prefix are refused, the gds step checks the schematic's end and its devices against the script's, and every file error is one message.
     - tests/test_cellsource.py (kit names in any case, and the names just beside the prefix), tests/test_views.py (the schematic cut after every line, a missing device, a wrong gate, the script's device section), tests/test_steps.py (an --out that is a file or below one, an output folder under /proc, unreadable inputs, blocked folders) and tests/test_build.py (a cut schematic stops ``make cells``).

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - finding
     - change to the plan
     - covered by
   * - R18
     - A fragment that put our cells in DONT_USE_CELLS kept them out of hold repair for good. ORFS applies the list again with set_dont_use at global placement, resizing, CTS and global route, and the resizer drops dont_use buffers before its hold repair looks at footprints.
     - Only the PDLY cells are in DONT_USE_CELLS (block/bolt.mk). The hold cells join the list for ORFS's Yosys target (do-yosys) alone, which gives abc a -dont_use for each, so synthesis maps no logic onto them.
     - tests/test_hold_choice.py ``test_hold_cells_are_buffers_with_their_footprints`` finds DLYS2_1 and DLYS4_1 among the buffers of report_buffers -filtered with the kit's fast Liberty and ours, and ``test_dont_use_takes_the_hold_cells_out_of_the_buffers`` finds that set_dont_use removes both. ``make block`` runs the netlist step, which fails unless ORFS's synthesised netlist holds exactly the instances of our cells that holdfix.v makes and the abc command of its synthesis log gives -dont_use for every cell of ours, and the hold step, which fails unless report_buffers in the CTS step, after hold repair, lists DLYS2_1 and DLYS4_1 as buffers and not PDLY2_1. tests/test_block.py holds both steps to an extra, a missing and a swapped instance, a missing -dont_use, and missing or garbled inputs. The run of 2026-12-20 (``taskset -c 2,3 make block``) passed both steps with 8 instances of each cell and printed sg13g2_dlygate4sd3_1 as the hold choice.
   * - R19
     - ``make lib`` at 7 x 7 for release 1 is about 1900 runs at the landed mean of 2.08 s (4.3 s on the 1 fF row and the 0.0186 ns column, up to 16.2 s), about 29 minutes on 2 cores, which with the other budgets summed to 69 minutes of CI.
     - Each run's window and step are scaled to the cell's own delay and output edge at that point and held to runs at a 0.2 ps step. Budgets come from measured times, the three central cells at 7 x 7 first, in 6 minutes.
     - The characteriser runs each row of loads in one ngspice process, first a probe and then runs scaled to each point's delay and output edge (rules/characterise.toml). ``taskset -c 0,1 boltcell lib DLYS2_1 DLYS4_1 PDLY2_1`` took 270 s for 7 x 7 tables at three corners, and ``make lib`` took 257 s and 258 s in the two clean-clone CI runs that the overview "bolt-stack", section Run times, records (2026-12-20). Every CI log prints the time of ``make lib``. tests/accuracy.py held every table value on the edges of the grid to runs of the same stimulus at a 0.2 ps step within 0.30 % at typ, 0.23 % at slow and 0.22 % at fast (384 values a corner, 2026-12-20). tests/test_characterise.py ``test_liberty_does_not_change_with_the_worker_count`` writes one Liberty with one worker and with three and requires the same text.
   * - R22
     - The resizer's hold repair takes only buffers whose footprint contains DEL, DLY or dlygate once any buffer has such a footprint. A cell with such a footprint that is not meant for hold repair would join the candidates, and a footprint that repeats a PDLY cell's name contains DLY.
     - DLY footprints go only on the cells meant for hold repair (DLYS2 on DLYS2_1, DLYS4 on DLYS4_1). DLYL4_1 and the PDLY cells get footprints without DEL, DLY or dlygate (tapsel2 on PDLY2_1).
     - tests/test_cellsource.py ``test_footprints_of_the_library`` holds every cell source in cells/ to the rule, a footprint with DEL, DLY or dlygate exactly on the DLYS and HOLD cells, and PDLY2_1 to tapsel2. tests/test_hold_choice.py reads DLYS2 and DLYS4 on DLYS2_1 and DLYS4_1 from report_buffers -filtered and finds PDLY2_1 in neither buffer table. DLYL4_1 is not drawn yet and has no cell source, so no test covers it until it joins cells/.
   * - R23
     - ``when : "S == 1'b0"`` does not parse in OpenSTA's Liberty reader ("when syntax error"). ``sdf_cond : "!S"`` goes into OpenSTA's SDF as ``(COND !S``, where Icarus stops reading the file, so every cell after PDLY2_1 kept its specify delays.
     - ``when`` keeps the Liberty form ``!S``. ``sdf_cond`` and the conditions of the Verilog models take ``S == 1'b0``, as the kit writes them.
     - tests/test_dcalc.py ``test_every_specify_delay_is_the_opensta_delay`` reads the typical Liberty in OpenSTA and holds report_dcalc on every arc to the specify delays within 0.1 ps. tests/test_sdf.py ``test_sdf_holds_the_kits_conditions`` on OpenSTA's SDF, ``test_liberty_form_of_the_condition_stops_icarus``, and ``test_every_edge_comes_at_its_sdf_delay`` with PDLY2_1 first and last in the SDF. signoff's liberty check passed on the committed Liberty and ended in an error on a copy with ``when : "S == 1'b0"`` (2026-12-20). Icarus 12 and 13 read a COND entry but do not apply it, so PDLY2_1 at S = 0 takes the unconditioned IOPATH of the slower code. ``test_early_code_of_pdly2_1_comes_at_its_sdf_delay`` lists those edges in tests/cases/misses.txt and fails an edge at any other delay. The overview "bolt-stack", section Liberty and Verilog, describes this.

R20 (PDLY2_1's late tap against the kit chain of its own area) is covered by the hold_area bench (benches/hold_area.sp with src/boltcell/holdarea.py), which signoff's spec check runs at every corner. No 13-site structure reached the chain of the cell's own area (note "PDLY2_1's late tap"), so the late tap is drawn at long L in 14 sites, and the bench reads 0.778 at every corner against sd3 with sd3 (benches/hold_area.md, 2026-12-20). tests/test_hold_area.py holds the bench's picks to ratios just past and under 1 and to inputs in both orders, and sd3's simulated edges to the kit's Liberty within 3 %. tests/test_hold_lead.py holds PDLY2_1's late tap past sd3 at every corner from the committed Liberty.

R21 (the second edge judged at a grid point of the Liberty) is covered by the second_edge bench, which runs at 0.0966 ns and 23.4 fF, a point of the grid (benches/second_edge.sp with benches/second_edge.py). tests/test_second_edge.py holds every cell's shortest data interval under the characteriser's least spacing of 2.102 ns, and the note "Shortest data interval" gives the sweep that set each interval.

Fifth review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - finding
     - change to the plan
     - covered by
   * - R24
     - The Liberty's rise started from the operating point, the slowest rise there is. DLYS4_1's rise at typ is 234.5 ps from DC and 228.0 ps 2 ns after a fall, and the rise is its shorter edge, so a path repaired with DLYS4_1 at a hold margin of 0 could see toggling data arrive early.
     - Both edges are characterised as second edges at the run's spacing, the rise after a fall as the fall after a rise.
     - Every scaled run starts high, falls at 0.1 ns, and measures the rise one spacing later and the fall one spacing after that (``timing_run`` in src/boltcell/characterise.py). tests/test_characterise.py ``test_scaled_run_measures_each_edge_after_the_opposite_one`` holds the stimulus and the measures to that sequence. tests/test_history.py runs DLYS4_1's sequence directly at typ, 0.0966 ns and 23.4 fF with a 1 ps step and holds both edges of the committed Liberty to it within 0.5 %. The edge before and the quiet time take the probe's step, and two PULSE sources of zero amplitude hold the scaled step over the measured edges, so ``taskset -c 2,3 boltcell lib DLYS2_1 DLYS4_1 PDLY2_1`` took 278 s for the three cells at three corners (2026-12-20). At typ alone, the same step over the whole run took 178 s, and the runs of the first edge from DC, before this change, 108 s. The second_edge row for intervals shorter than the spacing is pending until its bench exists.
   * - R25
     - A study of hold cells bounded by 300 ps at fast would pick cells that fail out_transition and never reach twice sd3's delay per area at fast (34.5 ps/um2 needs a 4-site cell of at least 251 ps at fast).
     - The long-channel study is bounded by out_transition at every corner and reports whether HOLD1_1 reaches 95 % of DLYS4_1's figure at fast.
     - Open: the study comes with HOLD1_1 and DLYL4_1, which signoff/pending lists as plan:cell:HOLD1_1 and plan:cell:DLYL4_1.
   * - R26
     - Views built from inside ORFS's make race when two flows start on one unbuilt checkout, and inherit ORFS's PYTHON_EXE for the pSD step.
     - The fragment never builds. On an unbuilt checkout it stops at include time with the command to run there.
     - tests/test_fragment.py ``test_unbuilt_checkout_is_refused_at_include`` clones this checkout without build/ (and once with only PDLY2_1's GDS missing), includes the fragment from a scratch config.mk, and requires one message naming ``make cells`` and the clone, no recipe run and no file created in the clone. ``test_checkout_without_its_liberty_is_refused_at_include`` does the same for a missing Liberty.
   * - R27
     - A relative BOLT_ROOT made absolute by the fragment resolves against ORFS's flow folder, so a stop message names a wrong path.
     - A relative BOLT_ROOT is refused with the absolute path that it would have meant.
     - tests/test_fragment.py ``test_relative_checkout_is_refused_with_the_path_meant`` includes the fragment with ``bolt-stack`` and ``../bolt-stack`` from a scratch flow folder and requires one message with the absolute path from the including makefile's folder.
   * - R28
     - A block that includes only bolt.mk and instantiates DLYS4_1 by name loses it to remove_buffers in global placement, because the dont_touch hook sat in holdfix's config.mk.
     - The fragment sets dont_touch on every instance of our cells before floorplan repair, chained after a hook of the block's own.
     - block/bolt.mk sets PRE_FLOORPLAN_TCL to block/bolt_dont_touch.tcl and keeps the block's own hook in BOLT_BLOCK_PRE_FLOORPLAN_TCL. tests/test_fragment.py ``test_block_hook_is_kept_and_sourced_first`` runs the hook in openroad with a block hook set in config.mk and on make's command line and requires the block's marker first and every instance of ours dont_touch, and ``test_block_with_few_or_none_of_our_cells_passes_the_hook`` covers blocks with one cell of ours and with none. holdfix takes the hook from the fragment, and ``make block`` (``taskset -c 6,7``, 133 s, 2026-12-20) printed 8 dont_touch instances of each cell and kept every instance to the routed block.

Probe of the lib, verilog and block steps
-----------------------------------------

A probe of the lib, verilog and block steps tried each input as a new user would, beside runs of ORFS's gcd design with block/bolt.mk included. The last row came from a direct run of the cell. Every row now ends in one ``boltcell:`` line or one make message with a nonzero exit.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - input
     - what happened
     - covered by
   * - ``boltcell lib DLYS2_1 --library sg13g2 --out DIR``, ``--library '*'``, ``--library ../kit/sg13g2``
     - The kit's sg13g2_stdcell Liberty in DIR was deleted, every ``*_*.lib`` with ``*``, and a file outside ``--out`` with the path.
     - tests/test_characterise.py ``test_library_name_is_refused_and_removes_nothing`` (five names, a kit Liberty and another library's Liberty unchanged) and ``test_good_run_removes_and_writes_only_its_own_liberty``. tests/test_steps.py ``test_refused_cell_takes_only_the_liberty_that_holds_it`` holds the tcl and gds steps to the same rule.
   * - transitions ``[0.0186, 0.0966, 0.09660001, 0.174]``
     - Accepted, two rows shared one run folder, and Liberty files with an index that does not rise stayed in build/lib.
     - ``test_values_that_the_liberty_writes_alike_are_refused`` (transitions and loads), ``test_values_one_digit_apart_as_written_pass``, ``test_run_folders_differ_for_values_that_print_alike``, ``test_liberty_check_refuses`` and ``test_invalid_liberty_is_never_written``.
   * - a Liberty value of ``nan``, ``inf`` or ``-5`` at the reference point, then ``boltcell verilog --lib``
     - Exit 0, with ``(nan, ...)`` or a negative delay in the model.
     - ``test_verilog_step_refuses_a_bad_delay``, which also requires that no model is written.
   * - BOLT_ROOT of an unbuilt checkout, or a relative BOLT_ROOT
     - The include passed and ORFS stopped after synthesis, and a relative path resolved against ORFS's flow folder.
     - R26 and R27 above.
   * - a block that includes only bolt.mk and instantiates DLYS4_1 by name
     - remove_buffers deleted it.
     - R28 above.
   * - ``make block`` with FLOW_HOME unset or without the platform
     - Yosys stopped on a Liberty under ``/platforms``, with no line naming FLOW_HOME.
     - tests/test_fragment.py ``test_block_without_orfs_stops_before_anything_is_built`` (unset, empty, and a folder without the platform), each with one message and no Yosys run.
   * - a slack of 400 digits in a block report
     - Read as ``inf``, exit 0.
     - tests/test_block.py ``test_slack_of_400_digits_fails``, ``test_block_step_with_a_slack_of_400_digits_ends_with_one_line``, ``test_area_of_400_digits_fails`` and the buffer report's rows and count of 400 and 5000 digits.
   * - ``probe_settle_ns = 2``
     - Accepted, while the overview said that an integer is refused where a number is due.
     - The overview now says that an integer is taken where a number is due. ``test_integer_where_a_number_is_due_is_taken`` and ``test_number_past_the_float_range_is_refused``.
   * - ``--jobs 99999999999999999999``, a footprint of 100000 characters
     - Accepted.
     - ``test_job_count_has_a_bound`` (1024 taken, 1025 refused) and tests/test_cellsource.py ``test_footprint_has_a_bound`` (64 taken, 65 and 100000 refused).
   * - build/verilog not writable
     - "cannot write the Liberty" for a model file.
     - ``test_model_that_cannot_be_removed_is_named_as_a_model`` and ``test_verilog_model_that_cannot_be_written_is_named``.
   * - PDLY2_1's fall with S = 0, typ, 0.6408 ns, 1 fF
     - Read -25.9 fJ against 31.0 fJ drawn until settled, because its window closed once X had settled.
     - tests/test_energy.py, and ``test_window_that_ends_before_the_cell_settles_fails``.

Second reading of the plan
--------------------------

Three more cases were raised by reading the plan and the specification. Each was run on schematic netlists with the kit's models and no parasitics, with the decks in benches/review. The note "Select glitch, hold edge and second edge" gives the runs and every figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - case
     - finding
     - change
     - covered by
   * - S1
     - PDLY2_1's tap select: with A at 1, S falling opens the T1.S branch before SN rises, so both pull-down branches of Z are briefly off. The run on the planned schematic (``pdly2_select.sp`` at typ, slow and fast, S edges of 0.0966 ns to 2.5 ns) showed Z rising by up to 167 mV, while X left its rail by at most 3.9 mV. The consensus term A.T1 removed the hazard but made the fall at X 64 ps to 78 ps slower.
     - The planned AOI22 is kept. The rule joins the specification: a select input that changes with A held moves X by at most 5 % of VDD at every corner, for PDLY2_1 and for PDLY4_1's tap select.
     - row ``pdly2_glitch``: benches/pdly2_glitch.sp runs the twelve select cases on the extracted PDLY2_1 at every corner in every CI run. Rerun on PDLY2_1 as drawn (2026-12-20), with the PMOS pair on A and SN at Z, Z rose by up to 213 mV and X left its rail by at most 4.71 mV (0.357 % of VDD, fast corner, extracted). Row ``pdly4_glitch`` is pending until PDLY4_1 is drawn.
   * - S2
     - Hold is fixed by the shorter edge. On the shorter edge the planned DLYS2_1 and DLYS4_1 give 21.3 and 21.5 ps/um2 against 23.5 ps/um2 for sg13g2_dlygate4sd3_1 (ngspice, typ). For 400 ps on both edges in whole cells ours still need less area (21.78 um2 against 29.03 um2 or more). A first-stage PMOS of 0.45 um lengthens the shorter edge of both cells and evens the edges.
     - DLYS2_1, DLYS4_1 and PDLY2_1's two-deep stage are drawn with a first-stage Wp of 0.45 um (shorter edge of DLYS2_1 164.1 ps against 154.5 ps, of DLYS4_1 261.2 ps against 234.5 ps). Datasheet delay and delay per um2 use the shorter of rise and fall, for kit cells too. The rule joins the specification: every cell needs less area than the kit's buffers and dlygate cells in series need for its shorter-edge delay on both edges, at every corner.
     - row ``hold_area``, pending until Liberty of our cells exists.
   * - S3
     - A second edge that follows the first within a few delays is faster than the single edge, because the inner nodes of the stacks have not settled. Within 5 % or 2 ps it needs an interval of 0.4 ns for DLYS2_1, 0.9 ns for DLYS4_1 and 4.25 ns for DLYL4_1 (typ, schematic). A small part of the difference (1 ps in DLYS2_1, up to 50 ps in the DLYL4_1 fall) decays only through leakage, over microseconds.
     - Every cell states a shortest data interval in its datasheet, measured after extraction at every corner. The rule joins the specification: a second edge at that interval lies within 5 % or 2 ps of Liberty. A slow stage that fails it is split.
     - row ``second_edge``, pending until Liberty exists.
