# distamp layout primitives
import klayout.db as db

DBU = 0.001

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "capm": (89, 44),
    "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# cut sizes, spacings and the enclosure that each cut needs from the layer above
CUTS = {
    "licon": dict(size=0.17, space=0.17),
    "mcon": dict(size=0.17, space=0.19),
    "via1": dict(size=0.15, space=0.17),
    "via2": dict(size=0.20, space=0.20),
    "via3": dict(size=0.20, space=0.20),
    "via4": dict(size=0.80, space=0.80),
}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
VIA_BETWEEN = {("li", "met1"): "mcon", ("met1", "met2"): "via1", ("met2", "met3"): "via2",
               ("met3", "met4"): "via3", ("met4", "met5"): "via4"}
# enclosure of the via below and above a metal: (all sides, line ends)
ENCLOSE = {
    "mcon": (0.0, 0.06, 0.03, 0.06),
    "via1": (0.055, 0.085, 0.055, 0.085),
    "via2": (0.04, 0.085, 0.065, 0.065),
    "via3": (0.06, 0.09, 0.065, 0.065),
    "via4": (0.19, 0.19, 0.31, 0.31),
}

# device geometry
SD = 0.29          # source and drain strip between gates, one licon column
ENDCAP = 0.13      # poly past diff
GATE_BAR_GAP = 0.25
GATE_BAR = 0.33
IMPLANT = 0.125    # nsdm and psdm around diff and tap
NWELL_ENCLOSE = 0.18


def um(value):
    return int(round(value / DBU))


