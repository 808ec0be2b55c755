# distamp DC paths and routes
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

MU0 = 4e-7 * math.pi

KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
LEF_NAMES = {"li1": "li", "via": "via1"}

# straight bar of rectangular section, F. W. Grover, "Inductance Calculations" (Dover reprint)
GMD_RECTANGLE = 0.2235


class LefError(ValueError):
    pass


class PathError(RuntimeError):
    pass


@dataclass
class Layer:
    name: str
    lef_name: str
    kind: str = ""
    density: float = None       # mA per um of width, or mA per cut
    resistance: float = None    # ohm per square, or ohm per cut
    thickness: float = None     # um
    antenna: dict = field(default_factory=dict)


def number(text, source, layer, keyword):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value < 0:
        raise LefError(f"{source}: layer {layer}: {keyword} '{text}' is not a number")
    return value


def ratio_value(words, source, layer, keyword):
    """A plain antenna ratio, or a PWL as a list of (diffusion area, ratio) points."""
    if words and words[0] == "PWL":
        inside = " ".join(words[1:])
        points = re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", inside)
        if not points or inside.count("(") != len(points) + 1:
            raise LefError(f"{source}: layer {layer}: {keyword} PWL cannot be read")
        return [(number(x, source, layer, keyword), number(y, source, layer, keyword)) for x, y in points]
    if len(words) != 1:
        raise LefError(f"{source}: layer {layer}: {keyword} cannot be read from '{' '.join(words)}'")
    return number(words[0], source, layer, keyword)


def statement(layer, words, source):
    keyword = words[0]
    name = layer.lef_name
    if keyword == "TYPE" and len(words) == 2:
        layer.kind = words[1]
    elif keyword == "DCCURRENTDENSITY":
        if len(words) != 3 or words[1] != "AVERAGE":
            raise LefError(f"{source}: layer {name}: DCCURRENTDENSITY cannot be read from '{' '.join(words)}'")
        layer.density = number(words[2], source, name, "DCCURRENTDENSITY AVERAGE")
    elif keyword == "RESISTANCE":
        if len(words) == 3 and words[1] == "RPERSQ":
            layer.resistance = number(words[2], source, name, "RESISTANCE RPERSQ")
        elif len(words) == 2:
            layer.resistance = number(words[1], source, name, "RESISTANCE")
        else:
            raise LefError(f"{source}: layer {name}: RESISTANCE cannot be read from '{' '.join(words)}'")
    elif keyword == "THICKNESS":
        if len(words) != 2:
            raise LefError(f"{source}: layer {name}: THICKNESS cannot be read from '{' '.join(words)}'")
        layer.thickness = number(words[1], source, name, "THICKNESS")
    elif keyword.startswith("ANTENNA") and keyword.endswith("AREARATIO"):
        layer.antenna[keyword] = ratio_value(words[1:], source, name, keyword)


def parse(text, source):
    layers = {}
    layer = None
    pending = ""
    for line_number, line in enumerate(text.splitlines(), 1):
        line = re.sub(r'"[^"]*"', '""', line).split("#", 1)[0].strip()
        if not line:
            continue

        # layer blocks only; VIA and VIARULE bodies name layers with a semicolon
        start = re.fullmatch(r"LAYER\s+(\S+)", line)
        if start and layer is not None:
            raise LefError(f"{source}: line {line_number}: layer {layer.lef_name} has no END before LAYER {start.group(1)}")
        if layer is None:
            if start:
                lef_name = start.group(1)
                layer = Layer(LEF_NAMES.get(lef_name, lef_name), lef_name)
                pending = ""
            continue
        end = re.fullmatch(r"END\s+(\S+)", line)
        if end:
            if end.group(1) != layer.lef_name:
                raise LefError(f"{source}: line {line_number}: layer {layer.lef_name} ends with END {end.group(1)}")
            if pending.strip():
                raise LefError(f"{source}: layer {layer.lef_name}: '{pending.strip()}' has no semicolon")
            layers[layer.name] = layer
            layer = None
            continue

        # statements may run over several lines up to their semicolon
        pending += " " + line
        while ";" in pending:
            head, pending = pending.split(";", 1)
            words = head.split()
            if words:
                statement(layer, words, source)
    if layer is not None:
        raise LefError(f"{source}: layer {layer.lef_name} has no END")
    if not any(item.kind in ("ROUTING", "CUT") for item in layers.values()):
        raise LefError(f"{source}: no routing or cut layer found")
    return layers


