# distamp decoupling and line terminations
from primitives import IMPLANT, SD, cut_array, cuts_inside, mos, poly_resistor, snap, tap, via_stack

# The kit's technology LEF gives no figure for licon, so 0.1 mA a licon is assumed as a
# conservative bound and handed to the path table with the head's licon count.
LICON_AMPS = 0.1e-3

# terminations, equal to cells/terminations.sp
RG_LENGTH = 5.2
RD_LENGTH = 15.5
RD_WIDTH = 10.0

# terminations: DC at the top of the window (10.8 mA in the cells), before the margin
# The reverse termination's 75.1 ohm takes its share against the next stage's 100 ohm.
GATE_AMPS = 0.8e-3
DRAIN_AMPS = 10.8e-3 * 100.0 / (100.0 + 75.1)
# The drain head is 1.2 um long to fit three licon rows, 87 licons for 8.7 mA with the margin.
GATE_HEAD = 1.0
DRAIN_HEAD = 1.2

# vgb bank: two rows of long units facing a shared gate band
BANK_UNITS = 280
UNIT_W = 45.0
UNIT_L = 8.0
BANK_BASE = 1.6
GATE_BAND = 2.5
ISLAND_CLEAR = 0.3
BRIDGE = 2.0
SPINE_CLEAR = 1.5
VSS_LANDING = (20.0, 4.5)
VSS_LANDINGS = 11

# A 45 um unit is too tall for the row taps alone to keep its middle within 15 um of a tap
# (Magic's LU.2), so a p tap column is butted in after every SEGMENT units.
SEGMENT = 3
TAP_COLUMN = 0.41
# The strips beside a tap column are widened so that the tap stays 0.3 um from the gates (Magic poly.6).
BUTT_EXTRA = 0.02


