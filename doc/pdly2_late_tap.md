# PDLY2_1 late tap

PDLY2_1 keeps its five stages and lengthens the late tap with longer gates. The stacked stage D1 = !(A*2) is drawn at L 0.30 um (Wn 0.15 um, Wp 0.45 um) and the tap inverter T1 = !D1 at L 0.50 um at the full rows. The select inverter, the AOI22 tap select (Wn 0.74 um, Wp 1.12 um) and the output inverter stay at minimum L. T1's long gates are also the load of the weak stack, so they add delay both in D1's edge and in T1's own.

The trails and the two breaks are those of the 13-site cell. Only the trail [D1 A A] grows, to 0.34 + 0.50 + 2 x 0.30 + 0.41 + 0.18 + 0.37 = 2.40 um. With [Z S] at 1.32 um, the AOI22 at 2.34 um and two breaks of 0.21 um, the row is 6.48 um, and 6.70 um with the sides. The cell is 14 sites (6.72 um, 25.40 um2).

| figure, extracted netlist, 0.0966 ns and 5 fF | typ | slow | fast |
|---|---|---|---|
| early tap (S = 0), rise / fall | 108 / 128 ps | 154 / 185 ps | 80 / 92 ps |
| late tap (S = 1), rise / fall | 665 / 631 ps | 1102 / 959 ps | 458 / 433 ps |
| pdly2_step | 502.9 ps | 773.9 ps | 341.3 ps |
| slowest output edge | 38 ps | 61 ps | 26 ps |
| pdly2_glitch | 0.276 % | 0.323 % | 0.347 % |
| target, the most delay of a kit chain within 25.40 / 0.95 um2 | 461.0 ps | 706.8 ps | 323.3 ps |
| least kit chain past the late tap | sd3 + sd3, 32.66 um2 | sd3 + sd3 | sd3 + sd3 |
| hold_area, estimated | 0.78 | 0.78 | 0.78 |

The committed cell's late tap is 241, 361 and 166 ps on the same bench, and its hold_area reads 1.44 at every corner.

## Target

A cell of area a reads hold_area below 0.95 only if its late tap, on the shorter edge, exceeds every chain of the kit's sg13g2_buf_1, buf_2, dlygate4sd1_1, sd2_1 and sd3_1 whose area is at most a / 0.95. We took the chains of up to four cells in every order from the kit's Liberty of each corner, with an input transition of 0.0966 ns into the first cell, each cell loaded by the next one's rise or fall capacitance and the last by 5 fF. A chain's delay is the sum of its stages, each read at the output transition of the stage before with liberty.interpolate. These chain delays are estimates from the kit's Liberty, not simulations of the chains.

| cell | area limit | chain that sets the target | target, typ / slow / fast |
|---|---|---|---|
| 13 sites, 23.59 um2 | 24.83 um2 | sd3 + buf_1, 23.59 um2 | 457.5 / 701.1 / 320.7 ps |
| 14 sites, 25.40 um2 | 26.74 um2 | sd3 + buf_2, 25.40 um2 | 461.0 / 706.8 / 323.3 ps |

At 14 and 15 sites the next chains are buf_1 + buf_1 + sd3 and sd3 + sd2 (30.84 um2), at 498.0 / 769.2 / 345.9 ps and 571.4 / 879.1 / 398.7 ps. sd3 + sd3 (32.66 um2) gives 751.9 / 1164.3 / 524.2 ps.

## Trials

Every trial keeps the select inverter, the AOI22 and the output inverter of the committed cell. Stages without a size are at the full rows, and the stacked stage is at Wn 0.15 um, Wp 0.45 um with ln and lp equal. Figures are given as typ / slow / fast. Every trial passed drc and lvs.

