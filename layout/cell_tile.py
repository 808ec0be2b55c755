# distamp gain cell tile
from primitives import ENDCAP, GATE_BAR, GATE_BAR_GAP, SD, cut_array, cuts_inside, mos, tap, via_stack

WIDTH = 4.0
LENGTH = 0.15
PITCH = LENGTH + SD
REPLICA_WIDTH = 4.0
REPLICA_FINGERS = 4

# vcas decoupling units
UNIT_W = 20.0
UNIT_L = 8.0
UNIT_PITCH = 22.5
STRAP = 2.0

# fingers a half, and at each row end
HALF = {"m1": 14, "m2": 12}
DUMMY = 2

# rows and rails, bottom to top
ROW_BASE = {"m1": 10.5, "m2": 24.3}
VSS_TOP = 10.2
TAP_ROW = (9.0, 9.8)
RING = 1.1
HEIGHT = 35.4             # psdm.1 keeps the ring's tap 0.38 um from the decoupling units' top tap
DECOUPLING_BOTTOM = 10.6   # 0.4 um over the strap, so the vcas strap clears the wide vss met2

# columns, from the tile's edge inward
GAP = 0.6
CENTRE_CLEAR = 3.5         # centre line to the inner edge of each M1 half
REPLICA_GAP = 0.6
TAP_OFFSET = 2.7           # rg and repmid columns from the centre line
REPMID_LINK = 1.2          # height of the replica drains' met2 link, three via2 at the column

# routing tracks
GATE_TRACK = 19.2
MID_TRACK = 21.0
DRAIN_PAD = 29.3
BAR_OFFSET = (0.55, 1.85)  # mid straps either side of a half's centre
RISER = 0.8
DRAIN_JOIN = 1.4
DRAIN_PIN = 2.4
PIN = 0.6
ZONE = 6.0
ZONE_CLEAR = 1.5           # landing zone to the nearest met3 column

# current of a cell at its worst corner, and the margin that every DC path carries
CELL_MA = 2.7
DESIGN_MA = 1.25 * CELL_MA
REPLICA_SHARE = 0.2        # 500 uA of replica current in the high range

# DCCURRENTDENSITY AVERAGE at Tj = 90 C, sky130_fd_sc_hd__nom.tlef, LAYER met1 to met4 (mA per um of width)
WIRE_MA = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8}
# the same file, LAYER mcon, via (via1 here), via2, via3 and via4 (mA a cut)
CUT_MA = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}


def island(fingers):
    return fingers * PITCH + SD


def device(lay, cell, x, base, fingers):
    return mos(lay, cell, x - island(fingers) / 2, base, WIDTH, LENGTH, fingers, "n", gate="top")


def raised_via(lay, cell, x, rail, top):
    """Via from a gate rail up to top, lifted off the poly bar."""
    # A via centred on the bar puts its met2 0.19 um from the 4 um drain rail, where met2.3 needs 0.28 um.
    bottom = rail[1] + 0.08
    lay.box(cell, "met1", x - 0.25, rail[1], x + 0.25, bottom + 0.51)
    via_stack(lay, cell, "met1", top, x - 0.25, bottom, x + 0.25, bottom + 0.51)
    return (x - 0.25, bottom, x + 0.25, bottom + 0.51)


