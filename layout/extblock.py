#!/usr/bin/env python3
"""Add EXTBlock over every poly resistor of a GDS that Magic wrote, in place."""

import argparse

import klayout.db as db

POLY_RES = (128, 0)
SAL_BLOCK = (28, 0)
EXT_BLOCK = (111, 0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    args = parser.parse_args()
    layout = db.Layout()
    layout.read(args.gds)
    marker = layout.find_layer(*POLY_RES)
    block = layout.find_layer(*SAL_BLOCK)
    if marker is None or block is None:
        return
    ext = layout.layer(*EXT_BLOCK)
    # The kit's rppd PCell draws EXTBlock exactly over its salicide block, so the same shapes are copied.
    added = 0
    for cell in layout.each_cell():
        if cell.shapes(marker).is_empty():
            continue
        region = db.Region(cell.shapes(block))
        cell.shapes(ext).insert(region)
        added += region.count()
    if added:
        layout.write(args.gds)
        print(f"{args.gds}: EXTBlock over {added} resistor bodies")


if __name__ == "__main__":
    main()
