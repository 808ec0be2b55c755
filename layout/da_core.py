#!/usr/bin/env python3
# distamp core
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bias  # noqa: E402
import cell_tile  # noqa: E402
import floorplan  # noqa: E402
import passives  # noqa: E402
from floorplan import CELL_X, DT_X, GT_X, HEIGHT, PAD  # noqa: E402
from paths import Limits, PathError, PathTable  # noqa: E402
from primitives import Layout, via_stack  # noqa: E402

# currents at the top of the core-current window: the four cells' current over iref
# reaches 108 in the high range (the da_core row), so 2.7 mA a cell, and the reverse
# termination carries its share against the next stage's 100 ohm
CELL_AMPS = 2.7e-3
DT_AMPS = passives.DRAIN_AMPS
GATE_AMPS = 0.8e-3
REPLICA_AMPS = bias.REPLICA_AMPS
VDD_AMPS = bias.VDD_AMPS
VSS_AMPS = bias.VSS_AMPS
DRIVER_AMPS = bias.DRIVER_AMPS
GM_CELL = 0.025
SHARED_RETURN_LIMIT = 0.5

# the strip, in um: gate taps on the bottom edge, drain taps on the top edge
TILE_TOP = HEIGHT - PAD - 2.0
DT_VDD_Y = 75.0
BUS = {"vcas": (8.0, 1.0), "rg": (11.0, 1.0), "repmid": (15.0, 3.0)}
# height of each bus drop's via3 landings; repmid's carry the replica's current
DROP_LANDING = {"vcas": 0.6, "rg": 0.6, "repmid": 1.4}
# filter capacitors of the bias generator in the gaps between the tiles, as (bank, gap after
# cell, units, bus height), each gate bus above vcas and below the gate stubs' landings
FILTERS = {"vcf": ("xcvf", 2, 26, 57.8), "nbf": ("xcnf", 3, 4, 59.8)}
FILTER_BUS = 0.6
FILTER_SPACE = 3.0
# the bias generator's ports on its left edge, each with its own drop
DROPS = ["repmid", "rg", "vcas", "vcf", "nbf"]
DROP_WIDTH = {"repmid": 1.2}
DROP_PITCH = 1.6
VDD_BUS = (39.0, 43.0)
VSS_BUS = (25.0, 35.0)
BUS_START = CELL_X[0] - 40.0
STUB = 2.0
STUB_LANDING = 3.0
STRAP = 15.0
STRAP_NARROW = 20.0

# the gt end: bias generator over the gate termination, then the vgb bank up to the strip's end
BIAS_X = CELL_X[-1] + 38.0
BIAS_Y = 44.5
BANK_GAP = 3.0
# top pins stay clear of the drain line's last half section
PIN_MIN_X = 882.0
BANK_Y = 3.0
# 1.13 pF measured on a 20 x 8 um unit at the bank's lowest bias (about 0.69 V), scaled by gate area
BANK_DRAWN_PF = 1.13 * passives.BANK_UNITS * passives.UNIT_W / 20.0
VGB_BAR = (12.0, 24.0)
# met3 and met4 of the bar join over this length at each end
VGB_JOIN = 8.0
TOP_PINS = bias.TOP_PORTS


def moved(box, offset, mirror_x=False):
    """A part's box in the top cell, for a part placed at offset (mirrored about the x axis first)."""
    x, y = offset
    if mirror_x:
        box = (box[0], -box[3], box[2], -box[1])
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


def bus_drop_x(net):
    """Where a bus turns up to its port on the bias generator's left edge."""
    return BIAS_X - 1.5 - DROP_PITCH * (len(DROPS) - 1 - DROPS.index(net))


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def pad(lay, cell, net, x, edge, stacked=True):
    """A met5 landing for a line tap on the top or bottom edge, stacked down to met3 where the tap arrives there."""
    y1, y2 = (HEIGHT - PAD, HEIGHT) if edge == "top" else (0.0, PAD)
    box = (x - PAD / 2, y1, x + PAD / 2, y2)
    counts = {}
    if stacked:
        counts = via_stack(lay, cell, "met3", "met5", *box)
    else:
        lay.box(cell, "met5", *box)
    lay.label(cell, "met5", x, (y1 + y2) / 2, net)
    return counts


