# SKY130 top-metal stack for field solves
import math

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12

# Heights and thicknesses in um, from the "height" lines of
# $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech (allpoly, allm1, allm4,
# allm5). via4 fills the gap between the top of met4 and the bottom of met5.
POLY_Z, POLY_T = 0.3262, 0.18
MET1_Z, MET1_T = 1.3761, 0.36
MET4_Z, MET4_T = 4.0211, 0.845
VIA4_Z, VIA4_T = 4.8661, 0.505
MET5_Z, MET5_T = 5.3711, 1.26
OXIDE_ABOVE_MET5 = 1.0
OXIDE_TOP = MET5_Z + MET5_T + OXIDE_ABOVE_MET5

# The shield's strips are sheets at poly's mid-height. Their ground bar
# (tap, licon, li1, mcon and met1) is one perfect conductor from the silicon
# surface to the top of met1, because it is the substrate contact and vss.
POLY_SHEET_Z = POLY_Z + POLY_T / 2
BAR_TOP = MET1_Z + MET1_T

# Oxide permittivity is an assumption. Magic's tech gives met5 to substrate
# 6.32 aF/um2 at 5.3711 um, which an oxide of 3.83 reproduces. The nitride
# passivation above met5 is not modelled.
MET5_AREA_CAP = 6.32e-18 / 1e-12
OXIDE_PERMITTIVITY = 3.83

# Substrate is an assumption too. The kit does not state its resistivity, so
# every kind is solved at two values that bracket it.
SILICON_PERMITTIVITY = 11.9
SILICON_THICKNESS = 200.0
SUBSTRATES = (1, 20)

# Sheet resistance in ohm/sq by res corner at each model's reference
# temperature, from libs.tech/combined/continuous/parameters_res_{nom,high,low}.spice
# (sw_sky130_fd_pr__res_generic_m5_rs, _m4_rs, and sw_rp1 for poly), and the
# width change in um (negative narrows the track). sw_rp1 is the generic poly
# sheet that res_generic_po uses. That model narrows a strip to
# w - 4 sw_polycd + poly_dw, with poly_dw -0.056 um in models_resistors.spice
# and sw_polycd +5.5 nm at ss and -5.5 nm at ff in parameters_fet_{ss,ff}.spice,
# tied here to the res corner of the same name.
SHEET = {
    "met5": {"nom": 0.0275, "high": 0.0275 + 0.0045, "low": 0.0275 - 0.0055},
    "met4": {"nom": 0.046, "high": 0.046 + 0.007, "low": 0.046 - 0.007},
    "poly": {"nom": 48.2, "high": 48.2 + 7.4, "low": 48.2 - 6.1},
}
WIDTH_CHANGE = {
    "met5": {"nom": 0.0, "high": -0.17, "low": 0.17},
    "met4": {"nom": 0.0, "high": -0.065, "low": 0.065},
    "poly": {"nom": -0.056, "high": -0.056 - 4 * 0.0055, "low": -0.056 + 4 * 0.0055},
}
THICKNESS = {"met5": MET5_T, "met4": MET4_T, "poly": POLY_T}

# Temperature coefficients, libs.tech/combined/continuous/models_resistors.spice
# (tc1/tc2 of res_generic_m5, res_generic_m4, mrcvia4 and res_generic_po).
# The metal and via models carry tref = 30. res_generic_po's tc1rsgpu and
# tc2rsgpu sit on an instance without tref, so they count from ngspice's
# default tnom of 27 C.
TREF = 30.0
TEMPCO = {
    "met5": (3.5e-3, -7.5e-7),
    "met4": (3.424e-3, -7.739e-7),
    "via4": (1.77e-3, -1.6e-7),
    "poly": (8.916e-4, 8.443e-7),
}
TEMPCO_REFERENCE = {"poly": 27.0}

# via4 per cut: 0.38 ohm from the nominal technology LEF
# (libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef), moved to the
# res corners by the ratio of the kit's sw_rcvia4 (3.41, +3.213 high,
# -2.037 low). The LEF's own min file reads 0.012 ohm, which is not physical.
VIA4_CUT = 0.8
VIA4_OHM = 0.38
RCVIA4 = {"nom": 3.41, "high": 3.41 + 3.213, "low": 3.41 - 2.037}