def finger(lay, cell, x, y):
    """One replica-width finger on its own diffusion, with a contacted poly head above the gate.

    mos() cannot contact the gate of a single finger, whose bar is narrower
    than a licon, so the head here spans the island. Returns the strips' met1
    (left, right) and the head's met1.
    """
    width = island(1)
    top = y + REPLICA_WIDTH
    lay.box(cell, "diff", x, y, x + width, top)

    # source and drain strips
    strips = []
    for left in (x, x + PITCH):
        cut_array(lay, cell, "licon", left + 0.06, y + 0.06, left + SD - 0.06, top - 0.06)
        lay.box(cell, "li", left + 0.06, y - 0.03, left + SD - 0.06, top + 0.03)
        cut_array(lay, cell, "mcon", left + 0.06, y + 0.06, left + SD - 0.06, top - 0.06)
        strips.append(lay.box(cell, "met1", left, y, left + SD, top))

    # gate and its head, as wide as the island
    head_y1 = top + GATE_BAR_GAP
    head_y2 = head_y1 + GATE_BAR
    lay.box(cell, "poly", x + SD, y - ENDCAP, x + SD + LENGTH, head_y2)
    lay.box(cell, "poly", x, head_y1, x + width, head_y2)
    lay.box(cell, "npc", x - 0.1, head_y1 - 0.1, x + width + 0.1, head_y2 + 0.1)
    cut_array(lay, cell, "licon", x + 0.1, head_y1 + 0.08, x + width - 0.1, head_y2 - 0.08)
    lay.box(cell, "li", x + 0.06, head_y1, x + width - 0.06, head_y2)
    cut_array(lay, cell, "mcon", x + 0.12, head_y1 + 0.08, x + width - 0.12, head_y2 - 0.08)
    head = lay.box(cell, "met1", x + 0.06, head_y1 + 0.02, x + width - 0.06, head_y2 - 0.02)
    return strips, head


def carries(path):
    """The current in mA that a path can carry by the LEF."""
    if "cut" in path:
        return CUT_MA[path["cut"]] * path["count"]
    return WIRE_MA[path["layer"]] * path["width"]


def wire(name, share, layer, box, along="y"):
    """A path entry for a straight wire, running along x or y."""
    x1, y1, x2, y2 = box
    width, length = (y2 - y1, x2 - x1) if along == "x" else (x2 - x1, y2 - y1)
    return {"name": name, "share": round(share, 4), "layer": layer, "width": round(width, 3), "length": round(length, 3)}


def capacitor_units(lay, cell, x, y, rows, columns):
    """Rows of long MOS-capacitor units, gates strapped on the right and the rest on vss.

    Returns the vss strap (met2, left) and the gate strap (met2, right) as boxes.
    """
    rails = []
    for row in range(rows):
        row_y = y + row * UNIT_PITCH
        device = mos(lay, cell, x, row_y, UNIT_W, UNIT_L, columns, "n")
        rails.append(device)

        # tie a substrate tap into the source rail below the row
        tap(lay, cell, x, row_y - 1.3, device["outline"][2], row_y - 0.8, "p")
        lay.box(cell, "met1", x, row_y - 1.3, device["outline"][2], row_y - 0.3)

    # close the last row with a tap above its gate bar
    last_y = y + (rows - 1) * UNIT_PITCH + UNIT_W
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


def cuts(name, share, cut, number):
    return {"name": name, "share": round(share, 4), "cut": cut, "count": number}


