# =============================================================================
# ring_check.py            closed p+ tap ring around a named device
# =============================================================================
# Usage, from the repository root:
#   $PYTHON_EXE tools/ring_check.py GDS TOP --device KIND:NAME --net NET
#       [--netlist SPICE] [--bench]
#
# Exit status 0 with ring_closed = 1, 1 with ring_closed = 0, and 2 for
# input that cannot be read or a name that the layout does not hold. With
# --bench an open ring exits 0 too, because signoff takes a command that
# exits non-zero for a crash and judges the printed ring_closed itself.

import argparse
import os
import sys

import klayout.db as db

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------
# GDS layer and datatype as the kit's KLayout LVS deck gives them, in
# $PDK_ROOT/sky130A/libs.tech/klayout/lvs/sky130.lvs (INPUTS, DRAWINGS and
# LABELS), under the deck's own names.

LAYERS = {
    "diff":  (65, 20),
    "tap":   (65, 44),
    "psdm":  (94, 20),
    "nsdm":  (93, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via1":  (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "via3":  (70, 44),
    "met4":  (71, 20),
    "via4":  (71, 44),
    "met5":  (72, 20),
    "capm":  (89, 44),
    "capm2": (97, 44),
}

# Device bodies that break a conductor, under the deck's names: each
# NAME_res or NAME_cut layer is taken out of the layer NAME.
BODIES = {
    "diff_res": (65, 13),
    "diff_cut": (65, 14),
    "poly_res": (66, 13),
    "li_res":   (67, 13),
    "met1_res": (68, 13),
    "met2_res": (69, 13),
    "met3_res": (70, 13),
    "met4_res": (71, 13),
    "met5_res": (72, 13),
}

# text layer, and the conductor that its text names
LABELS = {
    "tap_label":  ((65, 5), "tap"),
    "diff_label": ((65, 6), "diff"),
    "poly_label": ((66, 5), "poly"),
    "li_label":   ((67, 5), "li"),
    "met1_label": ((68, 5), "met1"),
    "met2_label": ((69, 5), "met2"),
    "met3_label": ((70, 5), "met3"),
    "met4_label": ((71, 5), "met4"),
    "met5_label": ((72, 5), "met5"),
}

# A via over a MiM top plate lands on the plate, not on the metal under it.
CONNECTIONS = (
    ("diff", "licon"), ("tap", "licon"), ("poly", "licon"),
    ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
    ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"),
    ("met3", "via3"), ("via3", "met4"), ("capm", "via3_plate"), ("via3_plate", "met4"),
    ("met4", "via4"), ("via4", "met5"), ("capm2", "via4_plate"), ("via4_plate", "met5"),
)

# Magic writes a cell's instance name as GDS property 61.
INSTANCE_NAME = 61

# layers of a ring loop, in the order of the report
RING_LAYERS = ("tap", "li", "met1")
LAYER_TITLES = {"tap": "p+ tap", "li": "li1", "met1": "met1"}


class InputError(Exception):
    pass


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

def read_layout(path, top_name):
    if not os.path.isfile(path):
        raise InputError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None
    top = layout.cell(top_name)
    if top is None:
        raise InputError(f"{path} holds no cell {top_name}")
    return layout, top


def flat_region(layout, top, name):
    layer = layout.layer(*LAYERS[name])
    return db.Region(top.begin_shapes_rec(layer)).merged()


def top_texts(layout, top):
    """Texts of the top cell itself: (string, point, conductor)."""
    result = []
    for (layer, datatype), conductor in LABELS.values():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            result.append((text.string, db.Point(text.x, text.y), conductor))
    return result


# The ports of TOP's subcircuit in an extracted SPICE netlist.
def netlist_ports(path, top_name):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read netlist {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == top_name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise InputError(f"netlist {path} has no subcircuit {top_name}")


# -----------------------------------------------------------------------------
# Device
# -----------------------------------------------------------------------------

def placements(layout, top, wanted):
    """Every placement under top whose cell or instance name passes wanted."""
    found = []

    def walk(cell, trans, path):
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index)
            name = instance.property(INSTANCE_NAME)
            label = str(name) if name is not None else child.name
            for member in instance.cell_inst.each_cplx_trans():
                total = trans * member
                here = path + [label]
                if wanted(child, name):
                    found.append(("/".join(here), child, total))
                walk(child, total, here)

    walk(top, db.ICplxTrans(), [])
    return found


def placement_diffusion(layout, cell, trans):
    layer = layout.layer(*LAYERS["diff"])
    return db.Region(cell.begin_shapes_rec(layer)).transformed(trans).merged()


def device_pieces(layout, top, kind, name):
    """The device as pieces of diffusion: (key, title, region) each."""
    if kind in ("cell", "instance"):
        if kind == "cell" and name == top.name:
            found = [(name, top, db.ICplxTrans())]
        elif kind == "cell":
            if layout.cell(name) is None:
                raise InputError(f"the layout holds no cell {name}")
            found = placements(layout, top, lambda child, _: child.name == name)
            if not found:
                raise InputError(f"cell {name} is not placed under {top.name}")
        else:
            found = placements(layout, top, lambda _, instance: instance is not None and str(instance) == name)
            if not found:
                raise InputError(f"no instance named {name} under {top.name}")
        pieces = []
        for title, cell, trans in found:
            region = placement_diffusion(layout, cell, trans)
            if region.is_empty():
                raise InputError(f"placement {title} of cell {cell.name} holds no diffusion")
            pieces.append(((cell.cell_index(), str(trans)), title, region))
        return pieces

    diffusion = flat_region(layout, top, "diff")
    (layer, datatype), _ = LABELS["diff_label"]
    index = layout.find_layer(layer, datatype)
    points = []
    if index is not None:
        iterator = top.begin_shapes_rec(index)
        iterator.shape_flags = db.Shapes.STexts
        while not iterator.at_end():
            text = iterator.shape().text.transformed(iterator.trans())
            if text.string == name:
                points.append(db.Point(text.x, text.y))
            iterator.next()
    if not points:
        raise InputError(f"no diffusion label {name} under {top.name}")
    pieces = []
    for point in points:
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        touched = diffusion.interacting(probe)
        if touched.is_empty():
            raise InputError(f"label {name} at {point} lies on no diffusion")
        for polygon in touched.each():
            pieces.append((str(polygon), f"{name} at {polygon.bbox()}", db.Region(polygon)))
    return pieces


# -----------------------------------------------------------------------------
# Connectivity
# -----------------------------------------------------------------------------

# Conductors as the kit's LVS deck derives them: a gate splits its
# diffusion into source and drain, and a resistor body or MiM plate breaks
# its layer, so the nets of a device's terminals stay apart.
class Nets:
    def __init__(self, layout, top):
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        cut = {body.rpartition("_")[0] for body in BODIES} | {"via3", "via4"}
        self.layers = {}
        for name, numbers in LAYERS.items():
            if name not in ("psdm", "nsdm"):
                self.layers[name] = self.extractor.make_layer(layout.layer(*numbers),
                                                              name + "_drawn" if name in cut else name)
        for body, numbers in BODIES.items():
            name = body.rpartition("_")[0]
            self.layers[name] = self.layers[name] - self.extractor.make_layer(layout.layer(*numbers), body)
        self.layers["diff"] = self.layers["diff"] - self.layers["poly"]
        for via, plate in (("via3", "capm"), ("via4", "capm2")):
            self.layers[via + "_plate"] = self.layers[via] & self.layers[plate]
            self.layers[via] = self.layers[via] - self.layers[plate]
        for name in cut | {"via3_plate", "via4_plate"}:
            self.extractor.register(self.layers[name], name)
        for region in self.layers.values():
            self.extractor.connect(region)
        for first, second in CONNECTIONS:
            self.extractor.connect(self.layers[first], self.layers[second])
        self.extractor.extract_netlist()
        self.texts = top_texts(layout, top)

    def net_at(self, layer, region):
        point = inner_point(region)
        net = self.extractor.probe_net(self.layers[layer], point)
        if net is None:
            raise InputError(f"no {layer} net at {point}")
        return net

    def names(self, net):
        """Top-cell labels on the net."""
        result = set()
        for string, point, conductor in self.texts:
            other = self.extractor.probe_net(self.layers[conductor], point)
            if other is not None and other.cluster_id == net.cluster_id:
                result.add(string)
        return result

    def labelled(self, name):
        return any(string == name for string, _, _ in self.texts)


def inner_point(region):
    for piece in region.decompose_convex_to_region().each():
        points = list(piece.each_point_hull())
        x = sum(point.x for point in points) // len(points)
        y = sum(point.y for point in points) // len(points)
        return db.Point(x, y)
    raise InputError("empty region has no inner point")


# -----------------------------------------------------------------------------
# Rings
# -----------------------------------------------------------------------------

def hole_polygon(polygon, index):
    return db.Polygon(list(polygon.each_point_hole(index)))


def loops(region, device):
    """Polygons of region with a hole that overlaps the device: (polygon, hole)."""
    result = []
    for polygon in region.each():
        for index in range(polygon.holes()):
            hole = hole_polygon(polygon, index)
            if not (device & db.Region(hole)).is_empty():
                result.append((polygon, hole))
    return result


def closed_around(region, target):
    """True when a polygon of region has a hole that holds all of target."""
    for polygon in region.each():
        for index in range(polygon.holes()):
            if (target - db.Region(hole_polygon(polygon, index))).is_empty():
                return True
    return False


# The strip of the band beside one edge of the hole: the edge swept outward
# by the band's widest side.
def side_strips(band_polygon, hole):
    outer = band_polygon.bbox()
    inner = hole.bbox()
    reach = max(inner.left - outer.left, outer.right - inner.right,
                inner.bottom - outer.bottom, outer.top - inner.top, 1)
    strips = []
    for edge in hole.each_edge():
        length = edge.length()
        if length == 0:
            continue
        dx = (edge.p2.x - edge.p1.x) / length
        dy = (edge.p2.y - edge.p1.y) / length
        middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
        normal = (-dy, dx)
        probe = db.Point(middle.x + round(2 * normal[0]), middle.y + round(2 * normal[1]))
        if hole.inside(probe):
            normal = (dy, -dx)
        shift = db.Vector(round(normal[0] * reach), round(normal[1] * reach))
        strip = db.Polygon([edge.p1, edge.p2, edge.p2 + shift, edge.p1 + shift])
        strips.append(db.Region(strip) & db.Region(band_polygon))
    return strips


class Ring:
    def __init__(self, kind, polygon, hole):
        self.kind = kind
        self.polygon = polygon
        self.hole = hole
        self.gaps = {}
        self.sides = 0
        self.licon_sides = 0
        self.mcon_sides = 0
        self.stack_gaps = 0
        self.enclosed = 0
        self.names = set()
        self.reasons = []

    @property
    def total_gaps(self):
        return (sum(self.gaps.values()) + self.stack_gaps
                + (self.sides - self.licon_sides) + (self.sides - self.mcon_sides))


def measure(ring, layers, pieces, nets, net):
    band = db.Region(ring.polygon)
    hole = db.Region(ring.hole)
    device = db.Region()
    for _, region in pieces:
        device += region
    inside = device & hole

    for name in RING_LAYERS:
        part = layers[name] & band
        if closed_around(part, inside):
            ring.gaps[name] = 0
        else:
            ring.gaps[name] = max(1, part.merged().count())

    # li1 and met1 may each close over the tap and still miss each other
    if not any(ring.gaps.values()):
        stack = layers["tap"] & layers["li"] & layers["met1"] & band
        ring.stack_gaps = 0 if closed_around(stack, inside) else 1

    for strip in side_strips(ring.polygon, ring.hole):
        ring.sides += 1
        tap_li = strip & layers["tap"] & layers["li"]
        li_met1 = strip & layers["li"] & layers["met1"]
        if not (layers["licon"] & tap_li).is_empty():
            ring.licon_sides += 1
        if not (layers["mcon"] & li_met1).is_empty():
            ring.mcon_sides += 1

    ring.enclosed = sum(1 for _, region in pieces if (region - hole).is_empty())

    ring_net = nets.net_at(ring.kind, layers[ring.kind] & band)
    ring.names = nets.names(ring_net)

    # reasons for a failed verdict
    if ring.gaps["tap"]:
        ring.reasons.append(f"the p+ tap loop has {ring.gaps['tap']} gap(s)")
    for name in ("li", "met1"):
        if ring.gaps[name]:
            ring.reasons.append(f"the {LAYER_TITLES[name]} over the loop has {ring.gaps[name]} gap(s)")
    if ring.stack_gaps:
        ring.reasons.append("li1 and met1 do not overlap all along the loop")
    if ring.licon_sides < ring.sides:
        ring.reasons.append(f"{ring.sides - ring.licon_sides} side(s) without licon from tap to li1")
    if ring.mcon_sides < ring.sides:
        ring.reasons.append(f"{ring.sides - ring.mcon_sides} side(s) without mcon from li1 to met1")
    if ring.enclosed < len(pieces):
        ring.reasons.append(f"{len(pieces) - ring.enclosed} of {len(pieces)} device pieces reach outside the hole")
    if net not in ring.names:
        carried = ", ".join(sorted(ring.names)) or "no top-cell label"
        ring.reasons.append(f"the ring carries {carried}, not {net}")
    elif len(ring.names) > 1:
        others = ", ".join(sorted(ring.names - {net}))
        ring.reasons.append(f"the ring joins {net} to {others}")


def find_rings(layers, pieces):
    device = db.Region()
    for _, region in pieces:
        device += region
    rings = []
    taken = db.Region()
    for kind in RING_LAYERS:
        for polygon, hole in loops(layers[kind], device):
            band = db.Region(polygon)
            if kind != "tap" and (band & layers["tap"]).is_empty():
                continue
            if not (band & taken).is_empty():
                continue
            rings.append(Ring(kind, polygon, hole))
        for ring in rings:
            taken += db.Region(ring.polygon)
    return rings


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def um(value, dbu):
    return f"{value * dbu:.3f}"


def report(ring, pieces, dbu, net, others):
    box = ring.polygon.bbox()
    corner = f"({um(box.left, dbu)}, {um(box.bottom, dbu)}) to ({um(box.right, dbu)}, {um(box.top, dbu)}) um"
    names = ", ".join(sorted(ring.names)) or "none"
    print(f"ring: {LAYER_TITLES[ring.kind]} loop {corner}, top-cell labels {names}")
    rows = [(f"{LAYER_TITLES[name]} gaps", str(ring.gaps[name])) for name in RING_LAYERS]
    rows += [
        ("sides with licon", f"{ring.licon_sides} of {ring.sides}"),
        ("sides with mcon", f"{ring.mcon_sides} of {ring.sides}"),
        ("enclosed devices", f"{ring.enclosed} of {len(pieces)}"),
        ("other loops", str(others)),
    ]
    for title, value in rows:
        print(f"  {title:<20} {value}")
    for reason in ring.reasons:
        print(f"fail: {reason}")
    print(f"ring_gaps = {ring.total_gaps}")
    print(f"ring_enclosed = {ring.enclosed}")


def check(arguments):
    if arguments.netlist is not None:
        ports = netlist_ports(arguments.netlist, arguments.top)
        if arguments.net not in ports:
            raise InputError(f"{arguments.net} is not a port of {arguments.top} in {arguments.netlist} "
                             f"(ports {' '.join(ports) or 'none'})")
    layout, top = read_layout(arguments.gds, arguments.top)
    pieces = []
    keys = set()
    for kind, name in arguments.device:
        for key, title, region in device_pieces(layout, top, kind, name):
            if key not in keys:
                keys.add(key)
                pieces.append((title, region))

    layers = {name: flat_region(layout, top, name) for name in ("tap", "psdm", "li", "met1", "licon", "mcon")}
    layers["tap"] = (layers["tap"] & layers["psdm"]).merged()
    nets = Nets(layout, top)
    if not nets.labelled(arguments.net):
        raise InputError(f"no label {arguments.net} in the top cell {top.name}")

    named = ", ".join(f"{kind} {name}" for kind, name in arguments.device)
    print(f"device: {named}, {len(pieces)} piece(s) of diffusion, ring net {arguments.net}")
    rings = find_rings(layers, pieces)
    if not rings:
        print("fail: no loop of p+ tap, li1 or met1 around the device")
        return 0
    for ring in rings:
        measure(ring, layers, pieces, nets, arguments.net)

    passed = [ring for ring in rings if not ring.reasons]
    if passed:
        chosen = passed[0]
    else:
        chosen = min(rings, key=lambda ring: (-ring.enclosed, ring.kind != "tap", ring.total_gaps))
    report(chosen, pieces, layout.dbu, arguments.net, len(rings) - 1)
    return 1 if passed else 0


def device_name(text):
    kind, _, name = text.partition(":")
    if kind not in ("cell", "instance", "label") or not name:
        raise argparse.ArgumentTypeError(f"'{text}' is not cell:NAME, instance:NAME or label:NAME")
    return kind, name


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed p+ tap ring around a named device")
    parser.add_argument("gds", help="built GDS file")
    parser.add_argument("top", help="top cell")
    parser.add_argument("--device", required=True, type=device_name, action="append",
                        help="cell:NAME (every placement), instance:NAME or label:NAME (diffusion "
                             "label); given more than once, the device is all of them")
    parser.add_argument("--net", required=True, help="net of the ring, a top-cell label")
    parser.add_argument("--netlist", help="extracted SPICE netlist of the top cell, whose ports must hold the net")
    parser.add_argument("--bench", action="store_true",
                        help="exit 0 on an open ring as well; unreadable input still exits 2")
    arguments = parser.parse_args(argv)
    try:
        closed = check(arguments)
    except InputError as error:
        print(f"ring_check.py: {error}", file=sys.stderr)
        return 2
    print(f"ring_closed = {closed}")
    return 0 if closed or arguments.bench else 1


if __name__ == "__main__":
    sys.exit(main())
