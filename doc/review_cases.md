# Select glitch, hold edge and second edge

DLYS2_1, DLYS4_1 and PDLY2_1 are now drawn, and DLYL4_1 exists only as a planned schematic (bolt-stack architecture, section Cells). A second reading of the plan raised three cases against these cells: a glitch at X when S changes in PDLY2_1, a claim that the kit's delay gates win on area once only the shorter edge counts for hold, and a slower or faster second edge when data toggles soon after the first. The hold and second-edge cases were run on the planned schematic netlists with the kit's models and no parasitics. The select glitch was run again on PDLY2_1 as drawn, on its schematic and on its extracted netlist. The decks, their netlists and a runner are in benches/review, and the specification's glitch bench is benches/pdly2_glitch.sp.

## Setup

- Netlists are in benches/review/cells.inc. DLYS2_1 has the devices of spice/DLYS2_1.spice, with the first-stage widths as parameters (Wn 0.15 um, Wp 0.15 um as planned unless a table gives another). PDLY2_1 has the devices, sizes and series orders of spice/PDLY2_1.spice. Like the schematic writer's output, our netlists carry no junction areas, while the kit's own netlists and the extracted ones do.
- Corner is typ (mos_tt, 1.2 V, 25 C) unless a table says otherwise. The slow and fast corners are the project's (ss, 1.08 V, 125 C and ff, 1.32 V, -40 C).
- Input edges are ideal ramps of 0.0966 ns from 20 % to 80 %, the kit Liberty's slew thresholds, so a full ramp takes 0.161 ns. X drives 5 fF. Delays are taken at 50 % and transitions from 20 % to 80 %.
- Every single-edge delay starts from the DC state, with one copy of the cell for each edge.
- The planned DLYS2_1 gives 190.7 ps mean, 154.5 ps rise and 227.0 ps fall here, against 190, 155 and 226 ps in the plan's own planning run of the same schematic, so the two runs agree.
- `python3 benches/review/run_review.py` runs all ten decks one after another on one thread, each in its own folder under build/review with a copy of the kit's .spiceinit, and prints the tables below. Naming a part (`select`, `hold` or `second_edge`) runs only its decks. It exits with 1 when a deck fails or a figure is missing. A whole run took 189 s on 2026-12-20, and two runs gave identical figures.

PDLY2_1 is drawn with the sizes below (W and L in um). The output inverter of every cell is Wn 0.96, Wp 1.23, L 0.13.

| stage | function | NMOS | PMOS |
|---|---|---|---|
| select inverter | SN = !S | 0.96 / 0.13 | 1.23 / 0.13 |
| stacked inverter | D1 = !(A.A) | 2 x 0.15 / 0.13 | 2 x 0.45 / 0.13 |
| tap inverter | T1 = !D1 | 0.96 / 0.13 | 1.23 / 0.13 |
| tap select, drawn | Z = !((A.SN)+(T1.S)) | 0.74 / 0.13 | 1.12 / 0.13 |
| tap select, with consensus term | Z = !((A.SN)+(T1.S)+(A.T1)) | 0.74 / 0.13 | 1.12 / 0.13 |

In the drawn AOI22 the NMOS on A and on T1 sit at Z, above those on SN and S. The PMOS pair on S and T1 sits at VDD and the pair on A and SN at Z, which is the reverse of the planned order. While A and S are high, the node Z_p0 between the PMOS pairs is held low through the PMOS on SN instead of being charged to VDD. The stage with the consensus term keeps these sizes and orders and adds a pair on A and T1 next to Z in both networks, so its pull-up is three devices deep. Both stages use the same device widths, and the stage with the term has two more devices of each type. The planned netlist of the earlier study (AOI22 at 0.30 um, select and tap inverters at 0.15 um, the PMOS pair on A and SN at VDD) is no longer in cells.inc, and its figures are not repeated here.

## Select glitch in PDLY2_1

