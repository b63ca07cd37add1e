import sys
import tomllib

import klayout.db as db

PSD = (14, 0)
BOUNDARY = (189, 4)


def main(rules_path, source, target, cell_name, width_nm):
    with open(rules_path, "rb") as handle:
        template = tomllib.load(handle)["template"]
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        raise SystemExit(f"{source}: unreadable GDS ({str(error).splitlines()[0]})") from None
    top = layout.cell(cell_name)
    if top is None:
        raise SystemExit(f"{source}: no cell {cell_name}")
    top.flatten(True)

    # BOUNDARY, exactly one box of the cell's size
    boundary = layout.find_layer(*BOUNDARY)
    if boundary is None:
        raise SystemExit(f"{source}: no prBoundary")
    region = db.Region(top.shapes(boundary))
    region.merge()
    expected = db.DBox(0, 0, int(width_nm) / 1000, template["height"]).to_itype(layout.dbu)
    if region.count() != 1 or not region.is_box() or region.bbox() != expected:
        raise SystemExit(f"{source}: prBoundary is {region.bbox().to_dtype(layout.dbu)}, "
                         f"not {expected.to_dtype(layout.dbu)}")

    psd = layout.layer(*PSD)
    top.shapes(psd).clear()
    overhang = template["psd_overhang"]
    right = expected.to_dtype(layout.dbu).right
    for low, high in (template["psd_tie_band"], template["psd_pmos_band"]):
        top.shapes(psd).insert(db.DBox(-overhang, low, right + overhang, high))
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 6:
        raise SystemExit("usage: psd.py RULES SOURCE TARGET CELL WIDTH_NM")
    main(*sys.argv[1:])