| trial | delay section | row | sites | late tap, ps | hold_area, estimated | pdly2_step, ps | slowest output edge, ps |
|---|---|---|---|---|---|---|---|
| T0 | A*2 at L 0.13 (committed) | 5.77 um | 13 | 241 / 361 / 166 | 1.44 / 1.44 / 1.44 | 110 / 173 / 73 | 36 / 56 / 24 |
| T1 | A*2 at L 0.25 | 6.01 um | 13 | 303 / 496 / 207 | 1.44 / 1.44 / 1.44 | 195 / 311 / 127 | 36 / 56 / 24 |
| T16 | A*2 at L 0.20, T1 at L 0.24 | 6.02 um | 13 | 350 / 523 / 241 | 1.44 / 1.44 / 1.44 | 220 / 337 / 149 | 36 / 57 / 25 |
| T3 | A*4 at L 0.13 | 6.39 um | 14 | 335 / 542 / 234 | 1.56 / 1.56 / 1.56 | 225 / 357 / 144 | 36 / 56 / 24 |
| T5 | A*2 at L 0.13, T1 at L 0.40 | 6.04 um | 14 | 359 / 548 / 242 | 1.56 / 1.56 / 1.56 | 232 / 367 / 151 | 35 / 55 / 24 |
| T6 | A*2 at L 0.25, T1 at L 0.30 | 6.18 um | 14 | 432 / 650 / 297 | 1.08 / 1.08 / 1.08 | 302 / 463 / 205 | 37 / 58 / 25 |
| T7 | A*2 at L 0.13, T1 = !(D1*2) at Wn 0.15, Wp 0.45 | 6.14 um | 14 | 288 / 452 / 198 | 1.56 / 1.56 / 1.56 | 159 / 262 / 108 | 39 / 62 / 26 |
| T13 | A*3 at L 0.13, T1 at L 0.40 | 6.35 um | 14 | 442 / 680 / 294 | 1.08 / 1.08 / 1.08 | 313 / 494 / 202 | 37 / 59 / 26 |
| T14 | A*3 at L 0.20, T1 at L 0.30 | 6.46 um | 14 | 509 / 766 / 348 | 0.82 / 0.82 / 0.82 | 381 / 580 / 256 | 37 / 58 / 25 |
| T9 | A*2 at L 0.30, T1 at L 0.40 | 6.38 um | 14 | 554 / 839 / 381 | 0.82 / 0.82 / 0.82 | 426 / 655 / 289 | 38 / 59 / 26 |
| T15 | A*2 at L 0.25, T1 at L 0.50 | 6.38 um | 14 | 565 / 855 / 387 | 0.82 / 0.82 / 0.82 | 436 / 670 / 295 | 38 / 60 / 26 |
| T12 | A*2 at L 0.40, T1 at L 0.30 | 6.48 um | 14 | 577 / 901 / 391 | 0.78 / 0.78 / 0.82 | 464 / 716 / 311 | 37 / 58 / 25 |
| T10 | A*2 at L 0.35, T1 at L 0.40 | 6.48 um | 14 | 619 / 941 / 426 | 0.78 / 0.78 / 0.78 | 491 / 756 / 334 | 38 / 60 / 26 |
| T11 | A*2 at L 0.30, T1 at L 0.50 | 6.48 um | 14 | 631 / 959 / 433 | 0.78 / 0.78 / 0.78 | 503 / 774 / 341 | 38 / 61 / 26 |
| T2 | A*2 at L 0.50 | 6.51 um | 15 | 484 / 841 / 318 | 0.88 / 0.88 / 1.15 | 374 / 684 / 237 | 36 / 57 / 25 |
| T8 | A*3 at L 0.30 | 6.59 um | 15 | 444 / 761 / 297 | 1.15 / 0.88 / 1.15 | 335 / 604 / 216 | 36 / 57 / 25 |
| T4 | A*4 at L 0.25 | 6.87 um | 15 | 495 / 849 / 333 | 0.88 / 0.88 / 0.88 | 387 / 694 / 253 | 36 / 57 / 25 |

No 13-site structure comes near the target. The 13-site row has 0.25 um to spare, and T16 spends all of it for 76 % of the target at typ. At 14 sites neither a deeper stack (T3, T13) nor a long T1 alone (T5) reaches the target. Long L in both D1 and T1 gives the most delay per um of row, because T1's gate is the stack's load. The fast corner is the hardest, as the kit's chains lose less delay there than our long gates do.

T11 was chosen (this note's design). It is one of the 14-site trials of least width that pass, and of those it has the most delay at every corner. Its late tap is 1.37, 1.36 and 1.34 times the target at typ, slow and fast, and 10 %, 9 % and 9 % past sd3 + sd2, the last chain below the one that sets its ratio. T9 passes with less margin (1.18 of the target at fast) and reads 0.82.

Note that the hold_area row will read our Liberty, which interpolates a delay at 5 fF across the load step from 1 fF to 23.4 fF (up to 4.8 % off the benches' figures) and characterises second edges 2.36 ns to 3.26 ns after the opposite edge. On T9, T10 and T11 an edge 2.36 ns after the opposite one came within 0.4 % of the 5 ns figures. Neither effect is large enough to take T11 across a chain boundary.

## Runs

The scratch sources, configurations and decks were in build/pdly-study, which git ignores. Every run was made on 2026-12-20 under `taskset -c 2,3`.

| step | command |
|---|---|
| targets | a script over src/boltcell/liberty.py (read, arc_tables, interpolate) on sg13g2_stdcell_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib, with areas from the same files |
| build | `.venv/bin/boltcell tcl build/pdly-study/cells/PDLY2Tn.toml --out build/pdly-study/build`, then `.venv/bin/boltcell gds PDLY2Tn --out build/pdly-study/build` |
| drc and lvs | `signoff run study.toml --only drc,lvs`, from build/pdly-study, 17 cells (34 lvs items, 17 drc items, all passed) |
| extraction | `signoff extract study.toml PDLY2T0 ... PDLY2T16` |
| taps | `signoff sim study.toml taps_PDLY2Tn`, one deck a trial at the three corners |
| close edges | `signoff sim study.toml close_PDLY2Tn` on T0, T9, T10 and T11, the taps deck with its edges 2.36 ns apart |
| chosen cell | the source of this design built as PDLY2_1 in build/pdly-study/final, then, from there, `signoff run final.toml --only drc,lvs,lef,abutment,original,spec` with benches/pdly2_step.sp and benches/pdly2_glitch.sp unchanged |

The taps deck drives two copies of the cell on the extracted netlist, one at S = 0 and one at S = 1, each with 5 fF on X. A has 0.0966 ns ramps (20 % to 80 %) and rises at 2 ns and 12 ns and falls at 7 ns and 17 ns. The second rise and fall are measured, each 5 ns after the opposite edge, with a 1 ps step. signoff runs ngspice with one thread and seed 1.

The chosen cell passed drc, lvs, lef, abutment and original. Its spec run gave the pdly2_step and pdly2_glitch figures above, and the Tcl and schematic equal those of T11 apart from the source line.

The long gates keep the charge of the edge before for longer, so the cell's shortest data interval grew from 0.45 ns to 1.65 ns (note "Shortest data interval", section Intervals).
