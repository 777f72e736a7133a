"""Checks of the core's GDS that DRC and LVS can't make: rings, fill block, mirror channels, MIM plates."""

import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    print("Error: KLayout's Python module (klayout.db) is missing", file=sys.stderr)
    raise

# sky130 GDS layers
LAYER = {
    "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44), "diff": (65, 20), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# the kit's fill block, as Magic writes it: one layer for each metal
FILL_BLOCK = [(62, 24), (105, 52), (107, 24), (112, 4), (117, 4)]

# Rails a ring may be tied to. A p+ ring sits in the substrate and takes VSS. An n+ ring takes its well's body
# net: VDD, the input pair's common source CS, the replica source CSR of the cascode bias, or S8 under M8.
RAILS = {"p+": {"VSS"}, "n+": {"VDD", "CS", "CSR", "S8"}}

# Cells of the matched parts by name prefix: the feedback array, the input pair with its dummies, the pair's
# cascodes with theirs, the mirrors, their cascodes and degeneration resistors. Every prefix must match at least
# one instance.
MATCHED = ("fbnet_hpo_", "ota_unit_", "ota_dummy", "ota_pcasc", "ota_mirror", "ota_cascode", "ota_degen")

# the first stage's high-impedance output, allowed on MIM top plates only
QUIET = "X"

# Rows whose channels no wiring of the top cell may cross: the load and feed-forward mirror and its cascodes.
CLEAR = ("ota_mirror", "ota_cascode")
WIRING = ("li", "m1", "m2", "m3", "m4")


def region(layout, cell, name, info=LAYER):
    index = layout.find_layer(*info[name])
    if index is None:
        return db.Region()
    return db.Region(db.RecursiveShapeIterator(layout, cell, index))


def nets(layout, cell):
    """Connectivity from tap to metal4 with the labels; MIM top plates reach metal4 through the via3 on them."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layer = {}
    for name in ("tap", "licon", "li", "mcon", "m1", "via", "m2", "via2", "m3", "via3", "m4", "capm"):
        index = layout.find_layer(*LAYER[name])
        if index is None:
            index = layout.layer(*LAYER[name])
        layer[name] = l2n.make_polygon_layer(index, name)
    via3_cap = layer["via3"] & layer["capm"]
    via3_m3 = layer["via3"] - layer["capm"]
    l2n.register(via3_cap, "via3_cap")
    l2n.register(via3_m3, "via3_m3")
    chain = [("tap", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "m1"), ("m1", "via"), ("via", "m2"),
             ("m2", "via2"), ("via2", "m3")]
    for a, b in chain:
        l2n.connect(layer[a], layer[b])
    for name in ("tap", "li", "m1", "m2", "m3", "m4", "capm"):
        l2n.connect(layer[name])
    l2n.connect(layer["m3"], via3_m3)
    l2n.connect(via3_m3, layer["m4"])
    l2n.connect(layer["capm"], via3_cap)
    l2n.connect(via3_cap, layer["m4"])
    for name, info in LABEL.items():
        index = layout.find_layer(*info)
        if index is not None:
            text = l2n.make_text_layer(index, name + "_label")
            l2n.connect(layer[name], text)
    l2n.extract_netlist()
    return l2n, layer


def names(net):
    if net is None or not net.name:
        return set()
    return set(net.name.split(","))


def inside(polygon):
    """A point inside a polygon: the centre of its first trapezoid."""
    piece = next(iter(db.Region(polygon).decompose_trapezoids_to_region().each()))
    return piece.bbox().center()


def um(point, dbu):
    return f"({point.x * dbu:.2f}, {point.y * dbu:.2f}) um"


def check_rings(layout, cell, l2n, layer):
    """Every ring of tap (a merged tap shape with a hole) must be on a net that carries its rail's label."""
    failures, count = [], 0
    tap = region(layout, cell, "tap").merged()
    psdm, nsdm = region(layout, cell, "psdm"), region(layout, cell, "nsdm")
    for polygon in tap.each():
        if polygon.holes() == 0:
            continue
        count += 1
        ring = db.Region(polygon)
        kind = "p+" if not (ring & psdm).is_empty() else "n+" if not (ring & nsdm).is_empty() else None
        where = um(polygon.bbox().center(), layout.dbu)
        if kind is None:
            failures.append(f"guard ring at {where} has no implant")
            continue
        net = l2n.probe_net(layer["tap"], db.DPoint(*(c * layout.dbu for c in (inside(polygon).x, inside(polygon).y))))
        found = names(net) & RAILS[kind]
        if not found:
            label = ", ".join(sorted(names(net))) or "no label"
            failures.append(f"guard ring not tied to its rail: {kind} ring at {where} is on {label}, "
                            f"not {' or '.join(sorted(RAILS[kind]))}")
    return failures, count


def check_fill_block(layout, cell, matched=MATCHED):
    """Every resistor body and every matched device's diffusion and poly lie under every fill-block layer."""
    failures = []
    blocks = []
    for info in FILL_BLOCK:
        index = layout.find_layer(*info)
        blocks.append(db.Region() if index is None else db.Region(db.RecursiveShapeIterator(layout, cell, index)))
    parts = [("resistor body", polygon) for polygon in region(layout, cell, "polyres").merged().each()]
    if not parts:
        failures.append("no resistor body found")
    found = {prefix: 0 for prefix in matched}
    for inst in cell.each_inst():
        prefix = next((p for p in matched if inst.cell.name.startswith(p)), None)
        if prefix is None:
            continue
        found[prefix] += 1
        body = (region(layout, inst.cell, "diff") + region(layout, inst.cell, "poly")).transformed(inst.cplx_trans)
        parts.extend((inst.cell.name, polygon) for polygon in body.merged().each())
    for prefix, count in found.items():
        if count == 0:
            failures.append(f"no instance of a matched cell {prefix}*")
    for what, polygon in parts:
        for info, block in zip(FILL_BLOCK, blocks):
            if not (db.Region(polygon) - block).is_empty():
                failures.append(f"{what} at {um(polygon.bbox().center(), layout.dbu)} outside the fill block "
                                f"{info[0]}/{info[1]}")
                break
    return failures, len(parts)


def check_channels(layout, cell, clear=CLEAR):
    """No wiring drawn in the top cell lies over a channel (poly over diffusion) of the clear rows."""
    failures, count = [], 0
    wiring = db.Region()
    for name in WIRING:
        index = layout.find_layer(*LAYER[name])
        if index is not None:
            wiring += db.Region(cell.shapes(index))
    for inst in cell.each_inst():
        if not inst.cell.name.startswith(clear):
            continue
        channel = (region(layout, inst.cell, "diff") & region(layout, inst.cell, "poly")).transformed(inst.cplx_trans)
        count += channel.count()
        for polygon in (channel & wiring).merged().each():
            failures.append(f"wiring over a channel of {inst.cell.name} at {um(polygon.bbox().center(), layout.dbu)}")
    if count == 0:
        failures.append(f"no channel of {' or '.join(clear)} found")
    return failures, count


def check_plates(layout, cell, l2n, layer):
    """No MIM has its bottom plate (metal3) on the quiet node, and the node is on some top plate."""
    failures, tops = [], 0
    for polygon in region(layout, cell, "capm").merged().each():
        centre = db.DPoint(polygon.bbox().center().x * layout.dbu, polygon.bbox().center().y * layout.dbu)
        top, bottom = names(l2n.probe_net(layer["capm"], centre)), names(l2n.probe_net(layer["m3"], centre))
        if QUIET in bottom:
            failures.append(f"MIM bottom plate on {QUIET}: capacitor at {um(polygon.bbox().center(), layout.dbu)}")
        if QUIET in top:
            tops += 1
    if tops == 0:
        failures.append(f"no MIM top plate on a net labelled {QUIET}")
    return failures, tops


def check(path):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    failures, fill_parts = check_fill_block(layout, cell)
    channel_failures, channels = check_channels(layout, cell)
    failures += channel_failures

    flat = db.Layout()
    flat.read(str(path))
    top = flat.top_cell()
    top.flatten(True)
    l2n, layer = nets(flat, top)
    ring_failures, rings = check_rings(flat, top, l2n, layer)
    plate_failures, tops = check_plates(flat, top, l2n, layer)
    if rings == 0:
        ring_failures.append("no guard ring found")
    failures += ring_failures + plate_failures
    summary = (f"{rings} guard rings, {fill_parts} parts under the fill block, {channels} mirror channels checked, "
               f"{tops} MIM top plates on {QUIET}")
    return failures, summary


def main():
    if len(sys.argv) != 2:
        print("usage: check_gds.py LAYOUT.gds", file=sys.stderr)
        return 2
    path = Path(sys.argv[1])
    if not path.is_file():
        print(f"Error: no layout at {path}")
        return 1
    failures, summary = check(path)
    for line in failures:
        print(line)
    print(("FAIL: " if failures else "pass: ") + summary)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
