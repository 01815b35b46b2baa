# Resistor implants for Magic's GDS

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

GROW_UM = 0.18
EXTB_SPACE_UM = 0.32


def layer(layout, pair):
    return layout.layer(*pair)


# Collect each resistor body with its contact heads, in top-cell coordinates
def bodies(layout, top):
    found = {"rhigh": db.Region(), "rppd": db.Region()}
    unknown = 0
    shapes = top.begin_shapes_rec(layer(layout, POLYRES))
    while not shapes.at_end():
        cell = layout.cell(shapes.cell_index())
        # Magic draws both with the same layers, so its gencell name tells them apart.
        kind = next((name for name in found if cell.name.startswith(name + "_") or cell.name == name), None)
        if kind:
            body = db.Region(shapes.shape().polygon)
            heads = db.Region(cell.shapes(layer(layout, POLY))).interacting(body.sized(1))
            found[kind].insert((body + heads).bbox().transformed(shapes.trans()))
        else:
            unknown += 1
        shapes.next()
    if unknown:
        print(f"resistor_layers: warning: {unknown} PolyRes shapes lie in no rhigh or rppd cell and were left as they are")
    return found


def closed(region, layout):
    half = round(EXTB_SPACE_UM / 2 / layout.dbu)
    return region.sized(half).merged().sized(-half)


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    grow = round(GROW_UM / layout.dbu)

    # Grow each body and merge close neighbours
    found = {kind: region.sized(grow) for kind, region in bodies(layout, top).items()}
    nsd = closed(found["rhigh"], layout)
    extblock = closed(found["rhigh"] + found["rppd"], layout)

    # Add the layers to the top cell
    top.shapes(layer(layout, NSD)).insert(nsd)
    top.shapes(layer(layout, EXTBLOCK)).insert(extblock)
    layout.write(path)
    print(f"resistor_layers: {path}: {found['rhigh'].count()} rhigh and {found['rppd'].count()} rppd bodies, "
          f"{nsd.count()} nSD and {extblock.count()} EXTBlock shapes added")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: resistor_layers.py FILE.gds")
    main(sys.argv[1])
