# Cell template

Every bolt cell is drawn on the template of sg13g2_stdcell, so that it abuts any kit cell on either side and in either orientation, and shares the kit's rails in a row. The numbers were measured on the kit's sg13g2_inv_1 and sg13g2_buf_1 (GDS layers Activ, NWell, pSD, Metal1 and prBoundary) and on CoreSite in the kit's technology LEF. They are kept in rules/sg13g2.toml under `[template]`, and the rows of the devices are derived from them and from the rules at run time.

| item | value | source |
|---|---|---|
| height | 3.78 um | CoreSite |
| site | 0.48 um | CoreSite (the width is a whole number of sites) |
| rails | Metal1, 0.44 um wide, centred on the top and bottom edges, full width | kit cells |
| ties | Activ strip 0.30 um tall centred on each edge, full width, contacts every 0.48 um | kit cells |
| NWell | x from -0.24 um to width + 0.24 um, y from 1.75 um to 4.17 um | kit cells |
| pSD | x from -0.07 um to width + 0.07 um, y from -0.18 um to 0.18 um and from 1.76 um to 3.60 um | kit cells |
| NMOS row | Activ within y 0.48 um to 1.44 um | derived |
| PMOS row | Activ within y 2.07 um to 3.30 um | derived |
| pin grid | x = 0.48 i, y = 0.42 j, at least 0.24 um from the cell's sides | the block's tracks |

## Rows

The NMOS row starts 0.30 um (pSD.j) above the substrate tie's pSD band, at 0.48 um. Its top is the lower of 1.75 - 0.31 um (NW.d from NWell) and 1.76 - 0.30 um (pSD.j from the PMOS band), which is 1.44 um. The PMOS row ends 0.30 um (pSD.i) inside the top of the PMOS band, at 3.30 um. Its bottom is the highest of 1.76 + 0.30 um (pSD.i), 1.75 + 0.31 um (NW.c) and the NMOS top plus the 0.63 um row gap that holds the poly contacts, which is 2.07 um. The rules alone would allow 2.06 um, and the kit's widest PMOS starts there. The row gap keeps 0.235 um between every poly contact and the diffusion on both sides, more than Cnt.e asks, so that the Metal1 of diffusion contacts can pass it. The widest devices are therefore Wn 0.96 um and Wp 1.23 um, and every delay cell draws them in its output inverter. pytest holds both windows to these hand values.

Narrow devices are drawn against the outer edge of their row (NMOS at the bottom, PMOS at the top). Where a narrow device meets a contact, which needs 0.30 um of Activ, the Activ steps out 0.07 um (Gat.d) from the narrow gate, so the contacted end or gap grows by 0.03 um. A first stage at W 0.15 um therefore costs DLYS2_1 0.06 um of row, which still fits its four sites.

## Rails and tap policy

The rails are 0.44 um wide, the kit's width, so that they merge with the rails of kit cells in a row and OpenROAD's power straps land on the same shapes. A narrower rail would leave a step at every junction with a kit cell.

Every cell ties NWell to VDD and the substrate to VSS along its full width, as the kit's cells do. A row of our cells and kit cells then needs no tap cell, any of our cells can sit next to any kit cell in either orientation, and the latch-up distance rules hold inside every cell on its own. The ties are painted in Magic as `nsd` and `psd` with `nsc` and `psc` contacts, because `ntap` and `ptap` make Magic's GDS output add nBuLay (32/0) and SubCut (40/0) shapes that no kit cell has. A pytest test checks that no built GDS holds either layer.

## pSD

Magic grows pSD from the P diffusion, which leaves a band edge wherever a PMOS starts, and it can come within pSD.b of a neighbour's band. After Magic writes the GDS, a KLayout step (src/boltcell/psd.py) deletes Magic's pSD and draws the template's two bands over the full width. The step refuses a GDS whose boundary (189/4) is not one box of the cell's width and height. A pytest test checks the bands, the NWell and the boundary in every built GDS.

## Boundary

Magic reads FIXED_BBOX in the units that the script last set, so the generated script sets `units microns` before it and gives the box in um. The boundary (189/4) then comes out as exactly 0 0 width 3.78 um, which the GDS test checks.
