# =============================================================================
# spiral_keepout.py        keep-out around spiral windings in a GDS
# =============================================================================

import argparse
import math
import pathlib
import re
import sys

try:
    import klayout.db as db
except ImportError:
    db = None

LAYER = re.compile(r"^(\d+)/(\d+)$")


class KeepoutError(Exception):
    pass


# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------

def segment_distance(a, b, c, d):
    """Distance between segments ab and cd, in the units of the points."""
    if segments_cross(a, b, c, d):
        return 0.0
    return min(point_segment(a, c, d), point_segment(b, c, d),
               point_segment(c, a, b), point_segment(d, a, b))


def point_segment(p, a, b):
    ax, ay = a
    bx, by = b
    px, py = p
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    if length == 0:
        return math.hypot(px - ax, py - ay)
    t = max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
    return math.hypot(px - ax - t * dx, py - ay - t * dy)


def segments_cross(a, b, c, d):
    def side(p, q, r):
        value = (q[0] - p[0]) * (r[1] - p[1]) - (q[1] - p[1]) * (r[0] - p[0])
        return (value > 0) - (value < 0)
    return (side(a, b, c) * side(a, b, d) < 0) and (side(c, d, a) * side(c, d, b) < 0)


def edges_of(polygon):
    return [((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)) for edge in polygon.each_edge()]


def polygon_distance(first, second):
    """Least distance between two polygons that do not overlap, in dbu."""
    best = math.inf
    second_edges = edges_of(second)
    for a, b in edges_of(first):
        for c, d in second_edges:
            best = min(best, segment_distance(a, b, c, d))
            if best == 0.0:
                return 0.0
    return best


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

def parse_layer(text, what):
    match = LAYER.match(text)
    if not match:
        raise KeepoutError(f"{what} '{text}' is not LAYER/DATATYPE")
    return int(match.group(1)), int(match.group(2))


def load(path, cell_name):
    if db is None:
        raise KeepoutError("the klayout Python module is not available (run with $PYTHON_EXE)")
    path = pathlib.Path(path)
    if not path.is_file():
        raise KeepoutError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KeepoutError(f"cannot read {path}: {error}") from None
    if not layout.has_cell(cell_name):
        raise KeepoutError(f"{path} has no cell '{cell_name}'")
    return layout, layout.cell(cell_name)


def path_key(elements):
    return tuple((element.inst().cell_index, str(element.inst().trans), element.ia(), element.ib())
                 for element in elements)


def find_spirals(layout, top, prefix, marker):
    """Instances of spiral cells below top: key of the instance path, name, transformation."""
    marker_index = layout.find_layer(*marker)
    spirals = []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        cell = layout.cell(iterator.inst_cell().cell_index())
        if cell.name.startswith(prefix):
            if marker_index is None or cell.bbox_per_layer(marker_index).empty():
                raise KeepoutError(f"spiral cell {cell.name} has no winding marker on layer {marker[0]}/{marker[1]}")
            elements = list(iterator.path()) + [iterator.current_inst_element()]
            transformation = iterator.trans() * iterator.inst_trans()
            spirals.append({
                "key": path_key(elements),
                "cell": cell,
                "trans": transformation,
                "name": f"{cell.name} at {transformation.disp.x * layout.dbu:.3f},{transformation.disp.y * layout.dbu:.3f}",
            })
        iterator.next()
    return spirals


def winding(layout, spiral, metal, marker):
    """The spiral's winding in the top cell's coordinates: its metal and
    marker inside the bounding box of the marker."""
    cell = spiral["cell"]
    region = db.Region()
    bounds = db.Box()
    marker_index = layout.find_layer(*marker)
    metal_index = layout.find_layer(*metal)
    region += db.Region(cell.begin_shapes_rec(marker_index))
    bounds = region.bbox()
    if metal_index is not None:
        region += db.Region(cell.begin_shapes_rec(metal_index)) & db.Region(bounds)
    return region.merged().transformed(spiral["trans"])


