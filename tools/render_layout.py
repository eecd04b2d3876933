# =============================================================================
# render_layout.py         PNG of a built GDS for the documents
# =============================================================================
# Usage: $PYTHON_EXE tools/render_layout.py GDS CELL PNG WIDTH HEIGHT

import sys

import klayout.db as db
import klayout.lay as lay


def main(arguments):
    if len(arguments) != 5:
        print("usage: render_layout.py GDS CELL PNG WIDTH HEIGHT", file=sys.stderr)
        return 1
    gds, cell, png, width, height = arguments
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        print(f"render_layout: {gds} has no cell {cell}", file=sys.stderr)
        return 1
    view.select_cell(layout.cell(cell).cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, int(width), int(height))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
