# distamp bias generator and range switch
from primitives import ENDCAP, GATE_BAR, GATE_BAR_GAP, IMPLANT, SD, cut_array, poly_across, poly_resistor, tap, via_stack

WIDTH = 4.0
LONG = 0.5
SHORT = 0.15
RISER = 0.29
TRACK = 0.4
TRACK_SPACE = 0.3
GAP = 0.6

# rail and row heights, bottom to top
VSS_RAIL = (0.0, 2.0)
NMOS_BASE = 2.3
CHANNEL = 7.4

# channel tracks, bottom up
# The order keeps each nmos riser below any pmos riser of another net at the same x.
TRACKS = [
    ("repmid", TRACK), ("nbias", TRACK), ("lb0", TRACK), ("lb1", TRACK), ("en", TRACK), ("range", TRACK),
    ("enb", TRACK), ("iref", TRACK), ("vcn", TRACK), ("ex", TRACK), ("repd", TRACK),
    ("irep", TRACK), ("rep", TRACK), ("vcas", TRACK), ("pb", TRACK), ("rg", TRACK),
    ("vgbs", TRACK), ("vgb", 2.5),
]
PORTS = ["iref", "en", "range", "vgb", "vgbs", "vcas", "rg", "repmid"]

# split xrl into series segments
# netgen merges series resistors, so the lengths must add up to exactly 220.5 um.
XRL_LENGTHS = [6.3] * 35
XRC_LENGTH = 29.4
XRB_LENGTH = 8.8
RES_PITCH = 1.0
MIM_SIDE = 16.0

# DC at the top of the window, before the 1.25 margin
SUPPLY_AMPS = 2.5e-3
VGB_AMPS = 0.8e-3
REPMID_AMPS = 0.6e-3


def fingers(lay, cell, x, base, up, w, l, strips, gates, kind, supply, extend=None, via1_cuts=None):
    """One diffusion with a gate finger between each pair of strips.

    base is the diffusion edge away from the channel and up is +1 when the
    channel lies above. Strips on the supply net run to the rail beyond base,
    the others get via1 and met2 that the channel extends. Consecutive fingers
    on one gate net share a poly bar on the channel side. A strip on the net
    of the bar above it is tied to that bar. Returns the channel terminals
    as (net, x1, x2, y) and the row's right edge, and adds each strip's via1
    count to via1_cuts under (net, kind).
    """
    extend = extend or {}
    via1_cuts = {} if via1_cuts is None else via1_cuts
    pitch = l + SD
    right_edge = x + len(gates) * pitch + SD

    def at(offset):
        return base + up * offset

    def region(x1, x2, a, b):
        return (x1, min(at(a), at(b)), x2, max(at(a), at(b)))

    def box(layer, x1, x2, a, b):
        return lay.box(cell, layer, *region(x1, x2, a, b))

    box("diff", x, right_edge, 0, w)
    box("nsdm" if kind == "n" else "psdm", x - IMPLANT, right_edge + IMPLANT, -IMPLANT, w + IMPLANT)

    # group the gate fingers into bars
    bars = []
    for index, net in enumerate(gates):
        left = x + index * pitch + SD
        box("poly", left, left + l, -ENDCAP, w + GATE_BAR_GAP + GATE_BAR)
        if index and gates[index - 1] == net:
            bars[-1][2] = left + l
        else:
            bars.append([net, left, left + l])

    # contact the bars
    # A dummy's bar reaches over its outer strip, which ties the dummy gate to the supply.
    near, far = w + GATE_BAR_GAP, w + GATE_BAR_GAP + GATE_BAR
    for bar in bars:
        net, x1, x2 = bar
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
        bar[1:] = [x1 + 0.05, x2 - 0.05]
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
            via1_cuts[(net, kind)] = via1_cuts.get((net, kind), 0) + count
            box("met2", left, right, 0, w)
            terminals.append((net, left, right, base))

    # drop a via1 for each gate stub, over a source strip or else over the bar's reach
    middle = (near + far) / 2
    for number, (net, x1, x2) in enumerate(bars):
        if net == supply or number in tied:
            continue
        inside = [centre for strip, centre in strip_centres if strip == supply and x1 + 0.16 <= centre <= x2 - 0.16]
        if inside:
            centre = min(inside, key=lambda value: abs(value - (x1 + x2) / 2))
        else:
            centre = x1 + 0.16 if extend.get(net, (0, 0))[0] else x2 - 0.16
        cut_array(lay, cell, "via1", *region(centre - 0.075, centre + 0.075, middle - 0.075, middle + 0.075))
        terminals.append((net, centre - RISER / 2, centre + RISER / 2, at(middle - 0.16)))
    return terminals, right_edge


