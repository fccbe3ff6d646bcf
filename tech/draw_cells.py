"""Each cell's GDS drawn to a PNG in the kit's layer colours, run by a Python with the klayout module."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PIXELS_PER_UM = 200
BORDER_UM = 0.2


def draw(gds, properties, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), False)
    view.load_layer_props(str(properties))
    view.max_hier()

    layout = view.cellview(0).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{gds}: {len(tops)} top cells, not one")
    box = tops[0].dbbox().enlarged(BORDER_UM, BORDER_UM)
    width, height = round(box.width() * PIXELS_PER_UM), round(box.height() * PIXELS_PER_UM)

    # save_image_with_options with a target box shifts the drawing by some rows, so the view is zoomed instead
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image_with_options(str(png), width, height, 0, 2, 0, db.DBox(), False)
    return tops[0].name, box


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: draw_cells.py LAYER_PROPERTIES FOLDER GDS...")
    properties, folder, *layouts = argv
    for gds in map(Path, layouts):
        if not gds.is_file():
            raise SystemExit(f"{gds} is missing")
        name, box = draw(gds, properties, Path(folder) / f"{gds.stem}.png")
        print(gds.stem, name, f"{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