class Strip:
    """The top cell, its path table and its pins."""

    def __init__(self, table):
        self.lay = Layout("da_core")
        self.top = self.lay.top
        self.table = table

    def box(self, layer, *box):
        return self.lay.box(self.top, layer, *box)

    def stack(self, bottom, top, *box):
        """Draw a via stack and return the number of cuts on each cut layer."""
        return via_stack(self.lay, self.top, bottom, top, *box)

    def pin(self, net, layer, box):
        """Label a pin on its metal; the box must touch the core's outline."""
        self.lay.label(self.top, layer, *centre(box), net)


def draw_cells(strip):
    """Four tiles at the taps, with their gate stubs, drain pads, vss straps and bus drops."""
    lay = strip.lay
    tile, tile_pins, tile_paths = cell_tile.draw(lay)
    height = lay.bbox(tile)[3]
    tile_y = TILE_TOP - height
    strip.tile_half = lay.bbox(tile)[2] / 2
    axis = tile_pins["centre"][0][1][0]
    buses = {net: tile_y - depth for net, (depth, _) in BUS.items()}

    # The replica's sources return through each cell's own vss pins.
    replica_amps = CELL_AMPS * cell_tile.REPLICA_SHARE
    vss_amps = CELL_AMPS + replica_amps

    for index, x in enumerate(CELL_X):
        offset = (x - axis, tile_y)
        lay.place(strip.top, tile, *offset)
        number = index + 1

        def tile_pin(net, which=0):
            return moved(tile_pins[net][which][1], offset)

        # drain up to its pad
        drain = tile_pin("d")
        strip.box("met3", drain[0], drain[3] - 0.5, drain[2], HEIGHT - PAD + 0.5)
        drain_pad = pad(lay, strip.top, f"d{number}", x, "top")

        # gate down a met5 stub to its pad
        gate = tile_pin("g")
        top_of_stub = tile_y - 3.5
        strip.box("met3", gate[0], top_of_stub, gate[2], gate[1] + 0.5)
        strip.stack("met3", "met5", x - STUB_LANDING / 2, top_of_stub, x + STUB_LANDING / 2, top_of_stub + STUB_LANDING)
        strip.box("met5", x - STUB / 2, PAD - 0.5, x + STUB / 2, top_of_stub + STUB_LANDING)
        pad(lay, strip.top, f"g{number}", x, "bottom", stacked=False)

        # bias nets down to their buses on met4
        drops = {}
        for net in BUS:
            source = tile_pin(net)
            middle = centre(source)[0]
            height = DROP_LANDING[net]
            strip.box("met3", source[0], source[1] - 1.0 - height, source[2], source[1] + 0.5)
            upper = strip.stack("met3", "met4", middle - 0.3, source[1] - 0.9 - height, middle + 0.3, source[1] - 0.9)
            drop = strip.box("met4", middle - 0.3, buses[net], middle + 0.3, source[1] - 0.9)
            lower = strip.stack("met3", "met4", middle - 0.3, buses[net] - height / 2, middle + 0.3, buses[net] + height / 2)
            drops[net] = (upper["via3"], drop, lower["via3"])

        # vss straps from the landing zones down to the cell's own pins on the bottom edge
        zone_cuts = {"via2": 0, "via3": 0}
        for which in range(len(tile_pins["vss"])):
            zone = tile_pin("vss", which)
            for cut, number_of_cuts in strip.stack("met2", "met4", *zone).items():
                zone_cuts[cut] += number_of_cuts
            # Below the buses each strap widens away from the gate stub, to keep its coupling off the tap.
            toward = -1 if centre(zone)[0] < x else 1
            inner = zone[0] if toward < 0 else zone[2]
            outer = inner + toward * STRAP
            x1, x2 = sorted((inner, outer))
            narrow = tile_y - STRAP_NARROW
            strip.box("met4", zone[0], narrow, zone[2], zone[3])
            strip.box("met4", x1, 0.0, x2, narrow + 0.5)
            strip.box("met4", min(x1, zone[0]), narrow - 0.5, max(x2, zone[2]), narrow + 0.5)
            strip.stack("met3", "met4", x1, VSS_BUS[0], x2, VSS_BUS[1])
            strip.pin("vss", "met4", (x1, 0.0, x2, 1.0))

        # the tile's own paths, then its pads and straps
        strip.table.add(tile_paths, amps_per_share=CELL_AMPS, prefix=f"cell {number}: ")
        strip.table.cuts(f"d{number} pad: via3", CELL_AMPS, "via3", drain_pad["via3"])
        strip.table.cuts(f"d{number} pad: via4", CELL_AMPS, "via4", drain_pad["via4"])
        strip.table.wire(f"d{number}: met3 to its pad", CELL_AMPS, "met3", drain[2] - drain[0], HEIGHT - PAD - drain[3] + 1.0)
        zone = tile_pins["vss"][0][1]
        strip.table.wire(f"cell {number} vss: two met4 straps past the buses", vss_amps, "met4",
                         2 * (zone[2] - zone[0]), STRAP_NARROW + zone[1])
        strip.table.wire(f"cell {number} vss: two met4 straps", vss_amps, "met4", 2 * STRAP, tile_y - STRAP_NARROW)
        strip.table.cuts(f"cell {number} vss: via2 at the zones", vss_amps, "via2", zone_cuts["via2"])
        strip.table.cuts(f"cell {number} vss: via3 at the zones", vss_amps, "via3", zone_cuts["via3"])
        upper, drop, lower = drops["repmid"]
        strip.table.cuts(f"cell {number} repmid: via3 below the tile", replica_amps, "via3", upper)
        strip.table.wire(f"cell {number} repmid: met4 down to its bus", replica_amps, "met4", drop[2] - drop[0], drop[3] - drop[1])
        strip.table.cuts(f"cell {number} repmid: via3 at the bus", replica_amps, "via3", lower)

    # buses along the strip to the bias generator
    for net, (depth, width) in BUS.items():
        y = buses[net]
        strip.box("met3", BUS_START, y - width / 2, bus_drop_x(net) + DROP_WIDTH.get(net, 0.6) / 2, y + width / 2)
    strip.box("met3", BUS_START, VSS_BUS[0], GT_X - 20.0, VSS_BUS[1])
    length = BIAS_X - BUS_START
    for net, (depth, width) in BUS.items():
        strip.table.route(f"{net} along the strip", "met3", width, length)
    strip.table.wire("repmid bus, met3 at the bias generator", REPLICA_AMPS, "met3", BUS["repmid"][1], length)
    strip.table.route("vss bus along the strip", "met3", VSS_BUS[1] - VSS_BUS[0], GT_X - 20.0 - BUS_START)
    strip.table.route("gate stub, each tap", "met5", STUB, tile_y - PAD)
    return buses