def segments(per_row=BANK_UNITS // 2):
    """Units in each segment of a row, left to right."""
    counts = [SEGMENT] * (per_row // SEGMENT)
    if per_row % SEGMENT:
        counts.append(per_row % SEGMENT)
    return counts


def tap_column(lay, cell, x, y, gate, left_strip=True, right_strip=True, height=UNIT_W):
    """A p tap butted to the end strips beside it, tied to their li and met1 and to the row's rail."""
    lay.box(cell, "tap", x, y, x + TAP_COLUMN, y + height)
    lay.box(cell, "psdm", x - (0.0 if left_strip else IMPLANT), y - IMPLANT,
            x + TAP_COLUMN + (0.0 if right_strip else IMPLANT), y + height + IMPLANT)
    cut_array(lay, cell, "licon", x + 0.12, y + 0.12, x + TAP_COLUMN - 0.12, y + height - 0.12)

    # The strips' mcon columns sit too close for one in the tap, so the tap reaches met1 through their li.
    x1 = x - BUTT_EXTRA if left_strip else x
    x2 = x + TAP_COLUMN + BUTT_EXTRA if right_strip else x + TAP_COLUMN
    li_x1 = x1 - SD + 0.06 if left_strip else x1
    li_x2 = x2 + SD - 0.06 if right_strip else x2
    lay.box(cell, "li", li_x1, y - 0.03, li_x2, y + height + 0.03)
    if gate == "top":
        lay.box(cell, "met1", x1, y - 1.3, x2, y + height)
    else:
        lay.box(cell, "met1", x1, y, x2, y + height + 1.3)


def row(lay, cell, x, y, gate, per_row=BANK_UNITS // 2):
    """One row of segments between tap columns, with a substrate tap along its rail side.

    Returns the segments' devices and the left edges of the tap columns.
    """
    counts = segments(per_row)
    columns = [x]
    devices = []
    tap_column(lay, cell, x, y, gate, left_strip=False)
    for index, count in enumerate(counts):
        left = columns[-1] + TAP_COLUMN + BUTT_EXTRA
        device = mos(lay, cell, left, y, UNIT_W, UNIT_L, count, "n", gate=gate, implant=False)
        right = device["outline"][2]
        lay.box(cell, "diff", left - BUTT_EXTRA, y, right + BUTT_EXTRA, y + UNIT_W)
        lay.box(cell, "nsdm", left - BUTT_EXTRA, y - IMPLANT, right + BUTT_EXTRA, y + UNIT_W + IMPLANT)
        devices.append(device)
        tap_column(lay, cell, right + BUTT_EXTRA, y, gate, right_strip=index < len(counts) - 1)
        columns.append(right + BUTT_EXTRA)

    # tap the rail side along the whole row
    end = columns[-1] + TAP_COLUMN
    if gate == "top":
        rail = (y - 1.3, y - 0.3)
        tap(lay, cell, x, rail[0], end, rail[0] + 0.5, "p")
    else:
        rail = (y + UNIT_W + 0.3, y + UNIT_W + 1.3)
        tap(lay, cell, x, rail[1] - 0.5, end, rail[1], "p")
    lay.box(cell, "met1", x, rail[0], end, rail[1])
    cut_array(lay, cell, "via1", x + 0.1, rail[0] + 0.05, end - 0.1, rail[1] - 0.05)
    return devices, columns


def bank(lay, cell, x, units=BANK_UNITS, spine=True):
    """Units in two rows, gates on a shared band between them and the rest on vss.

    The lower row has its gates on top and the upper row is mirrored, so one met2
    island over the band per segment takes both rows' gates up to the met3 and met4
    spine that covers the bank. vss met2 covers each row and crosses the band on a
    bridge over every tap column. Without the spine the gates meet only on the
    band's met1. Returns the vss sheet, the spine (None without it) and the band.
    """
    low_y = BANK_BASE
    high_y = low_y + UNIT_W + GATE_BAND
    low, columns = row(lay, cell, x, low_y, "top", units // 2)
    high, _ = row(lay, cell, x, high_y, "bottom", units // 2)
    left, right = x - 0.3, columns[-1] + TAP_COLUMN + 0.3
    band = (low_y + UNIT_W, high_y)

    # join both rows' gate rails on one met1 band
    lay.box(cell, "met1", low[0]["G"][0], low[0]["G"][1], low[-1]["G"][2], high[0]["G"][3])

    # cover each row with vss and bridge the band over every tap column
    top = high_y + UNIT_W + 1.4
    lay.box(cell, "met2", left, 0.0, right, band[0])
    lay.box(cell, "met2", left, band[1], right, top)
    bridges = []
    for column in columns:
        middle = column + TAP_COLUMN / 2
        bridges.append(lay.box(cell, "met2", max(left, middle - BRIDGE / 2), band[0], min(right, middle + BRIDGE / 2), band[1]))

    sheet = (left, 0.0, right, top)
    gates = (low[0]["G"][0], low[0]["G"][1], low[-1]["G"][2], high[0]["G"][3])
    if not spine:
        return sheet, None, gates

    # take the gates up to the spine through an island between each pair of bridges
    spine = (left, VSS_LANDING[1] + SPINE_CLEAR, right, top)
    for before, after in zip(bridges, bridges[1:]):
        island = (before[2] + ISLAND_CLEAR, band[0] + ISLAND_CLEAR, after[0] - ISLAND_CLEAR, band[1] - ISLAND_CLEAR)
        via_stack(lay, cell, "met1", "met4", *island)
    lay.box(cell, "met3", *spine)
    lay.box(cell, "met4", *spine)
    return sheet, spine, gates


def draw(lay):
    """The vgb bank, with its spine as the vgb pin and vss landings along the bottom."""
    cell = lay.cell("decoupling")
    sheet, spine, _ = bank(lay, cell, 0.3)
    pins = {"vgb": [("met4", spine)], "vss": []}

    # spread the vss landings along the bottom edge
    width, tall = VSS_LANDING
    step = (sheet[2] - sheet[0] - width) / (VSS_LANDINGS - 1)
    for index in range(VSS_LANDINGS):
        x1 = snap(sheet[0] + index * step)
        pins["vss"].append(("met2", (x1, 0.0, x1 + width, tall)))

    # The bank carries no DC, so it lists no paths.
    return cell, pins, []


def filter_bank(lay, name, units, exit_height):
    """A smaller bank without a spine, for a filter capacitor of the bias generator.

    Its gate leaves on met2 past the right end of the band and rises to exit_height.
    Returns the cell and its pins: the gate's met2 end and the vss met2 sheet.
    """
    if units % 2:
        raise ValueError(f"{name}: a bank of two rows needs an even number of units, not {units}")
    cell = lay.cell(name)
    sheet, _, band = bank(lay, cell, 0.3, units, spine=False)

    # carry the band's met1 past the sheet and up on met2
    exit_x = sheet[2] + 0.6
    lay.box(cell, "met1", band[2] - 0.3, band[1], exit_x + 1.0, band[3])
    via_stack(lay, cell, "met1", "met2", exit_x, band[1], exit_x + 1.0, band[3])
    gate = lay.box(cell, "met2", exit_x, band[1], exit_x + 1.0, exit_height)
    return cell, {"gate": [("met2", gate)], "vss": [("met2", sheet)]}


def head_paths(lay, cell, title, net, amps, head, pad):
    """The DC path through one head, from its met3 pad down to the poly, checked against the limits.

    li is left out: the kit gives it no figure, and it carries the current only
    between the licon and mcon arrays stacked over each other.
    """
    width, length = round(pad[2] - pad[0], 3), round(pad[3] - pad[1], 3)
    paths = [{"name": f"{title}, {net} head {layer}", "amps": amps, "layer": layer, "width": width, "length": length}
             for layer in ("met3", "met2", "met1")]
    for cut, box in (("via2", pad), ("via1", pad), ("mcon", head), ("licon", head)):
        paths.append({"name": f"{title}, {net} head {cut}", "amps": amps, "cut": cut, "count": cuts_inside(lay, cell, cut, box)})
    paths[-1]["limit_per_cut"] = LICON_AMPS
    return paths


def termination(lay, name, title, w, l, head, low_net, high_net, amps):
    """One line termination, running upward from low_net to high_net, with met3 heads.

    Returns the cell, its pins and the DC paths through both heads.
    """
    cell = lay.cell(name)
    low, high = poly_resistor(lay, cell, 0.0, 3.0, w, l, head=head)
    low_pad = (0.0, 0.0, w, low[3])
    high_pad = (0.0, high[1], w, high[3] + 2.0)
    via_stack(lay, cell, "met1", "met3", *low_pad)
    via_stack(lay, cell, "met1", "met3", *high_pad)
    paths = head_paths(lay, cell, title, low_net, amps, low, low_pad)
    paths += head_paths(lay, cell, title, high_net, amps, high, high_pad)
    return cell, {low_net: [("met3", low_pad)], high_net: [("met3", high_pad)]}, paths


def draw_terminations(lay):
    """The gate-line termination (vgb to gt) and the reverse drain termination (vdd to dt)."""
    gate = termination(lay, "gate_termination", "gate termination", 4.0, RG_LENGTH, GATE_HEAD, "vgb", "gt", GATE_AMPS)
    drain = termination(lay, "drain_termination", "drain termination", RD_WIDTH, RD_LENGTH, DRAIN_HEAD, "vdd", "dt", DRAIN_AMPS)
    return gate, drain
