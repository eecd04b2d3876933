# =============================================================================
# keepout_cases.py         test layouts for the spiral keep-out check
# =============================================================================
# Usage: $PYTHON_EXE tests/cases/keepout_cases.py FOLDER
# Writes one GDS a case into FOLDER. A stand-in spiral is an octagonal met5
# ring with its resistor marker, a met5 lead from the bottom side and a met4
# underpass under the ring, in a cell named as the library names spirals.

import math
import pathlib
import sys

import klayout.db as db

METAL5 = (72, 20)
MARKER = (72, 13)
METAL4 = (71, 20)
METAL1 = (68, 20)
ID_MARK = (81, 14)
WIDTH = 10.0
LEAD = 120.0


def octagon(apothem):
    radius = apothem / math.cos(math.pi / 8)
    points = []
    for k in range(8):
        angle = math.pi / 8 + k * math.pi / 4
        points.append(db.DPoint(radius * math.cos(angle), radius * math.sin(angle)))
    return db.DPolygon(points)


def spiral_cell(layout, name, apothem):
    cell = layout.create_cell(name)
    dbu = layout.dbu
    ring = db.Region(octagon(apothem).to_itype(dbu)) - db.Region(octagon(apothem - WIDTH).to_itype(dbu))
    cell.shapes(layout.layer(*METAL5)).insert(ring)
    cell.shapes(layout.layer(*MARKER)).insert(ring)
    cell.shapes(layout.layer(*METAL5)).insert(db.DBox(1, -apothem - LEAD, 1 + WIDTH, -apothem + WIDTH).to_itype(dbu))
    cell.shapes(layout.layer(*METAL4)).insert(db.DBox(-1 - WIDTH, -apothem - LEAD, -1, -apothem + 3 * WIDTH).to_itype(dbu))
    return cell


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))


def write(folder, name, build):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    build(layout, top)
    layout.write(str(folder / f"{name}.gds"))


def place(top, cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def main(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    apothem = 100.0

    def beside(gap):
        def build(layout, top):
            place(top, spiral_cell(layout, "crescent_spiral_a", apothem), 0, 0)
            box(layout, top, METAL1, apothem + gap, -5, apothem + gap + 20, 5)
        return build

    def diagonal(gap):
        def build(layout, top):
            place(top, spiral_cell(layout, "crescent_spiral_a", apothem), 0, 0)
            corner = (apothem + gap) / math.sqrt(2)
            box(layout, top, METAL1, corner, corner, corner + 20, corner + 20)
        return build

    def pair(gap, first_small):
        def build(layout, top):
            large = spiral_cell(layout, "crescent_spiral_a", apothem)
            small = spiral_cell(layout, "crescent_spiral_b", 60.0)
            shift = apothem + gap + 60.0
            if first_small:
                place(top, small, shift, 0)
                place(top, large, 0, 0)
            else:
                place(top, large, 0, 0)
                place(top, small, shift, 0)
        return build

    def under(layout, top):
        place(top, spiral_cell(layout, "crescent_spiral_a", apothem), 0, 0)
        box(layout, top, METAL1, apothem - 8, -2, apothem - 2, 2)

    def alone(layout, top):
        place(top, spiral_cell(layout, "crescent_spiral_a", apothem), 0, 0)

    def at_lead_end(layout, top):
        place(top, spiral_cell(layout, "crescent_spiral_a", apothem), 0, 0)
        box(layout, top, METAL4, 1, -apothem - LEAD - 30, 1 + WIDTH, -apothem - LEAD + 5)

    def on_lead(layout, top):
        place(top, spiral_cell(layout, "crescent_spiral_a", apothem), 0, 0)
        box(layout, top, METAL4, 1, -apothem - 60, 1 + WIDTH, -apothem - 40)

    def id_mark(layout, top):
        place(top, spiral_cell(layout, "crescent_spiral_a", apothem), 0, 0)
        box(layout, top, ID_MARK, -300, -50, 300, 50)

    def no_spiral(layout, top):
        box(layout, top, METAL1, 0, 0, 10, 10)

    cases = {
        "beside_99p9": beside(99.9),
        "beside_100p1": beside(100.1),
        "diagonal_99p9": diagonal(99.9),
        "diagonal_100p1": diagonal(100.1),
        "pair_99p9_large_first": pair(99.9, False),
        "pair_99p9_small_first": pair(99.9, True),
        "pair_100p1_large_first": pair(100.1, False),
        "pair_100p1_small_first": pair(100.1, True),
        "under_winding": under,
        "alone": alone,
        "at_lead_end": at_lead_end,
        "on_lead": on_lead,
        "id_mark": id_mark,
        "no_spiral": no_spiral,
    }
    for name, build in cases.items():
        write(folder, name, build)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: keepout_cases.py FOLDER", file=sys.stderr)
        sys.exit(1)
    main(sys.argv[1])