class Limits:
    """Per-layer figures of a technology LEF, under the project's layer names."""

    def __init__(self, layers, source):
        self.layers = layers
        self.source = str(source)

    @classmethod
    def from_lef(cls, path):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise LefError(f"{path}: cannot read the technology LEF ({error.strerror})") from None
        return cls(parse(text, path), path)

    @classmethod
    def default(cls):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise LefError(f"PDK_ROOT is not set, so $PDK_ROOT/{KIT_LEF} cannot be found")
        return cls.from_lef(Path(root) / KIT_LEF)

    def layer(self, name, kind):
        if name not in self.layers:
            raise LefError(f"{self.source}: no layer {name}")
        found = self.layers[name]
        if found.kind != kind:
            raise LefError(f"{self.source}: layer {found.lef_name} is of TYPE {found.kind or 'none'}, not {kind}")
        return found

    def value(self, name, kind, attribute, keyword):
        found = self.layer(name, kind)
        value = getattr(found, attribute)
        if value is None:
            raise LefError(f"{self.source}: layer {found.lef_name} gives no {keyword}")
        return value

    def density(self, layer):
        """DCCURRENTDENSITY AVERAGE of a routing layer in mA per um of width."""
        return self.value(layer, "ROUTING", "density", "DCCURRENTDENSITY AVERAGE")

    def rpersq(self, layer):
        return self.value(layer, "ROUTING", "resistance", "RESISTANCE RPERSQ")

    def thickness(self, layer):
        return self.value(layer, "ROUTING", "thickness", "THICKNESS")

    def cut_density(self, cut):
        """DCCURRENTDENSITY AVERAGE of a cut layer in mA per cut."""
        return self.value(cut, "CUT", "density", "DCCURRENTDENSITY AVERAGE")

    def cut_resistance(self, cut):
        return self.value(cut, "CUT", "resistance", "RESISTANCE")

    def antenna(self, layer):
        """The layer's antenna ratios by LEF keyword."""
        return dict(self.layer(layer, "ROUTING").antenna)


@dataclass
class DcPath:
    name: str
    amps: float
    required: float
    kind: str           # "wire" or "cuts"
    layer: str
    size: float         # width in um, or the number of cuts
    length: float
    limit: float        # A
    resistance: float   # ohm

    @property
    def use(self):
        return self.required / self.limit


@dataclass
class Route:
    name: str
    layer: str
    width: float
    length: float
    resistance: float
    inductance: float   # H


def bar_inductance(length_um, width_um, thickness_um):
    """Partial self-inductance in H of a straight bar of rectangular section."""
    # Grover's bar: L = (mu0 l / 2 pi) [ln(2l/(w+t)) + 1/2 + 0.2235 (w+t)/l], where 0.2235 (w+t) is
    # the geometric mean distance of the section. It holds for bars much longer than w + t.
    if length_um < width_um + thickness_um:
        raise ValueError(f"a bar {length_um} um long and {width_um} um wide is too short for the bar formula")
    length = length_um * 1e-6
    section = (width_um + thickness_um) * 1e-6
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / section) + 0.5 + GMD_RECTANGLE * section / length)


