"""Layout checks that the kit's decks do not make.

    layout_check.py cuts GDS              no via1, via2, via3 or via4 cut stands alone
    layout_check.py centroid GDS [GROUP]  the matched groups of the top cell share their centroids

Exit status 0 when the check passes, 1 when it fails, 2 when it can't run.
"""

import sys

import klayout.db as db

# sky130 GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
CUT_LAYERS = ("via1", "via2", "via3", "via4")

# edge to edge; via4's own spacing rule is 0.8 um
LONE_DISTANCE_UM = {"via1": 0.5, "via2": 0.5, "via3": 0.5, "via4": 1.0}
CENTROID_LIMIT_UM = 0.5

# each matched group of a leaf: the leaf, the kind of device, the nets that
# pick its devices, and the two sides, each named by a net that only its devices
# touch; "by" is "diffusion" where the sides are told apart by their drains
# alone, as in a pair whose gates are one net. A MIM's side is its top plate.
GROUPS = {
    "pair": {"cell": "fw_input_stage", "kind": "PMOS", "gate": {"INP", "INN"}, "sides": ("INP", "INN")},
    "sinks upper": {"cell": "fw_input_stage", "kind": "NMOS", "gate": {"VBN"}, "sides": ("F1", "F2")},
    "sinks lower": {"cell": "fw_input_stage", "kind": "NMOS", "gate": {"VBN"}, "sides": ("S1", "S2"),
                    "also": "VSS"},
    "mirror": {"cell": "fw_input_stage", "kind": "PMOS", "gate": {"MA"}, "sides": ("P1", "P2"), "also": "VDD"},
    "beta pair": {"cell": "fw_bias", "kind": "NMOS", "gate": {"NG"}, "sides": ("NG", "VBP"), "by": "diffusion"},
    "beta mirror": {"cell": "fw_bias", "kind": "PMOS", "gate": {"VBP"}, "sides": ("NG", "VBP"),
                    "by": "diffusion"},
    "miller": {"cell": "fw_output_stage", "kind": "MIM", "gate": {"GP", "GN"}, "sides": ("GP", "GN")},
}


class CheckError(Exception):
    pass


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, not one")
    if tops[0].bbox().empty():
        raise CheckError(f"{path} draws nothing")
    return layout, tops[0]


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def lone_cuts(path):
    """Every cut with no other cut of its layer within its LONE_DISTANCE_UM, edge to edge."""
    layout, top = read(path)
    counts = {}
    lone = []
    for name in CUT_LAYERS:
        reach = round(LONE_DISTANCE_UM[name] / 2 / layout.dbu)
        cuts = region(layout, top, name)
        cuts.merged_semantics = False
        counts[name] = cuts.count()
        for cluster in cuts.sized(reach).merged().each():
            inside = cuts.interacting(db.Region(cluster))
            if inside.count() == 1:
                centre = next(inside.each()).bbox().center().to_dtype(layout.dbu)
                lone.append((name, centre.x, centre.y))
    return counts, lone


def moments(region, dbu):
    """The centroid and area of a region, each merged polygon weighted by its area."""
    area = region.area()
    moment_x = moment_y = 0.0
    for polygon in region.each_merged():
        piece = polygon.area()
        centre = polygon.bbox().center()
        moment_x += piece * centre.x
        moment_y += piece * centre.y
    return moment_x / area * dbu, moment_y / area * dbu, area * dbu ** 2