def foreign_regions(layout, top, spiral, window, ignored):
    """The shapes of every layer but the ignored ones inside the window that
    are not part of the spiral's own instance, as one region a layer in dbu."""
    result = {}
    own = spiral["key"]
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        if (info.layer, info.datatype) in ignored:
            continue
        region = db.Region()
        iterator = top.begin_shapes_rec_overlapping(layer_index, window)
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text() and path_key(iterator.path())[:len(own)] != own:
                polygon = shape.polygon
                if polygon is not None:
                    region.insert(polygon.transformed(iterator.trans()))
            iterator.next()
        if not region.is_empty():
            result[f"{info.layer}/{info.datatype}"] = region
    return result


# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------

def check(path, cell_name, metal, marker, distance, prefix, expected, ignored=()):
    layout, top = load(path, cell_name)
    spirals = find_spirals(layout, top, prefix, marker)
    if not spirals:
        raise KeepoutError(f"cell '{cell_name}' holds no spiral (cells named {prefix}*)")
    if expected is not None and len(spirals) != expected:
        raise KeepoutError(f"cell '{cell_name}' holds {len(spirals)} spirals, expected {expected}")

    limit = distance / layout.dbu
    report = []
    violations = []
    for spiral in spirals:
        region = winding(layout, spiral, metal, marker)
        if region.is_empty():
            raise KeepoutError(f"{spiral['name']} has no winding")
        # Sizing cuts corners, so the reach is sized up by half to hold
        # every shape within the limit; distances are then exact.
        reach = region.sized(math.ceil(1.5 * limit) + 1)
        window = reach.bbox()
        nearest = math.inf
        nearest_layer = None
        for layer, shapes in foreign_regions(layout, top, spiral, window, set(ignored)).items():
            for polygon in shapes.interacting(reach).each():
                shape_region = db.Region(polygon)
                if not (shape_region & region).is_empty() or not shape_region.interacting(region).is_empty():
                    gap = 0.0
                else:
                    gap = min(polygon_distance(polygon, part) for part in region.each())
                if gap < nearest:
                    nearest, nearest_layer = gap, layer
                if gap < limit:
                    box = polygon.bbox()
                    violations.append(
                        f"{spiral['name']}: layer {layer} shape at "
                        f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}; "
                        f"{box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f}) "
                        f"lies {gap * layout.dbu:.3f} um from the winding")
        report.append((spiral["name"], nearest * layout.dbu, nearest_layer))
    return report, violations


def main(arguments=None):
    parser = argparse.ArgumentParser(description="keep-out around spiral windings")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--winding", required=True, help="LAYER/DATATYPE of the winding metal")
    parser.add_argument("--marker", required=True, help="LAYER/DATATYPE of the winding's resistor marker")
    parser.add_argument("--distance", type=float, default=100.0, help="keep-out in um")
    parser.add_argument("--prefix", default="crescent_spiral_")
    parser.add_argument("--spirals", type=int, help="the number of spirals expected")
    parser.add_argument("--ignore", action="append", default=[],
                        help="LAYER/DATATYPE of an ID marker that is no drawn shape (repeatable)")
    options = parser.parse_args(arguments)

    try:
        metal = parse_layer(options.winding, "--winding")
        marker = parse_layer(options.marker, "--marker")
        ignored = [parse_layer(text, "--ignore") for text in options.ignore]
        if metal in ignored or marker in ignored:
            raise KeepoutError("the winding's own layers cannot be ignored")
        if not (options.distance > 0 and math.isfinite(options.distance)):
            raise KeepoutError(f"--distance {options.distance} is not a positive distance")
        report, violations = check(options.gds, options.cell, metal, marker,
                                   options.distance, options.prefix, options.spirals, ignored)
    except KeepoutError as error:
        print(f"spiral_keepout: {error}", file=sys.stderr)
        return 1

    for name, nearest, layer in report:
        where = f"{nearest:.3f} um (layer {layer})" if layer else f"none within {1.5 * options.distance:g} um"
        print(f"spiral_keepout: {name}: nearest foreign shape {where}")
    for line in violations:
        print(f"spiral_keepout: {line}")
    if violations:
        print(f"spiral_keepout: FAIL, {len(violations)} shapes within {options.distance:g} um of a winding")
        return 1
    print(f"spiral_keepout: pass, {len(report)} spirals, nothing within {options.distance:g} um of a winding but its own cell")
    return 0


if __name__ == "__main__":
    sys.exit(main())
