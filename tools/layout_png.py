#!/usr/bin/env python3
"""Picture of the drawn core, and of the drawn periphery beside it, from the GDS that `make layout` writes."""

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def add_cell(layout, top, folder, name, place=None):
    """Copy one drawn cell into the picture's top, at its own origin or where place(box) puts it."""
    path = pathlib.Path(folder) / f"{name}.gds"
    if not path.is_file():
        raise SystemExit(f"layout_png: {path} is missing; run make layout")
    part = db.Layout()
    part.read(str(path))
    if not part.has_cell(name):
        raise SystemExit(f"layout_png: {path} holds no cell {name}")
    if layout.dbu != part.dbu:
        layout.dbu = part.dbu
    cell = layout.create_cell(name)
    cell.copy_tree(part.cell(name))
    shift = place(cell.dbbox()) if place else db.DVector(0, 0)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift)))


def core(folder, code, macro="humtrim", periphery=False):
    """Array, replica column and precharge row, placed as in the macro (all three share one origin).

    With the periphery, the decoder sits at the same origin and the header 1 um below the rest. The assembly may
    place them otherwise; the picture only shows the drawn cells together.
    """
    layout = db.Layout()
    top = layout.create_cell(f"{macro}_core")
    for name in (f"{macro}_array_{code}", f"{macro}_replica", f"{macro}_precharge"):
        add_cell(layout, top, folder, name)
    if periphery:
        add_cell(layout, top, folder, "humtrim_decoder")
        placed = top.dbbox()
        add_cell(layout, top, folder, "humtrim_header",
                 lambda box: db.DVector(placed.left - box.left, placed.bottom - 1 - box.top))
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="folder with the cells' GDS")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--code", default="trim", help="code whose array is shown")
    parser.add_argument("--macro", default="humtrim", choices=("humtrim", "humtrim32"), help="macro whose core is shown")
    parser.add_argument("--width", type=int, default=1400, help="width in pixels")
    parser.add_argument("--periphery", action="store_true", help="show the drawn decoder and header too")
    arguments = parser.parse_args(argv)

    if "PDK_ROOT" not in os.environ:
        raise SystemExit("layout_png: PDK_ROOT is not set")
    properties = pathlib.Path(os.environ["PDK_ROOT"]) / LAYER_PROPERTIES
    if not properties.is_file():
        raise SystemExit(f"layout_png: no layer properties at {properties}")

    layout = core(arguments.gds, arguments.code, arguments.macro, arguments.periphery)
    box = layout.top_cell().dbbox()
    height = round(arguments.width * box.height() / box.width())

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(arguments.png, arguments.width, height)
    print(f"wrote {arguments.png} ({arguments.width} x {height}, {box.width():.1f} x {box.height():.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