def draw(lay):
    cell = lay.cell("cell_tile")
    decoupling = lay.cell("cell_tile_decoupling")
    pins = {}
    paths = []

    # decoupling units, one each side with the vcas strap facing the cell
    vss_strap, vcas_strap = capacitor_units(lay, decoupling, 1.0 + STRAP, 1.3, 1, 1)
    centre = RING + vcas_strap[2] + GAP + island(DUMMY) + GAP + island(HALF["m1"]) + CENTRE_CLEAR
    width = 2 * centre
    lay.place(cell, decoupling, RING, DECOUPLING_BOTTOM)
    lay.place(cell, decoupling, width - RING, DECOUPLING_BOTTOM, mirror_y=True)
    left_vcas = (RING + vcas_strap[0], DECOUPLING_BOTTOM + vcas_strap[1], RING + vcas_strap[2], DECOUPLING_BOTTOM + vcas_strap[3])
    right_vcas = (width - left_vcas[2], left_vcas[1], width - left_vcas[0], left_vcas[3])

    # join the units' vss straps down to the cell's strap
    for strap_x1, strap_x2 in ((RING + vss_strap[0], RING + vss_strap[2]), (width - RING - vss_strap[2], width - RING - vss_strap[0])):
        lay.box(cell, "met2", strap_x1, VSS_TOP - 0.1, strap_x2, DECOUPLING_BOTTOM + 0.1)

    # substrate ring, tap row and vss strap
    tap(lay, cell, 0.3, 0.3, width - 0.3, RING)
    tap(lay, cell, 0.3, RING, RING, HEIGHT - RING)
    tap(lay, cell, width - RING, RING, width - 0.3, HEIGHT - RING)
    tap(lay, cell, RING, TAP_ROW[0], width - RING, TAP_ROW[1])
    tap(lay, cell, 0.3, HEIGHT - RING, width - 0.3, HEIGHT - 0.3)
    lay.box(cell, "met1", 0, 0, RING, HEIGHT)
    lay.box(cell, "met1", width - RING, 0, width, HEIGHT)
    lay.box(cell, "met1", 0, HEIGHT - RING, width, HEIGHT)
    via_stack(lay, cell, "met1", "met2", 0, 0, width, VSS_TOP)

    # both rows, halves mirror-wise about the centre line
    xa = centre - CENTRE_CLEAR - island(HALF["m1"]) / 2
    xb = width - xa
    dummy_x = left_vcas[2] + GAP + island(DUMMY) / 2
    devices = {}
    for row, base in ROW_BASE.items():
        devices[row] = {"a": device(lay, cell, xa, base, HALF[row]), "b": device(lay, cell, xb, base, HALF[row])}
        device(lay, cell, dummy_x, base, DUMMY)
        device(lay, cell, width - dummy_x, base, DUMMY)
        edge = dummy_x - island(DUMMY) / 2 - 0.125
        lay.box(cell, "nsdm", edge, base - 0.125, width - edge, base + WIDTH + 0.125)

    # tie the row-end dummies of both rows down to the strap
    dummy_top = ROW_BASE["m2"] + WIDTH + 0.58
    for x in (dummy_x, width - dummy_x):
        lay.box(cell, "met1", x - island(DUMMY) / 2, ROW_BASE["m1"] - 0.7, x + island(DUMMY) / 2, dummy_top)

    # replica fingers on the centre line, sources at both ends, and a dummy finger either side
    # Each dummy has its own island, like the row-end dummies, so that no extracted device shares a strip
    # with the replica.
    base = ROW_BASE["m1"]
    replica_x = centre - island(REPLICA_FINGERS) / 2
    replica = mos(lay, cell, replica_x, base, REPLICA_WIDTH, LENGTH, REPLICA_FINGERS, "n", gate="top")
    for x in (replica_x - REPLICA_GAP - island(1), replica_x + island(REPLICA_FINGERS) + REPLICA_GAP):
        _, dummy_head = finger(lay, cell, x, base)
        lay.box(cell, "met1", x, base - 0.7, x + island(1), dummy_head[3])

    # replica drains out to the repmid column on met2
    repmid_x = centre - TAP_OFFSET
    link_top = base + 1.0 + REPMID_LINK
    link = lay.box(cell, "met2", repmid_x - PIN / 2, base + 1.0, replica["D"][0], link_top)
    link_via2 = via_stack(lay, cell, "met2", "met3", repmid_x - PIN / 2, base + 1.0, repmid_x + PIN / 2, link_top)["via2"]
    repmid = lay.box(cell, "met3", repmid_x - PIN / 2, 0, repmid_x + PIN / 2, link_top)
    pins["repmid"] = [("met3", (repmid[0], 0, repmid[2], 1.0))]

    # replica gate across to the rg column on met2
    rg_x = centre + TAP_OFFSET
    pad = raised_via(lay, cell, centre, replica["G"], "met2")
    lay.box(cell, "met2", pad[0], pad[1], rg_x + PIN / 2, pad[3])
    via_stack(lay, cell, "met2", "met3", rg_x - PIN / 2, pad[1], rg_x + PIN / 2, pad[3])
    lay.box(cell, "met3", rg_x - PIN / 2, 0, rg_x + PIN / 2, pad[3])
    pins["rg"] = [("met3", (rg_x - PIN / 2, 0, rg_x + PIN / 2, 1.0))]

    lower, upper = devices["m1"], devices["m2"]
    rail_bottom, rail_top = upper["a"]["S"][1], upper["a"]["S"][3]

    # strap each mid node from the M1 drain rail up to the M2 source rail
    strap_bottom = ROW_BASE["m1"] + WIDTH - 0.5
    for x in (xa, xb):
        for x1, x2 in ((x - BAR_OFFSET[1], x - BAR_OFFSET[0]), (x + BAR_OFFSET[0], x + BAR_OFFSET[1])):
            mid_strap = lay.box(cell, "met2", x1, strap_bottom, x2, rail_top)
            via_stack(lay, cell, "met1", "met2", x1, rail_bottom, x2, rail_top)
    strap_via1 = cuts_inside(lay, cell, "via1", (mid_strap[0], rail_bottom, mid_strap[2], rail_top))

    # join the two halves of mid on met3
    middle = (BAR_OFFSET[0] + BAR_OFFSET[1]) / 2
    for x in (xa + middle, xb - middle):
        via_stack(lay, cell, "met2", "met3", x - 0.25, MID_TRACK - 0.2, x + 0.25, MID_TRACK + 0.2)
    lay.box(cell, "met3", xa + middle - 0.25, MID_TRACK - 0.15, xb - middle + 0.25, MID_TRACK + 0.15)

    # gate halves to one met3 pin on the centre line
    for x, half in ((xa, "a"), (xb, "b")):
        gate_pad = raised_via(lay, cell, x, lower[half]["G"], "met3")
        lay.box(cell, "met3", x - 0.15, gate_pad[1], x + 0.15, GATE_TRACK + 0.15)
    lay.box(cell, "met3", xa - 0.15, GATE_TRACK - 0.15, xb + 0.15, GATE_TRACK + 0.15)
    lay.box(cell, "met3", centre - PIN / 2, 0, centre + PIN / 2, GATE_TRACK + 0.15)
    pins["g"] = [("met3", (centre - PIN / 2, 0, centre + PIN / 2, 1.0))]

    # cascode gates to one vcas rail, out to both decoupling straps
    gates = [upper["a"]["G"], upper["b"]["G"]]
    lay.box(cell, "met1", gates[0][0], gates[0][1], gates[1][2], gates[0][3])
    left_pad = raised_via(lay, cell, gates[0][0] + 0.25, gates[0], "met2")
    right_pad = raised_via(lay, cell, gates[1][2] - 0.25, gates[1], "met2")
    lay.box(cell, "met2", left_vcas[0], left_pad[1], left_pad[2], left_pad[3])
    lay.box(cell, "met2", right_pad[0], right_pad[1], right_vcas[2], right_pad[3])

    # vcas pin below the left decoupling strap
    vcas_x = (left_vcas[0] + left_vcas[2]) / 2
    via_stack(lay, cell, "met2", "met3", left_vcas[0], left_vcas[1], left_vcas[2], left_vcas[1] + 1.0)
    lay.box(cell, "met3", vcas_x - PIN / 2, 0, vcas_x + PIN / 2, left_vcas[1] + 1.0)
    pins["vcas"] = [("met3", (vcas_x - PIN / 2, 0, vcas_x + PIN / 2, 1.0))]

    # drains up to one met3 pin on the centre line
    riser_bottom = ROW_BASE["m2"] + WIDTH - 1.0
    for x in (xa, xb):
        riser = lay.box(cell, "met2", x - RISER / 2, riser_bottom, x + RISER / 2, DRAIN_PAD + DRAIN_JOIN)
        via_stack(lay, cell, "met2", "met3", x - RISER / 2, DRAIN_PAD, x + RISER / 2, DRAIN_PAD + DRAIN_JOIN)
    riser_via2 = cuts_inside(lay, cell, "via2", (xa - RISER / 2, DRAIN_PAD, xa + RISER / 2, DRAIN_PAD + DRAIN_JOIN))
    join = lay.box(cell, "met3", xa - RISER / 2, DRAIN_PAD, xb + RISER / 2, DRAIN_PAD + DRAIN_JOIN)
    drain_up = lay.box(cell, "met3", centre - DRAIN_PIN / 2, DRAIN_PAD, centre + DRAIN_PIN / 2, HEIGHT)
    pins["d"] = [("met3", (drain_up[0], HEIGHT - 1.0, drain_up[2], HEIGHT))]

    # landing zones for the vss stacks, below each M1 half and clear of the met3 columns
    zone_right = repmid_x - PIN / 2 - ZONE_CLEAR
    zones = [(zone_right - ZONE, 0, zone_right, ZONE), (width - zone_right, 0, width - zone_right + ZONE, ZONE)]
    pins["vss"] = [("met2", zone) for zone in zones]
    pins["centre"] = [("none", (centre, 0, centre, 0))]

    # DC paths, drain side first
    m2 = upper["a"]
    drain_strip = m2["strips"][1]
    m1_strip = lower["a"]["strips"][1]

    # The replica's sources join the strap, so each side carries half of the cell's and the replica's current.
    vss_share = (1 + REPLICA_SHARE) / 2

    def strip_cuts(layer, strip, row):
        return cuts_inside(lay, cell, layer, (strip[0], ROW_BASE[row], strip[1], ROW_BASE[row] + WIDTH))

    paths += [
        cuts("M2 drain strip mcon, each", 2 / 24, "mcon", strip_cuts("mcon", drain_strip, "m2")),
        cuts("M2 drain strip via1, each", 2 / 24, "via1", strip_cuts("via1", drain_strip, "m2")),
        wire("M2 drain rail, each half", 0.5, "met2", m2["D"], along="x"),
        wire("drain riser, each half", 0.5, "met2", riser),
        cuts("drain riser via2, each half", 0.5, "via2", riser_via2),
        wire("drain join, each side", 0.5, "met3", join, along="x"),
        wire("drain up to pin d", 1.0, "met3", drain_up),
        wire("M2 source rail, each end", 1 / 24, "met1", m2["S"], along="x"),
        cuts("M2 source strip mcon, each", 2 / 24, "mcon", strip_cuts("mcon", m2["strips"][2], "m2")),
        cuts("mid strap via1, each", 0.25, "via1", strap_via1),
        wire("mid strap, each", 0.25, "met2", mid_strap),
        wire("M1 drain rail, each half", 0.5, "met2", lower["a"]["D"], along="x"),
        cuts("M1 drain strip via1, each", 2 / 28, "via1", strip_cuts("via1", m1_strip, "m1")),
        cuts("M1 drain strip mcon, each", 2 / 28, "mcon", strip_cuts("mcon", m1_strip, "m1")),
        cuts("M1 source strip mcon, each", 2 / 28, "mcon", strip_cuts("mcon", lower["a"]["strips"][2], "m1")),
        wire("vss strap, met1", vss_share, "met1", (0, 0, width, VSS_TOP), along="x"),
        wire("vss strap, met2", vss_share, "met2", (0, 0, width, VSS_TOP), along="x"),
    ]
    paths += [cuts(f"vss strap via1 under the {side} landing zone", vss_share, "via1", cuts_inside(lay, cell, "via1", zone))
              for side, zone in zip(("left", "right"), zones)]

    # replica paths, the inner strips at half its current
    inner_drain, inner_source = replica["strips"][1], replica["strips"][2]
    paths += [
        cuts("replica drain strip mcon, each", REPLICA_SHARE / 2, "mcon", strip_cuts("mcon", inner_drain, "m1")),
        cuts("replica drain strip via1, each", REPLICA_SHARE / 2, "via1", strip_cuts("via1", inner_drain, "m1")),
        wire("replica drain link to the repmid column", REPLICA_SHARE, "met2", link, along="x"),
        cuts("replica drain via2 at the repmid column", REPLICA_SHARE, "via2", link_via2),
        wire("replica drain to pin repmid", REPLICA_SHARE, "met3", repmid),
        cuts("replica source strip mcon, each", REPLICA_SHARE / 2, "mcon", strip_cuts("mcon", inner_source, "m1")),
        wire("replica source strip down to the strap, each", REPLICA_SHARE / 2, "met1",
             (inner_source[0], replica["S"][1], inner_source[1], base)),
    ]
    for path in paths:
        if carries(path) < DESIGN_MA * path["share"] - 1e-9:
            raise ValueError(f"{path['name']}: carries {carries(path):.2f} mA, needs {DESIGN_MA * path['share']:.2f} mA")

    # round the pins to the layout grid
    pins = {name: [(layer, tuple(round(value, 3) for value in box)) for layer, box in entries] for name, entries in pins.items()}
    return cell, pins, paths