`pdly2_select.sp` holds A at 1 while S falls and then rises, then holds A at 0 while S falls and rises again. It drives PDLY2_1 as drawn and the stage with the A.T1 term side by side, with S edges of 0.0966 ns, 1 ns and 2.5 ns (20 % to 80 %). `pdly2_select_ss.sp` and `pdly2_select_ff.sp` repeat it at the slow and fast corners. The first S fall with A high starts from the DC state. X should stay at its rail throughout.

The specification's bench `pdly2_glitch` runs the same twelve cases (A high and low, S falling and rising, three S edges) on one PDLY2_1 with 5 fF on X, in a single transient of 164 ns. S switches down and up once before the measured edges with A high, and again with A low, so every measured S edge follows the opposite edge by 10 ns. Each measure window runs from the start of its S edge to 8 ns later. The bench prints the excursion of X and of Z for each case in mV (for example `x_a1_sfall_1n_mv` and `z_a1_sfall_1n_mv`), the worst of each (`x_worst_mv`, `z_worst_mv`) and `x_excursion_pct`, the worst X excursion as a share of VDD. The specification row pdly2_glitch holds that figure to at most 5 % at every corner on the extracted netlist.

Every glitch deck runs with a 5 ps step limit. On copies of `pdly2_select.sp` and of the spec bench (extracted netlist) at typ, a 20 ps limit read the Z peaks of the fast S edges 15 % to 21 % low, and a 1 ps limit moved no figure by more than 1.3 mV or 2.5 %.

The runs were made on 2026-12-20 with ngspice-45 on one thread:

| run | command | PDLY2_1 netlist |
|---|---|---|
| review | `python3 benches/review/run_review.py select` | schematic as drawn, in benches/review/cells.inc |
| spec bench, extracted | `signoff sim signoff/bolt.toml pdly2_glitch --corner typ_1p20V_25C`, and the same with `slow_1p08V_125C` and `fast_1p32V_m40C` | Magic's extraction of the layout as `signoff extract signoff/bolt.toml PDLY2_1` writes it, with junction areas and 48 coupling capacitances but no wire resistance |
| spec bench, schematic | the typ command with `--schematic` | spice/PDLY2_1.spice |

The tables give how far X and Z leave their rails, in mV. At typ on the schematic (review run), the worst over the three S edges is:

| A | S | drawn X | drawn Z | with A.T1, X | with A.T1, Z |
|---|---|---|---|---|---|
| 1 | falls | 3.10 | 120.7 | 0.61 | 8.8 |
| 1 | rises | 1.92 | 67.1 | 0.99 | 3.7 |
| 0 | falls | 1.22 | 7.8 | 0.93 | 6.5 |
| 0 | rises | 2.01 | 70.0 | 0.82 | 47.0 |

With A high and S falling, the pull-down through T1 and S turns off as S falls, before SN has risen far enough to turn on the pull-down through A and SN. Meanwhile the PMOS on S turns on and charges Z through Z_p0 and the PMOS on SN. This is the static hazard of the AOI22, and the A.T1 term removes it. In the other states Z moves only by coupling from S. The largest of these is A low with S rising (70.0 mV), which the term reduces but does not remove.

The hazard state for each S edge:

| run | netlist | corner | 0.0966 ns, X | 0.0966 ns, Z | 1 ns, X | 1 ns, Z | 2.5 ns, X | 2.5 ns, Z |
|---|---|---|---|---|---|---|---|---|
| review | schematic | typ | 2.30 | 46.0 | 1.82 | 61.0 | 3.10 | 120.7 |
| review | schematic | slow | 1.60 | 38.0 | 0.98 | 35.7 | 1.66 | 67.9 |
| review | schematic | fast | 2.44 | 50.3 | 4.53 | 148.7 | 3.95 | 177.8 |
| spec bench | schematic | typ | 2.23 | 45.5 | 2.46 | 79.1 | 3.14 | 122.1 |
| spec bench | extracted | typ | 2.55 | 77.6 | 3.39 | 137.9 | 3.45 | 166.0 |
| spec bench | extracted | slow | 2.01 | 66.9 | 1.84 | 88.0 | 2.66 | 131.1 |
| spec bench | extracted | fast | 3.09 | 95.3 | 4.71 | 195.5 | 3.80 | 212.8 |

