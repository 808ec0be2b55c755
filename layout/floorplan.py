# distamp floorplan of the strip
import importlib
import sys
from pathlib import Path

# tap to tap spacing along the strip, in um: the cells sit at a 180 um pitch, dt 150 um
# before d1 and gt 120 um past g4, and each drawn kind of line section (layout/sections.py)
# is sized to fit its spacing less SECTION_GAP
PITCH = 180.0
DRAIN_HALF_SPACING = 150.0
GATE_HALF_SPACING = 120.0
SECTION_GAP = 20.0

HEIGHT = 110.0
DT_X = 30.0
PAD = 8.0


# taps along the strip: drain taps on the top edge, gate taps on the bottom edge
CELL_X = [DT_X + DRAIN_HALF_SPACING + index * PITCH for index in range(4)]
GT_X = CELL_X[-1] + GATE_HALF_SPACING
IN_X = CELL_X[0] - GATE_HALF_SPACING
OUT_X = CELL_X[-1] + DRAIN_HALF_SPACING


def taps():
    """Each line tap as (net, x, edge)."""
    found = [("dt", DT_X, "top")]
    found += [(f"d{index + 1}", x, "top") for index, x in enumerate(CELL_X)]
    found += [(f"g{index + 1}", x, "bottom") for index, x in enumerate(CELL_X)]
    found.append(("gt", GT_X, "bottom"))
    return found


def drawn_kinds():
    """The sections module, imported late because it takes PAD from here."""
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    return importlib.import_module("sections")


def line_kinds():
    """Each line's sections from its input end, as (line, kinds, points, edge)."""
    gate = [("in", IN_X)] + [(f"g{index + 1}", x) for index, x in enumerate(CELL_X)] + [("gt", GT_X)]
    drain = [("dt", DT_X)] + [(f"d{index + 1}", x) for index, x in enumerate(CELL_X)] + [("out", OUT_X)]
    return (("gate", ("gate_half", "gate_full", "gate_full", "gate_full", "gate_end"), gate, "bottom"),
            ("drain", ("drain_end", "drain_full", "drain_full", "drain_full", "drain_half"), drain, "top"))


def sections():
    """Each section's spiral footprint outside the core as (name, x1, y1, x2, y2)."""
    drawn = drawn_kinds()
    found = []
    for _, kinds, points, edge in line_kinds():
        for kind, (start, x1), (end, x2) in zip(kinds, points, points[1:]):
            size = drawn.kind_table(kind)["outer"]
            middle = (x1 + x2) / 2
            if edge == "bottom":
                y1, y2 = -SECTION_GAP / 2 - size, -SECTION_GAP / 2
            else:
                y1, y2 = HEIGHT + SECTION_GAP / 2, HEIGHT + SECTION_GAP / 2 + size
            found.append((f"{start}-{end}", middle - size / 2, y1, middle + size / 2, y2))
    return found


def table():
    """Lines of the kinds' spacing table."""
    drawn = drawn_kinds()
    spacing = {"gate_full": PITCH, "gate_half": GATE_HALF_SPACING, "gate_end": GATE_HALF_SPACING,
               "drain_full": PITCH, "drain_half": DRAIN_HALF_SPACING, "drain_end": DRAIN_HALF_SPACING}
    lines = ["| section | between | turns | track (um) | spiral (um) | tap to tap (um) |", "|---|---|---|---|---|---|"]
    where = {"gate_half": "in and g1", "gate_full": "two gate taps", "gate_end": "g4 and gt",
             "drain_end": "dt and d1", "drain_full": "two drain taps", "drain_half": "d4 and out"}
    for kind, gap in spacing.items():
        geometry = drawn.kind_table(kind)
        lines.append(f"| {kind} | {where[kind]} | {geometry['turns']} | {geometry['width']:g} | "
                     f"{geometry['outer']:g} | {gap:.0f} |")
    lines.append(f"| pitch of the cells | | | | | {PITCH:.0f} |")
    return lines


if __name__ == "__main__":
    print("\n".join(table()))
    for tap in taps():
        print(tap)