def draw_dt_end(strip, terminations):
    """The reverse drain termination at dt, and vdd on the left edge."""
    lay = strip.lay
    drain_end, drain_pins, drain_paths = terminations[1]
    # Its vdd head sits at a fixed height and a met3 riser reaches the pad, so a body of another
    # length still leaves the two heads apart.
    dt_pin = drain_pins["dt"][0][1]
    vdd_pin = drain_pins["vdd"][0][1]
    offset = (DT_X - centre(dt_pin)[0], DT_VDD_Y - vdd_pin[1])
    lay.place(strip.top, drain_end, *offset)
    riser = moved(dt_pin, offset)
    riser = (riser[0], riser[1], riser[2], HEIGHT - PAD + 0.5)
    riser_cuts = strip.stack("met3", "met5", *riser)
    pad(lay, strip.top, "dt", DT_X, "top", stacked=False)

    # vdd head out to the left edge, and down to the tie
    head = moved(drain_pins["vdd"][0][1], offset)
    strip.box("met3", 0.0, head[1], head[2], head[3])
    edge_cuts = strip.stack("met3", "met4", 0.0, head[1], 6.0, head[3])
    strip.box("met4", 0.0, VDD_BUS[0], 6.0, head[3])
    strip.stack("met3", "met4", 0.0, VDD_BUS[0], 6.0, VDD_BUS[1])
    strip.pin("vdd", "met4", (0.0, head[1], 1.0, head[3]))

    strip.table.add(drain_paths)
    strip.table.cuts("dt: via3 on the termination's head", DT_AMPS, "via3", riser_cuts["via3"])
    strip.table.cuts("dt: via4 on the termination's head", DT_AMPS, "via4", riser_cuts["via4"])
    strip.table.wire("vdd: dt's head to the left edge, met3", DT_AMPS, "met3", head[3] - head[1], head[2])
    strip.table.cuts("vdd: left edge via3", DT_AMPS, "via3", edge_cuts["via3"])


