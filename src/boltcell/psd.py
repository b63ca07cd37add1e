import sys
import tomllib

import klayout.db as db

PSD = (14, 0)


def main(rules_path, source, target, cell_name):
    with open(rules_path, "rb") as handle:
        template = tomllib.load(handle)["template"]
    layout = db.Layout()
    layout.read(source)
    top = layout.cell(cell_name)
    if top is None:
        raise SystemExit(f"{source}: no cell {cell_name}")
    top.flatten(True)
    boundary = layout.find_layer(189, 4)
    if boundary is None:
        raise SystemExit(f"{source}: no prBoundary")
    box = top.bbox_per_layer(boundary).to_dtype(layout.dbu)
    if box.left != 0 or box.bottom != 0 or abs(box.top - template["height"]) > 1e-6:
        raise SystemExit(f"{source}: prBoundary is {box}, not 0 0 width {template['height']}")
    psd = layout.layer(*PSD)
    top.shapes(psd).clear()
    overhang = template["psd_overhang"]
    for low, high in (template["psd_tie_band"], template["psd_pmos_band"]):
        top.shapes(psd).insert(db.DBox(-overhang, low, box.right + overhang, high))
    layout.write(target)


if __name__ == "__main__":
    main(*sys.argv[1:])
