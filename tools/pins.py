#!/usr/bin/env python3
# distamp pin table of the drawn core
import argparse
import sys
from pathlib import Path

import klayout.db as db

LABEL_LAYERS = {(67, 5): "li", (68, 5): "met1", (69, 5): "met2", (70, 5): "met3", (71, 5): "met4", (72, 5): "met5"}
BOUNDARY = (235, 4)
EDGE_TOLERANCE = 1.0

# what each pin carries and what the level above joins to it
PINS = {
    "g1": ("gate tap, cell 1", "0 (gate)", "gate line, between its first half section and the first full one"),
    "g2": ("gate tap, cell 2", "0 (gate)", "gate line, between full sections"),
    "g3": ("gate tap, cell 3", "0 (gate)", "gate line, between full sections"),
    "g4": ("gate tap, cell 4", "0 (gate)", "gate line, before its last half section"),
    "gt": ("gate line's far end, 64 ohm to vgb", "0.8 mA (the driving stage's offset)", "gate line's last half section"),
    "d1": ("drain tap, cell 1", "2.7 mA", "drain line, after its first half section"),
    "d2": ("drain tap, cell 2", "2.7 mA", "drain line, between full sections"),
    "d3": ("drain tap, cell 3", "2.7 mA", "drain line, between full sections"),
    "d4": ("drain tap, cell 4", "2.7 mA", "drain line, before its last half section to the next stage"),
    "dt": ("drain line's near end, 75 ohm to vdd", "5.4 mA", "drain line's first half section"),
    "vgb": ("the gate termination's return, for measurement only", "0.8 mA", "none"),
    "gts": ("the bias loop's sense of the gate line's DC level", "0", "gt"),
    "vcm": ("reference for the driving stage's common mode, 10 kohm, held in power-down", "0", "the driving stage's common-mode sense"),
    "vcas": ("cascode bias, for probing only", "0", "none"),
    "iref": ("100 uA reference, into the pin", "0.1 mA", "the reference current source from vdd"),
    "range": ("1 selects the high range", "0", "CMOS level"),
    "en": ("1 turns the amplifier on", "0", "CMOS level"),
    "vdd": ("supply", "5.4 mA (left edge), 3.5 mA (bias generator)", "the chip's supply, at every vdd pin"),
    "vss": ("ground and substrate", "2.7 mA a cell, 3.5 mA (bias generator)", "the chip's ground, at every vss pin"),
}


class PinError(Exception):
    pass


def read_pins(path, cell_name="da_core"):
    """Return the core's outline and each pin's (layer, edge, position along the edge in um), by net."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise PinError(f"{path}: no cell {cell_name}")
    boundary = layout.find_layer(*BOUNDARY)
    if boundary is None or cell.shapes(boundary).is_empty():
        raise PinError(f"{path}: {cell_name} has no outline on layer {BOUNDARY[0]}/{BOUNDARY[1]}")
    box = cell.bbox(boundary).to_dtype(layout.dbu)

    pins = {}
    for spec, metal in LABEL_LAYERS.items():
        index = layout.find_layer(*spec)
        if index is None:
            continue
        drawn = layout.find_layer(spec[0], 20)
        region = db.Region(cell.begin_shapes_rec(drawn)).merged() if drawn is not None else db.Region()
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            x, y = shape.text_dpos.x, shape.text_dpos.y

            # find the metal under the label and the outline's edge nearest to it
            point = db.Box(shape.text_pos, shape.text_pos).enlarged(1, 1)
            under = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.interacting(db.Region(point)).each()]
            if not under:
                raise PinError(f"pin {shape.text_string} at ({x:.2f}, {y:.2f}) lies on no {metal}")
            distances = {"bottom": min(piece.bottom - box.bottom for piece in under),
                         "top": min(box.top - piece.top for piece in under),
                         "left": min(piece.left - box.left for piece in under),
                         "right": min(box.right - piece.right for piece in under)}
            edge = min(distances, key=distances.get)
            if distances[edge] > EDGE_TOLERANCE:
                raise PinError(f"pin {shape.text_string} at ({x:.2f}, {y:.2f}) is {distances[edge]:.2f} um inside the outline")
            along = x - box.left if edge in ("bottom", "top") else y - box.bottom
            pins.setdefault(shape.text_string, []).append((metal, edge, along))
    if not pins:
        raise PinError(f"{path}: no pin labels in {cell_name}")
    return box, pins


def table(pins):
    """Markdown table of the pins, grouped by net."""
    unknown = sorted(set(pins) - set(PINS))
    if unknown:
        raise PinError(f"no description for pins {', '.join(unknown)}")
    missing = sorted(set(PINS) - set(pins))
    if missing:
        raise PinError(f"the layout has no pin {', '.join(missing)}")
    lines = ["| Pin | Layer | Edge | Position (um) | DC current, top of the window | Function | Joined to |",
             "|---|---|---|---|---|---|---|"]
    for net, (function, current, joint) in PINS.items():
        places = sorted(pins[net], key=lambda place: (place[1], place[2]))
        layers = sorted({layer for layer, _, _ in places})
        edges = []
        for edge in ("bottom", "top", "left", "right"):
            positions = [f"{along:.1f}" for _, side, along in places if side == edge]
            if positions:
                edges.append((edge, ", ".join(positions)))
        lines.append(f"| {net} | {', '.join(layers)} | {'; '.join(edge for edge, _ in edges)} | "
                     f"{'; '.join(positions for _, positions in edges)} | {current} | {function} | {joint} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Print the drawn core's pin table from its GDS.")
    parser.add_argument("gds", type=Path)
    arguments = parser.parse_args()
    try:
        box, pins = read_pins(arguments.gds)
        print(f"outline {box.width():.1f} x {box.height():.1f} um", file=sys.stderr)
        print(table(pins))
    except (PinError, OSError, RuntimeError) as problem:
        print(f"pins: error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
