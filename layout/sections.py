#!/usr/bin/env python3
# distamp line sections
import argparse
import hashlib
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db  # noqa: E402
from floorplan import PAD  # noqa: E402
from paths import LefError, Limits, PathError, PathTable  # noqa: E402
from primitives import CUTS, DBU, ENCLOSE, LABELS, LAYERS, Layout, cut_array, tap, um, via_stack  # noqa: E402

# Each kind as drawn, in um, with its target inductance at 1 GHz in pH. Outer sizes are set
# by hand after each field solve; nothing below resizes them. underpass is the met4 route
# from the inner pad to terminal b: "down" leaves under the bottom sides and runs along the
# pads' row, "right" leaves under the right sides and drops onto b. The end kinds sit at
# each line's terminated end (gt and dt) and carry about 500 pH more than a half section.
KINDS = {
    #             spacing  target  turns  width  space  outer   gap   inner_pad  underpass_width  underpass
    "gate_full":  (180.0,  625.0,  3,     8.0,   2.0,   76.65,  10.0, 8.0,       8.0,             "down"),
    "gate_half":  (120.0,  313.0,  2,     8.0,   2.0,   60.2,   10.0, 8.0,       8.0,             "down"),
    "gate_end":   (120.0,  813.0,  3,     8.0,   2.0,   91.75,  10.0, 8.0,       8.0,             "down"),
    "drain_full": (180.0,  1250.0, 4,     3.0,   2.0,   67.15,  10.0, 3.4,       3.0,             "down"),
    "drain_half": (150.0,  625.0,  4,     3.0,   2.0,   47.55,  10.0, 3.4,       3.0,             "down"),
    "drain_end":  (150.0,  1125.0, 5,     3.0,   2.0,   61.25,  10.0, 3.4,       3.0,             "down"),
}
COLUMNS = ("spacing", "target", "turns", "width", "space", "outer", "gap", "inner_pad", "underpass_width",
           "underpass")

# The first drawing's solves read 7 to 8.5 % under its Greenhouse sums, so each outer size is
# set for a Greenhouse sum of the target over this ratio.
SOLVED_OVER_GREENHOUSE = 0.925

# two full sections in series, sharing the middle pad
PAIRS = {"gate_pair": "gate_full", "drain_pair": "drain_full"}
PAIR_SHIFT = 180.0

MARKER = (72, 13)

# DC current at the top of the core-current window: a drain section carries half the
# cells' 10.8 mA, a gate section under 1 mA
AMPS = {"gate": 1.0e-3, "drain": 5.4e-3}
MARGIN = 1.25

# design rules of met5 and via4 (met5.1, met5.2, via4.1, via4.2, via4.4, met5.3)
MET5_WIDTH = 1.6
MET5_SPACE = 1.6
VIA4 = CUTS["via4"]["size"]
VIA4_SPACE = CUTS["via4"]["space"]
VIA4_MET4, _, VIA4_MET5, _ = ENCLOSE["via4"]

# stack from the kit's Magic tech file (height and thickness lines)
MET4_Z, MET4_T = 4.0211, 0.845
MET5_Z, MET5_T = 5.3711, 1.26
POLY_Z, POLY_T = 0.3262, 0.18
POLY_TOP = POLY_Z + POLY_T
OXIDE_ER = 3.83
EPSILON0 = 8.854e-18     # F/um

# extraction coefficients of the same file, typical style, to substrate
MET5_PLATE = 6.32e-18    # F/um2
MET5_FRINGE = 38.85e-18  # F/um
MET4_PLATE = 8.42e-18
MET4_FRINGE = 36.68e-18

# Coefficients to the shield are the substrate ones scaled by the height ratio, because the
# shield lifts the ground plane from the substrate to the poly top. The plate then agrees
# with a parallel plate in oxide of OXIDE_ER within 0.2 %.
MET5_SHIELD_SCALE = MET5_Z / (MET5_Z - POLY_TOP)
MET4_SHIELD_SCALE = MET4_Z / (MET4_Z - POLY_TOP)
MET5_SHIELD_PLATE = MET5_PLATE * MET5_SHIELD_SCALE
MET5_SHIELD_FRINGE = MET5_FRINGE * MET5_SHIELD_SCALE
MET4_SHIELD_PLATE = MET4_PLATE * MET4_SHIELD_SCALE
MET4_SHIELD_FRINGE = MET4_FRINGE * MET4_SHIELD_SCALE

# patterned ground shield: poly strips in y, open at the top, each contacted at its bottom
# end to an li1 and met1 bar over a p tap stripe
SHIELD_STRIP = 4.0
SHIELD_GAP = 1.0
SHIELD_OVERLAP = 5.0
SHIELD_HEAD = 0.6
SHIELD_TAP_GAP = 0.8
SHIELD_TAP = 0.6
SHIELD_NET = "sub"

