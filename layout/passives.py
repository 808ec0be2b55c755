# distamp decoupling and line terminations
from primitives import SD, cut_array, cuts_inside, mos, poly_across, poly_resistor, snap, tap, via_stack

# The kit's technology LEF gives no figure for licon, so 0.1 mA a licon is assumed as a
# conservative bound and handed to the path table with the head's licon count.
LICON_AMPS = 0.1e-3

# terminations: DC at the top of the window, before the margin
GATE_AMPS = 0.8e-3
DRAIN_AMPS = 5.4e-3
# The drain head is 1.2 um long to fit three licon rows, 87 licons for 6.75 mA.
GATE_HEAD = 1.0
DRAIN_HEAD = 1.2

# vgb bank and its series resistor
BANK_UNITS = 310
BANK_ROWS = 4
BANK_COLUMNS = 78
BANK_BASE = 1.6
RESR_W = 30.0
RESR_L = 1.8
RESR_HEAD = 1.0
VGB_PAD = 2.8
STRAP_GAP = 1.5
VSS_LANDING = (20.0, 4.5)
VSS_LANDINGS = 6
UNIT_W = 20.0
UNIT_L = 8.0
ROW_PITCH = 22.5
STRAP = 2.0
RD_LENGTH = 20.63


def bank(lay, cell, x, y, rows, columns):
    """BANK_UNITS long MOS-capacitor units in rows of columns, the remainder in the top row.

    x is the left edge of the gate strap, which joins every row's gate rail on
    met1 to met3, and y the first row's diffusion edge. Sources, drains and
    taps share one met2 sheet, which reaches down to y = 0. Returns the sheet
    as a box.
    """
    counts = [min(columns, BANK_UNITS - row * columns) for row in range(rows)]
    if counts[-1] <= 0 or sum(counts) != BANK_UNITS:
        raise ValueError(f"bank: {rows} rows of {columns} do not hold {BANK_UNITS} units")
    strap_x2 = x + STRAP
    left = strap_x2 + STRAP_GAP
    right = left + columns * (UNIT_L + SD) + SD

    # draw the rows, each with a substrate tap under its source rail
    # Every tap runs the bank's full width, so that the long row under the short one stays within 15 um of a tap (LU.2).
    devices = []
    for row, count in enumerate(counts):
        row_y = y + row * ROW_PITCH
        device = mos(lay, cell, left, row_y, UNIT_W, UNIT_L, count, "n")
        devices.append(device)
        tap(lay, cell, left, row_y - 1.3, right, row_y - 0.8, "p")
        lay.box(cell, "met1", left, row_y - 1.3, right, row_y - 0.3)
        cut_array(lay, cell, "via1", left + 0.1, row_y - 1.25, right - 0.1, row_y - 0.35)

        # run the gate rail out to the strap
        gate = device["G"]
        lay.box(cell, "met1", x, gate[1], gate[0] + 0.3, gate[3])

    # close the top row with a tap above its gate bar
    top_y = y + (rows - 1) * ROW_PITCH + UNIT_W
    top_right = devices[-1]["outline"][2]
    cap_tap = tap(lay, cell, left, top_y + 1.2, top_right, top_y + 1.7, "p")
    cut_array(lay, cell, "via1", left + 0.1, cap_tap[1] + 0.1, top_right - 0.1, cap_tap[3] - 0.1)

    # stack the gate strap from the lowest rail to the highest
    via_stack(lay, cell, "met1", "met3", x, devices[0]["G"][1], strap_x2, devices[-1]["G"][3])

    # cover the bank with the vss sheet, which the drains' rails already are
    return lay.box(cell, "met2", left - 0.3, 0.0, right + 0.3, cap_tap[3] + 0.1)


def draw(lay):
    """The vgb bank, its series resistor on the left and vss landings along the bottom."""
    cell = lay.cell("decoupling")
    pins = {}

    # stand the series resistor at the left edge, halfway up the bank
    height = BANK_BASE + (BANK_ROWS - 1) * ROW_PITCH + UNIT_W
    vgb_end, vgbc_end = poly_across(lay, cell, VGB_PAD + 0.1, snap((height - RESR_W) / 2), RESR_W, RESR_L, RESR_HEAD)
    vgb = (0.0, vgb_end[1], vgb_end[2], vgb_end[3])
    via_stack(lay, cell, "met1", "met3", *vgb)
    pins["vgb"] = [("met3", vgb)]

    # put the bank's gate strap over the resistor's far head
    sheet = bank(lay, cell, vgbc_end[0], BANK_BASE, BANK_ROWS, BANK_COLUMNS)

    # spread the vss landings along the bottom edge
    width, tall = VSS_LANDING
    step = (sheet[2] - sheet[0] - width) / (VSS_LANDINGS - 1)
    pins["vss"] = []
    for index in range(VSS_LANDINGS):
        x1 = snap(sheet[0] + index * step)
        pins["vss"].append(("met2", (x1, 0.0, x1 + width, tall)))

    # The bank carries no DC, so it lists no paths.
    return cell, pins, []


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
    gate = termination(lay, "gate_termination", "gate termination", 4.0, 4.5, GATE_HEAD, "vgb", "gt", GATE_AMPS)
    drain = termination(lay, "drain_termination", "drain termination", 10.0, RD_LENGTH, DRAIN_HEAD, "vdd", "dt", DRAIN_AMPS)
    return gate, drain
