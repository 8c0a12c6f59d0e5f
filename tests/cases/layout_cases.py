"""Writes the small GDS cases of tests/layout.test into the folder given."""

import os
import sys

import klayout.db as db

NWELL, DIFF, POLY, LICON, LI, LI_LABEL = (64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 5)
VIA1, VIA2, MET1, MET2, MET3 = (68, 44), (69, 44), (68, 20), (69, 20), (70, 20)
VIA3, MET4, MET4_LABEL, CAPM = (70, 44), (71, 20), (71, 5), (89, 44)
VIA4, MET5 = (71, 44), (72, 20)


def box(cell, layout, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def transistor(cell, layout, x, gate, width=2.0):
    """A PMOS with a 0.5 um gate centred at x, its channel from y = 0 to width."""
    box(cell, layout, DIFF, x - 1.0, 0, x + 1.0, width)
    box(cell, layout, POLY, x - 0.25, -0.5, x + 0.25, width + 1.0)
    box(cell, layout, LICON, x - 0.085, width + 0.665, x + 0.085, width + 0.835)
    box(cell, layout, LI, x - 0.2, width + 0.55, x + 0.2, width + 0.95)
    cell.shapes(layout.layer(*LI_LABEL)).insert(db.DText(gate, db.DTrans(db.DVector(x, width + 0.75))))


def drain(cell, layout, x, net, width=2.0, side=1):
    """A contact on the diffusion right (side 1) or left (side -1) of the gate
    at x, labelled with its net."""
    centre = x + side * 0.6
    box(cell, layout, LICON, centre - 0.085, width / 2 - 0.085, centre + 0.085, width / 2 + 0.085)
    box(cell, layout, LI, centre - 0.15, width / 2 - 0.2, centre + 0.15, width / 2 + 0.2)
    cell.shapes(layout.layer(*LI_LABEL)).insert(db.DText(net, db.DTrans(db.DVector(centre, width / 2))))


def cut(cell, layout, layer, x, y, size):
    box(cell, layout, layer, x, y, x + size, y + size)
    below, above = {VIA1: (MET1, MET2), VIA2: (MET2, MET3), VIA3: (MET3, MET4), VIA4: (MET4, MET5)}[layer]
    for metal in (below, above):
        box(cell, layout, metal, x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1)


def pair_case(devices):
    layout = db.Layout()
    cell = layout.create_cell("case")
    for x, gate, width in devices:
        transistor(cell, layout, x, gate, width)
    box(cell, layout, NWELL, -3, -3, 15, 8)
    return layout


def nmos_case(devices):
    """NMOS with one gate net, told apart by the net on the drain."""
    layout = db.Layout()
    cell = layout.create_cell("case")
    for x, net, *source in devices:
        transistor(cell, layout, x, "NG")
        drain(cell, layout, x, net)
        if source:
            drain(cell, layout, x, source[0], side=-1)
            # a strap over the gate joins the two contacts into one net
            box(cell, layout, LI, x - 0.75, 0.8, x + 0.75, 1.2)
    return layout


def mim_case(plates):
    """4 um top plates on one met3 bottom plate, each joined by a via3 cut to a
    met4 patch labelled with its net."""
    layout = db.Layout()
    cell = layout.create_cell("case")
    box(cell, layout, MET3, -1, -1, max(x for x, _ in plates) + 5, 5)
    for x, net in plates:
        box(cell, layout, CAPM, x, 0, x + 4, 4)
        box(cell, layout, VIA3, x + 1.9, 1.9, x + 2.1, 2.1)
        box(cell, layout, MET4, x + 1, 1, x + 3, 3)
        cell.shapes(layout.layer(*MET4_LABEL)).insert(db.DText(net, db.DTrans(db.DVector(x + 2, 2))))
    return layout


def cuts_case(cuts):
    layout = db.Layout()
    cell = layout.create_cell("case")
    for layer, x, y in cuts:
        cut(cell, layout, layer, x, y, {VIA1: 0.15, VIA4: 0.8}.get(layer, 0.2))
    return layout


CASES = {
    # INP and INN 3 um apart, in both orders
    "pair_apart": lambda: pair_case([(0, "INP", 2), (3, "INN", 2)]),
    "pair_apart_swapped": lambda: pair_case([(0, "INN", 2), (3, "INP", 2)]),
    # INP's centroid weighted by area lies at 4 um, INN's at 3 um
    "pair_weighted": lambda: pair_case([(0, "INP", 2), (6, "INP", 4), (3, "INN", 2)]),
    # ABBA: both centroids at 4.5 um
    "pair_common": lambda: pair_case([(0, "INP", 2), (3, "INN", 2), (6, "INN", 2), (9, "INP", 2)]),
    # NG and VBP drains on devices 3 um apart, in both orders
    "beta_apart": lambda: nmos_case([(0, "NG"), (3, "VBP")]),
    "beta_apart_swapped": lambda: nmos_case([(0, "VBP"), (3, "NG")]),
    # the same with a dummy at 9 um whose source and drain are strapped on NG
    "beta_dummy": lambda: nmos_case([(0, "NG"), (3, "VBP"), (9, "NG", "NG")]),
    # GP and GN plates with centres 6 um apart, in both orders, on one bottom plate
    "mim_apart": lambda: mim_case([(0, "GP"), (6, "GN")]),
    "mim_apart_swapped": lambda: mim_case([(0, "GN"), (6, "GP")]),
    # ABBA: both centroids at 9.5 um
    "mim_common": lambda: mim_case([(0, "GP"), (5, "GN"), (10, "GN"), (15, "GP")]),
    # via1 and via2 in pairs 0.17 and 0.45 um apart, edge to edge
    "cuts_paired": lambda: cuts_case([(VIA1, 0, 0), (VIA1, 0.32, 0), (VIA2, 3, 0), (VIA2, 3, 0.65)]),
    # one via1 cut alone at (5, 5), the others paired
    "cuts_lone": lambda: cuts_case([(VIA1, 0, 0), (VIA1, 0.32, 0), (VIA1, 5, 5)]),
    # two via3 cuts 0.2 um apart and two via4 cuts 0.8 um apart, edge to edge,
    # and one via4 cut alone at (10, 10)
    "cuts_upper": lambda: cuts_case([(VIA3, 0, 0), (VIA3, 0.4, 0), (VIA4, 3, 0), (VIA4, 4.6, 0), (VIA4, 10, 10)]),
    # two via2 cuts 0.55 um apart, edge to edge: both alone
    "cuts_far": lambda: cuts_case([(VIA2, 0, 0), (VIA2, 0.75, 0)]),
}


if __name__ == "__main__":
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for name, make in CASES.items():
        make().write(os.path.join(folder, name + ".gds"))