def unit_row(units, supply):
    """Strips and gates of two-finger units, given as (drain, gate), between dummy fingers."""
    strips = [supply, supply]
    gates = [supply]
    for drain, gate in units:
        strips += [drain, supply]
        gates += [gate, gate]
    return strips + [supply], gates + [supply]


def draw(lay):
    cell = lay.cell("bias")
    terminals = []
    via1_cuts = {}

    # draw the 100 uA nmos units: sink, range legs, reference and cascode bias
    drains = ["vgb", "lb1", "lb0", "vgb", "lb1", "iref", "vgb", "pb", "lb1", "vgb"]
    strips, gates = unit_row([(drain, "iref" if drain == "iref" else "nbias") for drain in drains], "vss")
    x_nmos = 0.6
    found, x = fingers(lay, cell, x_nmos, NMOS_BASE, 1, WIDTH, LONG, strips, gates, "n", "vss", via1_cuts=via1_cuts)
    terminals += found

    # add the short nmos: range switches, cascode diode, error transistor, replica cascode, matched diode, enable logic
    # The replica cascode sits where no pmos irep riser comes down over its rep strips, and its
    # vcas stub falls between two pmos rep risers. A change to either row can short them.
    small_nmos = [
        (["lb1", "irep", "lb1", "irep", "lb1", "irep", "lb1"], ["range"] * 6, WIDTH, {"range": (0, 0.8)}),
        (["lb0", "irep", "lb0"], ["en"] * 2, WIDTH, {"en": (0, 0.8)}),
        (["vcn", "vcas"], ["vcas"], WIDTH, {"vcas": (0, 0.4)}),
        (["vss", "ex", "vss", "ex", "vss"], ["rep"] * 4, WIDTH, {}),
        (["repmid", "rep", "repmid", "rep", "repmid", "rep"], ["vcas"] * 5, WIDTH, {"vcas": (0, 0.8)}),
        (["vss", "repd", "vss", "repd", "vss"], ["repd"] * 4, WIDTH, {}),
        (["enb", "vss", "nbias"], ["en", "enb"], 0.5, {"en": (0.8, 0), "enb": (0, 0.8)}),
        (["vss", "rep"], ["enb"], 0.5, {"enb": (0.4, 0)}),
        (["vss", "vcas"], ["enb"], 1.0, {"enb": (0.4, 0)}),
        (["iref", "nbias"], ["en"], 1.0, {"en": (0, 0.8)}),
    ]
    for strips, gates, w, extend in small_nmos:
        x += GAP + max([reach[0] for reach in extend.values()], default=0)
        found, x = fingers(lay, cell, x, NMOS_BASE, 1, w, SHORT, strips, gates, "n", "vss", extend, via1_cuts)
        terminals += found
        x += max([reach[1] for reach in extend.values()], default=0)
    nmos_right = x

    # stack the tracks and set the pmos rows above them
    tracks = {}
    y = CHANNEL
    for net, width in TRACKS:
        tracks[net] = (y, y + width)
        y += width + TRACK_SPACE
    bar_depth = WIDTH + GATE_BAR_GAP + GATE_BAR + 0.1
    res_top = VSS_RAIL[1] + 2.0 + max(XRL_LENGTHS) + 0.6
    pmos_base = max(y - TRACK_SPACE + 0.5 + bar_depth, res_top)
    vdd_rail = (pmos_base + 0.3, pmos_base + 2.3)

    # draw the pmos mirrors
    # The row is shifted by one finger so that its drains fall between the nmos drains.
    irep_half = [("rep", "irep"), ("irep", "irep")] * 4 + [("rep", "irep")]
    units = irep_half + [("rg", "irep")] + irep_half[::-1]
    units += [(drain, "pb") for drain in ["vcas", "pb", "repd", "rg", "repd", "pb", "vcas"]]
    strips, gates = unit_row(units, "vdd")
    x_pmos = x_nmos + LONG + SD
    found, x = fingers(lay, cell, x_pmos, pmos_base, -1, WIDTH, LONG, strips, gates, "p", "vdd", via1_cuts=via1_cuts)
    terminals += found

    # put the vgb driver beside its diode, its drains on one met2 plate
    x += GAP
    strips = ["vdd", "ex", "vdd"] + ["vgb", "vdd"] * 4
    found, right = fingers(lay, cell, x, pmos_base, -1, WIDTH, SHORT, strips, ["ex"] * 10, "p", "vdd", via1_cuts=via1_cuts)
    terminals += [terminal for terminal in found if terminal[0] != "vgb"]
    pitch = SHORT + SD
    terminals.append(("vgb", x + 3 * pitch, x + 9 * pitch + SD, pmos_base))
    x = right

    # add the pull-ups, the inverter's pmos and the pass gate's pmos
    small_pmos = [
        (["irep", "vdd", "ex"], ["en", "en"], {}),
        (["pb", "vdd", "enb"], ["en", "en"], {}),
        (["iref", "nbias"], ["enb"], {"enb": (0, 0.8)}),
    ]
    for strips, gates, extend in small_pmos:
        x += GAP
        found, x = fingers(lay, cell, x, pmos_base, -1, 1.0, SHORT, strips, gates, "p", "vdd", extend, via1_cuts)
        terminals += found
        x += max([reach[1] for reach in extend.values()], default=0)
    pmos_right = x

    # cover with well, implants and taps
    well_bottom = pmos_base - bar_depth - 0.2
    lay.box(cell, "nwell", x_pmos - 0.6, well_bottom, pmos_right + 0.6, vdd_rail[1])
    lay.box(cell, "nsdm", x_nmos - IMPLANT, NMOS_BASE - IMPLANT, nmos_right + IMPLANT, NMOS_BASE + WIDTH + IMPLANT)
    lay.box(cell, "psdm", x_pmos - IMPLANT, pmos_base - WIDTH - IMPLANT, pmos_right + IMPLANT, pmos_base + IMPLANT)
    tap(lay, cell, x_nmos - 0.3, 0.7, nmos_right, 1.3, "p")
    tap(lay, cell, x_pmos - 0.3, pmos_base + 1.0, pmos_right, pmos_base + 1.6, "n")

    # lay xrc along the bank's bottom edge
    bank = max(nmos_right, pmos_right) + 1.2
    x_rc = bank + 0.6
    vss_end, vcn_end = poly_across(lay, cell, x_rc, VSS_RAIL[1] + 0.4, 0.5, XRC_LENGTH)
    lay.box(cell, "met1", vss_end[0], VSS_RAIL[1] - 0.1, vss_end[2], vss_end[3])
    via_stack(lay, cell, "met1", "met2", *vcn_end)
    terminals.append(("vcn", vcn_end[0], vcn_end[2], vcn_end[1]))

    # stand xrb beside the meander
    # The bank's heads stay 0.48 um from xrc's body (Magic poly.9).
    body = VSS_RAIL[1] + 2.0
    x_rb = bank + 0.9
    bottom, top = poly_resistor(lay, cell, x_rb, body, 1.0, XRB_LENGTH)
    lay.box(cell, "met1", bank, bottom[1], x_rb, bottom[3])
    via_stack(lay, cell, "met1", "met2", bank, bottom[1], bank + 0.5, bottom[3])
    terminals.append(("rg", bank, bank + 0.5, bottom[1]))
    via_stack(lay, cell, "met1", "met2", *top)
    terminals.append(("vgbs", top[0], top[2], top[1]))

    # meander xrl, joining heads alternately at the top and the bottom
    x_rl = x_rb + 1.5
    ends = [poly_resistor(lay, cell, x_rl + index * RES_PITCH, body, 0.5, length) for index, length in enumerate(XRL_LENGTHS)]
    for index in range(len(ends) - 1):
        side = 1 if index % 2 == 0 else 0
        lay.box(cell, "met1", ends[index][side][0], ends[index][side][1], ends[index + 1][side][2], ends[index + 1][side][3])
    x_end = ends[-1][0][2]
    lay.box(cell, "npc", x_rl - 0.1, ends[0][1][1] - 0.1, x_end + 0.1, ends[0][1][3] + 0.1)
    lay.box(cell, "npc", bank + 0.8, body - 0.7, x_end + 0.1, body)
    for net, end in (("rep", ends[0][0]), ("repd", ends[-1][1])):
        via_stack(lay, cell, "met1", "met2", *end)
        terminals.append((net, end[0], end[2], end[1]))

    # build the mim cap, with vdd on the top plate through met4
    mim_x = x_end + 2.4
    mim_top = vdd_rail[0] - 1.6
    capm = lay.box(cell, "capm", mim_x, mim_top - MIM_SIDE, mim_x + MIM_SIDE, mim_top)
    lay.box(cell, "met3", capm[0] - 0.2, capm[1] - 0.2, capm[2] + 0.2, capm[3] + 0.2)
    cut_array(lay, cell, "via3", capm[0] + 0.2, capm[1] + 0.2, capm[2] - 0.2, capm[3] - 0.2)
    lay.box(cell, "met4", capm[0], capm[1], capm[2], vdd_rail[1])
    via_stack(lay, cell, "met1", "met4", capm[0], vdd_rail[0], capm[2], vdd_rail[1])
    right_edge = capm[2] + 0.5

    # run the supply rails along the bottom and top edges
    lay.box(cell, "met1", 0, VSS_RAIL[0], right_edge, VSS_RAIL[1])
    lay.box(cell, "met1", 0, vdd_rail[0], right_edge, vdd_rail[1])

    # lay each track with a via2 where a riser lands
    pins = {
        "vss": [("met1", (0, VSS_RAIL[0], right_edge, VSS_RAIL[1]))],
        "vdd": [("met1", (0, vdd_rail[0], right_edge, vdd_rail[1]))],
    }
    spans, risers = {}, {}
    for net, (y1, y2) in tracks.items():
        landing = sorted(terminal for terminal in terminals if terminal[0] == net)
        x1 = 0 if net in PORTS else landing[0][1] - 0.1
        x2 = capm[0] if net == "ex" else max((terminal[2] for terminal in landing), default=1.0) + 0.1
        lay.box(cell, "met3", x1, y1, x2, y2)
        spans[net] = x2 - x1

        # let overlapping risers share the first one's cuts
        covered = []
        risers[net] = []
        for _, left, right, start in landing:
            lay.box(cell, "met2", left, min(start, y1), right, max(start, y2))
            count = 0
            if not any(left <= done for done in covered):
                count = cut_array(lay, cell, "via2", left + 0.045, y1 + 0.1, right - 0.045, y2 - 0.1)
                covered.append(right)
            risers[net].append({"width": right - left, "length": abs(start - y1), "cuts": count, "kind": "p" if start > y2 else "n"})
        if net in PORTS:
            pins[net] = [("met3", (0, y1, 1.0, y2))]

    # list the DC paths for the current table
    # The vgb output current comes from the driver's pmos plate, so only its riser and cuts are counted.
    def wire(name, amps, layer, width, length):
        return {"name": f"bias, {name}", "amps": amps, "layer": layer, "width": round(width, 3), "length": round(length, 3)}

    def cuts(name, amps, cut, count):
        return {"name": f"bias, {name}", "amps": amps, "cut": cut, "count": count}

    paths = [
        wire("vdd rail met1", SUPPLY_AMPS, "met1", vdd_rail[1] - vdd_rail[0], right_edge),
        wire("vss rail met1", SUPPLY_AMPS, "met1", VSS_RAIL[1] - VSS_RAIL[0], right_edge),
    ]
    for net, kind, amps in (("vgb", "p", VGB_AMPS), ("repmid", "n", REPMID_AMPS)):
        y1, y2 = tracks[net]
        carrying = [riser for riser in risers[net] if riser["kind"] == kind]
        paths += [
            wire(f"{net} track met3", amps, "met3", y2 - y1, spans[net]),
            cuts(f"{net} via2", amps, "via2", sum(riser["cuts"] for riser in carrying)),
            wire(f"{net} risers met2", amps, "met2", sum(riser["width"] for riser in carrying), max(riser["length"] for riser in carrying)),
            cuts(f"{net} via1", amps, "via1", via1_cuts[(net, kind)]),
        ]
    return cell, pins, paths
