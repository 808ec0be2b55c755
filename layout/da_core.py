#!/usr/bin/env python3
# distamp core
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bias  # noqa: E402
import gain_array  # noqa: E402
import passives  # noqa: E402
from primitives import Layout, via_stack  # noqa: E402

# placement of the parts, lower-left corners in um
DECOUPLING = (0.0, 0.0)
ARRAY = (250.0, 242.0)
GATE_TERMINATION = (322.0, 244.0)
DRAIN_TERMINATION = (250.0, 285.0)
BIAS = (226.0, 242.0)

PAD = 2.4
GATE_PAD_Y = 234.6
DRAIN_PAD_Y = 281.0

# channel between the bias generator and the array
VGB_X = (234.0, 236.5)
RG_X = 238.0
VCAS_X = 241.0
REP_X = 245.0
VDD_X = 230.0
VSS_X = (227.0, 230.0)
RG_Y = 238.9
VCAS_Y = 322.0
VGB_Y = (217.4, 222.4)


def moved(box, offset, mirror_x=False, mirror_y=False):
    """A part's box in the top cell, for a part placed at offset (mirrored about an axis first)."""
    x, y = offset
    if mirror_x:
        box = (box[0], -box[3], box[2], -box[1])
    if mirror_y:
        box = (-box[2], box[1], -box[0], box[3])
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


