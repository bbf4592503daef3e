#!/usr/bin/env python3
"""Add EXTBlock to the rppd resistors of a Magic GDS"""

# Magic's IHP output leaves out EXTBlock (111/0), without which the kit's
# decks see no rppd device. It is drawn here as Magic's own rule would: the
# resistor's body and heads, grown by 0.18 um.

import argparse
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", default="prescaler")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.cell(args.cell)
    if top is None:
        print(f"extblock: no cell {args.cell} in {args.gds}", file=sys.stderr)
        return 1

    # Draw the layer in each cell that holds a resistor, where Magic reads it back
    grow = int(round(GROW_UM / layout.dbu))
    cells = 0
    for index in top.called_cells() + [top.cell_index()]:
        cell = layout.cell(index)
        marker = db.Region(cell.shapes(layout.layer(*POLYRES)))
        if marker.is_empty():
            continue
        bodies = db.Region(cell.shapes(layout.layer(*GATPOLY))).interacting(marker)
        if bodies.is_empty():
            print(f"extblock: {cell.name} has a resistor marker but no poly heads", file=sys.stderr)
            return 1
        cell.shapes(layout.layer(*EXTBLOCK)).insert((bodies + marker).merged().sized(grow).merged())
        cells += 1
    if cells == 0:
        print(f"extblock: no rppd resistor in {args.cell}", file=sys.stderr)
        return 1
    layout.write(args.gds)
    print(f"extblock: EXTBlock drawn in {cells} resistor cells of {args.cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