# poly and licon rules (poly.1a, poly.2, licon.1, licon.8a, npc enclosure of a poly licon)
POLY_WIDTH = 0.15
POLY_SPACE = 0.21
LICON = CUTS["licon"]["size"]
LICON_POLY = 0.08
LICON_NPC = 0.1

# growth that joins one strip's row of licon cuts and no other
LICON_CLUSTER = CUTS["licon"]["space"] / 2 + 0.01

# sheet and cut resistance: res_generic_m5 nominal from the kit's resistor models, met4 and
# via4 from the technology LEF
MET5_RSH = 0.0275
CORNER_SQUARES = 0.56

# modified Wheeler and current sheet for a square spiral (Mohan, del Mar Hershenson, Boyd and
# Lee, "Simple accurate expressions for planar spiral inductances", IEEE JSSC 1999, section II)
MU0 = 4e-7 * math.pi
WHEELER_K1 = 2.34
WHEELER_K2 = 2.75
SHEET_C = (1.27, 2.07, 0.18, 0.13)

GRID = 0.005


def kind_table(kind, kinds=None):
    kinds = KINDS if kinds is None else kinds
    if kind not in kinds:
        raise KeyError(f"no section kind {kind}; the kinds are {', '.join(kinds)}")
    return dict(zip(COLUMNS, kinds[kind]))


def line_of(kind):
    return kind.split("_")[0]


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def inner_size(geometry):
    """Clear opening inside the innermost turn."""
    turns, width, space = geometry["turns"], geometry["width"], geometry["space"]
    return geometry["outer"] - 2 * turns * width - 2 * (turns - 1) * space


def layout_plan(kind, x_offset=0.0, kinds=None):
    """Centrelines and pads of one section.

    The met5 body runs from the top edge of pad a up to the spiral's outer bottom side and
    winds counter-clockwise inward; its inner end stops on the inner pad. The met4 underpass
    runs from the inner pad's centre to b's centre.
    """
    geometry = kind_table(kind, kinds)
    for name in ("spacing", "width", "space", "outer", "gap", "inner_pad", "underpass_width"):
        if not on_grid(geometry[name]):
            raise ValueError(f"{kind}: {name} = {geometry[name]} um is off the {GRID * 1e3:.0f} nm grid")
    turns, width, space = geometry["turns"], geometry["width"], geometry["space"]
    spacing, outer = geometry["spacing"], geometry["outer"]
    pitch = width + space
    opening = inner_size(geometry)
    if opening <= 0:
        raise ValueError(f"{kind}: {turns} turns of {width} um and {space} um spaces do not fit in {outer} um")

    # spiral centre and the outer turn's centreline half size
    centre_x = x_offset + spacing / 2
    bottom = PAD / 2 + geometry["gap"]
    centre_y = bottom + outer / 2
    half = outer / 2 - width / 2

    # body: lead up from pad a, then the turns
    body = [(x_offset, PAD / 2), (x_offset, centre_y - half)]
    for turn in range(turns):
        size = half - turn * pitch
        body += [(centre_x + size, centre_y - size), (centre_x + size, centre_y + size),
                 (centre_x - size, centre_y + size), (centre_x - size, centre_y - size + pitch)]
    stub_y = centre_y - half + turns * pitch

    # the inner pad must clear the innermost turn on every side
    pad = geometry["inner_pad"]
    innermost = half - (turns - 1) * pitch
    inner_box = (centre_x - pad / 2, stub_y - pad / 2, centre_x + pad / 2, stub_y + pad / 2)
    clear = min(inner_box[0] - (centre_x - innermost + width / 2),
                (centre_x + innermost - width / 2) - inner_box[2],
                inner_box[1] - (centre_y - innermost + width / 2),
                (centre_y + innermost - width / 2) - inner_box[3])
    if clear < MET5_SPACE - 1e-9:
        raise ValueError(f"{kind}: the inner opening of {opening:g} um leaves the inner pad {clear:.3f} um "
                         f"from the innermost turn, under the {MET5_SPACE} um met5 space")
    body.append((inner_box[0], stub_y))

    # underpass to b
    end = (x_offset + spacing, 0.0)
    if geometry["underpass"] == "down":
        underpass = [(centre_x, stub_y), (centre_x, 0.0), end]
    elif geometry["underpass"] == "right":
        underpass = [(centre_x, stub_y), (end[0], stub_y), end]
    else:
        raise ValueError(f"{kind}: underpass route '{geometry['underpass']}' is neither down nor right")

    return {
        "kind": kind, "geometry": geometry, "body": body, "underpass": underpass,
        "pad_a": square(x_offset, 0.0, PAD), "pad_b": square(end[0], 0.0, PAD),
        "inner_pad": inner_box, "centre": (centre_x, centre_y), "opening": opening,
    }


