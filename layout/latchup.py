# Latch-up reach of a drawn layout

import argparse
import sys

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, DIGISUB = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (60, 0)
STEP = 0.5


def region(layout, cell, pair):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pair)))


def main():
    parser = argparse.ArgumentParser(description="Find the parts of N+Activ in the substrate that lie farther than "
                                                 "the reach from every substrate tie (rule LU.b)")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the layout's only top cell)")
    parser.add_argument("--reach", type=float, default=20.0, help="largest distance in um (LU.b: 20)")
    args = parser.parse_args()

    # Read the layout
    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        print(f"latchup.py: can't read {args.gds}: {error}", file=sys.stderr)
        return 2
    if args.cell:
        cell = layout.cell(args.cell)
        if cell is None:
            print(f"latchup.py: {args.gds} has no cell {args.cell}", file=sys.stderr)
            return 2
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            print(f"latchup.py: {args.gds} has {len(tops)} top cells, name one with --cell", file=sys.stderr)
            return 2
        cell = tops[0]

    # Derive the substrate, its ties and its N+Activ as the kit's deck does
    activ = region(layout, cell, ACTIV)
    digisub = region(layout, cell, DIGISUB)
    substrate = db.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL)
    substrate -= digisub - digisub.sized(-1)
    ties = (activ & region(layout, cell, PSD)) & substrate
    n_active = (activ - (region(layout, cell, PSD) + region(layout, cell, NSD_BLOCK))) & substrate
    if n_active.is_empty():
        print(f"latchup.py: {cell.name} has no N+Activ in the substrate")
        return 0
    if ties.is_empty():
        print(f"latchup.py: {cell.name} has N+Activ in the substrate and no substrate tie")
        return 1

    # Grow the ties in octagon steps and keep every part of N+Activ left outside
    reach = ties.dup()
    grown = 0.0
    while grown < args.reach - 1e-9:
        reach = reach.sized(round(STEP / layout.dbu), round(STEP / layout.dbu), 1)
        grown += STEP
    far = (n_active - reach).merged()
    print(f"latchup.py: {cell.name}: substrate ties {ties.merged().count()}, "
          f"pieces of N+Activ in the substrate {n_active.merged().count()}, reach {args.reach:g} um")
    if far.is_empty():
        print(f"latchup.py: every part of N+Activ lies within {args.reach:g} um of a substrate tie")
        return 0
    print(f"latchup.py: parts of N+Activ farther than {args.reach:g} um from every substrate tie: {far.count()}")
    for polygon in far.each():
        box = polygon.bbox()
        centre = box.center()
        print(f"  at ({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}), "
              f"{box.width() * layout.dbu:.3f} x {box.height() * layout.dbu:.3f} um")
    return 1


if __name__ == "__main__":
    sys.exit(main())