class Layout:
    """A top cell and the kit's layers, with helpers that take microns."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.label_index = {key: self.layout.layer(*spec) for key, spec in LABELS.items()}

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.index[layer]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))
        return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def label(self, cell, layer, x, y, text):
        cell.shapes(self.label_index[layer]).insert(db.Text(text, db.Trans(um(x), um(y))))

    def place(self, parent, child, x, y, mirror_x=False, mirror_y=False):
        """Place child at (x, y); mirror_x flips it about the x axis, mirror_y about the y axis."""
        rotation = db.Trans.M0 if mirror_x else db.Trans.M90 if mirror_y else db.Trans.R0
        trans = db.Trans(rotation, um(x), um(y))
        parent.insert(db.CellInstArray(child.cell_index(), trans))

    def bbox(self, cell):
        box = cell.dbbox()
        return box.left, box.bottom, box.right, box.top

    def write(self, path):
        self.layout.write(str(path))


def cut_array(lay, cell, cut, x1, y1, x2, y2):
    """Fill a box with as many cuts as fit, centred; return the count."""
    size, space = CUTS[cut]["size"], CUTS[cut]["space"]
    columns = max(1, int((x2 - x1 - size) // (size + space)) + 1)
    rows = max(1, int((y2 - y1 - size) // (size + space)) + 1)
    if x2 - x1 < size - 1e-9 or y2 - y1 < size - 1e-9:
        raise ValueError(f"{cut}: box {x2 - x1:.3f} x {y2 - y1:.3f} is smaller than one cut")
    x0 = snap((x1 + x2 - (columns * size + (columns - 1) * space)) / 2)
    y0 = snap((y1 + y2 - (rows * size + (rows - 1) * space)) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (size + space)
            y = y0 + row * (size + space)
            lay.box(cell, cut, x, y, x + size, y + size)
    return columns * rows


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def via_stack(lay, cell, bottom, top, x1, y1, x2, y2):
    """Connect two metals over a box, drawing every metal and cut between them.

    The box is the landing area; each metal is drawn over it and each cut
    array is inset by the larger enclosure that its two metals need.
    Returns the number of cuts drawn on each cut layer.
    """
    first, last = STACK.index(bottom), STACK.index(top)
    for level in range(first, last + 1):
        lay.box(cell, STACK[level], x1, y1, x2, y2)
    counts = {}
    for level in range(first, last):
        cut = VIA_BETWEEN[(STACK[level], STACK[level + 1])]
        below, below_end, above, above_end = ENCLOSE[cut]
        inset = max(below_end, above_end)
        counts[cut] = cut_array(lay, cell, cut, x1 + inset, y1 + inset, x2 - inset, y2 - inset)
    return counts


def cuts_inside(lay, cell, cut, box):
    """The number of cuts of a layer, in the cell and below it, that lie wholly inside a box."""
    shapes = db.Region(cell.begin_shapes_rec(lay.index[cut]))
    return shapes.merged().inside(db.Region(db.Box(*(um(value) for value in box)))).count()


def mos(lay, cell, x, y, w, l, nf, kind="n", gate="top", well=True, implant=True):
    """Draw a multi-finger MOS with its lower-left diffusion corner at (x, y).

    Strips alternate source, drain, source from the left. Sources join on a
    met1 rail on the side away from the gates, drains on a met2 rail over the
    diffusion, and the gates on a poly bar with an li and met1 rail on the side
    named by gate. With implant=False the caller draws the nsdm or psdm, as it
    must where a tap butts the end strips.
    Returns the rails as boxes: S (met1), D (met2), G (met1), and the outline.
    """
    pitch = l + SD
    width = nf * pitch + SD
    lay.box(cell, "diff", x, y, x + width, y + w)
    implant_layer = "nsdm" if kind == "n" else "psdm"

    # source and drain strips
    strips = []
    for index in range(nf + 1):
        left = x + index * pitch
        strips.append((left, left + SD))
        cut_array(lay, cell, "licon", left + 0.06, y + 0.06, left + SD - 0.06, y + w - 0.06)
        lay.box(cell, "li", left + 0.06, y - 0.03, left + SD - 0.06, y + w + 0.03)

    # gates and the poly bar
    if gate == "top":
        bar_y1 = y + w + GATE_BAR_GAP
        bar_y2 = bar_y1 + GATE_BAR
        poly_y1, poly_y2 = y - ENDCAP, bar_y2
    else:
        bar_y2 = y - GATE_BAR_GAP
        bar_y1 = bar_y2 - GATE_BAR
        poly_y1, poly_y2 = bar_y1, y + w + ENDCAP
    for index in range(nf):
        left = x + index * pitch + SD
        lay.box(cell, "poly", left, poly_y1, left + l, poly_y2)
    lay.box(cell, "poly", x + SD, bar_y1, x + width - SD, bar_y2)
    lay.box(cell, "npc", x + SD - 0.1, bar_y1 - 0.1, x + width - SD + 0.1, bar_y2 + 0.1)
    contacts_x1, contacts_x2 = x + SD + 0.05, x + width - SD - 0.05
    cut_array(lay, cell, "licon", contacts_x1, bar_y1 + 0.08, contacts_x2, bar_y2 - 0.08)
    lay.box(cell, "li", contacts_x1, bar_y1, contacts_x2, bar_y2)
    cut_array(lay, cell, "mcon", contacts_x1 + 0.06, bar_y1 + 0.08, contacts_x2 - 0.06, bar_y2 - 0.08)
    gate_rail = lay.box(cell, "met1", contacts_x1, bar_y1 + 0.02, contacts_x2, bar_y2 - 0.02)

    # sources down to a met1 rail, drains up to a met2 rail over the diffusion
    rail = 0.4
    if gate == "top":
        source_y1, source_y2 = y - 0.3 - rail, y - 0.3
    else:
        source_y1, source_y2 = y + w + 0.3, y + w + 0.3 + rail
    for index, (left, right) in enumerate(strips):
        if index % 2 == 0:
            y1, y2 = (source_y1, y + w) if gate == "top" else (y, source_y2)
            lay.box(cell, "met1", left, y1, right, y2)
            cut_array(lay, cell, "mcon", left + 0.06, y + 0.06, right - 0.06, y + w - 0.06)
        else:
            lay.box(cell, "met1", left, y, right, y + w)
            cut_array(lay, cell, "mcon", left + 0.06, y + 0.06, right - 0.06, y + w - 0.06)
            cut_array(lay, cell, "via1", left + 0.07, y + 0.085, right - 0.07, y + w - 0.085)
    source_rail = lay.box(cell, "met1", x, source_y1, x + width, source_y2)
    drain_rail = lay.box(cell, "met2", x, y, x + width, y + w)

    # implant and well
    if implant:
        lay.box(cell, implant_layer, x - IMPLANT, y - IMPLANT, x + width + IMPLANT, y + w + IMPLANT)
    outline = (x, min(poly_y1, source_y1), x + width, max(poly_y2, source_y2))
    if kind == "p" and well:
        lay.box(cell, "nwell", x - NWELL_ENCLOSE, y - NWELL_ENCLOSE, x + width + NWELL_ENCLOSE, y + w + NWELL_ENCLOSE)
    return {"S": source_rail, "D": drain_rail, "G": gate_rail, "outline": outline, "strips": strips}


def tap(lay, cell, x1, y1, x2, y2, kind="p"):
    """A substrate (p) or well (n) tap strip with li and met1 over it."""
    lay.box(cell, "tap", x1, y1, x2, y2)
    lay.box(cell, "psdm" if kind == "p" else "nsdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    cut_array(lay, cell, "licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    lay.box(cell, "li", x1, y1, x2, y2)
    cut_array(lay, cell, "mcon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    return lay.box(cell, "met1", x1, y1, x2, y2)


def poly_resistor(lay, cell, x, y, w, l, head=0.6):
    """A res_generic_po body of w by l running upward from (x, y), with contact heads.

    Returns the met1 boxes of the two ends (bottom, top).
    """
    lay.box(cell, "poly", x, y - head, x + w, y + l + head)
    lay.box(cell, "polyres", x, y, x + w, y + l)
    ends = []
    for y1, y2 in ((y - head, y - 0.1), (y + l + 0.1, y + l + head)):
        lay.box(cell, "npc", x - 0.1, y1 - 0.1, x + w + 0.1, y2 + 0.1)
        cut_array(lay, cell, "licon", x + 0.08, y1 + 0.08, x + w - 0.08, y2 - 0.08)
        lay.box(cell, "li", x, y1, x + w, y2)
        cut_array(lay, cell, "mcon", x + 0.08, y1 + 0.08, x + w - 0.08, y2 - 0.08)
        ends.append(lay.box(cell, "met1", x, y1, x + w, y2))
    return ends


def poly_across(lay, cell, x, y, w, l, head=0.6):
    """A res_generic_po body of l by w running right from (x, y), with contact heads.

    The same drawing as poly_resistor turned on its side; returns the met1
    boxes of the two ends (left, right).
    """
    lay.box(cell, "poly", x - head, y, x + l + head, y + w)
    lay.box(cell, "polyres", x, y, x + l, y + w)
    ends = []
    for x1, x2 in ((x - head, x - 0.1), (x + l + 0.1, x + l + head)):
        lay.box(cell, "npc", x1 - 0.1, y - 0.1, x2 + 0.1, y + w + 0.1)
        cut_array(lay, cell, "licon", x1 + 0.08, y + 0.08, x2 - 0.08, y + w - 0.08)
        lay.box(cell, "li", x1, y, x2, y + w)
        cut_array(lay, cell, "mcon", x1 + 0.08, y + 0.08, x2 - 0.08, y + w - 0.08)
        ends.append(lay.box(cell, "met1", x1, y, x2, y + w))
    return ends