def square(x, y, size):
    return (x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def path_length(points):
    return sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(points, points[1:]))


# drawing

def polygon_of(points, width):
    path = db.DPath([db.DPoint(x, y) for x, y in points], width)
    return path.polygon().to_itype(DBU)


def new_layout(name):
    lay = Layout(name)
    lay.index["marker"] = lay.layout.layer(*MARKER)
    return lay


def draw_section(lay, cell, plan, pad_a=True):
    """Draw one section into a cell; return its via4 count."""
    geometry = plan["geometry"]
    body = polygon_of(plan["body"], geometry["width"])
    cell.shapes(lay.index["met5"]).insert(body)
    cell.shapes(lay.index["marker"]).insert(body)
    if pad_a:
        lay.box(cell, "met5", *plan["pad_a"])
    cuts = via_stack(lay, cell, "met4", "met5", *plan["inner_pad"])["via4"]
    cuts += via_stack(lay, cell, "met4", "met5", *plan["pad_b"])["via4"]
    cell.shapes(lay.index["met4"]).insert(polygon_of(plan["underpass"], geometry["underpass_width"]))
    return cuts


def metal_region(layout, cell):
    """Merged met5 and met4 of a cell, in database units."""
    found = db.Region()
    for name in ("met5", "met4"):
        found += db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
    return found.merged()


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


def shield_plan(metal):
    """Strips, contact heads and the ground bar of the shield under a cell's metal, in um.

    The strips are spread evenly so that the comb reaches at least SHIELD_OVERLAP past the
    metal on the left and right. Each strip runs from its contact head up to the top of the
    metal grown by SHIELD_OVERLAP over its own column and half of each gap beside it.
    """
    if metal.is_empty():
        raise ValueError("a shield needs metal above it")
    box = metal.bbox()
    left, bottom, right = box.left * DBU, box.bottom * DBU, box.right * DBU
    pitch = SHIELD_STRIP + SHIELD_GAP
    needed = right - left + 2 * SHIELD_OVERLAP
    count = math.ceil((needed + SHIELD_GAP) / pitch - 1e-9)
    extra = count * pitch - SHIELD_GAP - needed
    start = snap_down(left - SHIELD_OVERLAP - extra / 2)
    end = round(start + count * pitch - SHIELD_GAP, 3)
    cover = round(bottom - SHIELD_OVERLAP, 3)
    head_bottom = round(cover - SHIELD_HEAD, 3)
    grown = metal.sized(um(SHIELD_OVERLAP), um(SHIELD_OVERLAP), 2)

    # strips up to the grown metal over each column, a column taking half of each gap beside it
    strips = []
    for index in range(count):
        x1 = round(start + index * pitch, 3)
        x2 = round(x1 + SHIELD_STRIP, 3)
        column = grown & db.Region(db.Box(um(x1 - SHIELD_GAP / 2), um(cover), um(x2 + SHIELD_GAP / 2),
                                          box.top + um(2 * SHIELD_OVERLAP)))
        if column.is_empty():
            raise ValueError(f"shield strip at x = {x1:g} um has no metal within {SHIELD_OVERLAP:g} um")
        strips.append((x1, head_bottom, x2, snap_up(column.bbox().top * DBU)))

    # tap stripe and bar below the heads
    tap_top = round(head_bottom - SHIELD_TAP_GAP, 3)
    tap_box = (start, round(tap_top - SHIELD_TAP, 3), end, tap_top)
    bar = (start, tap_box[1], end, cover)
    return {"strips": strips, "heads": (start, head_bottom, end, cover), "tap": tap_box, "bar": bar,
            "label": (round((start + end) / 2, 3), round((tap_box[1] + tap_box[3]) / 2, 3))}


def draw_shield(lay, cell):
    """Draw the shield under everything already drawn in the cell; return its plan."""
    plan = shield_plan(metal_region(lay.layout, cell))
    for x1, y1, x2, y2 in plan["strips"]:
        lay.box(cell, "poly", x1, y1, x2, y2)
        cut_array(lay, cell, "licon", x1 + LICON_POLY, y1 + LICON_POLY, x2 - LICON_POLY,
                  plan["heads"][3] - LICON_POLY)
    lay.box(cell, "npc", *plan["heads"])
    tap(lay, cell, *plan["tap"])
    lay.box(cell, "li", *plan["bar"])
    lay.box(cell, "met1", *plan["bar"])
    lay.label(cell, "met1", *plan["label"], SHIELD_NET)
    return plan


