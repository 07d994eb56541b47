#!/usr/bin/env python3
"""Picture of the drawn core for the datasheet, from the GDS that `make layout` writes."""

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def core(folder, code, macro="humtrim"):
    """Array, replica column and precharge row, placed as in the macro (all three share one origin)."""
    layout = db.Layout()
    top = layout.create_cell(f"{macro}_core")
    for name in (f"{macro}_array_{code}", f"{macro}_replica", f"{macro}_precharge"):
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
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="folder with the cells' GDS")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--code", default="trim", help="code whose array is shown")
    parser.add_argument("--macro", default="humtrim", choices=("humtrim", "humtrim32"), help="macro whose core is shown")
    parser.add_argument("--width", type=int, default=1400, help="width in pixels")
    arguments = parser.parse_args(argv)

    if "PDK_ROOT" not in os.environ:
        raise SystemExit("layout_png: PDK_ROOT is not set")
    properties = pathlib.Path(os.environ["PDK_ROOT"]) / LAYER_PROPERTIES
    if not properties.is_file():
        raise SystemExit(f"layout_png: no layer properties at {properties}")

    layout = core(arguments.gds, arguments.code, arguments.macro)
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