def draw_filters(strip, buses):
    """The bias generator's filter capacitors in the gaps between the tiles, each gate on its own bus."""
    lay = strip.lay
    placed = {}
    for gap in sorted({entry[1] for entry in FILTERS.values()}):
        members = [(net, entry) for net, entry in FILTERS.items() if entry[1] == gap]
        banks = []
        for net, (name, _, units, bus_y) in members:
            cell, pins = passives.filter_bank(lay, name, units, bus_y - BANK_Y + FILTER_BUS / 2)
            banks.append((net, cell, pins, bus_y))
        widths = [lay.bbox(cell)[2] for _, cell, _, _ in banks]
        x = (CELL_X[gap - 1] + CELL_X[gap]) / 2 - (sum(widths) + FILTER_SPACE * (len(banks) - 1)) / 2
        for (net, cell, pins, bus_y), width in zip(banks, widths):
            if x < CELL_X[gap - 1] + strip.tile_half + 1.0 or x + width > CELL_X[gap] - strip.tile_half - 1.0:
                raise ValueError(f"{net}: the filter bank does not fit between the tiles")
            lay.place(strip.top, cell, x, BANK_Y)

            # land vss on the strip's vss bus and the gate on its own bus
            sheet = moved(pins["vss"][0][1], (x, BANK_Y))
            strip.stack("met2", "met3", sheet[0], VSS_BUS[0], sheet[2], VSS_BUS[1])
            gate = moved(pins["gate"][0][1], (x, BANK_Y))
            strip.stack("met2", "met3", gate[0], bus_y - FILTER_BUS / 2, gate[2], bus_y + FILTER_BUS / 2)
            strip.box("met3", gate[0], bus_y - FILTER_BUS / 2, bus_drop_x(net) + 0.3, bus_y + FILTER_BUS / 2)
            buses[net] = bus_y
            placed[net] = (gate[0], bus_drop_x(net))
            x += width + FILTER_SPACE
    for net, (x1, x2) in placed.items():
        strip.table.route(f"{net} bus to its filter bank", "met3", FILTER_BUS, x2 - x1)


