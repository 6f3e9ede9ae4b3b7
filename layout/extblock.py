"""Adds EXTBlock (111/0) over every rppd body of a GDS that Magic wrote, as the kit's rppd has it."""

import sys

import klayout.db as db

POLY, PSD, POLYRES, EXTBLOCK = (5, 0), (14, 0), (128, 0), (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    layers = {name: layout.find_layer(*pair) for name, pair in
              {"poly": POLY, "psd": PSD, "polyres": POLYRES, "extblock": EXTBLOCK}.items()}
    if layers["polyres"] is None:
        sys.exit(f"{path}: no PolyRes layer")

    # in each resistor's own cell, as Magic reads a layer only with the others of its cell
    count = 0
    for cell in layout.each_cell():
        region = {name: db.Region() if index is None else db.Region(cell.shapes(index))
                  for name, index in layers.items()}
        bodies = region["polyres"] & region["psd"]
        if bodies.is_empty():
            continue
        # Magic's own rule for rsil: the whole resistor poly grown by 0.18 um, gaps under 0.31 um closed
        grown = (bodies + region["poly"].interacting(bodies)).sized(180)
        block = (grown.sized(155).sized(-155) - region["extblock"]).merged()
        cell.shapes(layout.layer(*EXTBLOCK)).insert(block)
        count += bodies.count()
    if not count:
        sys.exit(f"{path}: no rppd body found")

    # neighbouring resistors' blocks joined where they come closer than 0.31 um
    top = layout.top_cell()
    index = layout.layer(*EXTBLOCK)
    every = db.Region(top.begin_shapes_rec(index))
    top.shapes(index).insert((every.sized(155).sized(-155) - every).merged())
    layout.write(path)
    print(f"{path}: EXTBlock over {count} rppd bodies")


if __name__ == "__main__":
    main(sys.argv[1])