def label_pads(lay, cell, names_and_x):
    for name, x in names_and_x:
        lay.label(cell, "met5", x, 0.0, name)


def draw(kinds=None):
    """Every kind and pair in one layout, each as its own top cell."""
    kinds = KINDS if kinds is None else kinds
    lay = new_layout(next(iter(kinds)))
    cells = {}
    for index, kind in enumerate(kinds):
        cell = lay.top if index == 0 else lay.cell(kind)
        plan = layout_plan(kind, kinds=kinds)
        cells[kind] = (cell, draw_section(lay, cell, plan))
        label_pads(lay, cell, (("a", 0.0), ("b", plan["geometry"]["spacing"])))
        draw_shield(lay, cell)

    # pairs share the middle pad, so the second section draws no pad a
    for pair, kind in PAIRS.items():
        if kind not in kinds:
            continue
        cell = lay.cell(pair)
        first, second = layout_plan(kind, kinds=kinds), layout_plan(kind, PAIR_SHIFT, kinds=kinds)
        cuts = draw_section(lay, cell, first) + draw_section(lay, cell, second, pad_a=False)
        cells[pair] = (cell, cuts)
        label_pads(lay, cell, (("a", 0.0), ("m", PAIR_SHIFT), ("b", PAIR_SHIFT + second["geometry"]["spacing"])))

        # one comb under both sections, so the two never overlap
        draw_shield(lay, cell)
    return lay, cells


def write_gds(lay, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    lay.layout.write(str(path), options)


# rule checks on the drawing

def rule_check(layout, cell):
    """Met5 and via4 rules, and the marker's coverage, as a list of problems."""
    def region(spec):
        return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()

    met4, via4, met5, marker = region((71, 20)), region((71, 44)), region((72, 20)), region(MARKER)
    problems = []
    checks = [
        ("met5 width", met5.width_check(um(MET5_WIDTH))),
        ("met5 space", met5.space_check(um(MET5_SPACE))),
        ("via4 space", via4.space_check(um(VIA4_SPACE))),
    ]
    for name, found in checks:
        if not found.is_empty():
            problems.append(f"{name}: {found.count()} places")
    for polygon in via4.each():
        box = polygon.bbox()
        if not polygon.is_box() or box.width() != um(VIA4) or box.height() != um(VIA4):
            problems.append(f"via4 at {box} is not a {VIA4} um square")
    for name, metal, enclosure in (("met4", met4, VIA4_MET4), ("met5", met5, VIA4_MET5)):
        short = via4.sized(um(enclosure)) - metal
        if not short.is_empty():
            problems.append(f"via4 enclosure by {name} under {enclosure} um: {short.count()} places")
    on_body = via4 & marker
    if not on_body.is_empty():
        problems.append(f"{on_body.count()} via4 cuts on the marked body")
    return problems


def shield_check(layout, cell):
    """Poly and licon rules, coverage and the comb's topology of the shield, as a list of problems."""
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    poly, licon, npc, tap_layer = region("poly"), region("licon"), region("npc"), region("tap")
    li, met1 = region("li"), region("met1")
    metal = metal_region(layout, cell)
    if poly.is_empty():
        return ["no shield poly"]
    problems = []

    # poly and licon rules
    for name, found in (("poly width", poly.width_check(um(POLY_WIDTH))),
                        ("poly space", poly.space_check(um(POLY_SPACE)))):
        if not found.is_empty():
            problems.append(f"{name}: {found.count()} places")
    for polygon in licon.each():
        box = polygon.bbox()
        if not polygon.is_box() or box.width() != um(LICON) or box.height() != um(LICON):
            problems.append(f"licon at {box} is not a {LICON} um square")
    on_poly = licon.interacting(poly)
    both = on_poly.interacting(tap_layer)
    if not both.is_empty():
        problems.append(f"{both.count()} licon cuts on both poly and tap")
    for name, layer, enclosure in (("poly", poly, LICON_POLY), ("npc", npc, LICON_NPC)):
        short = on_poly.sized(um(enclosure)) - layer
        if not short.is_empty():
            problems.append(f"poly licon enclosure by {name} under {enclosure} um: {short.count()} places")

    # comb: no loop in the poly, each strip contacted once, one bar
    bar = li.interacting(on_poly)
    for polygon in poly.each():
        if polygon.holes():
            problems.append(f"shield poly at {polygon.bbox()} encloses {polygon.holes()} holes")
        contacts = (on_poly & db.Region(polygon)).sized(um(LICON_CLUSTER)).merged().count()
        if contacts != 1:
            problems.append(f"shield poly at {polygon.bbox()} meets the bar at {contacts} places")
    for name, layer in (("li1", bar), ("met1", met1)):
        if layer.count() != 1 or any(polygon.holes() for polygon in layer.each()):
            problems.append(f"the {name} bar is {layer.count()} pieces or has holes")
    if tap_layer.is_empty() or (tap_layer & bar).is_empty():
        problems.append("no tap under the bar")
    for name, layer in (("li1", li), ("met1", met1), ("tap", tap_layer)):
        if not (layer & metal).is_empty() or (not layer.is_empty() and layer.bbox().top >= metal.bbox().bottom):
            problems.append(f"the {name} of the bar is not below every met5 and met4 shape")

    # coverage, with the gaps closed
    closed = poly.sized(um(SHIELD_GAP / 2), 0, 2).merged()
    bare = metal.sized(um(SHIELD_OVERLAP), um(SHIELD_OVERLAP), 2) - closed
    if not bare.is_empty():
        problems.append(f"{bare.area() * DBU ** 2:.1f} um2 within {SHIELD_OVERLAP:g} um of the metal has no shield")

    # ground label on the met1 bar
    texts = [shape.text for shape in cell.shapes(layout.layer(*LABELS["met1"])).each() if shape.is_text()]
    found = [text for text in texts if text.string == SHIELD_NET]
    if len(found) != 1:
        problems.append(f"{len(found)} '{SHIELD_NET}' labels on met1")
    elif not met1.interacting(db.Region(db.Box(found[0].x - 1, found[0].y - 1, found[0].x + 1, found[0].y + 1))).count():
        problems.append(f"the '{SHIELD_NET}' label is off the met1 bar")
    return problems


# estimates

def wheeler(outer, inner, turns):
    """Modified Wheeler inductance of a square spiral in H, sizes in um."""
    if not 0 < inner < outer:
        raise ValueError(f"a spiral needs 0 < inner < outer, not {inner} and {outer} um")
    average = (outer + inner) / 2 * 1e-6
    fill = (outer - inner) / (outer + inner)
    return WHEELER_K1 * MU0 * turns ** 2 * average / (1 + WHEELER_K2 * fill)


def current_sheet(outer, inner, turns):
    """Current-sheet inductance of a square spiral in H, sizes in um."""
    if not 0 < inner < outer:
        raise ValueError(f"a spiral needs 0 < inner < outer, not {inner} and {outer} um")
    c1, c2, c3, c4 = SHEET_C
    average = (outer + inner) / 2 * 1e-6
    fill = (outer - inner) / (outer + inner)
    return MU0 * turns ** 2 * average * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)


