Design review
=============

The plan was reviewed once before any design work, by three reviewers who each looked for one kind of failure (ordinary operation, limits and errors, budgets) and reported only faults they could show with a case. The table keeps every finding with the test or run that covers it now, or the open item and the work that will cover it. A second reading of the plan raised three more cases, which follow the table.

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
     - tests/test_rules.py ``test_nmos_row_window_matches_hand_values`` against 0.48 and 1.44 um, and signoff drc and abutment on DLYS2_1 in every CI run. DLYS4_1 and PDLY2_1 are covered once drawn (signoff/pending, ``plan:cell``).
   * - R2
     - The planned widths were short: DLYS4_1 with a four-deep output stage needed over 7 sites, PDLY2_1 has four odd NMOS nets and needs a break, DLYS4_2 needed 11 sites.
     - Widths are computed from the rule table for every cell with the plain output inverter.
     - tests/test_layout.py holds DLYS2_1 to 1.90 um (four sites) and the architecture's arithmetic to 1.84 um for a first stage wide enough for a contact. DLYS4_1 and PDLY2_1 are pending with their layouts.
   * - R3
     - The ihp-sg13g2 platform never reads ADDITIONAL_LIBS, and OpenSTA stops linking at the fast corner without our fast Liberty.
     - Our Liberty goes in through ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS, and the fast corner is characterised with the first Liberty.
     - pending: ``bolt:routed`` and ``plan:block:holdfix`` until the demonstration block is routed.
   * - R4
     - remove_buffers in global placement deletes our X = A cells, so the block does not use every cell.
     - A hook before floorplan repair sets set_dont_touch on every instance of our cells.
     - pending: ``bolt:routed`` until signoff's routed check sees every row cell in the block.
   * - R5
     - Four-deep stacked output stages gave 149 ps (typ) and 230 ps (slow) of output transition into 5 fF, and long L in both stages up to 639 ps.
     - Every delay cell ends in a plain minimum-L inverter at the full row widths. The out_transition row is 0.15 ns at every corner.
     - DLYS2_1 is drawn so (spice/DLYS2_1.spice). The row itself is pending (``bolt:spec:out_transition``) until its bench and the extracted netlists are characterised.
   * - R6
     - One deck with 49 copies of DLYS4_1 took 283 s for one edge and then stopped, which breaks CI's hour.
     - One ngspice run a grid point, 5 x 5 points from the kit's index, a pool of nproc workers, ``make lib`` within 13 minutes on 2 cores.
     - pending: ``bolt:liberty`` and ``bolt:arcs`` until the characteriser exists.
   * - R7
     - A brute force over all placements of six columns took 28 s a gate in Python.
     - Orders and pairings are enumerated, orientations are picked by a dynamic programme along the row, and six columns is the cap.
     - pending: the brute force comes with the work that completes the networks. tests/test_euler.py already compares the search with a separate exact programme on a corpus, in about 10 s for the whole of pytest.

Noted and not a fault: whether specify delays taken from the typical table could fall outside the slow table's range. No case was shown.
