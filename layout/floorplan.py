# distamp floorplan of the strip
import math

MU0 = 4e-7 * math.pi

# square met5 spirals, modified Wheeler expression (Mohan, del Mar Hershenson, Boyd and Lee,
# "Simple accurate expressions for planar spiral inductances", IEEE JSSC 1999, section II)
WHEELER_K1 = 2.34
WHEELER_K2 = 2.75
TURN_WIDTH = 20.0
TURN_SPACE = 2.0
SECTION_GAP = 20.0

# line sections as drawn spirals: (inductance, turns)
GATE_FULL = (445e-12, 2)
GATE_HALF = (222.5e-12, 2)
DRAIN_FULL = (890e-12, 3)
DRAIN_HALF = (445e-12, 2)

HEIGHT = 110.0
DT_X = 30.0
PAD = 8.0


def wheeler(outer_um, turns):
    """Inductance of a square spiral of the given outer size."""
    inner = outer_um - 2 * turns * TURN_WIDTH - 2 * (turns - 1) * TURN_SPACE
    if inner <= 0:
        raise ValueError(f"a {turns}-turn spiral does not fit in {outer_um} um")
    average = (outer_um + inner) / 2 * 1e-6
    fill = (outer_um - inner) / (outer_um + inner)
    return WHEELER_K1 * MU0 * turns ** 2 * average / (1 + WHEELER_K2 * fill)


def spiral_size(inductance, turns):
    """Outer size in um of the square spiral that gives the inductance."""
    low = 2 * turns * TURN_WIDTH + 2 * (turns - 1) * TURN_SPACE + 1e-6
    high = 2000.0
    for _ in range(100):
        middle = (low + high) / 2
        if wheeler(middle, turns) < inductance:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def spacing(section):
    """Tap to tap distance of a section: its spiral and a gap, rounded up to a whole um."""
    return float(math.ceil(spiral_size(*section) + SECTION_GAP))


PITCH = max(spacing(GATE_FULL), spacing(DRAIN_FULL))
DRAIN_HALF_SPACING = spacing(DRAIN_HALF)
GATE_HALF_SPACING = spacing(GATE_HALF)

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


def sections():
    """Each section's spiral footprint outside the core as (name, x1, y1, x2, y2)."""
    found = []
    gate = [("in", IN_X)] + [(f"g{index + 1}", x) for index, x in enumerate(CELL_X)] + [("gt", GT_X)]
    drain = [("dt", DT_X)] + [(f"d{index + 1}", x) for index, x in enumerate(CELL_X)] + [("out", OUT_X)]
    for line, points, edge in (("gate", gate, "bottom"), ("drain", drain, "top")):
        for index, ((start, x1), (end, x2)) in enumerate(zip(points, points[1:])):
            half = index in (0, len(points) - 2)
            section = {("gate", False): GATE_FULL, ("gate", True): GATE_HALF,
                       ("drain", False): DRAIN_FULL, ("drain", True): DRAIN_HALF}[(line, half)]
            size = spiral_size(*section)
            middle = (x1 + x2) / 2
            y1, y2 = (-SECTION_GAP / 2 - size, -SECTION_GAP / 2) if edge == "bottom" else (HEIGHT + SECTION_GAP / 2, HEIGHT + SECTION_GAP / 2 + size)
            found.append((f"{start}-{end}", middle - size / 2, y1, middle + size / 2, y2))
    return found


def table():
    """Lines of the pitch and footprint table."""
    rows = [
        ("gate, full", GATE_FULL), ("gate, half", GATE_HALF),
        ("drain, full", DRAIN_FULL), ("drain, half", DRAIN_HALF),
    ]
    lines = ["| section | inductance | turns | spiral | tap to tap |", "|---|---|---|---|---|"]
    for name, section in rows:
        size = spiral_size(*section)
        lines.append(f"| {name} | {section[0] * 1e12:.1f} pH | {section[1]} | {size:.1f} um | {spacing(section):.0f} um |")
    lines.append(f"| pitch of the cells | | | | {PITCH:.0f} um |")
    return lines


if __name__ == "__main__":
    print("\n".join(table()))
    for tap in taps():
        print(tap)
