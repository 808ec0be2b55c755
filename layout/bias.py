# distamp bias generator and range switch
from passives import TAP_COLUMN, tap_column
from primitives import ENDCAP, GATE_BAR, GATE_BAR_GAP, IMPLANT, SD, cut_array, poly_resistor, tap, via_stack

WIDTH = 4.0
LONG = 0.5
SHORT = 0.15
RISER = 0.29
TRACK = 0.4
TRACK_SPACE = 0.3
# tracks on one level of a channel keep this far apart end to end
TRACK_END_SPACE = 0.5
GAP = 0.6
BUTT_EXTRA = 0.02

# rails and rows, bottom to top
VSS_RAIL = (0.0, 3.0)
NMOS_BASE = 3.3
RAIL = 3.0
ROW_CLEAR = 0.5
TOP_CLEAR = 0.6

# met4 columns join a net's tracks in both channels
COLUMN = 0.4
COLUMN_SPACE = 0.8
SUPPLY_STRAP = 6.0

# wide tracks and columns for the nets that carry DC
WIDE = {"rg": 1.2, "repmid": 1.2, "vgb": 1.2, "pos": 1.0, "nso": 0.6}
WIDE_COLUMN = {"rg": 1.6, "vgb": 1.6}

# ports as seen by the core: buses arrive on the left edge, pins leave on the top edge
LEFT_PORTS = {"rg": 1, "repmid": 1, "vcas": 1, "nbf": 1, "vcf": 2}
TOP_PORTS = ["iref", "en", "range", "gts", "vcm", "vcas"]
PIN_COLUMN = 0.8
PIN_PITCH = 4.0

# resistors split into series segments
# netgen merges series resistors, so each one's segments must add up to exactly its length.
# An even count puts both ends at the top, next to the channel.
RESISTORS = [
    # name, low end, high end, width, segment lengths
    ("xrb", "rg", "vr", 4.0, [16.35] * 2),
    ("xrnf", "nbh", "nbf", 0.5, [15.35] * 12),
    ("xrc", "vss", "vcn", 0.5, [9.8] * 3),
    ("xrcm", "vr", "vcmf", 0.5, [15.35] * 6),
    ("xrgs", "gts", "gs", 0.5, [15.35] * 6),
]
RES_SPACE = 0.5
RES_HEAD = 0.6

# MOS capacitors of the loop, 20 x 8 um units with butted taps
CAP_W = 20.0
CAP_L = 8.0
CAP_GROUPS = [["vr", "x"], ["x", "x"], ["gs", "gs"], ["vcm", "vcm"], ["vcm", "vcm"]]

# error amplifier pair: two ABBA halves with a tap column between, dummies at both ends
PAIR_W = 16.0
PAIR_L = 4.0
PAIR_HALF = (["la", "tail", "x", "tail", "la"], ["gs", "vr", "vr", "gs"])

# DC at the top of the window, before the 1.25 margin
REPLICA_AMPS = 2.2e-3
DRIVER_AMPS = 1.6e-3
SINK_AMPS = 1.05e-3
VDD_AMPS = 3.5e-3
VSS_AMPS = 3.5e-3


