# Select glitch, hold edge and second edge

PDLY2_1, DLYS2_1, DLYS4_1 and DLYL4_1 exist so far only as planned schematics (bolt-stack architecture, section Cells). A second reading of the plan raised three cases against them: a glitch at X when S changes in PDLY2_1, a claim that the kit's delay gates win on area once only the shorter edge counts for hold, and a slower or faster second edge when data toggles soon after the first. Each case was run on schematic netlists with the kit's models and no parasitics. The decks, their netlists and a runner are in benches/review.

## Setup

- Netlists are in benches/review/cells.inc. DLYS2_1 has the devices of spice/DLYS2_1.spice, with the first-stage widths as parameters (Wn 0.15 um, Wp 0.15 um as planned unless a table gives another). Like the schematic writer's output, our netlists carry no junction areas, while the kit's own netlists do.
- Corner is typ (mos_tt, 1.2 V, 25 C) unless a table says otherwise. The slow and fast corners are the project's (ss, 1.08 V, 125 C and ff, 1.32 V, -40 C).
- Input edges are ideal ramps of 0.0966 ns from 20 % to 80 %, the kit Liberty's slew thresholds, so a full ramp takes 0.161 ns. X drives 5 fF. Delays are taken at 50 % and transitions from 20 % to 80 %.
- Every single-edge delay starts from the DC state, with one copy of the cell for each edge.
- The planned DLYS2_1 gives 190.7 ps mean, 154.5 ps rise and 227.0 ps fall here, against 190, 155 and 226 ps in the plan's own planning run of the same schematic, so the two runs agree.
- `python3 benches/review/run_review.py` runs all ten decks one after another on one thread, in build/review with a copy of the kit's .spiceinit, and prints the tables below. It exits with 1 when a deck fails or a figure is missing. A whole run takes 80 s to 100 s, and two runs gave identical figures.

PDLY2_1 was sized as follows (W and L in um). The output inverter of every cell is Wn 0.96, Wp 1.23, L 0.13.

| stage | function | NMOS | PMOS |
|---|---|---|---|
| select inverter | SN = !S | 0.15 / 0.13 | 0.15 / 0.13 |
| stacked inverter | D1 = !(A.A) | 2 x 0.15 / 0.13 | 2 x 0.15 / 0.13 |
| tap inverter | T1 = !D1 | 0.15 / 0.13 | 0.15 / 0.13 |
| tap select, planned | Z = !((A.SN)+(T1.S)) | 0.30 / 0.13 | 0.30 / 0.13 |
| tap select, with consensus term | Z = !((A.SN)+(T1.S)+(A.T1)) | 0.30 / 0.13 | 0.30 / 0.13 |

In the planned AOI22 the PMOS pair on A and SN sits next to VDD. The node between the pairs is then charged before S falls, which makes this the worse of the two orders for the glitch.

## Select glitch in PDLY2_1

`pdly2_select.sp` holds A at 1 while S falls and then rises, then holds A at 0 while S falls and rises again. It drives the planned stage and the stage with the A.T1 term side by side, with S edges of 0.0966 ns, 1 ns and 2.5 ns (20 % to 80 %). `pdly2_select_ss.sp` and `pdly2_select_ff.sp` repeat it at the slow and fast corners. X should stay at its rail throughout. The tables give how far X and the AOI output Z leave their rails, in mV.

At typ, the worst over the three S edges:

| A | S | planned X | planned Z | with A.T1, X | with A.T1, Z |
|---|---|---|---|---|---|
| 1 | falls | 3.84 | 160.3 | 0.32 | 5.9 |
| 1 | rises | 1.02 | 15.2 | 0.75 | 3.5 |
| 0 | falls | 0.26 | 13.6 | 0.18 | 11.6 |
| 0 | rises | 0.48 | 3.4 | 0.29 | 2.8 |

The planned stage with A at 1 and S falling is the only state that shows a real hazard. Its figures for each edge and corner are given below.

| S edge | typ X | typ Z | slow X | slow Z | fast X | fast Z |
|---|---|---|---|---|---|---|
| 0.0966 ns | 3.48 | 100.3 | 3.27 | 101.0 | 3.88 | 113.8 |
| 1 ns | 3.84 | 141.1 | 3.79 | 140.0 | 3.74 | 155.9 |
| 2.5 ns | 3.65 | 160.3 | 3.65 | 162.5 | 3.04 | 166.8 |

The hazard is real at Z. Both pull-down branches are briefly off, and Z rises by up to 167 mV, more with slow S edges than with fast ones. The output inverter does not pass it, and X moves by at most 3.9 mV at any corner. With the A.T1 term, X stays within 0.9 mV and Z within 14 mV at every corner.

`pdly2_delay.sp` gives the cost of the term, A to X with S held (ps):

| tap select | S | rise | fall | mean |
|---|---|---|---|---|
| planned | 0 | 168.9 | 226.2 | 197.5 |
| planned | 1 | 211.3 | 246.9 | 229.1 |
| with A.T1 | 0 | 161.9 | 290.2 | 226.1 |
| with A.T1 | 1 | 198.0 | 325.1 | 261.6 |

The term adds an NMOS pair in parallel with the other two and a PMOS pair in series with the other two. The pull-up of Z is then three devices deep, so the fall at X is 64 ps slower at S = 0 and 78 ps slower at S = 1. The extra pull-down makes the rise 7 ps and 13 ps faster. The step between the two select codes is 31.6 ps as planned and 35.5 ps with the term.

**Verdict: does not hold.** Z glitches by up to 167 mV, but X stays within 3.9 mV of its rail. The A.T1 term removes the glitch at the price of 64 to 78 ps on the falling edge, so the planned AOI22 should stay. The deck should be run again on the extracted netlist, because a slower SN after layout widens the window.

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