def devices(path):
    """The transistors and MIM capacitors of a GDS, each with its kind, nets,
    and the centroid and area of its channel or its top plate."""
    layout, top = read(path)
    layout.flatten(top.cell_index(), -1, True)
    pwell = layout.layer(1000, 0)
    outside = db.Region(top.bbox()) - region(layout, top, "nwell")
    top.shapes(pwell).insert(outside)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {name: l2n.make_polygon_layer(layout.layer(*ld), name) for name, ld in LAYERS.items()}
    text = {name: l2n.make_text_layer(layout.layer(*ld), name + "_label") for name, ld in LABELS.items()}
    bulk = l2n.make_polygon_layer(pwell, "pwell")

    pdiff = layer["diff"] & layer["nwell"]
    ndiff = layer["diff"] - layer["nwell"]
    gates = {"PMOS": pdiff & layer["poly"], "NMOS": ndiff & layer["poly"]}
    sources = {"PMOS": pdiff - layer["poly"], "NMOS": ndiff - layer["poly"]}
    ntap = layer["tap"] & layer["nwell"]
    ptap = layer["tap"] - layer["nwell"]
    for kind, well in (("PMOS", layer["nwell"]), ("NMOS", bulk)):
        l2n.register(gates[kind], kind.lower() + "_gate")
        l2n.register(sources[kind], kind.lower() + "_sd")
        extractor = db.DeviceExtractorMOS4Transistor(kind)
        l2n.extract_devices(extractor, {"SD": sources[kind], "G": gates[kind], "P": layer["poly"], "W": well})
    l2n.register(ntap, "ntap")
    l2n.register(ptap, "ptap")

    # a via3 cut on a MIM's top plate joins the plate to met4 and not to the
    # bottom plate of met3 beneath it
    plate_cuts = layer["via3"] & layer["capm"]
    metal_cuts = layer["via3"] - layer["capm"]
    l2n.register(plate_cuts, "via3_plate")
    l2n.register(metal_cuts, "via3_metal")
    stack = ["li", "mcon", "met1", "via1", "met2", "via2", "met3"]
    for name in LAYERS:
        if name not in ("diff", "tap", "via3"):
            l2n.connect(layer[name])
    for below, above in zip(stack, stack[1:]):
        l2n.connect(layer[below], layer[above])
    l2n.connect(layer["met3"], metal_cuts)
    l2n.connect(metal_cuts, layer["met4"])
    l2n.connect(layer["met4"], layer["via4"])
    l2n.connect(layer["via4"], layer["met5"])
    l2n.connect(layer["capm"], plate_cuts)
    l2n.connect(plate_cuts, layer["met4"])
    for piece in (layer["poly"], sources["PMOS"], sources["NMOS"], ntap, ptap):
        l2n.connect(piece, layer["licon"])
    l2n.connect(layer["licon"], layer["li"])
    l2n.connect(ntap, layer["nwell"])
    l2n.connect(ptap, bulk)
    for name, labels in text.items():
        l2n.connect(layer[name], labels)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CheckError(f"no circuit extracted from {path}")
    found = []
    for device in circuit.each_device():
        kind = device.device_class().name
        nets = {}
        for terminal in ("S", "G", "D"):
            net = device.net_for_terminal(terminal)
            nets[terminal] = net.name if net is not None and net.name else f"${net.cluster_id if net else 0}"
        channel = db.Region()
        for shapes in l2n.shapes_of_terminal(device.terminal_ref("G")).values():
            channel += shapes
        if channel.area() == 0:
            continue
        x, y, area = moments(channel, layout.dbu)
        source, drain = device.net_for_terminal("S"), device.net_for_terminal("D")
        shorted = source is not None and drain is not None and source.cluster_id == drain.cluster_id
        found.append({"kind": kind, "gate": nets["G"], "diffusion": {nets["S"], nets["D"]},
                      "shorted": shorted, "x": x, "y": y, "area": area})

    # each MIM top plate as a device whose gate is the plate's net
    for net in circuit.each_net():
        plates = l2n.shapes_of_net(net, layer["capm"], True)
        for polygon in plates.each_merged():
            x, y, area = moments(db.Region(polygon), layout.dbu)
            name = net.name if net.name else f"${net.cluster_id}"
            found.append({"kind": "MIM", "gate": name, "diffusion": set(), "shorted": False,
                          "x": x, "y": y, "area": area})
    return layout.cell(top.cell_index()).name, found


def centroid(members):
    area = sum(member["area"] for member in members)
    x = sum(member["x"] * member["area"] for member in members) / area
    y = sum(member["y"] * member["area"] for member in members) / area
    return x, y, area


def side_of(device, group):
    if device["kind"] != group["kind"] or device["gate"] not in group["gate"]:
        return None
    # a dummy with its source and drain on one net carries no current
    if device["shorted"]:
        return None
    for side in group["sides"]:
        if device["gate"] == side and group.get("by") != "diffusion":
            return side
        if side in device["diffusion"]:
            if "also" not in group or group["also"] in device["diffusion"]:
                return side
    return None


def compare(found, names):
    """For each group, the two sides' centroids and the distance between them."""
    results = []
    for name in names:
        group = GROUPS[name]
        members = {side: [] for side in group["sides"]}
        for device in found:
            side = side_of(device, group)
            if side is not None:
                members[side].append(device)
        for side, chosen in members.items():
            if not chosen:
                raise CheckError(f"{name}: no device found on {side}")
        (ax, ay, aa), (bx, by, ba) = (centroid(members[side]) for side in group["sides"])
        results.append((name, group["sides"], (ax, ay, aa), (bx, by, ba), ((ax - bx) ** 2 + (ay - by) ** 2) ** 0.5))
    return results


def main(argv):
    if len(argv) < 3 or argv[1] not in ("cuts", "centroid"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    command, path = argv[1], argv[2]
    try:
        if command == "cuts":
            counts, lone = lone_cuts(path)
            for name in CUT_LAYERS:
                print(f"{name} cuts = {counts[name]}")
            print(f"lone cuts = {len(lone)}")
            for name, x, y in lone[:20]:
                print(f"lone {name} at ({x:.3f}, {y:.3f})")
            return 1 if lone else 0
        unknown = [name for name in argv[3:] if name not in GROUPS]
        if unknown:
            raise CheckError(f"unknown group {unknown[0]}; groups are {', '.join(GROUPS)}")
        cell, found = devices(path)
        names = argv[3:] or [name for name, group in GROUPS.items() if group["cell"] == cell]
        if not names:
            raise CheckError(f"no matched group is known for cell {cell}")
        failed = False
        for name, sides, first, second, distance in compare(found, names):
            print(f"{name}: {sides[0]} ({first[0]:.3f}, {first[1]:.3f}) {first[2]:.1f} um2, "
                  f"{sides[1]} ({second[0]:.3f}, {second[1]:.3f}) {second[2]:.1f} um2, apart {distance:.3f} um")
            failed |= distance > CENTROID_LIMIT_UM
        return 1 if failed else 0
    except CheckError as error:
        print(f"layout_check: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
