# =============================================================================
# ring_cases.py            GDS cases of the guard-ring check
# =============================================================================
# Usage: $PYTHON_EXE tests/cases/ring_cases.py OUTDIR [--built RING_GDS TOP]

import argparse
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "tools"))
from ring_check import BODIES, LAYERS, LABELS  # noqa: E402

TOP = "ring_case"
DEVICE = "crescent_mos_case"
GRID = 5

# ring drawing, in nm
WIDTH = 290
CLEARANCE = 500
IMPLANT = 125
OVERHANG = 30
CUT = 170
PITCH = 400


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def text(layout, cell, label, string, x, y):
    (number, datatype), _ = LABELS[label]
    cell.shapes(layout.layer(number, datatype)).insert(db.Text(string, db.Trans(db.Vector(x, y))))


def device_cell(layout, gate=True):
    """An nfet of one finger with its diffusion label M1."""
    cell = layout.cell(DEVICE) or layout.create_cell(DEVICE)
    if cell.bbox().empty():
        cell.shapes(layer(layout, "diff")).insert(db.Box(0, 0, 4000, 2000))
        cell.shapes(layer(layout, "nsdm")).insert(db.Box(-125, -125, 4125, 2125))
        if gate:
            cell.shapes(layer(layout, "poly")).insert(db.Box(1925, -130, 2075, 2130))
        text(layout, cell, "diff_label", "M1", 1000, 1000)
    return cell


def paint(layout, cell, name, x1, y1, x2, y2, numbers=None):
    index = layout.layer(*numbers) if numbers else layer(layout, name)
    cell.shapes(index).insert(db.Box(x1, y1, x2, y2))


def place(layout, parent, child, x, y, name=None):
    instance = parent.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(x, y))))
    if name is not None:
        instance.set_property(61, name)
    return instance


def sides(hole, width):
    x1, y1, x2, y2 = hole
    return [
        db.Box(x1 - width, y1 - width, x2 + width, y1),
        db.Box(x1 - width, y2, x2 + width, y2 + width),
        db.Box(x1 - width, y1 - width, x1, y2 + width),
        db.Box(x2, y1 - width, x2 + width, y2 + width),
    ]