The review decks start this state from DC, and the spec bench starts it 10 ns after S rises. Z_p0 then sits higher. A copy of the spec bench that measured Z_p0 just before each S fall gave 0.21 V from DC and 0.36 V to 0.37 V 10 ns after an S rise (schematic, typ). On the schematic at typ this history raises the Z peak at a 1 ns S edge from 61.0 mV to 79.1 mV and moves the other two edges by less than 1.5 mV. Under the same bench at typ, the extracted netlist raises the Z peak by 36 % to 74 % over the schematic.

The worst of all twelve cases at each corner, which is the figure that the specification judges:

| corner | run | netlist | X (mV) | X (% of VDD) | Z (mV) |
|---|---|---|---|---|---|
| typ | review | schematic | 3.10 | 0.258 | 120.7 |
| typ | spec bench | schematic | 3.14 | 0.262 | 122.1 |
| typ | spec bench | extracted | 3.45 | 0.288 | 166.0 |
| slow | review | schematic | 2.33 | 0.216 | 67.9 |
| slow | spec bench | extracted | 3.69 | 0.342 | 131.1 |
| fast | review | schematic | 4.53 | 0.343 | 177.8 |
| fast | spec bench | extracted | 4.71 | 0.357 | 212.8 |

The worst X comes from the hazard state, except at slow, where it comes from A high with a fast S rise on both netlists (Z moves 45.5 mV on the schematic and 28.3 mV on the extracted netlist). There the step of S reaches X by coupling, not through Z.

`pdly2_delay.sp` gives A to X with S held, on the drawn schematic and the stage with the A.T1 term at typ (review run, ps):

| tap select | S | rise | fall | mean |
|---|---|---|---|---|
| drawn | 0 | 114.0 | 136.5 | 125.3 |
| drawn | 1 | 271.6 | 272.8 | 272.2 |
| with A.T1 | 0 | 149.0 | 216.4 | 182.7 |
| with A.T1 | 1 | 249.5 | 316.1 | 282.8 |

The drawn cell steps by 147.0 ps from S = 0 to S = 1 on the mean, by 157.6 ps on the rise and by 136.3 ps on the fall. These are schematic figures, and the delay deck was not run on the extracted netlist. With the term the pull-up of Z is three devices deep, so the fall at X is 79.9 ps slower at S = 0 and 43.3 ps slower at S = 1. At S = 0 the rise is also 35.0 ps slower, because Z carries more devices. At S = 1 the A.T1 pull-down works alongside the T1.S branch and the rise is 22.1 ps faster. The step between the select codes shrinks to 100.1 ps with the term.

**Verdict: does not hold.** The drawn AOI22 has the hazard at Z. With A high and S falling, Z rises by up to 178 mV on the schematic and 213 mV on the extracted netlist, both at the fast corner with a 2.5 ns S edge. The output inverter does not pass it. On the extracted netlist X leaves its rail by at most 4.71 mV, or 0.357 % of VDD, which meets the specification row at every corner. The A.T1 term would hold Z within 10 mV in that state on the schematic, but it costs 80 ps on the falling edge at S = 0 and two devices of each type, so the drawn AOI22 should stay.

## Shorter edge for hold

`hold_dlys.sp` runs DLYS2_1 and DLYS4_1 with a first-stage Wn of 0.15 um and Wp of 0.15, 0.30 or 0.45 um. `hold_kit.sp` runs the kit's cells from the kit's netlist. The runner also reads the kit's typ Liberty and interpolates each table bilinearly at 0.0966 ns and 0.005 pF. Areas are the planned ones for our cells, because a wider first-stage PMOS still fits the PMOS row, and the Liberty `area` for the kit's. The column n is the number of cells in series that give at least 400 ps on both edges at these figures (ceil(400 ps / min)), and n area is their area. Times are in ps and areas in um2.