def fingers(lay, cell, x, base, up, w, l, strips, gates, kind, supply, extend=None, implant=True):
    """One diffusion with a gate finger between each pair of strips.

    base is the diffusion edge away from the channel and up is +1 when the
    channel lies above. Strips on the supply net run to the rail beyond base,
    the others get via1 and met2 that the channel extends. Consecutive fingers
    on one gate net share a poly bar on the channel side. A strip on the net
    of the bar above it is tied to that bar. Returns the channel terminals as
    (net, x1, x2, y, via1 cuts) and the row's right edge.
    """
    extend = extend or {}
    pitch = l + SD
    right_edge = x + len(gates) * pitch + SD

    def at(offset):
        return base + up * offset

    def region(x1, x2, a, b):
        return (x1, min(at(a), at(b)), x2, max(at(a), at(b)))

    def box(layer, x1, x2, a, b):
        return lay.box(cell, layer, *region(x1, x2, a, b))

    box("diff", x, right_edge, 0, w)
    if implant:
        box("nsdm" if kind == "n" else "psdm", x - IMPLANT, right_edge + IMPLANT, -IMPLANT, w + IMPLANT)

    # group the gate fingers into bars
    bars = []
    for index, net in enumerate(gates):
        left = x + index * pitch + SD
        box("poly", left, left + l, -ENDCAP, w + GATE_BAR_GAP + GATE_BAR)
        if index and gates[index - 1] == net:
            bars[-1][2] = left + l
            bars[-1][3].append(left + l / 2)
        else:
            bars.append([net, left, left + l, [left + l / 2]])

    # contact the bars
    # A dummy's bar reaches over its outer strip, which ties the dummy gate to the supply.
    near, far = w + GATE_BAR_GAP, w + GATE_BAR_GAP + GATE_BAR
    for bar in bars:
        net, x1, x2, _ = bar
        if net == supply:
            left_reach, right_reach = (SD + 0.05, 0) if x1 < x + pitch else (0, SD + 0.05)
        else:
            left_reach, right_reach = extend.get(net, (0, 0))
        x1, x2 = x1 - left_reach, x2 + right_reach
        box("poly", x1, x2, near, far)
        box("li", x1 + 0.05, x2 - 0.05, near, far)
        cut_array(lay, cell, "licon", *region(x1 + 0.05, x2 - 0.05, near + 0.08, far - 0.08))
        cut_array(lay, cell, "mcon", *region(x1 + 0.11, x2 - 0.11, near + 0.08, far - 0.08))
        box("met1", x1 + 0.05, x2 - 0.05, near + 0.02, far - 0.02)
        bar[1:3] = [x1 + 0.05, x2 - 0.05]
    box("npc", min(bar[1] for bar in bars) - 0.15, max(bar[2] for bar in bars) + 0.15, near - 0.1, far + 0.1)

    # contact the source and drain strips
    terminals = []
    strip_centres = []
    tied = set()
    for index, net in enumerate(strips):
        left = x + index * pitch
        right = left + SD
        strip_centres.append((net, left + SD / 2))
        cut_array(lay, cell, "licon", *region(left + 0.06, right - 0.06, 0.06, w - 0.06))
        box("li", left + 0.06, right - 0.06, -0.03, w + 0.03)
        cut_array(lay, cell, "mcon", *region(left + 0.06, right - 0.06, 0.06, w - 0.06))
        over = [number for number, bar in enumerate(bars) if bar[0] == net and bar[1] <= left + 1e-6 and bar[2] >= right - 1e-6]
        tied.update(over)
        start = -0.35 if net == supply else 0
        box("met1", left, right, start, far - 0.02 if over else w)
        if net != supply:
            count = cut_array(lay, cell, "via1", *region(left + 0.07, right - 0.07, 0.085, w - 0.085))
            box("met2", left, right, 0, w)
            terminals.append((net, left, right, base, count))

    # drop a via1 for each gate stub: over a source strip, over a long finger, or over the bar's reach
    middle = (near + far) / 2
    for number, (net, x1, x2, centres) in enumerate(bars):
        if net == supply or number in tied:
            continue
        inside = [centre for strip, centre in strip_centres if strip == supply and x1 + 0.16 <= centre <= x2 - 0.16]
        if inside:
            centre = min(inside, key=lambda value: abs(value - (x1 + x2) / 2))
        elif l >= 0.6:
            centre = min(centres, key=lambda value: abs(value - (x1 + x2) / 2))
        else:
            centre = x1 + 0.16 if extend.get(net, (0, 0))[0] else x2 - 0.16
        cut_array(lay, cell, "via1", *region(centre - 0.075, centre + 0.075, middle - 0.075, middle + 0.075))
        terminals.append((net, centre - RISER / 2, centre + RISER / 2, at(middle - 0.16), 1))
    return terminals, right_edge


def unit_row(units, supply):
    """Strips and gates of two-finger units, given as (drain, gate), between dummy fingers."""
    strips = [supply, supply]
    gates = [supply]
    for drain, gate in units:
        strips += [drain, supply]
        gates += [gate, gate]
    return strips + [supply], gates + [supply]