def segments(points, z, width, thickness):
    """Straight pieces of a Manhattan centreline as (axis, across, start, end, z, width, thickness)."""
    found = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"segment ({x1}, {y1}) to ({x2}, {y2}) is not Manhattan")
        if (x1, y1) == (x2, y2):
            continue
        if y1 == y2:
            found.append(("x", y1, x1, x2, z, width, thickness))
        else:
            found.append(("y", x1, y1, y2, z, width, thickness))
    return found


def self_partial(length, width, thickness):
    """Greenhouse's partial self-inductance of a straight bar in H, sizes in um."""
    section = width + thickness
    return MU0 / (2 * math.pi) * length * 1e-6 * (math.log(2 * length / section) + 0.50049 + section / (3 * length))


def filament_mutual(a1, a2, b1, b2, distance):
    """Mutual partial inductance in H of two parallel filaments along one axis, in um."""
    def primitive(x):
        return x * math.asinh(x / distance) - math.hypot(x, distance)
    value = primitive(a2 - b1) + primitive(a1 - b2) - primitive(a1 - b1) - primitive(a2 - b2)
    return MU0 / (4 * math.pi) * value * 1e-6


def mean_distance(first, second):
    """Distance between two parallel bars, as a geometric mean distance where it applies."""
    across = abs(first[1] - second[1])
    height = abs((first[4] + first[6] / 2) - (second[4] + second[6] / 2))
    distance = math.hypot(across, height)
    width = first[5]

    # Equal bars side by side take Greenhouse's series for the GMD of two rectangles. Collinear
    # and stacked pieces take a floor of one section's own GMD, which leaves the non-overlapping
    # collinear case (whose value does not depend on it) finite.
    if height == 0 and first[5] == second[5] and across >= width:
        ratio = (across / width) ** 2
        return across * math.exp(-1 / (12 * ratio) - 1 / (60 * ratio ** 2) - 1 / (168 * ratio ** 3)
                                 - 1 / (360 * ratio ** 4) - 1 / (660 * ratio ** 5))
    return max(distance, 0.2235 * (first[5] + first[6]))