| cell | area | rise | fall | mean | min | min / um2 | n | n area | out rise | out fall |
|---|---|---|---|---|---|---|---|---|---|---|
| DLYS2_1, Wp 0.15 (planned) | 7.26 | 154.5 | 227.0 | 190.7 | 154.5 | 21.3 | 3 | 21.78 | 44.7 | 62.5 |
| DLYS2_1, Wp 0.30 | 7.26 | 159.6 | 204.0 | 181.8 | 159.6 | 22.0 | 3 | 21.78 | 45.1 | 52.8 |
| DLYS2_1, Wp 0.45 | 7.26 | 164.1 | 168.2 | 166.2 | 164.1 | 22.6 | 3 | 21.78 | 45.5 | 41.6 |
| DLYS4_1, Wp 0.15 (planned) | 10.89 | 234.5 | 399.6 | 317.1 | 234.5 | 21.5 | 2 | 21.78 | 64.5 | 107.0 |
| DLYS4_1, Wp 0.30 | 10.89 | 248.6 | 367.2 | 307.9 | 248.6 | 22.8 | 2 | 21.78 | 65.4 | 90.3 |
| DLYS4_1, Wp 0.45 | 10.89 | 261.2 | 298.1 | 279.7 | 261.2 | 24.0 | 2 | 21.78 | 66.2 | 69.3 |
| sg13g2_buf_1, ngspice | 7.26 | 90.1 | 92.6 | 91.4 | 90.1 | 12.4 | 5 | 36.29 | 30.0 | 25.9 |
| sg13g2_dlygate4sd1_1, ngspice | 14.52 | 149.7 | 169.2 | 159.4 | 149.7 | 10.3 | 3 | 43.55 | 30.9 | 24.5 |
| sg13g2_dlygate4sd2_1, ngspice | 14.52 | 202.1 | 225.6 | 213.9 | 202.1 | 13.9 | 2 | 29.03 | 32.2 | 30.7 |
| sg13g2_dlygate4sd3_1, ngspice | 16.33 | 383.6 | 398.5 | 391.1 | 383.6 | 23.5 | 2 | 32.66 | 41.9 | 44.4 |
| sg13g2_buf_1, Liberty | 7.26 | 94.8 | 95.6 | 95.2 | 94.8 | 13.1 | 5 | 36.29 | 33.5 | 28.4 |
| sg13g2_dlygate4sd1_1, Liberty | 14.52 | 161.2 | 184.0 | 172.6 | 161.2 | 11.1 | 3 | 43.55 | 32.8 | 25.6 |
| sg13g2_dlygate4sd2_1, Liberty | 14.52 | 215.6 | 241.9 | 228.7 | 215.6 | 14.9 | 2 | 29.03 | 34.2 | 31.3 |
| sg13g2_dlygate4sd3_1, Liberty | 16.33 | 399.6 | 416.0 | 407.8 | 399.6 | 24.5 | 2 | 32.66 | 42.7 | 43.6 |

The Liberty means equal the kit figures of the plan (95.2, 172.6, 228.7 and 407.8 ps), so the interpolation matches the plan's. The bench runs the kit's cells 3 % to 8 % faster than their Liberty, as expected of a netlist without wiring. Our netlists also lack junction areas, so the planned cells' delays here are lower than they will be after extraction.

In the planned cells the fall is the long edge, because X falls through the first stage's PMOS stack. A wider first-stage PMOS shortens the fall and, through its own drain capacitance, lengthens the rise, so Wp 0.45 um gives the longest shorter edge and nearly equal edges at the same area.

At a single reference point each cell drives 5 fF. In a chain the inner cells drive only the next input, so `hold_chain.sp` runs the counts above as real chains with 5 fF on the last output:

