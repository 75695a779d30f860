#!/usr/bin/env python3
"""Own measurement of the kit's latch-up rule LU.b and the wide-line spacing rules on a GDS."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# Layer numbers from the kit's sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0

# rule, layer, line wider than (um), parallel run above (um), least space (um)
WIDE_LINES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *((f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)),
    *((f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]
ALL_RULES = {"LU.b", *(rule for rule, *_ in WIDE_LINES)}


class LayoutError(Exception):
    """A GDS that can't be checked."""


def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} is not a readable GDS: {error}") from None
    if top_name:
        tops = [cell for cell in [layout.cell(top_name)] if cell]
        if not tops:
            raise LayoutError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells; name one with --top")
    if tops[0].bbox().empty():
        raise LayoutError(f"{path}: top cell {tops[0].name} is empty")
    return layout, tops[0]


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    found = db.Region(top.begin_shapes_rec(index))
    found.merge()
    return found


def box_um(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def disc(radius, points=256):
    """A polygon inside a circle of radius (dbu), so that a sum with it never reaches past the radius."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points))) for k in range(points)])


def latchup(layout, top):
    """LU.b: parts of N+ Activ in the substrate that lie more than 20 um from a substrate tie."""
    dbu = layout.dbu
    chip = db.Region(top.bbox())
    digisub = region(layout, top, "DigiSub")
    pwell = chip - region(layout, top, "PWell.block") - region(layout, top, "NWell") - (digisub - digisub.sized(-1))
    activ = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    nplus = (activ - (psd + region(layout, top, "nSD.block"))) & pwell
    ties = activ & psd & pwell

    # The sum with an inscribed polygon falls short of the circle by under 2 nm, which errs on the safe side.
    reach = ties.minkowski_sum(disc(TIE_REACH / dbu)) if not ties.is_empty() else db.Region()
    far = nplus - reach
    counts = {"N+ areas": nplus.count(), "substrate ties": ties.count()}
    return [("LU.b", "Activ", f"N+ area more than {TIE_REACH:g} um from a substrate tie", box_um(polygon.bbox(), dbu))
            for polygon in far.each()], counts


def wide_spacing(layout, top):
    dbu = layout.dbu
    found, counts = [], {}
    for rule, name, width, run, space in WIDE_LINES:
        metal = region(layout, top, name)
        half = round(width / dbu / 2)
        # Shrinking by half the width removes exactly the parts no wider than the limit.
        wide = metal.sized(-half).sized(half)
        counts[rule] = wide.count()
        if wide.is_empty():
            continue
        # Shielding is off because a wide line's own copy in the metal would hide its neighbour.
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None,
                                       round(run / dbu) + 1, None, False)
        # Two wide lines facing each other give the same pair twice.
        places = {}
        for pair in pairs.each():
            places.setdefault(box_um(pair.bbox(), dbu), pair.distance() * dbu)
        found += [(rule, name, f"space {distance:.3f} um, at least {space:g} um beside a line wider than {width:g} um "
                               f"over a run above {run:g} um", where) for where, distance in places.items()]
    return found, counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/check_rules.py")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default the only top cell)")
    args = parser.parse_args(argv)
    try:
        layout, top = load(args.gds, args.top)
    except LayoutError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2

    far, areas = latchup(layout, top)
    close, lines = wide_spacing(layout, top)
    violations = far + close
    for rule, name, what, where in violations:
        layer = "/".join(map(str, LAYERS[name]))
        print(f"{rule} {name} {layer}: {what}, box {where}")
    wide = ", ".join(f"{rule} {count}" for rule, count in lines.items() if count)
    print(f"check_rules: {top.name} in {args.gds}, {areas['N+ areas']} N+ areas, {areas['substrate ties']} substrate ties, "
          f"wide lines {wide or 'none'}")
    print(f"check_rules: {len(violations)} violations of LU.b, M1.e/f, Mn.e/f and TM2.bR")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
