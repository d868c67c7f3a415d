# Layout picture of a GDS top cell

import os
import sys

WIDTH = 800
MAX_HEIGHT = 2400


def image_size(cell_width, cell_height, width=WIDTH):
    """Return the picture's pixels for a cell's bounding box, keeping its aspect ratio."""
    if cell_width <= 0 or cell_height <= 0:
        raise ValueError("the top cell is empty")
    height = round(width * cell_height / cell_width)
    return width, max(1, min(height, MAX_HEIGHT))


def layer_properties():
    root = os.environ.get("PDK_ROOT", "")
    path = os.path.join(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    return path if root and os.path.isfile(path) else None


def top_cell(layout, gds):
    tops = layout.top_cells()
    if not tops:
        raise ValueError(f"{gds} has no top cell")
    if len(tops) == 1:
        return tops[0]

    # Take the cell named after the file when several are left unplaced
    stem = os.path.splitext(os.path.basename(gds))[0]
    named = [cell for cell in tops if cell.name == stem]
    if not named:
        names = ", ".join(cell.name for cell in tops)
        raise ValueError(f"{gds} has several top cells ({names}) and none is called {stem}")
    return named[0]


def render(gds, png):
    import klayout.db as db
    import klayout.lay as lay

    layout = db.Layout()
    layout.read(gds)
    top = top_cell(layout, gds)
    box = top.dbbox()
    width, height = image_size(box.width(), box.height())
    print(f"layout_png: top cell {top.name}, {box.width():.1f} x {box.height():.1f} um")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    view.select_cell(top.cell_index(), index)

    properties = layer_properties()
    if properties:
        view.load_layer_props(properties)
        print(f"layout_png: colours from {properties}")
    else:
        view.add_missing_layers()
        print("layout_png: note: no kit layer properties found, default colours used")

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"layout_png: wrote {png}, {width} x {height} pixels")


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        print(f"layout_png: error: {gds} does not exist", file=sys.stderr)
        return 1
    try:
        render(gds, png)
    except (ValueError, RuntimeError) as error:
        print(f"layout_png: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