| chain | rise | fall | 400 ps on both edges |
|---|---|---|---|
| 3 x DLYS2_1 | 376.8 | 606.8 | no |
| 2 x DLYS4_1 | 435.5 | 781.9 | yes |
| 2 x DLYS4_1, Wp 0.45 | 502.4 | 574.6 | yes |
| 5 x sg13g2_buf_1 | 304.6 | 311.5 | no |
| 3 x sg13g2_dlygate4sd1_1 | 366.4 | 419.8 | no |
| 2 x sg13g2_dlygate4sd2_1 | 362.3 | 407.1 | no |
| 1 x sg13g2_dlygate4sd3_1 | 383.6 | 398.5 | no |
| 2 x sg13g2_dlygate4sd3_1 | 724.7 | 752.6 | yes |

DLYS2_1 is now drawn with the first-stage Wp of 0.45 um.

**Verdict: partly holds.** On the shorter edge per um2, sg13g2_dlygate4sd3_1 gives 23.5 ps/um2 (24.5 from Liberty) against 21.3 and 21.5 for the planned DLYS2_1 and DLYS4_1. The plan's lead on the mean (26 and 29 against 25 ps/um2) is therefore lost for hold, and DLYS4_1 with Wp 0.45 um only draws level at 24.0. For 400 ps on both edges in whole cells the planned cells still need less area: 21.78 um2, against 29.03 um2 for the best kit choice at the reference point and 32.66 um2 in the chain run. This is because sg13g2_dlygate4sd3_1 falls just short of 400 ps on its rise edge.

## Second edge and shortest data interval

`second_edge_dlys2.sp`, `second_edge_dlys4.sp` and `second_edge_dlyl4.sp` run at typ. Each run drives two copies of the cell. One sees A fall and then rise after an interval T, and the other sees A rise and then fall after T. The first edges start from DC and give the single-edge delay, which is the limit for very long T. Short intervals run at a 5 ps step limit (10 ps for DLYL4_1), up to 20 ns (40 ns for DLYL4_1), and their second edges are compared with the first edges of the longest of them. The runs at 100 ns to 100 us use a step limit of T / 10^4 with tighter tolerances. Each is compared with its own first edges, and its difference is good to about 1 ps. A run at 1 ms was tried and its second-edge measures failed, so 100 us is the longest interval. "Filtered" means X never crossed 50 %, so the pulse did not reach X.

Second-edge delay and its difference from the single-edge delay (ps):

