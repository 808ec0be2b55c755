# distamp decoupling and line terminations
from primitives import cut_array, mos, poly_resistor, tap, via_stack

UNIT_W = 20.0
UNIT_L = 8.0
ROW_PITCH = 22.5
STRAP = 2.0
RD_LENGTH = 20.63


def bank(lay, cell, x, y, rows, columns):
    """Rows of long MOS-capacitor units, gates strapped on the right and the rest on vss.

    Returns the vss strap (met2, left) and the gate strap (met2, right) as boxes.
    """
    rails = []
    for row in range(rows):
        row_y = y + row * ROW_PITCH
        device = mos(lay, cell, x, row_y, UNIT_W, UNIT_L, columns, "n")
        rails.append(device)

        # tie a substrate tap into the source rail below the row
        tap(lay, cell, x, row_y - 1.3, device["outline"][2], row_y - 0.8, "p")
        lay.box(cell, "met1", x, row_y - 1.3, device["outline"][2], row_y - 0.3)

    # close the last row with a tap above its gate bar
    last_y = y + (rows - 1) * ROW_PITCH + UNIT_W
    cap_tap = tap(lay, cell, x, last_y + 1.2, rails[0]["outline"][2], last_y + 1.7, "p")

    left = x - 1.0 - STRAP
    right = rails[0]["outline"][2] + 1.0
    top = last_y + 1.7
    lay.box(cell, "met1", left, cap_tap[1], cap_tap[0] + 0.3, cap_tap[3])
    bottom = y - 1.3
    vss = lay.box(cell, "met2", left, bottom, left + STRAP, top)
    gate = lay.box(cell, "met2", right, bottom, right + STRAP, top)
    lay.box(cell, "met1", left, bottom, left + STRAP, top)

    # join each row's rails to the straps
    for device in rails:
        source, drain, gate_rail = device["S"], device["D"], device["G"]
        lay.box(cell, "met1", left, source[1], source[0] + 0.3, source[3])
        lay.box(cell, "met2", left, drain[1], drain[0] + 0.3, drain[3])
        cut_array(lay, cell, "via1", left + 0.1, source[1] + 0.1, left + STRAP - 0.1, source[3] - 0.1)
        lay.box(cell, "met1", gate_rail[2] - 0.3, gate_rail[1], right + STRAP, gate_rail[3])
        cut_array(lay, cell, "via1", right + 0.1, gate_rail[1] + 0.07, right + STRAP - 0.1, gate_rail[3] - 0.07)
    return vss, gate


def draw(lay):
    """The vgb bank with its series resistor, and the vcas bank, both tapped along the top."""
    cell = lay.cell("decoupling")
    pins = {}

    # vgb bank: 310 units in 10 rows of 31
    rows = 10
    vss_strap, vgbc = bank(lay, cell, 3.0, 2.0, rows, 31)
    top_row = 2.0 + (rows - 1) * ROW_PITCH
    top = vgbc[3]

    # series resistor from the bank's gates to vgb, at the top right
    resr_x = vgbc[2] + 2.0
    resr_low, resr_high = poly_resistor(lay, cell, resr_x, top_row + 10.0, 30.0, 1.8, head=1.0)
    lay.box(cell, "met2", vgbc[0], resr_low[1], resr_low[2], resr_low[3])
    cut_array(lay, cell, "via1", resr_x + 0.2, resr_low[1] + 0.1, resr_x + 29.8, resr_low[3] - 0.1)
    vgb = (resr_x, resr_high[1], resr_x + 30.0, top)
    via_stack(lay, cell, "met1", "met3", *vgb)
    pins["vgb"] = [("met3", vgb)]

    # vcas bank: 8 units in one row, right of the resistor
    vcas_x = resr_x + 36.0
    vcas_vss, vcas = bank(lay, cell, vcas_x, top_row, 1, 8)
    pins["vcas"] = [("met2", vcas)]

    # vss bar along the top, joined to both banks' straps
    bar = (vss_strap[0], top + 1.0, vcas[2], top + 3.0)
    lay.box(cell, "met2", *bar)
    lay.box(cell, "met2", vss_strap[0], vss_strap[1], vss_strap[2], bar[3])
    lay.box(cell, "met2", vcas_vss[0], vcas_vss[1], vcas_vss[2], bar[3])
    pins["vss"] = [("met2", bar)]
    return cell, pins


def termination(lay, name, w, l, low_net, high_net):
    """One line termination, running upward from low_net to high_net, with met3 heads."""
    cell = lay.cell(name)
    low, high = poly_resistor(lay, cell, 0.0, 3.0, w, l, head=1.0)
    low_pad = (0.0, 0.0, w, low[3])
    high_pad = (0.0, high[1], w, high[3] + 2.0)
    via_stack(lay, cell, "met1", "met3", *low_pad)
    via_stack(lay, cell, "met1", "met3", *high_pad)
    return cell, {low_net: [("met3", low_pad)], high_net: [("met3", high_pad)]}


def draw_terminations(lay):
    """The gate-line termination (vgb to gt) and the reverse drain termination (vdd to dt)."""
    gate = termination(lay, "gate_termination", 4.0, 4.5, "vgb", "gt")
    drain = termination(lay, "drain_termination", 10.0, RD_LENGTH, "vdd", "dt")
    return gate, drain