def band(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(box)
    return region.merged()


def contacts(hole, width, skip=()):
    """Contact squares along the middle of each side, by side name."""
    x1, y1, x2, y2 = hole
    inset = (width - CUT) // 2
    rows = {}
    # bottom and top rows span the hole only, so no two rows meet
    for side, y in (("bottom", y1 - width + inset), ("top", y2 + inset)):
        rows[side] = [db.Box(x, y, x + CUT, y + CUT) for x in range(x1 + CUT, x2 - 2 * CUT, PITCH)]
    for side, x in (("left", x1 - width + inset), ("right", x2 + inset)):
        rows[side] = [db.Box(x, y, x + CUT, y + CUT) for y in range(y1 - width + 60, y2 + width - 60 - CUT, PITCH)]
    region = db.Region()
    for side, boxes in rows.items():
        if side in skip:
            continue
        for box in boxes:
            region.insert(box)
    return region


def cut_box(hole, side, width, offset=0, size=GRID):
    """A slice of `size` across one side, `offset` from its middle."""
    x1, y1, x2, y2 = hole
    reach = width + 200
    if side in ("left", "right"):
        y = (y1 + y2) // 2 + offset
        x = x1 - reach if side == "left" else x2 - 200
        return db.Box(x, y, x + reach + 200, y + size)
    x = (x1 + x2) // 2 + offset
    y = y1 - reach if side == "bottom" else y2 - 200
    return db.Box(x, y, x + size, y + reach + 200)


def ring(layout, cell, hole, net="vss", cuts=(), skip=None, implant="psdm", width=WIDTH):
    """A contacted tap ring whose inner edge is `hole`.

    cuts holds (layer, side, offset) slices of one grid, skip the layer and
    sides whose contacts are left out.
    """
    skip = skip or {}
    tap = band(sides(hole, width))
    shapes = {
        "tap": tap,
        "li": tap.dup(),
        "met1": tap.sized(OVERHANG),
        "licon": contacts(hole, width, skip.get("licon", ())),
        "mcon": contacts(hole, width, skip.get("mcon", ())),
    }
    for name, side, offset in cuts:
        shapes[name] -= db.Region(cut_box(hole, side, width, offset))
    for name, region in shapes.items():
        cell.shapes(layer(layout, name)).insert(region)
    implant_layer = layer(layout, "psdm") if implant == "psdm" else layer(layout, "nsdm")
    cell.shapes(implant_layer).insert(tap.sized(IMPLANT))
    if net:
        x1, y1, x2, _ = hole
        text(layout, cell, "met1_label", net, (x1 + x2) // 2, y1 - width // 2)


def hole_around(x1, y1, x2, y2, clearance=CLEARANCE):
    return (x1 - clearance, y1 - clearance, x2 + clearance, y2 + clearance)


def strip(layout, cell, net, x, y):
    """A met1 strip labelled with a net, away from every ring."""
    cell.shapes(layer(layout, "met1")).insert(db.Box(x, y, x + 2000, y + 500))
    text(layout, cell, "met1_label", net, x + 1000, y + 250)


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------
# One device of 4 by 2 um at the origin, in a ring with 0.5 um clearance,
# unless a case says otherwise.

DEVICE_HOLE = hole_around(0, 0, 4000, 2000)


def single(**ring_options):
    def build():
        layout = new_layout()
        top = layout.create_cell(TOP)
        place(layout, top, device_cell(layout), 0, 0, "core")
        ring(layout, top, DEVICE_HOLE, **ring_options)
        strip(layout, top, "vss", 10000, 0)
        return layout
    return build


def no_ring():
    layout = new_layout()
    top = layout.create_cell(TOP)
    place(layout, top, device_cell(layout), 0, 0, "core")
    strip(layout, top, "vss", 10000, 0)
    return layout


def wrong_net():
    layout = single(net="vdd")()
    return layout


def joined_nets():
    layout = single()()
    top = layout.cell(TOP)
    x1, y1, x2, _ = DEVICE_HOLE
    text(layout, top, "met1_label", "vdd", x1 + 500, y1 - WIDTH // 2)
    return layout


def net_on_met2():
    layout = new_layout()
    top = layout.create_cell(TOP)
    place(layout, top, device_cell(layout), 0, 0, "core")
    ring(layout, top, DEVICE_HOLE, net=None)
    x1, y1, _, _ = DEVICE_HOLE
    y = y1 - WIDTH // 2 - 85
    top.shapes(layer(layout, "via1")).insert(db.Box(x1 + 1000, y, x1 + 1150, y + 150))
    top.shapes(layer(layout, "met2")).insert(db.Box(x1 + 900, y - 5000, x1 + 1250, y + 250))
    text(layout, top, "met2_label", "vss", x1 + 1075, y - 4000)
    return layout


def shifted(dx):
    """The device moved by dx against a ring drawn for it at the origin."""
    def build():
        layout = new_layout()
        top = layout.create_cell(TOP)
        place(layout, top, device_cell(layout), dx, 0, "core")
        ring(layout, top, DEVICE_HOLE)
        strip(layout, top, "vss", 10000, 0)
        return layout
    return build


def two_devices(outside_first, second_x, named=True):
    def build():
        layout = new_layout()
        top = layout.create_cell(TOP)
        device = device_cell(layout)
        positions = [(0, "left"), (second_x, "right")]
        if outside_first:
            positions.reverse()
        for x, name in positions:
            place(layout, top, device, x, 0, name if named else None)
        ring(layout, top, hole_around(0, 0, 4000 + min(second_x, 5000), 2000))
        strip(layout, top, "vss", 20000, 0)
        return layout
    return build


def nested(open_ring):
    """Two rings around the device; open_ring is 'inner' or 'outer'."""
    def build():
        layout = new_layout()
        top = layout.create_cell(TOP)
        place(layout, top, device_cell(layout), 0, 0, "core")
        inner = DEVICE_HOLE
        outer = hole_around(*inner, clearance=CLEARANCE + WIDTH + 1000)
        gap = [("tap", "left", 0)]
        ring(layout, top, inner, cuts=gap if open_ring == "inner" else ())
        ring(layout, top, outer, cuts=gap if open_ring == "outer" else ())
        strip(layout, top, "vss", 20000, 0)
        return layout
    return build


def ring_in_subcell():
    layout = new_layout()
    top = layout.create_cell(TOP)
    holder = layout.create_cell("ring_holder")
    ring(layout, holder, DEVICE_HOLE, net="B")
    place(layout, top, holder, 0, 0, "guard")
    place(layout, top, device_cell(layout), 0, 0, "core")
    x1, y1, x2, _ = DEVICE_HOLE
    text(layout, top, "met1_label", "vss", x1 + 600, y1 - WIDTH // 2)
    return layout


def stack_apart():
    """li1 on the inner and met1 on the outer part of the left side only."""
    layout = single()()
    top = layout.cell(TOP)
    x1, y1, _, y2 = DEVICE_HOLE
    outer_part = db.Region(db.Box(x1 - WIDTH - OVERHANG, y1, x1 - WIDTH // 2, y2))
    inner_part = db.Region(db.Box(x1 - WIDTH // 2, y1, x1 + OVERHANG, y2))
    for name, part in (("li", outer_part), ("met1", inner_part)):
        index = layer(layout, name)
        region = db.Region(top.shapes(index)) - part
        top.shapes(index).clear()
        top.shapes(index).insert(region)
    return layout


# Devices wired between the ring and a second net "out". The device's own
# body keeps the two nets apart; without it they are one net.

def wired_mos(gate):
    """Source tied to the ring on li1, drain out on met2 across the ring."""
    def build():
        layout = new_layout()
        top = layout.create_cell(TOP)
        place(layout, top, device_cell(layout, gate), 0, 0, "core")
        ring(layout, top, DEVICE_HOLE)
        paint(layout, top, "licon", 500, 915, 670, 1085)
        paint(layout, top, "li", -790, 800, 1000, 1200)
        paint(layout, top, "licon", 3000, 915, 3170, 1085)
        paint(layout, top, "li", 2900, 800, 3300, 1200)
        paint(layout, top, "mcon", 3000, 915, 3170, 1085)
        paint(layout, top, "met1", 2900, 800, 3300, 1200)
        paint(layout, top, "via1", 3025, 925, 3175, 1075)
        paint(layout, top, "met2", 2900, 800, 7500, 1200)
        text(layout, top, "met2_label", "out", 7000, 1000)
        return layout
    return build


def wired_poly_resistor(marker):
    """A poly resistor east of the ring, one end on the ring's li1."""
    def build():
        layout = single()()
        top = layout.cell(TOP)
        paint(layout, top, "poly", 5500, 1000, 8500, 1400)
        if marker:
            paint(layout, top, None, 6500, 1000, 7500, 1400, BODIES["poly_res"])
        paint(layout, top, "licon", 5600, 1115, 5770, 1285)
        paint(layout, top, "li", 4500, 1000, 5900, 1400)
        paint(layout, top, "licon", 8200, 1115, 8370, 1285)
        paint(layout, top, "li", 8100, 1000, 8450, 1400)
        paint(layout, top, "mcon", 8200, 1115, 8370, 1285)
        paint(layout, top, "met1", 8100, 1000, 8450, 1400)
        text(layout, top, "met1_label", "out", 8275, 1200)
        return layout
    return build


def up_to(layout, cell, top_metal, x1, y1, x2, y2):
    """A via stack from met1 up to top_metal on one box."""
    for number in range(1, top_metal):
        paint(layout, cell, f"via{number}", x1 + 100, y1 + 100, x1 + 250, y1 + 250)
        paint(layout, cell, f"met{number + 1}", x1, y1, x2, y2)


def wired_mim(plate):
    """A MiM east of the ring: bottom plate on the ring, top plate out on met4."""
    def build():
        layout = single()()
        top = layout.cell(TOP)
        paint(layout, top, "met1", 4500, 900, 5800, 1300)
        up_to(layout, top, 3, 5400, 900, 5800, 1300)
        paint(layout, top, "met3", 5400, 0, 8000, 2600)
        if plate:
            paint(layout, top, "capm", 5800, 200, 7800, 2400)
        paint(layout, top, "via3", 6700, 1200, 6900, 1400)
        paint(layout, top, "met4", 6500, 1100, 9000, 1500)
        text(layout, top, "met4_label", "out", 8800, 1300)
        return layout
    return build


def wired_met5_resistor(marker):
    """A met5 resistor east of the ring, one end stacked onto the ring."""
    def build():
        layout = single()()
        top = layout.cell(TOP)
        paint(layout, top, "met1", 4500, 900, 5800, 1300)
        up_to(layout, top, 5, 5400, 900, 5800, 1300)
        paint(layout, top, "met5", 5400, 900, 9000, 1300)
        if marker:
            paint(layout, top, None, 6500, 900, 7500, 1300, BODIES["met5_res"])
        text(layout, top, "met5_label", "out", 8800, 1100)
        return layout
    return build


def label_off_diffusion():
    layout = single()()
    text(layout, layout.cell(TOP), "diff_label", "M9", 8000, 8000)
    return layout


CASES = {
    "closed":              single(),
    "no_ring":             no_ring,
    "tap_gap":             single(cuts=[("tap", "left", 0)]),
    "tap_gaps_two":        single(cuts=[("tap", "left", 0), ("tap", "right", 0)]),
    "li_gap":              single(cuts=[("li", "bottom", 700)]),
    "met1_gap":            single(cuts=[("met1", "top", 0)]),
    "n_tap_ring":          single(implant="nsdm"),
    "licon_side":          single(skip={"licon": ("right",)}),
    "mcon_side":           single(skip={"mcon": ("top",)}),
    "wrong_net":           wrong_net,
    "joined_nets":         joined_nets,
    "net_on_met2":         net_on_met2,
    "touching":            shifted(-CLEARANCE),
    "partly_outside":      shifted(-CLEARANCE - GRID),
    "partly_outside_right": shifted(CLEARANCE + GRID),
    "two_inside":          two_devices(False, 5000),
    "second_outside":      two_devices(False, 12000),
    "second_outside_first": two_devices(True, 12000),
    "second_outside_unnamed": two_devices(False, 12000, named=False),
    "nested_inner_open":   nested("inner"),
    "nested_outer_open":   nested("outer"),
    "stack_apart":         stack_apart,
    "ring_in_subcell":     ring_in_subcell,
    "label_off_diffusion": label_off_diffusion,
    "mos_apart":           wired_mos(True),
    "mos_no_gate":         wired_mos(False),
    "poly_resistor":       wired_poly_resistor(True),
    "poly_no_marker":      wired_poly_resistor(False),
    "mim_apart":           wired_mim(True),
    "mim_no_plate":        wired_mim(False),
    "met5_resistor":       wired_met5_resistor(True),
    "met5_no_marker":      wired_met5_resistor(False),
}


# -----------------------------------------------------------------------------
# Cuts in a built ring
# -----------------------------------------------------------------------------

def cut_built(source, top_name, name, box):
    """The built ring cell with one slice taken out of one layer."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(top_name)
    index = layer(layout, name)
    region = db.Region(top.shapes(index)) - db.Region(box)
    top.shapes(index).clear()
    top.shapes(index).insert(region)
    return layout


def built_cuts(source, top_name):
    """One-grid slices across the left side of the built ring, one layer each."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(top_name)
    tap = db.Region(top.shapes(layer(layout, "tap"))).merged()
    box = tap.bbox()
    middle = (box.bottom + box.top) // 2
    slice_box = db.Box(box.left - 500, middle, box.left + 1000, middle + GRID)
    return {f"built_{name}_gap": cut_built(source, top_name, name, slice_box)
            for name in ("tap", "met1")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="writes the ring check's GDS cases")
    parser.add_argument("outdir")
    parser.add_argument("--built", nargs=2, metavar=("RING_GDS", "TOP"))
    arguments = parser.parse_args(argv)
    outdir = pathlib.Path(arguments.outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    layouts = {name: build() for name, build in CASES.items()}
    if arguments.built:
        layouts.update(built_cuts(*arguments.built))
    for name, layout in layouts.items():
        layout.write(str(outdir / f"{name}.gds"))
    print(f"ring_cases.py: {len(layouts)} cases written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