CORNERS = {
    "tt": ("nom", 27.0),
    "ss_hot": ("high", 85.0),
    "ss_cold": ("high", -40.0),
    "ff_cold": ("low", -40.0),
    "ff_hot": ("low", 85.0),
}


def temperature_factor(layer, temperature):
    tc1, tc2 = TEMPCO[layer]
    delta = temperature - TEMPCO_REFERENCE.get(layer, TREF)
    return 1.0 + tc1 * delta + tc2 * delta * delta


def metal_conductivity(layer, corner, width):
    """Conductivity in S/m of met5, met4 or poly at a corner, for a track of drawn width in um.

    The kit's width change at the res corner is folded into the conductivity
    as sigma * (w + dw) / w, because the solve keeps the drawn geometry.
    """
    if corner not in CORNERS:
        raise ValueError(f"unknown corner '{corner}', expected one of {', '.join(CORNERS)}")
    if not width > 0:
        raise ValueError(f"{layer}: track width must be positive, got {width}")
    res, temperature = CORNERS[corner]
    thickness = THICKNESS[layer] * 1e-6
    sheet = SHEET[layer][res] * temperature_factor(layer, temperature)
    dw = WIDTH_CHANGE[layer][res]
    if width + dw <= 0:
        raise ValueError(f"{layer}: width {width} um vanishes at res {res}")
    return (width + dw) / width / (sheet * thickness)


def via_resistance(corner):
    res, temperature = CORNERS[corner]
    return VIA4_OHM * RCVIA4[res] / RCVIA4["nom"] * temperature_factor("via4", temperature)


def via_conductivity(corner, cuts, area):
    """Conductivity in S/m of a via4 block of area um2 that stands for that many cuts in parallel."""
    if cuts < 1 or not area > 0:
        raise ValueError(f"via block needs cuts and area, got {cuts} cuts on {area} um2")
    return VIA4_T * 1e-6 * cuts / (via_resistance(corner) * area * 1e-12)


def silicon_conductivity(resistivity):
    """Conductivity in S/m of silicon of resistivity in ohm cm."""
    if not resistivity > 0:
        raise ValueError(f"substrate resistivity must be positive, got {resistivity}")
    return 1.0 / (resistivity * 1e-2)


def skin_depth(conductivity, frequency):
    return 1.0 / math.sqrt(math.pi * frequency * MU0 * conductivity)


def describe(corner, resistivity, widths):
    """Stack and material values of one variant, for the summary and the Touchstone header."""
    res, temperature = CORNERS[corner]
    met4 = None
    if widths["met4"] is not None:
        met4 = {"z_um": MET4_Z, "thickness_um": MET4_T, "width_um": widths["met4"],
                "sheet_ohm": SHEET["met4"][res] * temperature_factor("met4", temperature),
                "conductivity": metal_conductivity("met4", corner, widths["met4"])}
    poly = None
    if widths.get("poly") is not None:
        poly = {"z_um": POLY_SHEET_Z, "thickness_um": POLY_T, "width_um": widths["poly"],
                "sheet_ohm": SHEET["poly"][res] * temperature_factor("poly", temperature),
                "conductivity": metal_conductivity("poly", corner, widths["poly"]),
                "bar_top_um": BAR_TOP}
    return {
        "corner": corner,
        "res": res,
        "temperature_c": temperature,
        "substrate_ohm_cm": resistivity,
        "silicon": {"permittivity": SILICON_PERMITTIVITY, "conductivity": silicon_conductivity(resistivity),
                    "thickness_um": SILICON_THICKNESS},
        "oxide": {"permittivity": OXIDE_PERMITTIVITY, "top_um": OXIDE_TOP},
        "poly": poly,
        "met4": met4,
        "via4": {"z_um": VIA4_Z, "thickness_um": VIA4_T, "ohm_per_cut": via_resistance(corner)},
        "met5": {"z_um": MET5_Z, "thickness_um": MET5_T, "width_um": widths["met5"],
                 "sheet_ohm": SHEET["met5"][res] * temperature_factor("met5", temperature),
                 "conductivity": metal_conductivity("met5", corner, widths["met5"])},
    }
