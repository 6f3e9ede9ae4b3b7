#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

# layer numbers from the kit's layer properties (libs.tech/klayout/tech/sg13g2.lyp)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": METAL1, "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LATCHUP_DISTANCE = 20.0

# rule, layer, space, width above which a line is wide, parallel run above which the space applies
WIDE_SPACING = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    WIDE_SPACING += [(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
                     (f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0)]
WIDE_SPACING.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

SHOWN = 4


def read(path, name=None):
    if not Path(path).is_file():
        raise SystemExit(f"rulecheck: no file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SystemExit(f"rulecheck: cannot read {path}: {error}")
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise SystemExit(f"rulecheck: no cell {name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise SystemExit(f"rulecheck: {path} has {len(tops)} top cells, name one of them")
        cell = tops[0]
    cell.flatten(True)
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def latchup(layout, cell):
    """Parts of N+ outside NWell that lie too far from every substrate tie."""
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        return None
    psd = region(layout, cell, PSD)
    no_pwell = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)

    # N+ and P+ taps derived as in the kit's DRC deck, ties contacted to Metal1 as well
    nplus = activ - psd - region(layout, cell, NSD_BLOCK) - no_pwell
    taps = (activ & psd) - no_pwell
    ties = taps.overlapping(region(layout, cell, CONT) & region(layout, cell, METAL1))

    # a round tie halo, because an orthogonal sizing would reach 28 um at the corners
    radius = round(LATCHUP_DISTANCE / layout.dbu)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 64)
    return (nplus - ties.merged().minkowski_sum(circle)).merged()


def wide_spacing(layout, cell, layer, space, width, run):
    metal = region(layout, cell, METALS[layer])
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)

    # shielding is off because each wide line's own edge would otherwise shield it from a wide
    # neighbour, so two wide lines facing each other went unflagged
    pairs = metal.separation_check(wide, round(space / layout.dbu), shielded=False,
                                   min_projection=round(run / layout.dbu) + 1)
    return pairs.polygons().merged()


def report(layout, rule, text, markers):
    count = markers.count()
    line = f"{rule}: {count} violation{'' if count == 1 else 's'} ({text})"
    centers = [polygon.bbox().center().to_dtype(layout.dbu) for polygon in list(markers.each())[:SHOWN]]
    if centers:
        line += " at " + " ".join(f"({point.x:.3f}, {point.y:.3f})" for point in centers)
    if count > SHOWN:
        line += f" and {count - SHOWN} more"
    return line


def check(layout, cell):
    """One report line per rule and the number of failed rules."""
    lines, failed = [], 0

    beyond = latchup(layout, cell)
    if beyond is None:
        lines.append("LU.b: cannot check, no Activ in the cell")
        failed += 1
    else:
        lines.append(report(layout, "LU.b", f"N+ beyond {LATCHUP_DISTANCE:g} um of a substrate tie", beyond))
        failed += beyond.count() > 0

    drawn = {layer for layer in METALS if not region(layout, cell, METALS[layer]).is_empty()}
    if not drawn:
        lines.append("wide-metal spacing: cannot check, no Metal1 to Metal5 or TopMetal2 in the cell")
        failed += 1
        return lines, failed
    for rule, layer, space, width, run in WIDE_SPACING:
        if layer not in drawn:
            lines.append(f"{rule}: 0 violations (no {layer} drawn)")
            continue
        markers = wide_spacing(layout, cell, layer, space, width, run)
        text = f"space below {space:g} um beside {layer} wider than {width:g} um over a run above {run:g} um"
        lines.append(report(layout, rule, text, markers))
        failed += markers.count() > 0
    return lines, failed


def main(arguments):
    if len(arguments) not in (1, 2):
        raise SystemExit("usage: rulecheck.py GDS [CELL]")
    layout, cell = read(*arguments)
    lines, failed = check(layout, cell)
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