def draw_gt_end(strip, buses, terminations):
    """The gate termination, the bias generator, the vgb bank and the pins past gt."""
    lay = strip.lay
    gate_end, gate_pins, gate_paths = terminations[0]
    bank, bank_pins, bank_paths = passives.draw(lay)

    # gate termination upside down: gt on its pad, vgb on the bar
    gt_pin = gate_pins["gt"][0][1]
    gate_at = (GT_X - centre(gt_pin)[0], PAD - 0.5 + gt_pin[3])
    lay.place(strip.top, gate_end, *gate_at, mirror_x=True)
    gt_head = moved(gt_pin, gate_at, mirror_x=True)
    vgb_head = moved(gate_pins["vgb"][0][1], gate_at, mirror_x=True)
    gt_cuts = strip.stack("met3", "met5", *gt_head)
    pad(lay, strip.top, "gt", GT_X, "bottom", stacked=False)
    strip.table.cuts("gt: via4 on the termination's head", GATE_AMPS, "via4", gt_cuts["via4"])

    # place the bias generator over the termination, its vss strap over the met5 tie and its vgb column over the bar clear of gt's pad
    tie_start = GT_X - 30.0
    generator, generator_pins, generator_paths = bias.draw(
        lay, pin_min_x=PIN_MIN_X - BIAS_X, vss_x=tie_start + 16.0 - BIAS_X, vgb_min_x=GT_X + PAD / 2 + 6.0 - BIAS_X)
    lay.place(strip.top, generator, BIAS_X, BIAS_Y)
    outline = moved(generator_pins["outline"], (BIAS_X, BIAS_Y))
    if outline[3] > HEIGHT - 0.5:
        raise ValueError(f"the bias generator reaches {outline[3]:.1f} um, past the strip's top")

    def port(kind, net):
        return moved(generator_pins[kind][net], (BIAS_X, BIAS_Y))

    # bank past the bias generator, up to the strip's end
    bank_x = outline[2] + BANK_GAP
    lay.place(strip.top, bank, bank_x, BANK_Y)
    spine = moved(bank_pins["vgb"][0][1], (bank_x, BANK_Y))
    end = float(math.ceil(bank_x + lay.bbox(bank)[2]))
    if not spine[1] <= VGB_BAR[0] < VGB_BAR[1] <= spine[3]:
        raise ValueError("the vgb bar must land on the bank's spine")

    # vgb bar on met3 and met4 from the termination's head into the spine
    bar = (vgb_head[0], VGB_BAR[0], spine[0] + VGB_JOIN, VGB_BAR[1])
    strip.box("met3", *bar)
    strip.box("met4", *bar)
    strip.stack("met3", "met4", bar[0], bar[1], bar[0] + VGB_JOIN, bar[3])
    strip.stack("met3", "met4", spine[0], bar[1], bar[2], bar[3])

    # carry vgb from the bias generator's column down through the bar to its pin
    output = port("bottom", "vgb")
    strip.box("met4", output[0], 0.0, output[2], output[3])
    strip.pin("vgb", "met4", (output[0], 0.0, output[2], 1.0))

    # raise each bus to its port on the bias generator's left edge
    drop_cuts = {}
    for net in DROPS:
        target = port("left", net)
        x = bus_drop_x(net)
        half = DROP_WIDTH.get(net, 0.6) / 2
        y = centre(target)[1]
        height = DROP_WIDTH.get(net, 0.6)
        lower = strip.stack("met3", "met4", x - half, buses[net] - height / 2, x + half, buses[net] + height / 2)
        strip.box("met4", x - half, min(y, buses[net]) - half, x + half, max(y, buses[net]) + half)
        upper = strip.stack("met3", "met4", x - half, target[1], x + half, target[3])
        strip.box("met3", x - half, target[1], target[0] + 0.5, target[3])
        drop_cuts[net] = (lower["via3"], upper["via3"], abs(y - buses[net]), target[3] - target[1], target[0] - x)

    # run the pins up to the top edge, past the drain line's end
    for net in TOP_PINS:
        source = port("top", net)
        strip.box("met4", source[0], source[1], source[2], HEIGHT)
        strip.pin(net, "met4", (source[0], HEIGHT - 1.0, source[2], HEIGHT))

    # vss on met5 from the strip's bus under the bias generator and along the bank
    tie = (tie_start, VSS_BUS[0], end - 1.0, VSS_BUS[1])
    strip.stack("met3", "met5", tie[0], tie[1], tie[0] + 10.0, tie[3])
    strip.box("met5", *tie)
    vss_strap = moved(generator_pins["vss"], (BIAS_X, BIAS_Y))
    strip.box("met4", vss_strap[0], VSS_BUS[0], vss_strap[2], vss_strap[3])
    vss_cuts = strip.stack("met4", "met5", vss_strap[0], VSS_BUS[0], vss_strap[2], VSS_BUS[1])
    for zone in bank_pins["vss"]:
        box = moved(zone[1], (bank_x, BANK_Y))
        strip.stack("met2", "met4", *box)
        strip.box("met4", box[0], 0.0, box[2], box[3])
        strip.pin("vss", "met4", (box[0], 0.0, box[2], 1.0))
        strip.stack("met4", "met5", *box)
        strip.box("met5", box[0], box[1], box[2], tie[3])

    # take vdd from the bias generator's straps up to its pin and down to the tie
    vdd_strap = moved(generator_pins["vdd"], (BIAS_X, BIAS_Y))
    strip.box("met4", vdd_strap[0], VDD_BUS[0], vdd_strap[2], HEIGHT)
    strip.pin("vdd", "met4", (vdd_strap[0], HEIGHT - 1.0, vdd_strap[2], HEIGHT))
    if VDD_BUS[1] > BIAS_Y or VDD_BUS[0] < VSS_BUS[1]:
        raise ValueError("the vdd tie must pass between the vss bus and the bias generator")
    strip.box("met3", 0.0, VDD_BUS[0], vdd_strap[2], VDD_BUS[1])
    strip.stack("met3", "met4", vdd_strap[0], VDD_BUS[0], vdd_strap[2], VDD_BUS[1])
    mirror_strap = moved(generator_pins["vdd below"], (BIAS_X, BIAS_Y))
    strip.box("met4", mirror_strap[0], VDD_BUS[0], mirror_strap[2], mirror_strap[3])
    strip.stack("met3", "met4", mirror_strap[0], VDD_BUS[0], mirror_strap[2], VDD_BUS[1])
    strip.table.route("vdd tie along the strip", "met3", VDD_BUS[1] - VDD_BUS[0], vdd_strap[2])

    # paths of the end
    strip.table.add(gate_paths)
    strip.table.add(generator_paths)
    strip.table.add(bank_paths)
    lower, upper, length, height, stub = drop_cuts["repmid"]
    strip.table.cuts("repmid drop: via3 on the bus", REPLICA_AMPS, "via3", lower)
    strip.table.wire("repmid drop: met4", REPLICA_AMPS, "met4", DROP_WIDTH["repmid"], length)
    strip.table.cuts("repmid drop: via3 on the port", REPLICA_AMPS, "via3", upper)
    strip.table.wire("repmid drop: met3 into the port", REPLICA_AMPS, "met3", height, stub)
    strip.table.wire("vgb: met4 from the bias generator to the bar", DRIVER_AMPS, "met4", output[2] - output[0], BIAS_Y - VGB_BAR[1])
    strip.table.wire("bias vss: met4 strap", VSS_AMPS, "met4", vss_strap[2] - vss_strap[0], BIAS_Y - VSS_BUS[0])
    strip.table.cuts("bias vss: via4 onto the tie", VSS_AMPS, "via4", vss_cuts["via4"])
    strip.table.wire("bias vdd: met4 strap", VDD_AMPS, "met4", vdd_strap[2] - vdd_strap[0], HEIGHT - BIAS_Y)
    strip.table.route("vgb bar, termination to bank", "met3+met4", VGB_BAR[1] - VGB_BAR[0], spine[0] - vgb_head[0])
    strip.table.route("vgb spine along the bank", "met3+met4", spine[3] - spine[1], spine[2] - spine[0])
    return end