| T | DLYS2_1 rise after fall | DLYS2_1 fall after rise | DLYS4_1 rise after fall | DLYS4_1 fall after rise | DLYL4_1 rise after fall | DLYL4_1 fall after rise |
|---|---|---|---|---|---|---|
| single edge | 154.5 | 227.0 | 234.5 | 399.5 | 622.7 | 2036.5 |
| 0.2 ns | filtered | 168.3 (-58.7) | filtered | filtered | | |
| 0.3 ns | 120.7 (-33.8) | 224.0 (-3.0) | filtered | 259.2 (-140.4) | | |
| 0.4 ns | 147.7 (-6.8) | 225.1 (-1.9) | 85.8 (-148.7) | 367.5 (-32.0) | | |
| 0.5 ns | 152.5 (-2.0) | 225.1 (-1.8) | 155.1 (-79.4) | 384.1 (-15.5) | filtered | filtered |
| 1 ns | 153.4 (-1.1) | 225.2 (-1.8) | 226.4 (-8.1) | 386.9 (-12.7) | filtered | 1702.9 (-333.6) |
| 1.5 ns | 153.4 (-1.1) | 225.3 (-1.7) | 227.8 (-6.7) | 387.2 (-12.3) | filtered | 1948.6 (-88.0) |
| 2 ns | 153.4 (-1.0) | 225.3 (-1.7) | 228.0 (-6.5) | 387.5 (-12.0) | 240.5 (-382.2) | 1976.8 (-59.7) |
| 2.5 ns | | | | | 388.1 (-234.6) | 1983.3 (-53.2) |
| 3 ns | 153.5 (-1.0) | 225.4 (-1.6) | 228.3 (-6.2) | 388.0 (-11.6) | 490.9 (-131.8) | 1986.5 (-50.0) |
| 4 ns | 153.5 (-1.0) | 225.4 (-1.6) | 228.5 (-6.0) | 388.3 (-11.3) | 582.7 (-40.1) | 1990.2 (-46.3) |
| 6 ns | 153.6 (-0.9) | 225.5 (-1.5) | 228.8 (-5.8) | 388.7 (-10.8) | 611.5 (-11.2) | 1994.3 (-42.2) |
| 20 ns | 153.7 (-0.7) | 225.7 (-1.3) | 229.6 (-4.9) | 390.2 (-9.4) | 615.7 (-7.1) | 2002.5 (-34.0) |
| 100 ns | 154.0 (-0.5) | 226.0 (-0.9) | 230.7 (-3.8) | 392.1 (-7.4) | 618.3 (-4.4) | 2010.4 (-26.1) |
| 1 us | 153.9 (-0.2) | 226.0 (-0.5) | 230.8 (-2.3) | 393.6 (-4.5) | 621.0 (-1.2) | 2020.2 (-16.0) |
| 10 us | 154.1 (0.1) | 226.5 (0.0) | 232.1 (-1.0) | 396.0 (-2.1) | 621.8 (-0.3) | 2028.6 (-7.6) |
| 100 us | 154.2 (0.1) | 226.6 (0.1) | 232.7 (-0.3) | 397.4 (-0.7) | 622.0 (-0.2) | 2035.0 (-1.3) |

The runner prints every interval of the grid. From those, the shortest interval beyond which every second edge stays within the bound is:

| cell | within 5 % or 2 ps, rise after fall | within 5 % or 2 ps, fall after rise | within 2 ps, rise after fall | within 2 ps, fall after rise | longest pulse filtered, low / high |
|---|---|---|---|---|---|
| DLYS2_1 | 0.4 ns | 0.3 ns | 0.6 ns | 0.35 ns | 0.2 ns / 0.15 ns |
| DLYS4_1 | 0.9 ns | 0.45 ns | 10 us | 100 us | 0.35 ns / 0.2 ns |
| DLYL4_1 | 4.25 ns | 1.5 ns | 1 us | 100 us | 1.5 ns / 0.5 ns |

The true interval lies between the figure given and the grid point below it, which is 0.05 ns to 0.1 ns lower for DLYS2_1 and DLYS4_1, 0.25 ns lower for DLYL4_1 and a decade lower for the microsecond figures. The 2 ps figure for DLYS4_1 fall after rise is 2.1 ps at 10 us, within the error of the long runs.

A second edge is always faster than the single edge. Most of the difference is gone within a few delays, but a small part decays only over microseconds. The slow part comes from the inner nodes of the stacks, which float while their stack is off and return to their DC level only through leakage. It is 1 ps to 2 ps in DLYS2_1, 5 ps to 13 ps in DLYS4_1 and 34 ps to 50 ps (up to 2.5 %) in the DLYL4_1 fall. A characteriser that starts every point from DC will therefore state somewhat more delay than the cell gives under data that toggles every few nanoseconds. Hold analysis takes the smaller figure, so the difference should be carried as a derate or measured from a toggling input. The plan's falls for DLYS4_1 (389 ps) and DLYL4_1 (2003 ps) are close to the second-edge figures at 10 ns to 20 ns (389.3 ps and 2002.5 ps), not to the single-edge ones (399.5 ps and 2036.5 ps).

**Verdict: holds.** Each cell needs a stated shortest data interval. Within 5 % or 2 ps this is 0.4 ns for DLYS2_1, 0.9 ns for DLYS4_1 and 4.25 ns for DLYL4_1, taking the longer of the two edges. The four-deep stacks come within 2 ps of the single-edge delay only after 1 us to 100 us.