def greenhouse(pieces):
    """Self and mutual partial inductances summed over a path, in H."""
    total = sum(self_partial(abs(piece[3] - piece[2]), piece[5], piece[6]) for piece in pieces)
    for index, first in enumerate(pieces):
        for second in pieces[index + 1:]:
            total += 2 * mutual(first, second)
    return total


def mutual(first, second):
    """Signed mutual partial inductance of two pieces, in H."""
    if first[0] != second[0]:
        return 0.0
    sign = math.copysign(1, first[3] - first[2]) * math.copysign(1, second[3] - second[2])
    a1, a2 = sorted(first[2:4])
    b1, b2 = sorted(second[2:4])
    return sign * filament_mutual(a1, a2, b1, b2, mean_distance(first, second))


def current_path(plan):
    """The section's current path as pieces, pad centre to pad centre."""
    geometry = plan["geometry"]
    start = ((plan["pad_a"][0] + plan["pad_a"][2]) / 2, (plan["pad_a"][1] + plan["pad_a"][3]) / 2)
    inner = ((plan["inner_pad"][0] + plan["inner_pad"][2]) / 2, plan["body"][-1][1])
    body = [start] + plan["body"][1:] + [inner]
    return (segments(body, MET5_Z, geometry["width"], MET5_T)
            + segments(plan["underpass"], MET4_Z, geometry["underpass_width"], MET4_T))


def corners(points):
    return max(0, len(points) - 2)


def estimates(kind, kinds=None):
    """Closed-form figures of one kind as drawn."""
    kinds = KINDS if kinds is None else kinds
    plan = layout_plan(kind, kinds=kinds)
    geometry = plan["geometry"]
    width, turns, outer = geometry["width"], geometry["turns"], geometry["outer"]
    inner = plan["opening"]
    lay, cells = draw({kind: kinds[kind]})
    cell = cells[kind][0]

    # lengths and areas
    body_length = path_length(plan["body"])
    underpass_length = path_length(plan["underpass"]) - geometry["inner_pad"] / 2 - PAD / 2
    body_area = db.Region(cell.begin_shapes_rec(lay.index["marker"])).merged().area() * DBU ** 2
    met5_area = db.Region(cell.begin_shapes_rec(lay.index["met5"])).merged().area() * DBU ** 2
    met4_area = db.Region(cell.begin_shapes_rec(lay.index["met4"])).merged().area() * DBU ** 2
    pads_area = met5_area - body_area

    # lead outside the spiral: up from pad a, then across to the spiral's outer edge
    centre_x = plan["centre"][0]
    lead_length = (plan["body"][1][1] - plan["body"][0][1]) + (centre_x - outer / 2 - plan["body"][1][0])

    # DC resistance: a 90 degree corner counts 0.56 squares where the centreline counts one
    body_squares = body_length / width - corners(plan["body"]) * (1 - CORNER_SQUARES)
    body_r = MET5_RSH * body_squares
    limits = Limits.default()
    met4_rsh, via4_r = limits.rpersq("met4"), limits.cut_resistance("via4")
    inner_cuts = via4_count(geometry["inner_pad"])
    pad_cuts = cells[kind][1] - inner_cuts
    underpass_squares = (underpass_length / geometry["underpass_width"]
                         - corners(plan["underpass"][:-1]) * (1 - CORNER_SQUARES))
    underpass_r = met4_rsh * underpass_squares + via4_r / inner_cuts + via4_r / pad_cuts

    # capacitance to the shield: plate over all met5, fringe on the spiral's outer and inner
    # outline and both edges of the lead
    fringe_length = 4 * outer + 4 * inner + 2 * lead_length
    body_c = MET5_SHIELD_PLATE * body_area + MET5_SHIELD_FRINGE * fringe_length
    pads_c = MET5_SHIELD_PLATE * pads_area + MET5_SHIELD_FRINGE * (2 * 4 * PAD + 4 * geometry["inner_pad"])
    underpass_c = MET4_SHIELD_PLATE * met4_area + MET4_SHIELD_FRINGE * 2 * underpass_length
    substrate_body_c = MET5_PLATE * body_area + MET5_FRINGE * fringe_length

    # shield as drawn
    poly = db.Region(cell.begin_shapes_rec(lay.index["poly"])).merged()
    target = geometry["target"] * 1e-12

    return {
        "kind": kind, "spacing": geometry["spacing"], "turns": turns, "width": width, "space": geometry["space"],
        "outer": outer, "inner": inner, "body_length": body_length, "underpass_length": underpass_length,
        "lead_length": lead_length, "body_area": body_area, "pads_area": pads_area, "met4_area": met4_area,
        "cuts": cells[kind][1], "inner_cuts": inner_cuts,
        "wheeler": wheeler(outer, inner, turns), "current_sheet": current_sheet(outer, inner, turns),
        "greenhouse": greenhouse(current_path(plan)),
        "body_squares": body_squares, "body_r": body_r, "underpass_r": underpass_r,
        "body_c": body_c, "pads_c": pads_c, "underpass_c": underpass_c,
        "shield_c": body_c + pads_c + underpass_c, "substrate_body_c": substrate_body_c,
        "strips": poly.count(), "shield_area": poly.area() * DBU ** 2,
        "target": target, "goal": target / SOLVED_OVER_GREENHOUSE,
        "dc_q": 2 * math.pi * 3e9 * target / (body_r + underpass_r),
    }


