"""Writes the small GDS cases of tests/layout.test into the folder given."""

import os
import sys

import klayout.db as db

NWELL, DIFF, POLY, LICON, LI, LI_LABEL = (64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 5)
VIA1, VIA2, MET1, MET2, MET3 = (68, 44), (69, 44), (68, 20), (69, 20), (70, 20)


def box(cell, layout, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def transistor(cell, layout, x, gate, width=2.0):
    """A PMOS with a 0.5 um gate centred at x, its channel from y = 0 to width."""
    box(cell, layout, DIFF, x - 1.0, 0, x + 1.0, width)
    box(cell, layout, POLY, x - 0.25, -0.5, x + 0.25, width + 1.0)
    box(cell, layout, LICON, x - 0.085, width + 0.665, x + 0.085, width + 0.835)
    box(cell, layout, LI, x - 0.2, width + 0.55, x + 0.2, width + 0.95)
    cell.shapes(layout.layer(*LI_LABEL)).insert(db.DText(gate, db.DTrans(x, width + 0.75)))


def cut(cell, layout, layer, x, y, size):
    box(cell, layout, layer, x, y, x + size, y + size)
    below, above = {VIA1: (MET1, MET2), VIA2: (MET2, MET3)}[layer]
    for metal in (below, above):
        box(cell, layout, metal, x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1)


def pair_case(devices):
    layout = db.Layout()
    cell = layout.create_cell("case")
    for x, gate, width in devices:
        transistor(cell, layout, x, gate, width)
    box(cell, layout, NWELL, -3, -3, 15, 8)
    return layout


def cuts_case(cuts):
    layout = db.Layout()
    cell = layout.create_cell("case")
    for layer, x, y in cuts:
        cut(cell, layout, layer, x, y, 0.15 if layer == VIA1 else 0.2)
    return layout


CASES = {
    # INP and INN 3 um apart, in both orders
    "pair_apart": lambda: pair_case([(0, "INP", 2), (3, "INN", 2)]),
    "pair_apart_swapped": lambda: pair_case([(0, "INN", 2), (3, "INP", 2)]),
    # INP's centroid weighted by area lies at 4 um, INN's at 3 um
    "pair_weighted": lambda: pair_case([(0, "INP", 2), (6, "INP", 4), (3, "INN", 2)]),
    # ABBA: both centroids at 4.5 um
    "pair_common": lambda: pair_case([(0, "INP", 2), (3, "INN", 2), (6, "INN", 2), (9, "INP", 2)]),
    # via1 and via2 in pairs 0.17 and 0.45 um apart, edge to edge
    "cuts_paired": lambda: cuts_case([(VIA1, 0, 0), (VIA1, 0.32, 0), (VIA2, 3, 0), (VIA2, 3, 0.65)]),
    # one via1 cut alone at (5, 5), the others paired
    "cuts_lone": lambda: cuts_case([(VIA1, 0, 0), (VIA1, 0.32, 0), (VIA1, 5, 5)]),
    # two via2 cuts 0.55 um apart, edge to edge: both alone
    "cuts_far": lambda: cuts_case([(VIA2, 0, 0), (VIA2, 0.75, 0)]),
}


if __name__ == "__main__":
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for name, make in CASES.items():
        make().write(os.path.join(folder, name + ".gds"))