def pin(pins, net, offset, mirror_x=False, mirror_y=False):
    return moved(pins[net][0][1], offset, mirror_x, mirror_y)


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def wire(lay, cell, layer, points, width):
    """An orthogonal wire of the given width through the points (centre line)."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        lay.box(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def landing(lay, cell, bottom, top, x, y, width=1.0, height=1.0):
    """A via stack centred at (x, y)."""
    box = (x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    via_stack(lay, cell, bottom, top, *box)
    return box


def pad(lay, cell, net, x, y):
    """A met5 landing for a line tap, stacked down to met3."""
    landing(lay, cell, "met3", "met5", x, y, PAD, PAD)
    lay.label(cell, "met5", x, y, net)


def draw():
    lay = Layout("da_core")
    top = lay.top

    # parts
    decoupling, decoupling_pins = passives.draw(lay)
    lay.place(top, decoupling, *DECOUPLING)
    array, array_pins = gain_array.draw(lay)
    lay.place(top, array, *ARRAY)
    (gate_end, gate_end_pins), (drain_end, drain_end_pins) = passives.draw_terminations(lay)
    lay.place(top, gate_end, *GATE_TERMINATION)
    drain_at = (DRAIN_TERMINATION[0], DRAIN_TERMINATION[1] + lay.bbox(drain_end)[3])
    lay.place(top, drain_end, *drain_at, mirror_x=True)
    generator, generator_pins = bias.draw(lay)
    lay.place(top, generator, *BIAS, mirror_y=True)

    def bias_pin(net):
        return pin(generator_pins, net, BIAS, mirror_y=True)

    def drain_end_pin(net):
        return pin(drain_end_pins, net, drain_at, mirror_x=True)

    # gate taps down to their pads, gt at the line's end
    for tap in (1, 2, 3, 4):
        box = pin(array_pins, f"g{tap}", ARRAY)
        lay.box(top, "met3", box[0], GATE_PAD_Y, box[2], box[3])
        pad(lay, top, f"g{tap}", centre(box)[0], GATE_PAD_Y)
    box = pin(gate_end_pins, "gt", GATE_TERMINATION)
    via_stack(lay, top, "met3", "met5", *box)
    lay.label(top, "met5", *centre(box), "gt")

    # drain taps up to their pads, dt at the line's reverse end
    for tap in (1, 2, 3, 4):
        box = pin(array_pins, f"d{tap}", ARRAY)
        lay.box(top, "met3", box[0], box[1], box[2], DRAIN_PAD_Y)
        pad(lay, top, f"d{tap}", centre(box)[0], DRAIN_PAD_Y)
    box = drain_end_pin("dt")
    via_stack(lay, top, "met3", "met5", *box)
    lay.label(top, "met5", *centre(box), "dt")

    # vgb: bias generator, the bank's series resistor and the gate termination on one wide met4 path
    source = bias_pin("vgb")
    lay.box(top, "met3", source[0], source[1], VGB_X[1], source[3])
    via_stack(lay, top, "met3", "met4", VGB_X[0], source[1], VGB_X[1], source[3])
    end = pin(gate_end_pins, "vgb", GATE_TERMINATION)
    via_stack(lay, top, "met3", "met4", *end)
    bank = pin(decoupling_pins, "vgb", DECOUPLING)
    via_stack(lay, top, "met3", "met4", bank[0] + 1.0, bank[1] + 1.0, bank[2] - 1.0, bank[3] - 1.0)
    lay.box(top, "met4", VGB_X[0], VGB_Y[0], VGB_X[1], source[3])
    lay.box(top, "met4", VGB_X[0], VGB_Y[0], end[2], VGB_Y[1])
    lay.box(top, "met4", bank[0] + 1.0, VGB_Y[0], bank[2] - 1.0, bank[3] - 1.0)
    lay.box(top, "met4", end[0], VGB_Y[0], end[2], end[3])
    lay.label(top, "met4", (VGB_X[0] + VGB_X[1]) / 2, (VGB_Y[0] + VGB_Y[1]) / 2, "vgb")

    # rg: bias generator to the replica's gate under the array
    source = bias_pin("rg")
    target = pin(array_pins, "rg", ARRAY)
    lay.box(top, "met3", source[0], source[1], RG_X + 0.5, source[3])
    via_stack(lay, top, "met3", "met4", RG_X - 0.5, source[1], RG_X + 0.5, source[3])
    wire(lay, top, "met4", [(RG_X, centre(source)[1]), (RG_X, RG_Y), (centre(target)[0], RG_Y)], 0.4)
    landing(lay, top, "met3", "met4", centre(target)[0], RG_Y, 0.9, 0.9)
    lay.box(top, "met3", target[0], RG_Y, target[2], target[3])

    # vcas: bias generator to the array's cascode gates and round to the vcas bank
    source = bias_pin("vcas")
    lay.box(top, "met3", source[0], source[1], VCAS_X + 0.5, source[3])
    via_stack(lay, top, "met3", "met4", VCAS_X - 0.5, source[1], VCAS_X + 0.5, source[3])
    target = pin(array_pins, "vcas", ARRAY)
    branch = landing(lay, top, "met2", "met4", VCAS_X, centre(target)[1])
    lay.box(top, "met2", branch[2], target[1], target[2], target[3])
    strap = pin(decoupling_pins, "vcas", DECOUPLING)
    far = landing(lay, top, "met2", "met4", centre(strap)[0], strap[3] - 3.0, strap[2] - strap[0], 4.0)
    wire(lay, top, "met4", [(VCAS_X, centre(source)[1]), (VCAS_X, VCAS_Y), (centre(far)[0], VCAS_Y), centre(far)], 0.6)
    lay.label(top, "met4", VCAS_X, VCAS_Y, "vcas")

    # rep: bias generator to the replica's drain, straight over the array on met4
    # The replica's drain is the loop's high-impedance node, so its wiring is kept short.
    source = bias_pin("rep")
    target = pin(array_pins, "rep", ARRAY)
    lay.box(top, "met3", source[0], source[1], REP_X + 0.5, source[3])
    via_stack(lay, top, "met3", "met4", REP_X - 0.5, source[1], REP_X + 0.5, source[3])
    drop = landing(lay, top, "met2", "met4", centre(target)[0], target[3] + 1.2)
    wire(lay, top, "met4", [(REP_X, centre(source)[1]), (centre(drop)[0], centre(source)[1]), centre(drop)], 0.4)
    lay.box(top, "met2", target[0], target[1], target[2], drop[1] + 0.1)

    # vdd: drain termination to the bias generator's rail
    source = drain_end_pin("vdd")
    rail = bias_pin("vdd")
    lay.box(top, "met3", VDD_X - 1.0, source[1], source[2], source[3])
    via_stack(lay, top, "met3", "met4", VDD_X - 1.0, source[1], VDD_X + 1.0, source[3])
    lay.box(top, "met4", VDD_X - 1.0, rail[1], VDD_X + 1.0, source[3])
    lay.box(top, "met1", rail[2] - 1.0, rail[1], VDD_X + 1.0, rail[3])
    via_stack(lay, top, "met1", "met4", VDD_X - 1.0, rail[1], VDD_X + 1.0, rail[3])
    lay.label(top, "met4", VDD_X, (rail[1] + source[3]) / 2, "vdd")

    # vss: array strap and bias rail down to the bank's vss bar
    strap = pin(array_pins, "vss", ARRAY)
    bar = pin(decoupling_pins, "vss", DECOUPLING)
    lay.box(top, "met2", strap[2] - 16.0, bar[1], strap[2], strap[1] + 1.0)
    rail = bias_pin("vss")
    lay.box(top, "met1", rail[2] - 1.0, rail[1], VSS_X[1], rail[3])
    via_stack(lay, top, "met1", "met2", VSS_X[0], rail[1], VSS_X[1], rail[3])
    lay.box(top, "met2", VSS_X[0], bar[1], VSS_X[1], rail[3])
    lay.label(top, "met2", *centre(bar), "vss")

    # ports on the bias generator's edge
    for net in ("iref", "en", "range", "vgbs"):
        lay.label(top, "met3", *centre(bias_pin(net)), net)

    return lay, top


def main():
    parser = argparse.ArgumentParser(description="Draw the distamp core into a GDS file.")
    parser.add_argument("--out", type=Path, default=Path("build/gds/da_core.gds"))
    arguments = parser.parse_args()
    print("da_core: drawing the parts and the wiring")
    lay, _ = draw()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    lay.write(arguments.out)
    print(f"da_core: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