def via4_count(box_size):
    inset = max(VIA4_MET4, VIA4_MET5)
    across = box_size - 2 * inset
    if across < VIA4:
        return 0
    return (int((across - VIA4) // (VIA4 + VIA4_SPACE)) + 1) ** 2


def pair_coupling(pair):
    """Greenhouse self inductance of each section of a pair and their coupling factor."""
    kind = PAIRS[pair]
    first, second = current_path(layout_plan(kind)), current_path(layout_plan(kind, PAIR_SHIFT))
    self_first, self_second = greenhouse(first), greenhouse(second)
    mutual_sum = sum(mutual(one, other) for one in first for other in second)
    return {"pair": pair, "kind": kind, "self": self_first, "mutual": mutual_sum,
            "k": mutual_sum / math.sqrt(self_first * self_second)}


# DC current check

def current_table(limits):
    table = PathTable(limits, margin=MARGIN)
    for kind in KINDS:
        geometry = kind_table(kind)
        amps = AMPS[line_of(kind)]
        plan = layout_plan(kind)
        underpass = path_length(plan["underpass"]) - geometry["inner_pad"] / 2 - PAD / 2
        table.wire(f"{kind} body", amps, "met5", geometry["width"], path_length(plan["body"]))
        table.wire(f"{kind} underpass", amps, "met4", geometry["underpass_width"], underpass)
        table.cuts(f"{kind} inner pad", amps, "via4", via4_count(geometry["inner_pad"]))
        table.cuts(f"{kind} pad b", amps, "via4", via4_count(PAD))
    return table


# digest

def geometry_digest(path):
    """sha256 over a canonical text of every cell's shapes, independent of GDS byte order."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: cannot read as GDS ({error})") from None
    if layout.cells() == 0:
        raise ValueError(f"{path}: the GDS holds no cell")
    return hashlib.sha256(canonical_text(layout).encode()).hexdigest()


def canonical_polygon(polygon):
    hull = [(point.x, point.y) for point in polygon.each_point_hull()]
    start = hull.index(min(hull))
    hull = hull[start:] + hull[:start]
    holes = sorted(tuple(sorted((point.x, point.y) for point in polygon.each_point_hole(index)))
                   for index in range(polygon.holes()))
    return f"{hull} {holes}"


def canonical_text(layout):
    scale = layout.dbu / DBU
    lines = [f"dbu {DBU}"]
    for cell in sorted(layout.each_cell(), key=lambda each: each.name):
        lines.append(f"cell {cell.name}")
        for index in sorted(layout.layer_indexes(), key=lambda each: (layout.get_info(each).layer, layout.get_info(each).datatype)):
            info = layout.get_info(index)
            polygons, texts = [], []
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    text = shape.text.transformed(db.ICplxTrans(scale))
                    texts.append(f"text {text.string} {text.x} {text.y}")
                elif shape.is_box() or shape.is_polygon() or shape.is_path() or shape.is_simple_polygon():
                    polygons.append(canonical_polygon(shape.polygon.transformed(db.ICplxTrans(scale))))
            for entry in sorted(polygons) + sorted(texts):
                lines.append(f"{info.layer}/{info.datatype} {entry}")
        instances = sorted(f"inst {layout.cell(instance.cell_index).name} {instance.cplx_trans} "
                           f"{instance.na} {instance.a} {instance.nb} {instance.b}" for instance in cell.each_inst())
        lines += instances
    return "\n".join(lines) + "\n"


# report

def report():
    lines = ["| kind | pads apart (um) | turns | track (um) | space (um) | outer (um) | inner (um) | inner pad (um) | "
             "underpass (um) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for kind in KINDS:
        geometry = kind_table(kind)
        lines.append(f"| {kind} | {geometry['spacing']:g} | {geometry['turns']} | {geometry['width']:g} | "
                     f"{geometry['space']:g} | {geometry['outer']:g} | {inner_size(geometry):g} | "
                     f"{geometry['inner_pad']:g} | {geometry['underpass_width']:g} {geometry['underpass']} |")
    lines += ["", f"Greenhouse goal is the target over {SOLVED_OVER_GREENHOUSE}, the ratio the first drawing's solves read.",
              "", "| kind | target at 1 GHz (pH) | Greenhouse goal (pH) | Greenhouse with leads (pH) | Wheeler (pH) | "
              "current sheet (pH) | body (um) | underpass (um) | body area (um2) | via4 cuts | body R (ohm) | "
              "underpass and cuts R (ohm) | DC Q at 3 GHz |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    figures = {kind: estimates(kind) for kind in KINDS}
    for kind, each in figures.items():
        lines.append(f"| {kind} | {each['target'] * 1e12:.0f} | {each['goal'] * 1e12:.1f} | {each['greenhouse'] * 1e12:.1f} | "
                     f"{each['wheeler'] * 1e12:.0f} | {each['current_sheet'] * 1e12:.0f} | {each['body_length']:.1f} | "
                     f"{each['underpass_length']:.1f} | {each['body_area']:.0f} | {each['cuts']} ({each['inner_cuts']} inner) | "
                     f"{each['body_r']:.3f} | {each['underpass_r']:.3f} | {each['dc_q']:.1f} |")
    lines += ["", f"Capacitance to the shield takes the kit's substrate coefficients times the height ratio: met5 "
              f"{MET5_SHIELD_PLATE * 1e18:.2f} aF/um2 and {MET5_SHIELD_FRINGE * 1e18:.2f} aF/um ({MET5_Z} over "
              f"{MET5_Z - POLY_TOP:.4f} um), met4 {MET4_SHIELD_PLATE * 1e18:.2f} aF/um2 and {MET4_SHIELD_FRINGE * 1e18:.2f} aF/um "
              f"({MET4_Z} over {MET4_Z - POLY_TOP:.4f} um). A parallel plate of er {OXIDE_ER} gives met5 "
              f"{OXIDE_ER * EPSILON0 / (MET5_Z - POLY_TOP) * 1e18:.2f} aF/um2.",
              "", "| kind | body C (fF) | pads C (fF) | met4 C (fF) | total to shield (fF) | body C without shield (fF) | "
              "strips | shield poly (um2) |",
              "|---|---|---|---|---|---|---|---|"]
    for kind, each in figures.items():
        lines.append(f"| {kind} | {each['body_c'] * 1e15:.1f} | {each['pads_c'] * 1e15:.1f} | {each['underpass_c'] * 1e15:.1f} | "
                     f"{each['shield_c'] * 1e15:.1f} | {each['substrate_body_c'] * 1e15:.1f} | {each['strips']} | "
                     f"{each['shield_area']:.0f} |")
    lines += ["", "| pair | section L (pH) | mutual (pH) | k |", "|---|---|---|---|"]
    for pair in PAIRS:
        coupling = pair_coupling(pair)
        lines.append(f"| {pair} | {coupling['self'] * 1e12:.0f} | {coupling['mutual'] * 1e12:.1f} | {coupling['k']:.4f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Draw the distamp line sections into a GDS file.")
    parser.add_argument("--out", type=Path, default=Path("build/gds/sections.gds"))
    arguments = parser.parse_args()

    print("sections: geometry and closed-form estimates")
    try:
        print(report())
    except (LefError, ValueError) as problem:
        print(f"sections: error: {problem}", file=sys.stderr)
        return 1

    # DC current in every body, underpass and cut array
    print("\nsections: DC current check")
    try:
        table = current_table(Limits.default())
        print(table.report().split("\n\n| route")[0] + "\n")
        table.check()
    except (LefError, PathError) as problem:
        print(f"sections: error: {problem}", file=sys.stderr)
        return 1

    print("sections: drawing")
    lay, cells = draw()
    failed = False
    for name, (cell, cuts) in cells.items():
        problems = rule_check(lay.layout, cell) + shield_check(lay.layout, cell)
        print(f"  {name}: {cuts} via4 cuts, {len(problems)} rule and shield problems")
        for problem in problems:
            print(f"sections: error: {name}: {problem}", file=sys.stderr)
        failed = failed or bool(problems)
    if failed:
        return 1

    write_gds(lay, arguments.out)
    print(f"sections: wrote {arguments.out}, digest {geometry_digest(arguments.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
