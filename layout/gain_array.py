# distamp gain array
from primitives import SD, mos, tap, via_stack

WIDTH = 4.0
LENGTH = 0.15
PITCH = LENGTH + SD

# fingers a row: cell halves, replica, dummies
HALF = {"m1": 14, "m2": 12}
REPLICA = {"m1": 3, "m2": 4}
DUMMY = 2

# rows and rails, bottom to top
ROW_BASE = {"m1": 10.5, "m2": 24.3}
VSS_TOP = 10.2
TAP_ROW = (9.0, 9.8)
RING = 1.1
HEIGHT = 36.4

# columns: dummy, then the a halves at a fixed pitch, then the replica on the centre line
DUMMY_LEFT = 1.7
GAP = 0.6
REPLICA_GAP = 1.26
COLUMN = HALF["m1"] * PITCH + SD + GAP

# routing tracks
GATE_TRACK = 19.2          # g1, then 1.1 um lower for each cell
MID_TRACK = 21.0           # mid1, then 0.7 um higher for each cell
DRAIN_PAD = 29.3           # d1 pad, then 1.5 um higher for each cell
BAR_OFFSET = (0.55, 1.85)  # mid straps either side of a half's centre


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


def draw(lay):
    cell = lay.cell("gain_array")
    first = DUMMY_LEFT + island(DUMMY) + GAP + island(HALF["m1"]) / 2
    centre = first + 3 * COLUMN + island(HALF["m1"]) / 2 + REPLICA_GAP + island(REPLICA["m1"]) / 2
    width = 2 * centre
    left = [first + index * COLUMN for index in range(4)]
    right = [width - x for x in left]
    pins = {}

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
    pins["vss"] = [("met1", (0, 0, width, VSS_TOP)), ("met2", (0, 0, width, VSS_TOP))]

    # draw both rows
    devices = {}
    for row, base in ROW_BASE.items():
        devices[row] = {
            "a": [device(lay, cell, x, base, HALF[row]) for x in left],
            "b": [device(lay, cell, x, base, HALF[row]) for x in right],
            "replica": device(lay, cell, centre, base, REPLICA[row]),
        }
        lay.box(cell, "nsdm", DUMMY_LEFT - 0.125, base - 0.125, width - DUMMY_LEFT + 0.125, base + WIDTH + 0.125)

        # dummies, shorted to the ring with one met1 block each
        top = base + WIDTH + 0.58
        dummy = island(DUMMY)
        device(lay, cell, DUMMY_LEFT + dummy / 2, base, DUMMY)
        device(lay, cell, width - DUMMY_LEFT - dummy / 2, base, DUMMY)
        lay.box(cell, "met1", 0, base - 0.7, DUMMY_LEFT + dummy, top)
        lay.box(cell, "met1", width - DUMMY_LEFT - dummy, base - 0.7, width, top)

    lower, upper = devices["m1"], devices["m2"]
    rail_bottom, rail_top = upper["a"][0]["S"][1], upper["a"][0]["S"][3]

    # strap each mid node from the M1 drain rail up to the M2 source rail
    strap_bottom = ROW_BASE["m1"] + WIDTH - 0.5
    for x in left + right:
        for x1, x2 in ((x - BAR_OFFSET[1], x - BAR_OFFSET[0]), (x + BAR_OFFSET[0], x + BAR_OFFSET[1])):
            lay.box(cell, "met2", x1, strap_bottom, x2, rail_top)
            via_stack(lay, cell, "met1", "met2", x1, rail_bottom, x2, rail_top)

    # join the halves of each mid node on met3
    middle = (BAR_OFFSET[0] + BAR_OFFSET[1]) / 2
    for index, (xa, xb) in enumerate(zip(left, right)):
        y = MID_TRACK + 0.7 * index
        for x in (xa + middle, xb - middle):
            via_stack(lay, cell, "met2", "met3", x - 0.25, y - 0.2, x + 0.25, y + 0.2)
        lay.box(cell, "met3", xa + middle - 0.25, y - 0.15, xb - middle + 0.25, y + 0.15)

    # bring each cell's gate halves to one met3 pin at the bottom
    for index, (xa, xb) in enumerate(zip(left, right)):
        y = GATE_TRACK - 1.1 * index
        pad = raised_via(lay, cell, xa, lower["a"][index]["G"], "met3")
        raised_via(lay, cell, xb, lower["b"][index]["G"], "met3")
        lay.box(cell, "met3", xa - 0.15, 0, xa + 0.15, y + 0.15)
        lay.box(cell, "met3", xb - 0.15, pad[1], xb + 0.15, y + 0.15)
        lay.box(cell, "met3", xa - 0.15, y - 0.15, xb + 0.15, y + 0.15)
        pins[f"g{index + 1}"] = [("met3", (xa - 0.15, 0, xa + 0.15, 1.0))]

    # replica gate, and its mid node in its own column
    x = centre + 0.445
    pad = raised_via(lay, cell, x, lower["replica"]["G"], "met3")
    lay.box(cell, "met3", x - 0.15, 0, x + 0.15, pad[3])
    pins["rg"] = [("met3", (x - 0.15, 0, x + 0.15, 1.0))]
    x1, x2 = pad[0] - 0.2 - 0.51, pad[0] - 0.2
    lay.box(cell, "met2", x1, strap_bottom, x2, rail_top)
    via_stack(lay, cell, "met1", "met2", x1, rail_bottom, x2, rail_top)

    # tie the cascode gates into one vcas rail with a pin at the left edge
    gates = [upper["a"][0]["G"], upper["b"][0]["G"]]
    lay.box(cell, "met1", gates[0][0], gates[0][1], gates[1][2], gates[0][3])
    pad = raised_via(lay, cell, gates[0][0] + 0.25, gates[0], "met2")
    lay.box(cell, "met2", 0, pad[1], pad[2], pad[3])
    pins["vcas"] = [("met2", (0, pad[1], RING, pad[3]))]

    # raise each cell's drains to one met3 pin at the top
    # Risers of 0.8 um and four via2 cuts carry the 1.25 mA of a half.
    riser_bottom = ROW_BASE["m2"] + WIDTH - 1.0
    for index, (xa, xb) in enumerate(zip(left, right)):
        y = DRAIN_PAD + 1.5 * index
        for x in (xa, xb):
            lay.box(cell, "met2", x - 0.4, riser_bottom, x + 0.4, y + 1.0)
            via_stack(lay, cell, "met2", "met3", x - 0.4, y, x + 0.4, y + 1.0)
        lay.box(cell, "met3", xa - 0.4, y + 0.3, xb + 0.4, y + 0.7)
        lay.box(cell, "met3", xa - 0.3, y + 0.5, xa + 0.3, HEIGHT)
        pins[f"d{index + 1}"] = [("met3", (xa - 0.3, HEIGHT - 1.0, xa + 0.3, HEIGHT))]

    # replica drain straight up on met2
    lay.box(cell, "met2", centre - 0.25, riser_bottom, centre + 0.25, HEIGHT)
    pins["rep"] = [("met2", (centre - 0.25, HEIGHT - 1.0, centre + 0.25, HEIGHT))]

    # round the pins to the layout grid
    pins = {name: [(layer, tuple(round(value, 3) for value in box)) for layer, box in entries] for name, entries in pins.items()}
    return cell, pins