def source_return(table, number=1):
    """Resistance from a cell's M1 sources to its own vss pins, from the table's rows.

    The source strips drop straight into the tile's strap over the two landing
    zones, so the strap's length along the tile is not in the path.
    """
    rows = {path.name: path.resistance for path in table.paths}
    zones = [rows[f"cell {number}: vss strap via1 under the {side} landing zone"] for side in ("left", "right")]
    own = 1 / sum(1 / value for value in zones)
    for name in ("via2 at the zones", "via3 at the zones", "two met4 straps past the buses", "two met4 straps"):
        own += rows[f"cell {number} vss: {name}"]
    return own


def draw(limits=None):
    table = PathTable(limits or Limits.default())
    strip = Strip(table)
    buses = draw_cells(strip)
    terminations = passives.draw_terminations(strip.lay)
    draw_dt_end(strip, terminations)
    draw_filters(strip, buses)
    end = draw_gt_end(strip, buses, terminations)

    # mark the outline
    strip.box("boundary", 0.0, 0.0, end, HEIGHT)
    return strip, end


def main():
    parser = argparse.ArgumentParser(description="Draw the distamp core into a GDS file.")
    parser.add_argument("--out", type=Path, default=Path("build/gds/da_core.gds"))
    parser.add_argument("--gate-stub", action="store_true",
                        help="print the gate stub's inductance and resistance for the solved lines, draw nothing")
    arguments = parser.parse_args()

    # the stub between each gate pad and its cell, which the lines' fit puts in series
    if arguments.gate_stub:
        strip, _ = draw()
        stub = [route for route in strip.table.routes if route.name == "gate stub, each tap"][0]
        print(f"{stub.inductance * 1e12:.1f}p {stub.resistance:.4f}")
        return 0

    print("da_core: section pitch and footprint")
    print("\n".join(floorplan.table()))
    print("da_core: drawing the strip")
    strip, end = draw()
    print(strip.table.report())
    own = max(source_return(strip.table, number) for number in range(1, 5))
    print(f"\nEach cell's source returns through its own two vss pins, {own:.3f} ohm from its M1 sources, "
          f"which costs 20 log10(1 + gm R) = {20 * math.log10(1 + GM_CELL * own):.3f} dB of S21 at {GM_CELL * 1e3:.0f} mS a cell. "
          f"Inside the core the four cells share no part of that path (0 ohm, limit {SHARED_RETURN_LIMIT} ohm), "
          f"while every vss pin lands on the chip's ground. Wire resistance and inductance are not extracted.")
    if own > SHARED_RETURN_LIMIT:
        print(f"da_core: error: a cell's source return of {own:.3f} ohm is over {SHARED_RETURN_LIMIT} ohm", file=sys.stderr)
        return 1
    print(f"The vgb bank holds {passives.BANK_UNITS} units of {passives.UNIT_W:g} x {passives.UNIT_L:g} um "
          f"({passives.BANK_UNITS * passives.UNIT_W * passives.UNIT_L:,.0f} um2 of gate), "
          f"about {BANK_DRAWN_PF:.0f} pF at its lowest bias.")
    try:
        strip.table.check()
    except PathError as problem:
        print(f"da_core: error: {problem}", file=sys.stderr)
        return 1

    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    strip.lay.write(arguments.out)
    print(f"da_core: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
