#!/usr/bin/env python3
# distamp layout picture
import argparse
import importlib.util
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

FLOORPLAN = Path(__file__).resolve().parents[1] / "layout" / "floorplan.py"
OVERLAY = "sections"
OVERLAY_COLOUR = 0x202020
SECTION_TEXT_UM = 12.0
TAP_TEXT_UM = 10.0
TAP_MARK_UM = 2.0
TAP_OFFSET_UM = 5.0


def load_floorplan(path):
    spec = importlib.util.spec_from_file_location("floorplan", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def text(shapes, dbu, name, x, y, size, valign):
    label = db.Text(name, db.Trans(round(x / dbu), round(y / dbu)))
    label.size = round(size / dbu)
    label.halign = db.Text.HAlignCenter
    label.valign = valign
    shapes.insert(label)


def add_sections(view, floorplan):
    """Outline the line sections and mark the taps on a layer that only the view holds."""
    cellview = view.active_cellview()
    layout = cellview.layout()
    dbu = layout.dbu
    shapes = cellview.cell.shapes(layout.layer(db.LayerInfo(OVERLAY)))

    # section footprints, named in their middle
    for name, x1, y1, x2, y2 in floorplan.sections():
        shapes.insert(db.DBox(x1, y1, x2, y2).to_itype(dbu))
        text(shapes, dbu, name, (x1 + x2) / 2, (y1 + y2) / 2, SECTION_TEXT_UM, db.Text.VAlignCenter)

    # taps on the core's edges, named on the line's side
    for net, x, edge in floorplan.taps():
        y = floorplan.HEIGHT if edge == "top" else 0.0
        shapes.insert(db.DBox(x - TAP_MARK_UM, y - TAP_MARK_UM, x + TAP_MARK_UM, y + TAP_MARK_UM).to_itype(dbu))
        if edge == "top":
            text(shapes, dbu, net, x, y + TAP_OFFSET_UM, TAP_TEXT_UM, db.Text.VAlignBottom)
        else:
            text(shapes, dbu, net, x, y - TAP_OFFSET_UM, TAP_TEXT_UM, db.Text.VAlignTop)

    # outline only, drawn over the kit's layers
    properties = lay.LayerProperties()
    properties.source = f"{OVERLAY}@{view.active_cellview_index + 1}"
    properties.name = "line sections"
    properties.frame_color = OVERLAY_COLOUR
    properties.fill_color = OVERLAY_COLOUR
    properties.dither_pattern = 1
    properties.width = 2
    view.insert_layer(view.end_layers(), properties)


def main():
    parser = argparse.ArgumentParser(description="Render a GDS top cell to a PNG with the kit's layer colours.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--height", type=int, default=800)
    parser.add_argument("--sections", action="store_true",
                        help="outline the line sections and name the taps from the floorplan, in the picture only")
    parser.add_argument("--floorplan", type=Path, default=FLOORPLAN, help="floorplan module for --sections")
    arguments = parser.parse_args()

    if not arguments.gds.is_file():
        print(f"layout_png: error: {arguments.gds}: no such file", file=sys.stderr)
        return 1
    properties = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not properties.is_file():
        print(f"layout_png: error: {properties}: the kit's layer properties are missing", file=sys.stderr)
        return 1
    if arguments.sections and not arguments.floorplan.is_file():
        print(f"layout_png: error: {arguments.floorplan}: no such file", file=sys.stderr)
        return 1

    # draw every level of the hierarchy, framed on the top cell and any overlay
    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(properties))
    if arguments.sections:
        add_sections(view, load_floorplan(arguments.floorplan))
        print(f"layout_png: line sections and taps from {arguments.floorplan}")
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(arguments.png), arguments.width, arguments.height)
    print(f"layout_png: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