class PathTable:
    """DC paths held to the LEF's electromigration limits, and the long routes' R and L."""

    def __init__(self, limits, margin=1.25):
        self.limits = limits
        self.margin = margin
        self.paths = []
        self.routes = []

    def wire(self, name, amps, layer, width, length):
        # limit and resistance from the kit's technology LEF for sky130_fd_sc_hd, the layer's
        # DCCURRENTDENSITY AVERAGE (mA/um) and RESISTANCE RPERSQ
        if width <= 0 or length < 0:
            raise ValueError(f"{name}: a wire needs a positive width and a length, not {width} and {length} um")
        limit = self.limits.density(layer) * width * 1e-3
        resistance = self.limits.rpersq(layer) * length / width
        path = DcPath(name, amps, amps * self.margin, "wire", layer, width, length, limit, resistance)
        self.paths.append(path)
        return path

    def cuts(self, name, amps, cut, count, limit_per_cut=None):
        # limit and resistance from the kit's technology LEF for sky130_fd_sc_hd, the cut layer's
        # DCCURRENTDENSITY AVERAGE (mA per cut) and RESISTANCE (ohm per cut)
        # A cut that the LEF does not list (licon) takes the block's own limit_per_cut in A and no resistance.
        if count < 1 or int(count) != count:
            raise ValueError(f"{name}: a cut array needs a whole number of cuts, not {count}")
        if limit_per_cut is None:
            limit = self.limits.cut_density(cut) * count * 1e-3
            resistance = self.limits.cut_resistance(cut) / count
        else:
            limit = limit_per_cut * count
            resistance = 0.0
        path = DcPath(name, amps, amps * self.margin, "cuts", cut, int(count), 0.0, limit, resistance)
        self.paths.append(path)
        return path

    def route(self, name, layer, width, length):
        # resistance and thickness from the kit's technology LEF for sky130_fd_sc_hd, the layer's
        # RESISTANCE RPERSQ and THICKNESS
        # Layers joined by "+" (met3+met4) are strapped along the route, so their sheets add in
        # parallel and the bar is as thick as the metals together, without the oxide between them.
        if width <= 0:
            raise ValueError(f"{name}: a route needs a positive width, not {width} um")
        layers = layer.split("+")
        resistance = length / width / sum(1 / self.limits.rpersq(each) for each in layers)
        inductance = bar_inductance(length, width, sum(self.limits.thickness(each) for each in layers))
        route = Route(name, layer, width, length, resistance, inductance)
        self.routes.append(route)
        return route

    def add(self, paths, scale=1.0, amps_per_share=None, prefix=""):
        """Add a block's list of wires and cut arrays, each with its own amps or a share of amps_per_share."""
        added = []
        for entry in paths:
            name = prefix + entry.get("name", "?")
            if ("share" in entry) == ("amps" in entry):
                raise ValueError(f"{name}: give exactly one of share and amps")
            if "share" in entry:
                if amps_per_share is None:
                    raise ValueError(f"{name}: a share needs amps_per_share")
                amps = entry["share"] * amps_per_share
            else:
                amps = entry["amps"]
            amps *= scale
            if "cut" in entry:
                added.append(self.cuts(name, amps, entry["cut"], entry["count"], entry.get("limit_per_cut")))
            elif "layer" in entry:
                added.append(self.wire(name, amps, entry["layer"], entry["width"], entry["length"]))
            else:
                raise ValueError(f"{name}: a path needs a layer or a cut")
        return added

    def violations(self):
        return [path for path in self.paths if path.required > path.limit]

    def check(self):
        over = self.violations()
        if over:
            lines = [f"{path.name}: {path.required * 1e3:.3f} mA with margin on {describe(path)}, "
                     f"limit {path.limit * 1e3:.3f} mA" for path in over]
            raise PathError("DC paths over the electromigration limit:\n  " + "\n  ".join(lines))

    def report(self):
        lines = [f"Limits are from {Path(self.limits.source).name}. Every DC path must carry "
                 f"{self.margin:g} times its current at the top of the core-current window.", ""]

        # DC paths, worst first
        lines += ["| path | current (mA) | required (mA) | layer or cut | width (um) or cuts | limit (mA) | use (%) | resistance (ohm) |",
                  "|---|---|---|---|---|---|---|---|"]
        ordered = sorted(self.paths, key=lambda path: path.use, reverse=True)
        for path in ordered:
            size = f"{path.size:g}" if path.kind == "wire" else cut_count(path.size)
            lines.append(f"| {path.name} | {path.amps * 1e3:.3f} | {path.required * 1e3:.3f} | {path.layer} | {size} | "
                         f"{path.limit * 1e3:.3f} | {path.use * 100:.1f} | {path.resistance:.4g} |")
        if ordered:
            lines += ["", f"The worst path is {ordered[0].name} at {ordered[0].use * 100:.1f} % of its limit."]

        # routes
        lines += ["", "| route | layer | width (um) | length (um) | resistance (ohm) | inductance (pH) |",
                  "|---|---|---|---|---|---|"]
        for route in self.routes:
            lines.append(f"| {route.name} | {route.layer} | {route.width:g} | {route.length:g} | "
                         f"{route.resistance:.4g} | {route.inductance * 1e12:.1f} |")
        return "\n".join(lines) + "\n"


def cut_count(count):
    return "1 cut" if count == 1 else f"{count} cuts"


def describe(path):
    if path.kind == "wire":
        return f"{path.layer} {path.size:g} um wide"
    return f"{cut_count(path.size)} of {path.layer}"


@dataclass
class Allowance:
    layer: str
    keyword: str        # the LEF ratio used
    kind: str           # "side" or "area"
    ratio: float
    gate_area: float    # um2
    allowed_area: float # um2 of side wall or top face
    width: float        # um
    thickness: float    # um
    length: float       # um, the longest wire allowed


def antenna_allowance(limits, gate_area_um2, width_um, layer="met5", diffusion_area_um2=0.0):
    """The longest wire of a width on a layer that the LEF's antenna ratio allows on a gate."""
    ratios = limits.antenna(layer)

    # A plain ratio is for a gate with no diode; the DIFF forms are PWLs in the diffusion area on
    # the net. The kit's LEF gives only ANTENNADIFFSIDEAREARATIO for met1 to met5, so with no diode
    # its value at zero diffusion (400 on met5) stands in for the plain side-area ratio.
    for keyword, kind in (("ANTENNASIDEAREARATIO", "side"), ("ANTENNADIFFSIDEAREARATIO", "side"),
                          ("ANTENNAAREARATIO", "area"), ("ANTENNADIFFAREARATIO", "area")):
        if keyword in ratios:
            break
    else:
        raise LefError(f"{limits.source}: layer {limits.layers[layer].lef_name} gives no antenna area ratio")
    ratio = ratios[keyword]
    if isinstance(ratio, list):
        ratio = piecewise(ratio, diffusion_area_um2)

    # side wall of a w x l wire: 2 (l + w) t; top face: w l
    thickness = limits.thickness(layer)
    allowed = ratio * gate_area_um2
    if kind == "side":
        length = allowed / (2 * thickness) - width_um
    else:
        length = allowed / width_um
    return Allowance(layer, keyword, kind, ratio, gate_area_um2, allowed, width_um, thickness, max(length, 0.0))


def piecewise(points, x):
    """A LEF PWL at x, held flat beyond its end points."""
    if x <= points[0][0]:
        return points[0][1]
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x <= x2:
            return y1 + (y2 - y1) * (x - x1) / (x2 - x1) if x2 > x1 else y2
    return points[-1][1]