def interleave(major, groups):
    """Flags for units of two drains, one minor unit near the middle of each group, mirrored every other group."""
    per_group = major // groups
    units = []
    for index in range(groups):
        group = [True] * per_group
        group.insert(per_group // 2, False)
        units += group if index % 2 == 0 else group[::-1]
    return units


class Row:
    """Islands placed left to right on one base line, facing a channel above."""

    def __init__(self, lay, cell, base, kind, supply, x=0.6):
        self.lay, self.cell = lay, cell
        self.base, self.kind, self.supply = base, kind, supply
        self.x = x
        self.start = x
        self.terminals = []
        self.islands = {}
        self.top = base
        self.last_implant = None

    def implant(self, x1, x2, w):
        """Close the implant gap to the island before, so that two implants never face each other closer than their spacing."""
        layer = "nsdm" if self.kind == "n" else "psdm"
        if self.last_implant is not None:
            before, height = self.last_implant
            self.lay.box(self.cell, layer, before, self.base - IMPLANT, x1, self.base + min(height, w) + IMPLANT)
        self.last_implant = (x2, w)

    def island(self, name, strips, gates, w, l, extend=None, implant=True):
        extend = extend or {}
        self.x += max([reach[0] for reach in extend.values()], default=0)
        found, right = fingers(self.lay, self.cell, self.x, self.base, 1, w, l, strips, gates, self.kind, self.supply, extend, implant)
        if implant:
            self.implant(self.x - IMPLANT, right + IMPLANT, w)
        self.islands[name] = {"x": self.x, "right": right, "terminals": found, "w": w}
        self.terminals += found
        self.top = max(self.top, self.base + w + GATE_BAR_GAP + GATE_BAR)
        self.x = right + max([reach[1] for reach in extend.values()], default=0) + GAP
        return found

    def tapped(self, name, strips, gates, w, l, left=True, right=True):
        """An island of supply strips with a p tap column butted to either end."""
        base = self.base
        if left:
            self.last_implant = None
            tap_column(self.lay, self.cell, self.x, base, "top", left_strip=False, height=w)
            self.x += TAP_COLUMN + BUTT_EXTRA
        x = self.x
        found = self.island(name, strips, gates, w, l, implant=False)
        right_edge = self.islands[name]["right"]
        x1 = x - BUTT_EXTRA if left else x
        x2 = right_edge + BUTT_EXTRA if right else right_edge
        self.lay.box(self.cell, "diff", x1, base, x2, base + w)
        self.lay.box(self.cell, "nsdm", x1 - (0 if left else IMPLANT), base - IMPLANT, x2 + (0 if right else IMPLANT), base + w + IMPLANT)
        if not left:
            self.implant(x1 - IMPLANT, x2 + IMPLANT, w)
        else:
            self.last_implant = (x2 + IMPLANT, w)
        if right:
            tap_column(self.lay, self.cell, right_edge + BUTT_EXTRA, base, "top", right_strip=False, height=w)
            self.x = right_edge + BUTT_EXTRA + TAP_COLUMN + GAP + 0.2
            self.last_implant = None
        return found

    def lone_tap(self, height):
        """A p tap column of its own, with its met1 down to the rail."""
        self.last_implant = None
        tap(self.lay, self.cell, self.x, self.base, self.x + TAP_COLUMN, self.base + height, "p")
        self.lay.box(self.cell, "met1", self.x, VSS_RAIL[1] - 0.1, self.x + TAP_COLUMN, self.base)
        self.x += TAP_COLUMN + GAP + 0.2

    def resistor(self, name, low, high, w, lengths):
        """A meander of vertical segments, heads joined alternately at the top and the bottom.

        The low end of an even meander is its first segment's top head, and the
        low end of an odd one its bottom head, which is tied down to the rail.
        """
        lay, cell = self.lay, self.cell
        self.last_implant = None
        body = self.base + RES_HEAD
        ends = []
        x = self.x
        for length in lengths:
            ends.append(poly_resistor(lay, cell, x, body, w, length, head=RES_HEAD))
            x += w + RES_SPACE
        odd = len(lengths) % 2
        for index in range(len(ends) - 1):
            side = (1 if index % 2 == 0 else 0) if odd else (0 if index % 2 == 0 else 1)
            lay.box(cell, "met1", ends[index][side][0], ends[index][side][1], ends[index + 1][side][2], ends[index + 1][side][3])
        top = max(end[1][3] for end in ends)
        lay.box(cell, "npc", self.x - 0.1, body - RES_HEAD - 0.1, x - RES_SPACE + 0.1, body - 0.1 + 0.1)
        lay.box(cell, "npc", self.x - 0.1, ends[0][1][1] - 0.1, x - RES_SPACE + 0.1, ends[0][1][3] + 0.1)
        found = []
        first = ends[0][1] if len(lengths) % 2 == 0 else ends[0][0]
        last = ends[-1][1]
        for net, end in ((low, first), (high, last)):
            if net == self.supply:
                lay.box(cell, "met1", end[0], VSS_RAIL[1] - 0.1, end[2], end[3])
                continue
            via_stack(lay, cell, "met1", "met2", *end)
            found.append((net, end[0], end[2], end[1], 0))
        self.islands[name] = {"x": self.x, "right": x - RES_SPACE, "terminals": found, "w": top - self.base}
        self.terminals += found
        self.top = max(self.top, top)
        self.x = x - RES_SPACE + GAP + 0.2
        return found


def level_tracks(spans, widths, bottom):
    """Pack each net's span onto levels, narrow nets sharing a level where their spans do not meet.

    Returns each net's track as a box and the channel's top.
    """
    levels = []
    for net in sorted(spans, key=lambda name: (name not in widths, spans[name][0])):
        x1, x2 = spans[net]
        width = widths.get(net, TRACK)
        for level in levels:
            if level["width"] == width == TRACK and all(x1 > end + TRACK_END_SPACE or x2 < start - TRACK_END_SPACE
                                                         for start, end in level["spans"]):
                level["spans"].append((x1, x2))
                level["nets"].append(net)
                break
        else:
            levels.append({"width": width, "spans": [(x1, x2)], "nets": [net]})
    tracks = {}
    y = bottom
    for level in levels:
        for net, (x1, x2) in zip(level["nets"], level["spans"]):
            tracks[net] = (x1, y, x2, y + level["width"])
        y += level["width"] + TRACK_SPACE
    return tracks, y - TRACK_SPACE


def rise(lay, cell, terminals, tracks):
    """The tracks, and met2 risers from each terminal to its track with via2 where they meet. Returns the via2 cuts by terminal."""
    for track in tracks.values():
        lay.box(cell, "met3", *track)
    cuts = {}
    for net, x1, x2, start, _ in terminals:
        track = tracks[net]
        lay.box(cell, "met2", x1, min(start, track[1]), x2, max(start, track[3]))
        cuts[(net, round(x1, 3))] = cut_array(lay, cell, "via2", x1 + 0.045, track[1] + 0.1, x2 - 0.045, track[3] - 0.1)
    return cuts


def place_columns(wanted, fixed, width_of):
    """Spread the met4 columns from where each would like to be, keeping clear of the fixed ones.

    Returns each net's column centre.
    """
    taken = [(x - width / 2, x + width / 2) for x, width in fixed]
    placed = {}
    for net, x in sorted(wanted.items(), key=lambda item: item[1]):
        width = width_of(net)
        while any(x - width / 2 < end + COLUMN_SPACE and x + width / 2 > start - COLUMN_SPACE for start, end in taken):
            x += 0.2
        x = round(x, 2)
        placed[net] = x
        taken.append((x - width / 2, x + width / 2))
    return placed


def draw(lay, pin_min_x, vss_x, vgb_min_x):
    """The bias generator and range switch as one block.

    pin_min_x is where the top pins may begin, vss_x where the vss strap must
    sit and vgb_min_x where the vgb column may begin, all from the block's left
    edge. Returns the cell, its pins and the DC paths.
    """
    cell = lay.cell("bias")
    nmos = Row(lay, cell, NMOS_BASE, "n", "vss")

    # place the replica cascode by the buses, then the enable pull-downs
    nmos.island("xm2r", ["repmid", "rg"] * 10 + ["repmid"], ["vcas"] * 20, WIDTH, SHORT, {"vcas": (0, 0.8)})
    nmos.island("xreppd", ["vss", "rg"], ["enb"], 0.5, SHORT, {"enb": (0.4, 0)})
    nmos.island("xvcpd", ["vss", "vcas"], ["enb"], 1.0, SHORT, {"enb": (0.4, 0)})

    # add the vgb sink and its switch
    nmos.island("xmso", ["nso", "vgb"] * 13 + ["nso"], ["nbf"] * 26, WIDTH, LONG, {"nbf": (0, 0.8)})
    nmos.island("xsso", ["nso", "vss"] * 3, ["en"] * 5, WIDTH, SHORT)

    # add the 100 uA units, then the two shift sinks and their diode
    units = [("lb1", "nbias"), ("lb0", "nbias"), ("lb1", "nbias"), ("iref", "iref"), ("pb", "nbias"), ("lb1", "nbias")]
    strips, gates = unit_row(units, "vss")
    strips, gates = strips[:-1] + ["vr", "vss", "srd"], gates[:-1] + ["nbias", "srd", "srd"]
    nmos.island("mirrors", strips, gates, WIDTH, LONG, {"srd": (0, 0.4)})

    # add the range switches, the enable logic and the filters' switches
    nmos.island("xsb1", ["lb1", "irep"] * 3 + ["lb1"], ["range"] * 6, WIDTH, SHORT, {"range": (0, 0.8)})
    nmos.island("xsb0", ["lb0", "irep", "lb0"], ["en"] * 2, WIDTH, SHORT, {"en": (0, 0.8)})
    nmos.island("inverter", ["enb", "vss", "nbias"], ["en", "enb"], 0.5, SHORT, {"en": (0.8, 0), "enb": (0, 0.8)})
    nmos.island("passes", ["iref", "nbias", "nbh"], ["en", "en"], 1.0, SHORT, {"en": (0, 0.8)})
    nmos.island("xmc", ["vcn", "vcas"], ["vcas"], WIDTH, SHORT, {"vcas": (0, 0.4)})
    nmos.island("xscmn", ["vcmf", "vcm"], ["en"], 2.0, SHORT, {"en": (0, 0.8)})

    # meander the resistors
    for name, low, high, w, lengths in RESISTORS:
        nmos.resistor(name, low, high, w, lengths)

    # add the loop capacitors
    for number, group in enumerate(CAP_GROUPS):
        nmos.tapped(f"caps{number}", ["vss"] * (len(group) + 1), group, CAP_W, CAP_L)

    # put the error amplifier's pair between dummies, then its tail
    dummy = (["vss", "vss"], ["vss"])
    nmos.tapped("pair dummy left", *dummy, PAIR_W, PAIR_L, right=False)
    nmos.island("pair a", *PAIR_HALF, PAIR_W, PAIR_L)
    nmos.lone_tap(PAIR_W)
    nmos.island("pair b", *PAIR_HALF, PAIR_W, PAIR_L)
    nmos.tapped("pair dummy right", *dummy, PAIR_W, PAIR_L, left=False)
    nmos.island("xmtail", ["vss", "tail"], ["nbias"], 1.0, 1.0)
    nmos_right = nmos.x - GAP
    tap(lay, cell, nmos.start - 0.3, 0.7, nmos_right, 1.3, "p")

    # draw the pmos row in its own cell on its vdd rail, to be placed over the first channel
    upper = lay.cell("bias_pmos")
    pmos = Row(lay, upper, RAIL + 0.3, "p", "vdd")

    # interleave the replica mirror 5:1 with its diode, then the 100 uA mirrors from pb
    irep_units = [("rg", "irep")] + [("rg" if rg else "irep", "irep") for rg in interleave(40, 8)] + [("srd", "irep")]
    pb_units = [("pb", "pb"), ("vcas", "pb"), ("rg", "pb"), ("vcas", "pb"), ("pb", "pb")]
    pmos.island("mirror", *unit_row(irep_units + pb_units, "vdd"), WIDTH, LONG)

    # add the vgb driver and its switch, the vcas filter's switch, the pull-ups and the pass gate
    pmos.island("xspo", ["vdd", "pos"] * 5 + ["vdd"], ["enb"] * 10, WIDTH, SHORT)
    pmos.island("xmpo", ["pos", "vgb"] * 16 + ["pos"], ["x"] * 32, WIDTH, SHORT, {"x": (0, 0.8)})
    pmos.island("xsvf", ["vcas", "vcf"] * 20 + ["vcas"], ["enb"] * 40, WIDTH, SHORT, {"enb": (0, 0.8)})
    pmos.island("xscmp", ["vcmf", "vcm"], ["enb"], 2.0, SHORT, {"enb": (0, 0.8)})
    pmos.island("pull-ups", ["irep", "vdd", "pb"], ["en", "en"], 1.0, SHORT)
    pmos.island("xinvp", ["enb", "vdd"], ["en"], 1.0, SHORT, {"en": (0, 0.8)})
    pmos.island("xpassp", ["iref", "nbias"], ["enb"], 1.0, SHORT, {"enb": (0, 0.8)})

    # interleave the load mirror ABBA in pairs of fingers
    loads = [("la", "la"), ("x", "la"), ("x", "la"), ("la", "la")] * 8
    pmos.island("loads", *unit_row(loads, "vdd"), 8.0, 1.0)
    pmos_right = pmos.x - GAP

    # cover the pmos row with its well, tap and rail
    lay.box(upper, "nwell", pmos.start - 0.6, 0.4, pmos_right + 0.6, pmos.top + 0.2)
    tap(lay, upper, pmos.start - 0.3, 1.0, pmos_right, 1.6, "n")
    width = max(nmos_right, pmos_right) + 1.0

    # place the columns from where each net's terminals lie in both rows
    def widths_of(net):
        return WIDE_COLUMN.get(net, PIN_COLUMN if net in TOP_PORTS else COLUMN)

    def span(terminals, net):
        xs = [value for terminal in terminals if terminal[0] == net for value in terminal[1:3]]
        return (min(xs), max(xs)) if xs else None

    wanted = {}
    for net in sorted({terminal[0] for terminal in nmos.terminals + pmos.terminals} | set(TOP_PORTS)):
        spans = [found for found in (span(nmos.terminals, net), span(pmos.terminals, net)) if found]
        if net in TOP_PORTS:
            wanted[net] = pin_min_x + PIN_PITCH * TOP_PORTS.index(net)
        elif net == "vgb" or len(spans) == 2:
            wanted[net] = (max(found[0] for found in spans) + min(found[1] for found in spans)) / 2
    wanted["vgb"] = max(wanted["vgb"], vgb_min_x)
    cascode = nmos.islands["xm2r"]
    wanted["rg"] = (cascode["x"] + cascode["right"]) / 2

    # A second vdd strap feeds the replica mirror from below, so its sources see little of the rail's drop.
    vdd_x = width - SUPPLY_STRAP / 2 - 1.0
    mirror = pmos.islands["mirror"]
    mirror_x = round((mirror["x"] + mirror["right"]) / 2, 2)
    columns = place_columns(wanted, [(vss_x, SUPPLY_STRAP), (vdd_x, SUPPLY_STRAP), (mirror_x, SUPPLY_STRAP)], widths_of)
    width = max(width, max(x + widths_of(net) / 2 for net, x in columns.items()) + 1.0)

    def spans_with(terminals, channel):
        spans = {}
        for net, x1, x2, _, _ in terminals:
            low, high = spans.get(net, (x1 - 0.1, x2 + 0.1))
            spans[net] = (min(low, x1 - 0.1), max(high, x2 + 0.1))
        for net, x in columns.items():
            if net in spans:
                half = widths_of(net) / 2 + 0.3
                spans[net] = (min(spans[net][0], x - half), max(spans[net][1], x + half))
        for net, number in LEFT_PORTS.items():
            if number == channel and net in spans:
                spans[net] = (0.0, spans[net][1])
        return spans

    # stack the first channel over the nmos row
    first_tracks, first_top = level_tracks(spans_with(nmos.terminals, 1), WIDE, nmos.top + ROW_CLEAR)
    first_via2 = rise(lay, cell, nmos.terminals, first_tracks)

    # set the pmos row over it, then its own channel
    lift = first_top + ROW_CLEAR
    lay.place(cell, upper, 0.0, lift)
    vdd_rail = (lift, lift + RAIL)
    lay.box(cell, "met1", 0.0, vdd_rail[0], width, vdd_rail[1])
    lifted = [(net, x1, x2, y + lift, count) for net, x1, x2, y, count in pmos.terminals]
    second_tracks, second_top = level_tracks(spans_with(lifted, 2), WIDE, lift + pmos.top + ROW_CLEAR)
    second_via2 = rise(lay, cell, lifted, second_tracks)
    height = second_top + TOP_CLEAR
    lay.box(cell, "met1", 0.0, VSS_RAIL[0], width, VSS_RAIL[1])

    # join each net's tracks on its met4 column, the pins up to the top edge and vgb down to the bottom edge
    tracks = {1: first_tracks, 2: second_tracks}
    via3 = {}
    pins = {"left": {}, "top": {}, "bottom": {}}
    column_boxes = {}
    for net, x in columns.items():
        own = [found[net] for found in tracks.values() if net in found]
        low = min([track[1] for track in own], default=height - 1.0)
        high = max([track[3] for track in own], default=height)
        if net in TOP_PORTS:
            high = height
        if net == "vgb":
            low = 0.0
        half = widths_of(net) / 2
        column_boxes[net] = lay.box(cell, "met4", x - half, low, x + half, high)
        via3[net] = []
        for track in own:
            via3[net].append(cut_array(lay, cell, "via3", x - half + 0.065, track[1] + 0.09, x + half - 0.065, track[3] - 0.09))
            lay.box(cell, "met3", x - half, track[1], x + half, track[3])
        if net in TOP_PORTS:
            pins["top"][net] = (x - half, height - 1.0, x + half, height)
        if net == "vgb":
            pins["bottom"][net] = (x - half, 0.0, x + half, 1.0)
    for net, number in LEFT_PORTS.items():
        track = tracks[number][net]
        pins["left"][net] = (0.0, track[1], 1.0, track[3])

    # strap vss from its rail down to the bottom edge, and vdd from its rail to both edges
    vss_cuts = via_stack(lay, cell, "met1", "met4", vss_x - SUPPLY_STRAP / 2, VSS_RAIL[0], vss_x + SUPPLY_STRAP / 2, VSS_RAIL[1])
    vdd_cuts = via_stack(lay, cell, "met1", "met4", vdd_x - SUPPLY_STRAP / 2, vdd_rail[0], vdd_x + SUPPLY_STRAP / 2, vdd_rail[1])
    lay.box(cell, "met4", vdd_x - SUPPLY_STRAP / 2, 0.0, vdd_x + SUPPLY_STRAP / 2, height)
    via_stack(lay, cell, "met1", "met4", mirror_x - SUPPLY_STRAP / 2, vdd_rail[0], mirror_x + SUPPLY_STRAP / 2, vdd_rail[1])
    lay.box(cell, "met4", mirror_x - SUPPLY_STRAP / 2, 0.0, mirror_x + SUPPLY_STRAP / 2, vdd_rail[1])
    pins["vss"] = (vss_x - SUPPLY_STRAP / 2, 0.0, vss_x + SUPPLY_STRAP / 2, VSS_RAIL[1])
    pins["vdd"] = (vdd_x - SUPPLY_STRAP / 2, 0.0, vdd_x + SUPPLY_STRAP / 2, height)
    pins["vdd below"] = (mirror_x - SUPPLY_STRAP / 2, 0.0, mirror_x + SUPPLY_STRAP / 2, 1.0)
    pins["outline"] = (0.0, 0.0, width, height)

    # list the DC paths for the current table
    def wire(name, amps, layer, width, length):
        return {"name": f"bias, {name}", "amps": amps, "layer": layer, "width": round(width, 3), "length": round(length, 3)}

    def cuts(name, amps, cut, count):
        return {"name": f"bias, {name}", "amps": amps, "cut": cut, "count": count}

    def island_via1(row, name, net):
        return sum(terminal[4] for terminal in row.islands[name]["terminals"] if terminal[0] == net)

    def island_strips(row, name, net):
        return [terminal for terminal in row.islands[name]["terminals"] if terminal[0] == net and terminal[3] == row.base]

    def riser_via2(row, name, net, via2):
        return sum(via2[(net, round(strip[1], 3))] for strip in island_strips(row, name, net))

    def strip_cuts(net, label, amps, row, island, via2, down=False):
        """Rows for the via1 and via2 cuts of one island's strips on a net, in the current's direction."""
        rows = [cuts(f"{net}: {label} via1", amps, "via1", island_via1(row, island, net)),
                cuts(f"{net}: {label} via2", amps, "via2", riser_via2(row, island, net, via2))]
        return rows[::-1] if down else rows

    def track_wire(name, amps, found, net):
        track = found[net]
        return wire(name, amps, "met3", track[3] - track[1], track[2] - track[0])

    def column_length(net):
        box = column_boxes[net]
        return box[3] - box[1]

    def column_crossing(net, upper_amps, lower_amps, column_name):
        """Rows for a net that leaves the upper channel down its met4 column to the lower one."""
        box = column_boxes[net]
        return [track_wire(f"{net}: upper track met3", upper_amps, second_tracks, net),
                cuts(f"{net}: via3 on the upper track", upper_amps, "via3", via3[net][1]),
                wire(f"{net}: {column_name}", upper_amps, "met4", box[2] - box[0], column_length(net)),
                cuts(f"{net}: via3 on the lower track", lower_amps, "via3", via3[net][0]),
                track_wire(f"{net}: lower track met3", lower_amps, first_tracks, net)]

    paths = [
        # replica, from the mirror's drains through the cascode to the repmid port
        *strip_cuts("rg", "xmprep drains", REPLICA_AMPS, pmos, "mirror", second_via2),
        *column_crossing("rg", REPLICA_AMPS, REPLICA_AMPS, "met4 column"),
        *strip_cuts("rg", "xm2r drains", REPLICA_AMPS, nmos, "xm2r", first_via2, down=True),
        *strip_cuts("repmid", "xm2r sources", REPLICA_AMPS, nmos, "xm2r", first_via2),
        track_wire("repmid: track met3 to the port", REPLICA_AMPS, first_tracks, "repmid"),

        # vgb driver through its switch, and the sink
        *strip_cuts("pos", "xspo drains", DRIVER_AMPS, pmos, "xspo", second_via2),
        track_wire("pos: track met3", DRIVER_AMPS, second_tracks, "pos"),
        *strip_cuts("pos", "xmpo sources", DRIVER_AMPS, pmos, "xmpo", second_via2, down=True),
        *strip_cuts("vgb", "xmpo drains", DRIVER_AMPS, pmos, "xmpo", second_via2),
        *column_crossing("vgb", DRIVER_AMPS, SINK_AMPS, "met4 column to the bottom edge"),
        *strip_cuts("vgb", "xmso drains", SINK_AMPS, nmos, "xmso", first_via2, down=True),
        *strip_cuts("nso", "xmso sources", SINK_AMPS, nmos, "xmso", first_via2),
        track_wire("nso: track met3", SINK_AMPS, first_tracks, "nso"),
        *strip_cuts("nso", "xsso drains", SINK_AMPS, nmos, "xsso", first_via2, down=True),

        # supplies
        wire("vdd rail met1", VDD_AMPS, "met1", RAIL, width),
        cuts("vdd strap via1", VDD_AMPS, "via1", vdd_cuts["via1"]),
        cuts("vdd strap via2", VDD_AMPS, "via2", vdd_cuts["via2"]),
        cuts("vdd strap via3", VDD_AMPS, "via3", vdd_cuts["via3"]),
        wire("vss rail met1", VSS_AMPS, "met1", VSS_RAIL[1] - VSS_RAIL[0], width),
        cuts("vss strap via1", VSS_AMPS, "via1", vss_cuts["via1"]),
        cuts("vss strap via2", VSS_AMPS, "via2", vss_cuts["via2"]),
        cuts("vss strap via3", VSS_AMPS, "via3", vss_cuts["via3"]),
    ]
    return cell, pins, paths

