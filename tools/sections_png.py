#!/usr/bin/env python3
# distamp line sections picture
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

KINDS = ["gate_full", "gate_half", "gate_end", "drain_full", "drain_half", "drain_end"]
GAP_UM = 40.0
OVERLAY = "names"
OVERLAY_COLOUR = 0x202020
TEXT_UM = 9.0
TEXT_DROP_UM = 10.0
VIEW_CELL = "sections_view"
SHIELD_LAYER = (66, 20)
SHIELD_COLOUR = 0xe0a0a0
HOLLOW = 1


def name_text(shapes, dbu, name, x, y):
    label = db.Text(name, db.Trans(round(x / dbu), round(y / dbu)))
    label.size = round(TEXT_UM / dbu)
    label.halign = db.Text.HAlignCenter
    label.valign = db.Text.VAlignTop
    shapes.insert(label)


def outline_shield(view):
    """Draw the shield's poly as outlines so that the spirals above it stay visible."""
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if (node.source_layer, node.source_datatype) == SHIELD_LAYER:
            node.dither_pattern = HOLLOW
            node.frame_color = SHIELD_COLOUR
        iterator.next()


def arrange(view):
    """Place the kinds side by side in a cell that exists only in the view."""
    cellview = view.active_cellview()
    layout = cellview.layout()
    dbu = layout.dbu
    names = {layout.cell(index).name: index for index in layout.each_top_cell()}
    missing = [kind for kind in KINDS if kind not in names]
    if missing:
        raise KeyError(f"the GDS holds no cell {', '.join(missing)}")

    top = layout.create_cell(VIEW_CELL)
    shapes = top.shapes(layout.layer(db.LayerInfo(OVERLAY)))
    x = 0.0
    for kind in KINDS:
        cell = layout.cell(names[kind])
        box = cell.dbbox()
        offset = x - box.left
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(offset, 0.0)))
        name_text(shapes, dbu, kind, offset + box.center().x, box.bottom - TEXT_DROP_UM)
        x += box.width() + GAP_UM
    cellview.cell = top

    # names drawn over the kit's layers
    properties = lay.LayerProperties()
    properties.source = f"{OVERLAY}@{view.active_cellview_index + 1}"
    properties.name = OVERLAY
    properties.frame_color = OVERLAY_COLOUR
    properties.fill_color = OVERLAY_COLOUR
    view.insert_layer(view.end_layers(), properties)


def main():
    parser = argparse.ArgumentParser(description="Render the six kinds of line section side by side to a PNG.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1800)
    parser.add_argument("--height", type=int, default=360)
    arguments = parser.parse_args()

    if not arguments.gds.is_file():
        print(f"sections_png: error: {arguments.gds}: no such file", file=sys.stderr)
        return 1
    properties = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not properties.is_file():
        print(f"sections_png: error: {properties}: the kit's layer properties are missing", file=sys.stderr)
        return 1

    # load the drawing, place the kinds and frame them
    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(properties))
    outline_shield(view)
    try:
        arrange(view)
    except KeyError as problem:
        print(f"sections_png: error: {arguments.gds}: {problem.args[0]}", file=sys.stderr)
        return 1
    print(f"sections_png: {', '.join(KINDS)} from {arguments.gds}")
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-lazy-rendering", "false")
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), arguments.width, arguments.height)
    print(f"sections_png: wrote {arguments.png} ({arguments.png.stat().st_size:,} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
