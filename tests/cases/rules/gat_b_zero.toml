# Rule table for IHP SG13G2, read by boltcell at run time.
# Values in um (areas in um2), keyed by the rule names of the SG13G2 Layout Rules.
# Every shape that boltcell draws takes its sizes from here or from [template].

grid = 0.005  # SG13G2 Layout Rules, section 3.1 Grid Rules

[rules]
"NW.c" = { value = 0.31, cite = "5.1 NWell", what = "NWell enclosure of P+Activ" }
"NW.d" = { value = 0.31, cite = "5.1 NWell", what = "NWell space to external N+Activ" }
"NW.e" = { value = 0.24, cite = "5.1 NWell", what = "NWell enclosure of NWell tie" }
"NW.f" = { value = 0.24, cite = "5.1 NWell", what = "NWell space to substrate tie" }
"Act.a" = { value = 0.15, cite = "5.5 Activ", what = "Activ width" }
"Act.b" = { value = 0.21, cite = "5.5 Activ", what = "Activ space or notch" }
"Gat.a" = { value = 0.13, cite = "5.8 GatPoly", what = "GatPoly width, least channel length" }
"Gat.b" = { value = 0.0, cite = "5.8 GatPoly", what = "GatPoly space or notch" }
"Gat.c" = { value = 0.18, cite = "5.8 GatPoly", what = "GatPoly extension over Activ" }
"Gat.d" = { value = 0.07, cite = "5.8 GatPoly", what = "GatPoly space to Activ" }
"pSD.c" = { value = 0.18, cite = "5.10 pSD", what = "pSD enclosure of P+Activ in NWell" }
"pSD.c1" = { value = 0.03, cite = "5.10 pSD", what = "pSD enclosure of P+Activ in PWell" }
"pSD.d1" = { value = 0.03, cite = "5.10 pSD", what = "pSD space to N+Activ in NWell" }
"pSD.i" = { value = 0.30, cite = "5.10 pSD", what = "pSD enclosure of PFET gate" }
"pSD.j" = { value = 0.30, cite = "5.10 pSD", what = "pSD space to NFET gate" }
"Cnt.a" = { value = 0.16, cite = "5.14 Cont", what = "Cont width" }
"Cnt.b" = { value = 0.18, cite = "5.14 Cont", what = "Cont space" }
"Cnt.c" = { value = 0.07, cite = "5.14 Cont", what = "Activ enclosure of Cont" }
"Cnt.d" = { value = 0.07, cite = "5.14 Cont", what = "GatPoly enclosure of Cont" }
"Cnt.e" = { value = 0.14, cite = "5.14 Cont", what = "Cont on GatPoly space to Activ" }
"Cnt.f" = { value = 0.11, cite = "5.14 Cont", what = "Cont on Activ space to GatPoly" }
"M1.a" = { value = 0.16, cite = "5.16 Metal1", what = "Metal1 width" }
"M1.b" = { value = 0.18, cite = "5.16 Metal1", what = "Metal1 space or notch" }
"M1.c1" = { value = 0.05, cite = "5.16 Metal1", what = "Metal1 endcap enclosure of Cont" }
"M1.d" = { value = 0.09, cite = "5.16 Metal1", what = "Metal1 area", unit = "um2" }

# Template of sg13g2_stdcell, measured on the kit's sg13g2_inv_1 and sg13g2_buf_1
# (GDS layers Activ, NWell, pSD, Metal1 and prBoundary) and on CoreSite in sg13g2_tech.lef.
[template]
height = 3.78
site = 0.48
rail_width = 0.44
tie_height = 0.30           # Activ strip centred on each cell edge
tie_contact_pitch = 0.48
nwell_bottom = 1.75
nwell_top = 4.17
nwell_overhang = 0.24       # beyond each side of the cell
psd_overhang = 0.07
psd_tie_band = [-0.18, 0.18]
psd_pmos_band = [1.76, 3.60]
row_gap = 0.63              # between the NMOS and PMOS rows, holds the poly contact row
track_x = 0.48
track_y = 0.42
pin_margin = 0.24           # track points of a pin keep this far from the cell's sides
