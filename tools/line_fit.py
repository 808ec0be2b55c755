#!/usr/bin/env python3
# Lumped fits of the solved line sections
import argparse
import itertools
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares, lsq_linear, nnls

import section_solve
import section_values
from benchio import fail

# Each line from its input end: a half section, three full ones and the terminated end. The
# gate line's end (g4 to gt) and the drain line's (dt to d1) carry the terminations'
# compensating inductance, so they are kinds of their own. Only the gate taps have stubs in
# the core, 56.6 um of met5 from each pad to its cell; the drain pads sit on the cells' drains.
LINES = {
    "gate": {"ports": ("in", "g1", "g2", "g3", "g4", "gt"), "full": "gate_full",
             "sections": ("gate_half", "gate_full", "gate_full", "gate_full", "gate_end"),
             "stubs": True, "pair": "gate_pair", "z0": 50.0, "subckt": "gate_line"},
    "drain": {"ports": ("dt", "d1", "d2", "d3", "d4", "out"), "full": "drain_full",
              "sections": ("drain_end", "drain_full", "drain_full", "drain_full", "drain_half"),
              "stubs": False, "pair": "drain_pair", "z0": 100.0, "subckt": "drain_line"},
}
KINDS = tuple(dict.fromkeys(kind for spec in LINES.values() for kind in spec["sections"]))

# Kit numbers: sw_sky130_fd_pr__res_generic_m5_rs in parameters_res_{nom,high,low}.spice
# (corner_factor 1) and tc1, tc2 of res_generic_m5 in models_resistors.spice, tref 30 C.
SHEET_NOMINAL = 0.0275
SHEETS = {"nom": 0.0275, "high": 0.0275 + 0.0045, "low": 0.0275 - 0.0055}
METAL_TC1 = 3.5e-3
METAL_TC2 = -7.5e-7
METAL_TREF = 30.0

# Corners of signoff/distamp.limits.toml: res corner and temperature
CORNERS = {
    "tt": ("nom", 27.0),
    "ss_hot": ("high", 85.0),
    "ss_cold": ("high", -40.0),
    "ff_cold": ("low", -40.0),
    "ff_hot": ("low", 85.0),
}
VARIANT = re.compile(r"^(?P<substrate>sub[0-9]+(?:[.p][0-9]+)?)_(?P<corner>" + "|".join(CORNERS) + r")$")
SECTION_PORTS = ("a", "b")
PAIR_PORTS = ("a", "m", "b")

# ngspice's default TNOM is the temperature reference of every tc1 and tc2 in the include.
TNOM = 27.0
NODE_TEMPERATURES = {"cold": -40.0, "room": 27.0, "hot": 85.0}

# The series fit is held at every solved point from 0.1 to 10 GHz. Above, the solves'
# series branch falls in both L and R (20 GHz), which no R || L ladder follows:
# tools/rl_bound.py gives the least worst error of any ladder, 1.0 to 5.3 times the
# tolerance to 20 GHz and at most 0.31 times to 10 GHz. The points above HELD_TOP
# still enter the least squares, at ABOVE_WEIGHT, so that the ladder's upper branches
# follow the solve as far as they can; their errors are reported and not held.
BAND = (0.1e9, 20e9)
HELD_TOP = 10e9
ABOVE_WEIGHT = 0.03


# passes of the joint fit's reweighting toward its worst points
JOINT_PASSES = 20

# least resistance of a ladder branch, as a fraction of the resistance at the lowest frequency
BRANCH_FLOOR = 0.01


def held(frequencies):
    return frequencies <= HELD_TOP * (1 + 1e-6)


def point_weights(frequencies):
    return np.where(held(frequencies), 1.0, ABOVE_WEIGHT)
LEAST_POINTS = 6
L_TOLERANCE = 0.01
R_TOLERANCE = 0.05

# A shunt's C is held to 2 %, twice what two meshes of one section differ by.
# Its G is held to 5 % of itself or 1 % of |Y|, whichever is larger, because
# near 0.1 GHz G is about 1 % of the admittance and carries no loss.
C_TOLERANCE = 0.02
G_TOLERANCE = 0.05
G_FLOOR = 1e-2

# fits start from a grid of branch corners, keep the best few and refine them
CORNER_GRID = 12
KEPT_STARTS = 4
SHUNT_PLANS = ((1, False), (1, True), (2, True), (3, True))

COUPLING_FLOOR = 0.01
COUPLING_HZ = 1e9
LOSS_HZ = 3e9
RECORD_HZ = 1e9
RECORD_CORNER = "tt"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?:h|ohm)?$", re.IGNORECASE)


class FitError(ValueError):
    pass


def parse_value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    scale = SUFFIXES[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else ("es" if noun.endswith("ch") else "s"))


def metal_temperature(temperature):
    delta = temperature - METAL_TREF
    return 1 + METAL_TC1 * delta + METAL_TC2 * delta ** 2


def metal_factor(sheet, temperature):
    """Return the metal resistance relative to the nominal sheet at 30 C."""
    return sheet / SHEET_NOMINAL * metal_temperature(temperature)


def corner_factor(corner):
    res, temperature = CORNERS[corner]
    return metal_factor(SHEETS[res], temperature)


# ---- solved files ----

@dataclass
class Solve:
    path: str
    variant: str
    frequencies: np.ndarray
    y: np.ndarray
    z0: float
    digest: str


def read_solve(path):
    """Read a solved Touchstone file and its .json, checking that they agree."""
    stem, _ = os.path.splitext(path)
    variant = os.path.basename(stem)
    network, y = section_values.read_section(path)
    record = stem + ".json"
    try:
        with open(record) as handle:
            meta = json.load(handle)
    except FileNotFoundError:
        raise FileNotFoundError(f"{record}: no such file (beside {path})") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{record}:{error.lineno}: not JSON ({error.msg})") from None
    digest = meta.get("digest") if isinstance(meta, dict) else None
    if not isinstance(digest, str) or not re.fullmatch(r"[0-9a-f]{64}", digest):
        raise ValueError(f"{record}: no sha256 'digest' of the solved GDS")
    if meta.get("variant", variant) != variant:
        raise ValueError(f"{record}: variant '{meta['variant']}' but the file is {variant}")
    for key in ("frequencies", "frequencies_hz"):
        if key in meta:
            listed = np.asarray(meta[key], dtype=float)
            if listed.shape != network.frequencies.shape or not np.allclose(listed, network.frequencies, rtol=1e-9):
                raise ValueError(f"{record}: {key} differ from the frequencies in {path}")
    expected = list(PAIR_PORTS if network.ports == 3 else SECTION_PORTS)
    if "ports" in meta and list(meta["ports"]) != expected:
        raise ValueError(f"{record}: ports {' '.join(map(str, meta['ports']))}, expected {' '.join(expected)}")
    return Solve(path, variant, network.frequencies, y, network.z0, digest)


def find_solves(folder, cell, ports, corners):
    """Return {variant: Solve} of one cell for the asked corners at every substrate."""
    extension = f".s{ports}p"
    directory = os.path.join(folder, cell)
    if not os.path.isdir(directory):
        raise FileNotFoundError(f"{directory}: no such folder")
    solves = {}
    for name in sorted(os.listdir(directory)):
        stem, suffix = os.path.splitext(name)
        if suffix.lower() != extension:
            continue
        match = VARIANT.match(stem)
        if not match:
            raise ValueError(f"{os.path.join(directory, name)}: variant '{stem}' is not sub<ohm cm>_<corner>")
        if match["corner"] in corners:
            solves[stem] = read_solve(os.path.join(directory, name))
    if not solves:
        raise FileNotFoundError(f"{directory}: no {extension} files")
    return solves


def substrates_of(variants):
    return sorted({VARIANT.match(name)["substrate"] for name in variants}, key=lambda name: float(name[3:].replace("p", ".")))


def check_variants(cell, solves, corners):
    """Refuse a cell without two substrates at tt, or with no substrate at every corner."""
    substrates = substrates_of(solves)
    if len(substrates) != 2:
        raise ValueError(f"{cell}: substrates {', '.join(substrates)}, expected two brackets")
    missing = {substrate: [f"{substrate}_{corner}" for corner in corners if f"{substrate}_{corner}" not in solves]
               for substrate in substrates}
    record = [f"{substrate}_{RECORD_CORNER}" for substrate in substrates if f"{substrate}_{RECORD_CORNER}" not in solves]
    if record or all(missing.values()):
        absent = record or [name for names in missing.values() for name in names]
        raise FileNotFoundError(f"{cell}: no solve for {', '.join(absent)}")
    return substrates


def require_brackets(kind, fits, substrates, corners):
    """Require both substrate brackets at every corner: the in-band rows run on one and K on the other."""
    absent = [f"{substrate}_{corner}" for substrate in substrates for corner in corners
              if f"{substrate}_{corner}" not in fits]
    if absent:
        raise FileNotFoundError(f"{kind}: no solve for {', '.join(absent)}")


def common_digest(solves):
    digests = {}
    for solve in solves:
        digests.setdefault(solve.digest, []).append(solve.path)
    if len(digests) != 1:
        described = "; ".join(f"{digest[:12]} in {paths[0]} and {len(paths) - 1} more" for digest, paths in digests.items())
        raise ValueError(f"solves come from different GDS digests: {described}")
    return next(iter(digests))


def band_points(solve):
    slack = 1e-6
    keep = (solve.frequencies >= BAND[0] * (1 - slack)) & (solve.frequencies <= BAND[1] * (1 + slack))
    if keep.sum() < LEAST_POINTS:
        raise FitError(
            f"{solve.path}: {keep.sum()} solved points from {BAND[0] / 1e9:g} to {BAND[1] / 1e9:g} GHz, "
            f"the fit needs {LEAST_POINTS}"
        )
    frequencies = solve.frequencies[keep]
    if frequencies[0] > BAND[0] * (1 + slack) or frequencies[-1] < BAND[1] * (1 - slack):
        raise FitError(
            f"{solve.path}: solved from {frequencies[0] / 1e9:g} to {frequencies[-1] / 1e9:g} GHz, "
            f"the fit needs {BAND[0] / 1e9:g} to {BAND[1] / 1e9:g} GHz"
        )
    return frequencies, solve.y[keep]


# ---- series branch ----

@dataclass
class SeriesFit:
    r0: float
    l0: float
    resistances: tuple
    inductances: tuple
    bridge: float = 0.0

    def ladder(self, omega):
        impedance = self.r0 + 1j * omega * self.l0
        for resistance, inductance in zip(self.resistances, self.inductances):
            if resistance > 0 and inductance > 0:
                impedance = impedance + 1j * omega * inductance * resistance / (resistance + 1j * omega * inductance)
        return impedance

    def admittance(self, omega):
        return 1 / self.ladder(omega) + 1j * omega * self.bridge

    def inductance(self, frequency):
        omega = 2 * np.pi * frequency
        return (1 / self.admittance(omega)).imag / omega


def series_errors(fit, frequencies, y_series):
    """Return the relative L and R errors of a series fit at every point."""
    omega = 2 * np.pi * frequencies
    measured = 1 / y_series
    model = 1 / fit.admittance(omega)
    return (model.imag - measured.imag) / measured.imag, (model.real - measured.real) / measured.real


def series_score(fit, frequencies, y_series):
    """Worst error in units of the tolerance, over the held points."""
    l_error, r_error = series_errors(fit, frequencies, y_series)
    keep = held(frequencies)
    return max(np.max(np.abs(l_error[keep])) / L_TOLERANCE, np.max(np.abs(r_error[keep])) / R_TOLERANCE)


def linear_ladder(omega, target, taus, weights):
    """Solve R0, L0 and each branch's R for fixed branch time constants.

    R0 and L0 are at least 0, and each branch's R at least BRANCH_FLOOR of the
    resistance at the lowest frequency, so that every branch of the ladder
    stays in it and each element moves smoothly from one metal corner to the next.
    """
    response = 1j * omega[:, None] * taus[None, :] / (1 + 1j * omega[:, None] * taus[None, :])
    columns = np.column_stack([np.ones_like(omega), 1j * omega, response])
    matrix = np.vstack([columns.real * weights[0][:, None], columns.imag * weights[1][:, None]])
    vector = np.concatenate([target.real * weights[0], target.imag * weights[1]])
    scale = np.linalg.norm(matrix, axis=0)
    scale[scale == 0] = 1
    floor = BRANCH_FLOOR * abs(target[0].real)
    lower = np.array([0.0, 0.0] + [floor] * len(taus)) * scale
    solution = lsq_linear(matrix / scale, vector, bounds=(lower, np.inf), method="bvls").x
    return solution / scale


def from_linear(solution, taus, bridge):
    resistances = tuple(solution[2:])
    inductances = tuple(resistance * tau for resistance, tau in zip(resistances, taus))
    return SeriesFit(solution[0], solution[1], resistances, inductances, bridge)


def project(frequencies, y_series, branches, bridge, start):
    """Fit branch time constants (and the bridge) with the linear part solved inside."""
    omega = 2 * np.pi * frequencies
    measured = 1 / y_series
    weights = (point_weights(frequencies) / (R_TOLERANCE * np.abs(measured.real)),
               point_weights(frequencies) / (L_TOLERANCE * np.abs(measured.imag)))

    def unpack(x):
        taus = np.exp(x[:branches])
        capacitance = math.exp(x[branches]) if bridge else 0.0
        return taus, capacitance

    def residual(x):
        taus, capacitance = unpack(x)
        target = 1 / (y_series - 1j * omega * capacitance)
        solution = linear_ladder(omega, target, taus, weights)
        fit = from_linear(solution, taus, capacitance)
        l_error, r_error = series_errors(fit, frequencies, y_series)
        return np.concatenate([l_error / L_TOLERANCE, r_error / R_TOLERANCE]) * np.tile(point_weights(frequencies), 2)

    # keep branch corners within a decade of the band and the bridge under 1 pF
    lower = [math.log(1 / (2 * np.pi * frequencies[-1] * 10))] * branches + ([math.log(1e-19)] if bridge else [])
    upper = [math.log(1 / (2 * np.pi * frequencies[0] / 10))] * branches + ([math.log(1e-12)] if bridge else [])
    start = np.clip(start, np.array(lower) + 1e-9, np.array(upper) - 1e-9)
    result = least_squares(residual, start, bounds=(lower, upper), method="trf", max_nfev=400 * (len(start) + 1))
    taus, capacitance = unpack(result.x)
    target = 1 / (y_series - 1j * omega * capacitance)
    return from_linear(linear_ladder(omega, target, taus, weights), taus, capacitance)


def joint_series(variants, warm, warm_resistance):
    """Fit one ladder to every metal corner of one substrate, scaled by each corner's metal.

    The metal's factor m of a variant is its resistance at the lowest solved
    frequency over the first fit's, which folds in the res corner's width
    change and the via and met4 parts as the solve has them. Against it, each of the first fit's
    branch corners gives two branches: one keeps its L and takes R_k m/m0, so
    its corner moves with the metal's resistance as a skin-limited branch
    does, and one stays as it is, for the loss in the shield and substrate.
    L0 is common, and R0 = a + b m holds the metal's share and the rest. Every element is then linear in m,
    so the include's interpolation between the solved corners and its
    temperature coefficients stay positive and smooth. The bridge is the
    first fit's. Returns a SeriesFit for each variant.
    """
    taus0 = np.array([inductance / resistance for resistance, inductance in zip(warm.resistances, warm.inductances)])
    rows, vector, factors = [], [], {}
    for variant, (frequencies, y_series) in variants.items():
        omega = 2 * np.pi * frequencies
        measured = 1 / y_series
        weights = (point_weights(frequencies) / (R_TOLERANCE * np.abs(measured.real)),
                   point_weights(frequencies) / (L_TOLERANCE * np.abs(measured.imag)))
        ratio = float((1 / y_series[0]).real) / warm_resistance
        factors[variant] = ratio
        taus = taus0 / ratio
        target = 1 / (y_series - 1j * omega * warm.bridge)
        branch = ratio * 1j * omega[:, None] * taus[None, :] / (1 + 1j * omega[:, None] * taus[None, :])
        fixed = 1j * omega[:, None] * taus0[None, :] / (1 + 1j * omega[:, None] * taus0[None, :])
        columns = np.column_stack([np.ones_like(omega), ratio * np.ones_like(omega), 1j * omega, branch, fixed])
        rows.append(np.vstack([columns.real * weights[0][:, None], columns.imag * weights[1][:, None]]))
        vector.append(np.concatenate([target.real * weights[0], target.imag * weights[1]]))
    matrix, vector = np.vstack(rows), np.concatenate(vector)
    scale = np.linalg.norm(matrix, axis=0)
    scale[scale == 0] = 1
    floor = BRANCH_FLOOR * min(abs(1 / y[0]).real for _, y in variants.values()) / max(factors.values())
    # L0 is the inductance left when every branch's R bypasses its L, so at least half the highest point's
    least_l0 = 0.5 * min(float((1 / y[-1]).imag / (2 * np.pi * f[-1])) for f, y in variants.values())
    lower = np.array([0.0, 0.0, least_l0] + [floor] * (2 * len(taus0))) * scale
    # least squares reweighted toward the worst rows, which the residual test judges
    emphasis = np.ones(len(vector))
    for _ in range(JOINT_PASSES):
        solution = lsq_linear(matrix * emphasis[:, None] / scale, vector * emphasis, bounds=(lower, np.inf),
                              method="bvls").x / scale
        error = np.abs(matrix @ solution - vector)
        emphasis = emphasis * (0.1 + error / max(float(error.max()), 1e-30))
        emphasis = emphasis / emphasis.mean()
    a, b, l0 = solution[:3]
    metal, other = solution[3:3 + len(taus0)], solution[3 + len(taus0):]
    fits = {}
    for variant, ratio in factors.items():
        resistances = tuple(metal * ratio) + tuple(other)
        inductances = tuple(metal * taus0) + tuple(other * taus0)
        fits[variant] = SeriesFit(a + b * ratio, l0, resistances, inductances, warm.bridge)
    return fits


def polish(fit, frequencies, y_series, power=2):
    """Refine every element of a series fit together, in logarithms to keep them positive.

    A power above 2 minimizes the sum of |error|^power, which approaches the
    worst point that the residual check judges.
    """
    branches = len(fit.resistances)
    bridge = fit.bridge > 0
    measured = 1 / y_series
    floor_r = 1e-6 * np.max(np.abs(measured.real))
    floor_l = 1e-6 * np.max(np.abs(measured.imag) / (2 * np.pi * frequencies))
    floor_branch = BRANCH_FLOOR * abs(measured[0].real)
    values = [max(fit.r0, floor_r), max(fit.l0, floor_l)]
    values += [max(value, floor_branch * (1 + 1e-9)) for value in fit.resistances]
    values += [max(value, floor_l) for value in fit.inductances]
    if bridge:
        values.append(fit.bridge)

    def build(x):
        values = np.exp(np.clip(x, -200, 50))
        return SeriesFit(
            values[0], values[1], tuple(values[2:2 + branches]), tuple(values[2 + branches:2 + 2 * branches]),
            values[-1] if bridge else 0.0,
        )

    def residual(x):
        l_error, r_error = series_errors(build(x), frequencies, y_series)
        scaled = np.concatenate([l_error / L_TOLERANCE, r_error / R_TOLERANCE]) * np.tile(point_weights(frequencies), 2)
        return np.sign(scaled) * np.abs(scaled) ** (power / 2)

    lower = np.full(len(values), -np.inf)
    lower[2:2 + branches] = math.log(floor_branch)
    result = least_squares(residual, np.log(values), bounds=(lower, np.inf), method="trf",
                           max_nfev=40 * (len(values) + 1))
    polished = build(result.x)
    if series_score(polished, frequencies, y_series) <= series_score(fit, frequencies, y_series):
        return polished
    return fit


def series_starts(frequencies, y_series, branches, bridge, warm):
    """Return the best starts from a grid of branch corners, solving the linear part at each."""
    omega = 2 * np.pi * frequencies
    measured = 1 / y_series
    weights = (point_weights(frequencies) / (R_TOLERANCE * np.abs(measured.real)),
               point_weights(frequencies) / (L_TOLERANCE * np.abs(measured.imag)))
    taus = 1 / (2 * np.pi * np.geomspace(frequencies[0] / 3, frequencies[-1] * 3, CORNER_GRID))
    bridges = [0.0]
    if bridge:
        inductance = measured.imag / omega
        guess = max((inductance[-1] / np.min(inductance) - 1) / (omega[-1] ** 2 * inductance[-1]), 1e-16)
        bridges = [guess * 4.0 ** step for step in (-2, -1, 0, 1, 2)]

    # score every grid point by its linear solution
    scored = []
    for combination in itertools.combinations(range(CORNER_GRID), branches):
        chosen = taus[list(combination)]
        for capacitance in bridges:
            target = 1 / (y_series - 1j * omega * capacitance)
            fit = from_linear(linear_ladder(omega, target, chosen, weights), chosen, capacitance)
            score = series_score(fit, frequencies, y_series)
            if np.isfinite(score):
                scored.append((score, combination, capacitance))
    scored.sort(key=lambda entry: entry[0])
    starts = []
    for _, combination, capacitance in scored[:KEPT_STARTS]:
        x = np.log(taus[list(combination)])
        starts.append(np.append(x, math.log(capacitance)) if bridge else x)
    if warm is not None and len(warm.resistances) == branches and all(value > 0 for value in warm.resistances):
        x = np.log([inductance / resistance for resistance, inductance in zip(warm.resistances, warm.inductances)])
        starts.append(np.append(x, math.log(max(warm.bridge, bridges[-1] / 16))) if bridge else x)
    return starts


def fit_series(frequencies, y_series, branches=2, bridge=False, warm=None):
    """Fit R0 + L0 and branches of R || L in series, with a bridging C if asked."""
    best = None
    for start in series_starts(frequencies, y_series, branches, bridge, warm):
        with np.errstate(all="ignore"):
            fit = project(frequencies, y_series, branches, bridge, start)
            for power in (2, 8, 24):
                fit = polish(fit, frequencies, y_series, power)
        score = series_score(fit, frequencies, y_series)
        if np.isfinite(score) and (best is None or score < best[0]):
            best = score, fit
    if best is None:
        raise FitError(f"series fit with {plural(branches, 'branch')} found no solution")
    return best[1]


def check_series(fit, frequencies, y_series, where):
    """Raise FitError naming the worst point where L or R misses its bound."""
    l_error, r_error = series_errors(fit, frequencies, y_series)
    misses = ((np.abs(l_error) > L_TOLERANCE) | (np.abs(r_error) > R_TOLERANCE)) & held(frequencies)
    if not misses.any():
        return
    scores = np.where(held(frequencies), np.maximum(np.abs(l_error) / L_TOLERANCE, np.abs(r_error) / R_TOLERANCE), 0)
    worst = int(np.argmax(scores))
    raise FitError(
        f"{where}: series fit with {plural(len(fit.resistances), 'branch')} misses at {frequencies[worst] / 1e9:g} GHz: "
        f"L {l_error[worst] * 100:+.2f} % (limit {L_TOLERANCE * 100:g} %), "
        f"R {r_error[worst] * 100:+.2f} % (limit {R_TOLERANCE * 100:g} %); "
        f"{misses.sum()} of {np.count_nonzero(held(frequencies))} held points miss"
    )


def shows_bridge(frequencies, y_series):
    """Return True when L rises with frequency, which no R || L ladder can do."""
    omega = 2 * np.pi * frequencies
    inductance = (1 / y_series).imag / omega
    least = np.minimum.accumulate(inductance)
    return bool(np.any(inductance > least * (1 + L_TOLERANCE)))


# ---- shunts ----

@dataclass
class ShuntFit:
    """Cox with Rsub in series, more such branches if asked, and a C across them all."""
    cox: float
    rsub: float
    parallel: float = 0.0
    more: tuple = ()

    def branches(self):
        return ((self.cox, self.rsub),) + tuple(self.more)

    def admittance(self, omega):
        admittance = 1j * omega * self.parallel
        for capacitance, resistance in self.branches():
            if capacitance > 0:
                admittance = admittance + 1j * omega * capacitance / (1 + 1j * omega * capacitance * resistance)
        return admittance


def shunt_from(parallel, capacitances, resistances):
    """Order branches by falling time constant, the first being Cox with its Rsub."""
    pairs = sorted(zip(capacitances, resistances), key=lambda pair: -pair[0] * pair[1])
    return ShuntFit(pairs[0][0], pairs[0][1], parallel, tuple(pairs[1:]))


def shunt_errors(fit, frequencies, y_shunt):
    """Return the relative C error and the G error in units of its bound."""
    model = fit.admittance(2 * np.pi * frequencies)
    c_error = (model.imag - y_shunt.imag) / y_shunt.imag
    return c_error, (model.real - y_shunt.real) / g_bound(y_shunt)


def g_bound(y_shunt):
    return np.maximum(G_TOLERANCE * np.abs(y_shunt.real), G_FLOOR * np.abs(y_shunt))


def shunt_score(fit, frequencies, y_shunt):
    c_error, g_error = shunt_errors(fit, frequencies, y_shunt)
    return max(np.max(np.abs(c_error)) / C_TOLERANCE, np.max(np.abs(g_error)))


def polish_shunt(fit, frequencies, y_shunt, power):
    branches = len(fit.branches())
    parallel = fit.parallel > 0
    floor_c = 1e-6 * np.max(np.abs(y_shunt.imag) / (2 * np.pi * frequencies))
    values = [max(capacitance, floor_c) for capacitance, _ in fit.branches()]
    values += [resistance for _, resistance in fit.branches()]
    if parallel:
        values.append(fit.parallel)

    def build(x):
        values = np.exp(np.clip(x, -200, 50))
        return shunt_from(values[-1] if parallel else 0.0, values[:branches], values[branches:2 * branches])

    def residual(x):
        c_error, g_error = shunt_errors(build(x), frequencies, y_shunt)
        scaled = np.concatenate([c_error / C_TOLERANCE, g_error])
        return np.sign(scaled) * np.abs(scaled) ** (power / 2)

    result = least_squares(residual, np.log(values), method="trf", max_nfev=40 * (len(values) + 1))
    polished = build(result.x)
    if shunt_score(polished, frequencies, y_shunt) <= shunt_score(fit, frequencies, y_shunt):
        return polished
    return fit


def fit_shunt(frequencies, y_shunt, branches=1, parallel=False):
    """Fit branches of C and R in series, and a C across them if asked.

    For fixed time constants the admittance is linear in every C, so a grid of
    time constants is scored with non-negative least squares before refining.
    """
    omega = 2 * np.pi * frequencies
    if not np.all(y_shunt.imag > 0):
        worst = int(np.argmin(y_shunt.imag))
        raise FitError(f"shunt reads C = {y_shunt.imag[worst] / omega[worst] * 1e15:.3g} fF at "
                       f"{frequencies[worst] / 1e9:g} GHz, expected a capacitance")
    weights = (1 / g_bound(y_shunt), 1 / (C_TOLERANCE * y_shunt.imag))
    taus = 1 / (2 * np.pi * np.geomspace(frequencies[0] / 3, frequencies[-1] * 3, CORNER_GRID))

    # score the grid by its linear solutions
    scored = []
    for combination in itertools.combinations(range(CORNER_GRID), branches):
        chosen = taus[list(combination)]
        columns = [1j * omega / (1 + 1j * omega * tau) for tau in chosen]
        if parallel:
            columns.append(1j * omega)
        columns = np.column_stack(columns)
        matrix = np.vstack([columns.real * weights[0][:, None], columns.imag * weights[1][:, None]])
        vector = np.concatenate([y_shunt.real * weights[0], y_shunt.imag * weights[1]])
        scale = np.linalg.norm(matrix, axis=0)
        solution, _ = nnls(matrix / scale, vector)
        solution = solution / scale
        capacitances = np.maximum(solution[:branches], 1e-21)
        fit = shunt_from(max(solution[branches], 1e-21) if parallel else 0.0, capacitances, chosen / capacitances)
        score = shunt_score(fit, frequencies, y_shunt)
        if np.isfinite(score):
            scored.append((score, fit))
    scored.sort(key=lambda entry: entry[0])

    # refine the best few
    best = None
    for _, fit in scored[:KEPT_STARTS]:
        with np.errstate(all="ignore"):
            for power in (2, 8, 24):
                fit = polish_shunt(fit, frequencies, y_shunt, power)
        score = shunt_score(fit, frequencies, y_shunt)
        if np.isfinite(score) and (best is None or score < best[0]):
            best = score, fit
    if best is None:
        raise FitError(f"shunt fit with {plural(branches, 'branch')} found no solution")
    return best[1]


def check_shunt(fit, frequencies, y_shunt, where):
    c_error, g_error = shunt_errors(fit, frequencies, y_shunt)
    misses = (np.abs(c_error) > C_TOLERANCE) | (np.abs(g_error) > 1)
    if not misses.any():
        return
    worst = int(np.argmax(np.maximum(np.abs(c_error) / C_TOLERANCE, np.abs(g_error))))
    shape = plural(len(fit.branches()), "branch") + (" and a parallel C" if fit.parallel > 0 else "")
    raise FitError(
        f"{where}: shunt fit with {shape} misses at {frequencies[worst] / 1e9:g} GHz: "
        f"C {c_error[worst] * 100:+.2f} % (limit {C_TOLERANCE * 100:g} %), "
        f"G {g_error[worst]:+.2f} of its bound; {misses.sum()} of {len(frequencies)} points miss"
    )


# ---- sections ----

@dataclass
class SectionFit:
    series: SeriesFit
    shunt_a: ShuntFit
    shunt_b: ShuntFit
    frequencies: np.ndarray = field(repr=False)
    y: np.ndarray = field(repr=False)

    def admittance(self, frequencies):
        omega = 2 * np.pi * np.asarray(frequencies)
        series = self.series.admittance(omega)
        y = np.empty((len(omega), 2, 2), dtype=complex)
        y[:, 0, 0] = self.shunt_a.admittance(omega) + series
        y[:, 1, 1] = self.shunt_b.admittance(omega) + series
        y[:, 0, 1] = y[:, 1, 0] = -series
        return y

    def elements(self):
        values = {"r0": self.series.r0, "l0": self.series.l0}
        for index, (resistance, inductance) in enumerate(zip(self.series.resistances, self.series.inductances), 1):
            values[f"r{index}"] = resistance
            values[f"l{index}"] = inductance
        if self.series.bridge > 0:
            values["cbridge"] = self.series.bridge
        for end, shunt in (("a", self.shunt_a), ("b", self.shunt_b)):
            for index, (capacitance, resistance) in enumerate(shunt.branches(), 1):
                suffix = "" if index == 1 else str(index)
                values[f"cox{suffix}_{end}"] = capacitance
                values[f"rsub{suffix}_{end}"] = resistance
            if shunt.parallel > 0:
                values[f"cpar_{end}"] = shunt.parallel
        return values

    def residuals(self):
        l_error, r_error = series_errors(self.series, self.frequencies, -self.y[:, 0, 1])
        shunt_a, shunt_b, _, _ = shunt_targets(self.y, self.frequencies)
        c_a, g_a = shunt_errors(self.shunt_a, self.frequencies, shunt_a)
        c_b, g_b = shunt_errors(self.shunt_b, self.frequencies, shunt_b)
        return {"l": l_error, "r": r_error, "c_a": c_a, "g_a": g_a, "c_b": c_b, "g_b": g_b}


def shunt_targets(y, frequencies):
    """Return the shunts at ends a and b of a solved pi, split in a fixed ratio.

    Splitting a distributed section into a pi moves capacitance between its
    ends as the frequency rises (the sum stays within a few tenths of a
    percent) and leaves one end's conductance negative, which no C and R
    can fit. Each end therefore takes a fixed share of the sum of both
    shunts, the share of the capacitance that it holds on average up to
    3 GHz. An inner tap joins the ends of two sections, so it keeps nearly
    the solve's capacitance. Returns both shunts and each end's largest
    change of C from the solve, as a fraction.
    """
    shunt_a = y[:, 0, 0] + y[:, 0, 1]
    shunt_b = y[:, 1, 1] + y[:, 0, 1]
    total = shunt_a + shunt_b
    # a negative sum under the fit's own floor is the solve's noise, read as no loss
    noise = (total.real < 0) & (np.abs(total.real) <= G_FLOOR * np.abs(total))
    total[noise] = 1j * total.imag[noise]
    if np.any(total.real < 0):
        raise FitError("the sum of both ends' shunt conductance reads negative, past the fit's floor")
    band = frequencies <= 3.0e9
    share = float(np.mean(shunt_a.imag[band] / total.imag[band]))
    target_a, target_b = share * total, (1 - share) * total
    change = (float(np.max(np.abs(target_a.imag / shunt_a.imag - 1))),
              float(np.max(np.abs(target_b.imag / shunt_b.imag - 1))))
    return target_a, target_b, share, change


def fit_kind(kind, solves, least_branches=2, most_branches=4, report=print):
    """Fit every variant of one kind with one topology, the fewest branches that hold everywhere."""
    if not 1 <= least_branches <= most_branches:
        raise ValueError(f"branches from {least_branches} to {most_branches}, expected at least one")
    points = {variant: band_points(solve) for variant, solve in solves.items()}
    # the record's corner first, on the most resistive substrate, whose fit lends the others its branch corners
    order = sorted(points, key=lambda variant: (VARIANT.match(variant)["corner"] != RECORD_CORNER,
                                                -float(VARIANT.match(variant)["substrate"][3:].replace("p", ".")),
                                                variant))
    series = {variant: -y[:, 0, 1] for variant, (_, y) in points.items()}
    bridged = [variant for variant in order if shows_bridge(points[variant][0], series[variant])]
    if bridged:
        report(f"line_fit: {kind}: L rises with frequency in {', '.join(bridged)}, so a bridging C is fitted")

    # series branches: fewest branches, bridge only where the data need it
    plans = [(branches, bool(bridged)) for branches in range(least_branches, most_branches + 1)]
    if not bridged:
        plans.append((most_branches, True))
    series_fits = None
    for branches, bridge in plans:
        fits, failure = {}, None
        first = order[0]
        frequencies, _ = points[first]
        warm = fit_series(frequencies, series[first], branches, bridge, None)
        # every other variant on the same substrate shares one metal-scaled ladder
        substrates = {}
        for variant in order:
            substrates.setdefault(VARIANT.match(variant)["substrate"], []).append(variant)
        for group in substrates.values():
            for variant, fit in joint_series({variant: (points[variant][0], series[variant]) for variant in group},
                                             warm, float((1 / series[first][0]).real)).items():
                fits[variant] = fit
        for variant in order:
            try:
                check_series(fits[variant], points[variant][0], series[variant], f"{kind} {variant}")
            except FitError as error:
                failure = error
                break
        if failure is None:
            series_fits = fits
            break
    if series_fits is None:
        raise failure

    # shunts at each end, Cox with Rsub, then a parallel C and more branches where needed
    targets = {}
    for variant in order:
        frequencies, y = points[variant]
        shunt_a, shunt_b, share, change = shunt_targets(y, frequencies)
        targets[variant] = {"a": shunt_a, "b": shunt_b}
        report(f"line_fit: {kind} {variant}: shunts split {share:.3f} to end a and {1 - share:.3f} to end b, "
               f"C at most {change[0] * 100:.1f} % and {change[1] * 100:.1f} % from the solve's split")
    shunt_fits = {}
    for end in ("a", "b"):
        for branches, parallel in SHUNT_PLANS:
            fits, failure = {}, None
            for variant in order:
                frequencies, y = points[variant]
                shunt = targets[variant][end]
                fit = fit_shunt(frequencies, shunt, branches, parallel)
                try:
                    check_shunt(fit, frequencies, shunt, f"{kind} {variant} end {end}")
                except FitError as error:
                    failure = error
                    break
                fits[variant] = fit
            if failure is None:
                shunt_fits[end] = fits
                break
        if end not in shunt_fits:
            raise failure

    return {
        variant: SectionFit(series_fits[variant], shunt_fits["a"][variant], shunt_fits["b"][variant], *points[variant])
        for variant in solves
    }


# ---- element values across corners ----

def metal_nodes(sheet):
    return {name: metal_factor(sheet, temperature) for name, temperature in NODE_TEMPERATURES.items()}


@dataclass
class Table:
    """One element's solved values at each bracket, as a function of the metal factor."""
    factors: tuple
    values: dict

    def at(self, bracket, factor):
        factors = self.factors
        values = self.values[bracket]
        factor = min(max(factor, factors[0]), factors[-1])
        for index in range(len(factors) - 1):
            if factor < factors[index + 1] or index == len(factors) - 2:
                slope = (values[index + 1] - values[index]) / (factors[index + 1] - factors[index])
                return values[index] + slope * (factor - factors[index])
        return values[0]

    def coefficients(self, bracket, sheet):
        """Return the value at TNOM and tc1, tc2 through the three node temperatures."""
        nodes = metal_nodes(sheet)
        cold, room, hot = (self.at(bracket, nodes[name]) for name in ("cold", "room", "hot"))
        return temperature_coefficients(cold, room, hot)

    def value(self, bracket, sheet, temperature):
        room, tc1, tc2 = self.coefficients(bracket, sheet)
        delta = temperature - TNOM
        return room * (1 + tc1 * delta + tc2 * delta ** 2)


def temperature_coefficients(cold, room, hot):
    """Return room, tc1 and tc2 of the quadratic through the node temperatures."""
    below = NODE_TEMPERATURES["cold"] - TNOM
    above = NODE_TEMPERATURES["hot"] - TNOM
    curve = ((hot - room) / above - (cold - room) / below) / (above - below)
    slope = (hot - room) / above - curve * above
    return room, slope / room, curve / room


@dataclass
class Model:
    """Everything the include holds, and its evaluation in Python."""
    corners: tuple
    factors: tuple
    substrates: tuple
    lossy: dict
    tables: dict
    couplings: dict
    stub_l: float
    stub_r: float
    digest: str
    sources: list

    def bracket(self, kind, lowloss):
        lossy = self.lossy[kind]
        other = [substrate for substrate in self.substrates if substrate != lossy][0]
        return other if lowloss else lossy

    def element(self, kind, name, sheet, temperature, lowloss=False):
        return self.tables[kind][name].value(self.bracket(kind, lowloss), sheet, temperature)

    def coupling(self, line, pair, sheet, lowloss=False):
        kind = LINES[line]["full"]
        return self.couplings[line][pair].at(self.bracket(kind, lowloss), metal_nodes(sheet)["room"])

    def stub_resistance(self, sheet, temperature):
        return self.stub_r * metal_factor(sheet, temperature)


def build_tables(fits, corners, substrates):
    """Return {element: Table} of one kind, fits keyed by variant."""
    factors = [corner_factor(corner) for corner in corners]
    order = np.argsort(factors)
    names = list(fits[f"{substrates[0]}_{corners[0]}"].elements())
    for variant, fit in fits.items():
        if list(fit.elements()) != names:
            raise FitError(f"{variant}: elements {', '.join(fit.elements())} differ from {', '.join(names)}")
    tables = {}
    for name in names:
        values = {}
        for substrate in substrates:
            row = [fits[f"{substrate}_{corners[index]}"].elements()[name] for index in order]
            values[substrate] = tuple(row)
        tables[name] = Table(tuple(factors[index] for index in order), values)
    return tables


# ---- netlist ----

def section_elements(prefix, kind, fit_names, a, b):
    """Return (name, type, node, node, kind, element) rows of one section between a and b."""
    rows = []
    branches = sum(1 for name in fit_names if re.fullmatch(r"r[1-9]\d*", name))

    # series branch
    rows.append((f"l{prefix}_0", "l", a, f"{prefix}_1", kind, "l0"))
    node = f"{prefix}_1"
    following = f"{prefix}_2" if branches else b
    rows.append((f"r{prefix}_0", "r", node, following, kind, "r0"))
    for index in range(1, branches + 1):
        node, following = following, (f"{prefix}_{index + 2}" if index < branches else b)
        rows.append((f"r{prefix}_{index}", "r", node, following, kind, f"r{index}"))
        rows.append((f"l{prefix}_{index}", "l", node, following, kind, f"l{index}"))
    if "cbridge" in fit_names:
        rows.append((f"c{prefix}_bridge", "c", a, b, kind, "cbridge"))

    # shunt to the substrate at each end
    for end, terminal in (("a", a), ("b", b)):
        for name in fit_names:
            match = re.fullmatch(rf"cox(\d*)_{end}", name)
            if match:
                inner = f"{prefix}_s{end}{match[1]}"
                rows.append((f"c{prefix}_ox{match[1]}{end}", "c", terminal, inner, kind, name))
                rows.append((f"r{prefix}_sub{match[1]}{end}", "r", inner, "sub", kind, f"rsub{match[1]}_{end}"))
        if f"cpar_{end}" in fit_names:
            rows.append((f"c{prefix}_par{end}", "c", terminal, "sub", kind, f"cpar_{end}"))
    return rows


def line_netlist(model, line):
    """Return the element rows, stubs and couplings of one line subcircuit."""
    spec = LINES[line]
    ports = spec["ports"]
    kinds = spec["sections"]
    if spec["stubs"]:
        taps = [ports[0], "t1", "t2", "t3", "t4", ports[-1]]
    else:
        taps = list(ports)
    rows = []
    for index, kind in enumerate(kinds):
        rows += section_elements(f"x{index}", kind, model.tables[kind].keys(), taps[index], taps[index + 1])
    stubs = []
    if spec["stubs"]:
        for index, pin in enumerate(ports[1:-1], 1):
            stubs.append((f"ls{pin}", "l", taps[index], f"s{pin}", pin))
            stubs.append((f"rs{pin}", "r", f"s{pin}", pin, pin))
    couplings = []
    if line in model.couplings:
        for index in range(4):
            couplings.append((f"k{index}{index + 1}", f"lx{index}_0", f"lx{index + 1}_0", neighbour_name(index)))
    return rows, stubs, couplings


def number(value):
    return f"{value:.10g}"


def piecewise(factors, values):
    """Return an ngspice expression in x, linear between the solved factors."""
    if len(factors) == 1:
        return number(values[0])
    pieces = []
    for index in range(len(factors) - 1):
        slope = (values[index + 1] - values[index]) / (factors[index + 1] - factors[index])
        pieces.append(f"{number(values[index])} + {number(slope)}*(x - {number(factors[index])})")
    text = f"({pieces[-1]})"
    for index in range(len(pieces) - 2, -1, -1):
        text = f"(x < {number(factors[index + 1])} ? ({pieces[index]}) : {text})"
    return text


def bracket_expression(model, kind, table):
    lossy = model.lossy[kind]
    other = model.bracket(kind, True)
    return f"lines_lowloss ? {piecewise(table.factors, table.values[other])} : {piecewise(table.factors, table.values[lossy])}"


def parameter(kind, name):
    return f"lines_{kind}_{name}"


def element_line(name, _, first, second, kind, element):
    """Return one fitted element's netlist line, its value and temperature coefficients as parameters."""
    base = parameter(kind, element)
    return f"{name} {first} {second} {{{base}}} tc1={{{base}_tc1}} tc2={{{base}_tc2}}"


def include_text(model, command):
    """Return the generated include."""
    factors = model.factors
    low, high = number(factors[0]), number(factors[-1])
    lines = [
        "* distamp solved lines",
        f"* Generated by tools/line_fit.py ({command}); do not edit.",
        "* Fitted to the field solves in",
    ]
    lines += [f"*   {source}" for source in model.sources]
    lines += [
        f"* digest: {model.digest}",
        f"* corners {' '.join(model.corners)}, substrates {' '.join(model.substrates)}",
        "*",
        "* Each element is fitted at every solved metal corner and interpolated",
        "* linearly in the metal factor between them. A global .param cannot read",
        "* temper in ngspice 45, and an element whose value reads temper becomes a",
        "* behavioral source without noise or mutual coupling, so temperature",
        f"* enters as tc1 and tc2 about TNOM = {TNOM:g} C through the values at",
        "* -40, 27 and 85 C on the corner's sheet resistance.",
        "",
        "* The lines of record, which the line_q rows describe; the amplifier's",
        "* gate_line and drain_line below are the solved ones.",
        ".include line_section.sp",
        ".include gate_line.sp",
        ".include drain_line.sp",
        "",
        "* substrate bracket: 0 lossier, 1 the other",
        ".param lines_lowloss = 0",
        ".csparam lines_lowloss = {lines_lowloss}",
        "* two brackets, so the S-parameter benches run again on the other for K and B1",
        ".param lines_brackets = 2",
        ".csparam lines_brackets = {lines_brackets}",
        "",
        "* metal factor at the three node temperatures",
        f".param lines_sheet = {{sw_sky130_fd_pr__res_generic_m5_rs/{number(SHEET_NOMINAL)}}}",
    ]
    for name, temperature in NODE_TEMPERATURES.items():
        lines.append(f".param lines_metal_{name} = {{min(max(lines_sheet*{number(metal_temperature(temperature))}, {low}), {high})}}")
    lines += [
        "",
        "* quadratic in temperature through the three nodes",
        f".func lines_tc2(cold, room, hot) {{((hot - room)/{number(NODE_TEMPERATURES['hot'] - TNOM)} + "
        f"(cold - room)/{number(TNOM - NODE_TEMPERATURES['cold'])})/"
        f"{number(NODE_TEMPERATURES['hot'] - NODE_TEMPERATURES['cold'])}/room}}",
        f".func lines_tc1(cold, room, hot) {{(hot - room)/{number(NODE_TEMPERATURES['hot'] - TNOM)}/room - "
        f"{number(NODE_TEMPERATURES['hot'] - TNOM)}*lines_tc2(cold, room, hot)}}",
    ]

    # element values of each kind
    for kind in KINDS:
        lines += ["", f"* {kind}: lossier bracket {model.lossy[kind]}"]
        for name, table in model.tables[kind].items():
            function = parameter(kind, name) + "_at"
            lines.append(f".func {function}(x) {{{bracket_expression(model, kind, table)}}}")
        for name in model.tables[kind]:
            base = parameter(kind, name)
            nodes = [f"{base}_at(lines_metal_{node})" for node in ("cold", "room", "hot")]
            lines.append(f".param {base} = {{{nodes[1]}}}")
            lines.append(f".param {base}_tc1 = {{lines_tc1({nodes[0]}, {base}, {nodes[2]})}}")
            lines.append(f".param {base}_tc2 = {{lines_tc2({nodes[0]}, {base}, {nodes[2]})}}")

    # couplings and stubs
    for line, pairs in model.couplings.items():
        kind = LINES[line]["full"]
        lines += ["", f"* coupling of neighbouring {line} sections on their L0"]
        for pair, table in pairs.items():
            lines.append(f".func lines_{line}_k_{pair}_at(x) {{{bracket_expression(model, kind, table)}}}")
            lines.append(f".param lines_{line}_k_{pair} = {{lines_{line}_k_{pair}_at(lines_metal_room)}}")
    room, tc1, tc2 = temperature_coefficients(*(metal_temperature(NODE_TEMPERATURES[name]) for name in ("cold", "room", "hot")))
    lines += [
        "",
        "* core stubs, resistance with the metal",
        f".param lines_stub_l = {number(model.stub_l)}",
        f".param lines_stub_r = {{{number(model.stub_r * room)}*lines_sheet}}",
        f".param lines_stub_tc1 = {number(tc1)}",
        f".param lines_stub_tc2 = {number(tc2)}",
    ]

    # line subcircuits
    for line, spec in LINES.items():
        rows, stubs, couplings = line_netlist(model, line)
        lines += ["", f".subckt {spec['subckt']} {' '.join(spec['ports'])} sub", "",
                  "* half section, three full ones and the terminated end"]
        lines += [element_line(*row) for row in rows]
        if stubs:
            lines += ["", "* stubs between the taps and the core pins"]
        for name, kind_letter, first, second, _ in stubs:
            if kind_letter == "l":
                lines.append(f"{name} {first} {second} {{lines_stub_l}}")
            else:
                lines.append(f"{name} {first} {second} {{lines_stub_r}} tc1={{lines_stub_tc1}} tc2={{lines_stub_tc2}}")
        if couplings:
            lines += ["", "* mutual inductance of neighbours"]
            for name, first, second, pair in couplings:
                lines.append(f"{name} {first} {second} {{lines_{line}_k_{pair}}}")
        lines += ["", f".ends {spec['subckt']}"]

    # each section alone, for the benches that compose the amplifier from its sections
    for line, spec in LINES.items():
        lines += ["", f"* {line} line's sections one by one, without stubs or couplings, for the composition and the model"]
        for index, kind in enumerate(spec["sections"]):
            lines += [f".subckt {spec['subckt']}_section{index} a b sub"]
            lines += [element_line(*row) for row in section_elements(f"x{index}", kind, model.tables[kind].keys(), "a", "b")]
            lines += [f".ends {spec['subckt']}_section{index}"]
    return "\n".join(lines) + "\n"


# ---- Python evaluation of the include ----

def line_values(model, line, sheet, temperature, lowloss=False):
    """Return the line's elements with numbers at a sheet resistance (ohm/sq) and temperature.

    Rows are (name, type, node, node, value); couplings (name, inductor, inductor, K).
    """
    rows, stubs, couplings = line_netlist(model, line)
    elements = [
        (name, letter, first, second, model.element(kind, element, sheet, temperature, lowloss))
        for name, letter, first, second, kind, element in rows
    ]
    for name, letter, first, second, _ in stubs:
        value = model.stub_l if letter == "l" else model.stub_resistance(sheet, temperature)
        elements.append((name, letter, first, second, value))
    mutual = [(name, first, second, model.coupling(line, pair, sheet, lowloss)) for name, first, second, pair in couplings]
    return elements, mutual


def nodal_admittance(elements, mutual, ports, frequency, ground=("0", "sub"), loads=None):
    """Return Y at the ports of a netlist of R, L (with K) and C, the other nodes eliminated."""
    omega = 2 * np.pi * frequency
    nodes = []
    for _, _, first, second, _ in elements:
        for node in (first, second):
            if node not in ground and node not in nodes:
                nodes.append(node)
    index = {node: position for position, node in enumerate(nodes)}
    y = np.zeros((len(nodes), len(nodes)), dtype=complex)

    def stamp(first, second, admittance):
        for node in (first, second):
            if node in index:
                y[index[node], index[node]] += admittance
        if first in index and second in index:
            y[index[first], index[second]] -= admittance
            y[index[second], index[first]] -= admittance

    # resistors and capacitors
    inductors = []
    for name, letter, first, second, value in elements:
        if letter == "r":
            stamp(first, second, 1 / value)
        elif letter == "c":
            stamp(first, second, 1j * omega * value)
        else:
            inductors.append((name, first, second, value))
    for node, admittance in (loads or {}).items():
        y[index[node], index[node]] += admittance

    # inductors with their mutual coupling
    position = {name: number for number, (name, _, _, _) in enumerate(inductors)}
    impedance = np.diag([1j * omega * value for _, _, _, value in inductors]).astype(complex)
    for _, first, second, coupling in mutual:
        a, b = position[first], position[second]
        mutual_l = coupling * math.sqrt(inductors[a][3] * inductors[b][3])
        impedance[a, b] = impedance[b, a] = 1j * omega * mutual_l
    incidence = np.zeros((len(nodes), len(inductors)))
    for number, (_, first, second, _) in enumerate(inductors):
        if first in index:
            incidence[index[first], number] = 1
        if second in index:
            incidence[index[second], number] = -1
    y += incidence @ np.linalg.inv(impedance) @ incidence.T

    # eliminate the inner nodes
    keep = [index[port] for port in ports]
    inner = [position for position in range(len(nodes)) if position not in keep]
    reduced = y[np.ix_(keep, keep)]
    if inner:
        reduced = reduced - y[np.ix_(keep, inner)] @ np.linalg.solve(y[np.ix_(inner, inner)], y[np.ix_(inner, keep)])
    return reduced


# ---- model ----

def dissipation_at(solve, frequency, z0):
    values = section_values.dissipation(solve.y, z0)
    return float(section_values.value_at(solve.frequencies, values, frequency, f"dissipation of {solve.path}"))


def lossier_bracket(kind, solves, substrates):
    """Return the substrate whose tt solve dissipates more at 3 GHz, and each one's figure."""
    z0 = LINES[kind.split("_")[0]]["z0"]
    figures = {substrate: dissipation_at(solves[f"{substrate}_{RECORD_CORNER}"], LOSS_HZ, z0) for substrate in substrates}
    first, second = substrates
    return (first if figures[first] >= figures[second] else second), figures


def neighbour_coupling(k, fits_i, fits_j):
    """Return K on two L0 inductors for M = k sqrt(L1 L2), L at 1 GHz."""
    mutual = k * math.sqrt(fits_i.series.inductance(COUPLING_HZ) * fits_j.series.inductance(COUPLING_HZ))
    return mutual / math.sqrt(fits_i.series.l0 * fits_j.series.l0)


def neighbour_name(index):
    """Name of the coupling between section index and the next one of a line."""
    return f"n{index}{index + 1}"


def pair_couplings(line, pairs, fits, corners, substrates, report=print):
    """Return {pair: Table} of K between neighbours of one line, or {} below the floor."""
    spec = LINES[line]
    sections = spec["sections"]
    kinds = {neighbour_name(index): (sections[index], sections[index + 1]) for index in range(4)}

    # k at 1 GHz of every pair solve
    solved = {}
    for variant, solve in sorted(pairs.items()):
        values = section_values.pair_values(solve.frequencies, solve.y)
        solved[variant] = float(section_values.value_at(solve.frequencies, values["k"], COUPLING_HZ, f"k of {solve.path}"))
        report(f"line_fit: {spec['pair']} {variant}: k = {solved[variant]:+.4f} at {COUPLING_HZ / 1e9:g} GHz")

    # each variant takes its own pair, or the pair at tt on its substrate
    k_values = {}
    for substrate in substrates:
        for corner in corners:
            variant = f"{substrate}_{corner}"
            choices = [variant, f"{substrate}_{RECORD_CORNER}"]
            choices += [f"{other}_{RECORD_CORNER}" for other in substrates if other != substrate]
            source = next((choice for choice in choices if choice in solved), None)
            if source is None:
                raise FileNotFoundError(f"{spec['pair']}: no solve for {variant} or at {RECORD_CORNER}")
            if source != choices[0] and source != choices[1] and corner == RECORD_CORNER:
                report(f"line_fit: {spec['pair']}: {substrate} not solved, so {source} stands for it at every corner")
            k_values[variant] = solved[source]
    strongest = max(abs(value) for value in k_values.values())
    if strongest < COUPLING_FLOOR:
        report(f"line_fit: {line} line: |k| at most {strongest:.4f}, under {COUPLING_FLOOR:g}, so no mutual inductance")
        return {}

    factors = [corner_factor(corner) for corner in corners]
    order = np.argsort(factors)
    tables = {}
    for pair, (first, second) in kinds.items():
        values = {}
        for substrate in substrates:
            row = []
            for position in order:
                variant = f"{substrate}_{corners[position]}"
                coupling = neighbour_coupling(k_values[variant], fits[first][variant], fits[second][variant])
                if not abs(coupling) < 1:
                    raise FitError(f"{line} line {pair} {variant}: K = {coupling:.4f} on the L0 inductors, |K| must stay under 1")
                row.append(coupling)
            values[substrate] = tuple(row)
        tables[pair] = Table(tuple(factors[position] for position in order), values)
    return tables


def check_model(model, fits):
    """Refuse an include whose values miss the fits at a solved corner or turn non-positive."""
    for kind, variants in fits.items():
        # an element that one corner's fit leaves at nothing is judged on the kind's scale of it
        scale = {}
        for fit in variants.values():
            for name, value in fit.elements().items():
                scale[name] = max(scale.get(name, 0.0), abs(value))
        for variant, fit in variants.items():
            match = VARIANT.match(variant)
            res, temperature = CORNERS[match["corner"]]
            lowloss = match["substrate"] != model.lossy[kind]
            for name, expected in fit.elements().items():
                value = model.element(kind, name, SHEETS[res], temperature, lowloss)
                if not math.isclose(value, expected, rel_tol=1e-9, abs_tol=1e-9 * scale[name]):
                    raise FitError(f"{kind} {variant}: include gives {name} = {value:.6g}, fit {expected:.6g}")
    for kind, tables in model.tables.items():
        for name, table in tables.items():
            for lowloss in (False, True):
                for sheet in SHEETS.values():
                    for temperature in np.linspace(NODE_TEMPERATURES["cold"], NODE_TEMPERATURES["hot"], 26):
                        value = table.value(model.bracket(kind, lowloss), sheet, temperature)
                        if not value > 0:
                            raise FitError(f"{kind} {name}: {value:.3g} at {temperature:g} C, sheet {sheet:g}")


def record_values(solve):
    """Return l, cox and rsub of cells/line_section.sp from a solve.

    L is read at 1 GHz. Cox and Rsub are the series pair that gives the solve's
    whole shunt, Y1 + Y2, at 3 GHz, where the section model sets its Q.
    """
    values = section_values.two_port_values(solve.frequencies, solve.y)
    inductance = section_values.value_at(solve.frequencies, values["l"], RECORD_HZ, f"L of {solve.path}")
    q = section_values.value_at(solve.frequencies, values["q"], LOSS_HZ, f"Q of {solve.path}")
    shunt = section_values.value_at(solve.frequencies, values["shunt_a"] + values["shunt_b"], LOSS_HZ,
                                    f"shunt of {solve.path}")
    _, cox, rsub = section_values.series_pair(2 * np.pi * LOSS_HZ, shunt)
    if not cox > 0:
        raise FitError(f"{solve.path}: whole shunt at {LOSS_HZ / 1e9:g} GHz is not capacitive")
    return {"l": float(inductance), "cox": float(cox), "rsub": float(rsub), "q_3g": float(q)}


def build_model(folder, corners, stub_l, stub_r, least_branches=2, most_branches=4, report=print):
    """Read and fit every solve under folder; return the model and the fits."""
    if RECORD_CORNER not in corners:
        raise ValueError(f"corners {' '.join(corners)} leave out {RECORD_CORNER}, which picks the lossier bracket")
    solves = {kind: find_solves(folder, kind, 2, corners) for kind in KINDS}
    substrates = None
    for kind in KINDS:
        found = check_variants(kind, solves[kind], corners)
        if substrates is None:
            substrates = found
        elif found != substrates:
            raise ValueError(f"{kind}: substrates {', '.join(found)}, {KINDS[0]} has {', '.join(substrates)}")
    pairs = {line: find_solves(folder, spec["pair"], 3, CORNERS) for line, spec in LINES.items()}
    every = [solve for group in solves.values() for solve in group.values()]
    every += [solve for group in pairs.values() for solve in group.values()]
    digest = common_digest(every)

    # fits and the lossier bracket of each kind
    fits, lossy = {}, {}
    for kind in KINDS:
        fits[kind] = fit_kind(kind, solves[kind], least_branches, most_branches, report)
        lossy[kind], figures = lossier_bracket(kind, solves[kind], substrates)
        shown = ", ".join(f"{substrate} {value:.5f}" for substrate, value in figures.items())
        reference = LINES[kind.split("_")[0]]["z0"]
        report(f"line_fit: {kind}: dissipation at {LOSS_HZ / 1e9:g} GHz in {reference:g} ohm at {RECORD_CORNER}: "
               f"{shown}; lossier bracket {lossy[kind]}")
        require_brackets(kind, fits[kind], substrates, corners)

    # element tables and couplings
    tables = {kind: build_tables(fits[kind], corners, substrates) for kind in KINDS}
    couplings = {}
    for line in LINES:
        found = pair_couplings(line, pairs[line], fits, corners, substrates, report)
        if found:
            couplings[line] = found
    factors = tuple(sorted(corner_factor(corner) for corner in corners))
    sources = sorted(solve.path for solve in every)
    model = Model(tuple(corners), factors, tuple(substrates), lossy, tables, couplings, stub_l, stub_r, digest, sources)
    check_model(model, fits)
    return model, fits, solves


def describe_series(fit):
    text = f"{fit.r0:.4g} ohm + {fit.l0 * 1e12:.4g}p"
    for resistance, inductance in zip(fit.resistances, fit.inductances):
        text += f" + ({resistance:.4g} ohm || {inductance * 1e12:.4g}p)"
    if fit.bridge > 0:
        text += f", bridged by {fit.bridge * 1e15:.3g}f"
    return text


def report_fits(fits, report=print):
    """Print the worst residuals of each kind at each variant, and the tt ladders."""
    report("| kind | variant | branches | bridge (fF) | worst L, held | worst R, held | L and R above, not held | "
           "worst C a | worst C b | worst G / bound |")
    report("|---|---|---|---|---|---|---|---|---|---|")
    for kind, variants in fits.items():
        for variant in sorted(variants):
            fit = variants[variant]
            errors = fit.residuals()
            keep = held(fit.frequencies)
            cells = []
            for key in ("l", "r"):
                worst = int(np.argmax(np.where(keep, np.abs(errors[key]), -1)))
                cells.append(f"{errors[key][worst] * 100:+.3f} % at {fit.frequencies[worst] / 1e9:g} GHz")
            cells.append(", ".join(f"{errors['l'][index] * 100:+.1f} % and {errors['r'][index] * 100:+.1f} % at "
                                   f"{fit.frequencies[index] / 1e9:g} GHz" for index in np.flatnonzero(~keep)) or "none")
            for key in ("c_a", "c_b"):
                worst = int(np.argmax(np.abs(errors[key])))
                cells.append(f"{errors[key][worst] * 100:+.3f} % at {fit.frequencies[worst] / 1e9:g} GHz")
            cells.append(f"{max(np.max(np.abs(errors['g_a'])), np.max(np.abs(errors['g_b']))):.3f}")
            report(f"| {kind} | {variant} | {len(fit.series.resistances)} | {fit.series.bridge * 1e15:.3g} | {' | '.join(cells)} |")
    for kind, variants in fits.items():
        for variant in sorted(variants):
            if variant.endswith(f"_{RECORD_CORNER}"):
                report(f"line_fit: {kind} {variant}: {describe_series(variants[variant].series)}")


def report_records(model, fits, solves, report=print):
    report("| kind | bracket | l at 1 GHz | cox at 3 GHz | rsub at 3 GHz | solved Q at 3 GHz |")
    report("|---|---|---|---|---|---|")
    for kind in KINDS:
        variant = f"{model.lossy[kind]}_{RECORD_CORNER}"
        values = record_values(solves[kind][variant])
        report(f"| {kind} | {model.lossy[kind]} | {values['l'] * 1e12:.1f}p | {values['cox'] * 1e15:.2f}f | "
               f"{values['rsub']:.1f} | {values['q_3g']:.2f} |")


# ---- digests ----

DIGEST_LINE = re.compile(r"^\* digest: ([0-9a-f]{64})\s*$")


def include_digest(include_path):
    try:
        with open(include_path) as handle:
            for line in handle:
                match = DIGEST_LINE.match(line)
                if match:
                    return match[1]
    except FileNotFoundError:
        raise FileNotFoundError(f"{include_path}: no such file") from None
    raise ValueError(f"{include_path}: no '* digest: <sha256>' line")


def check_digest(include_path, digest):
    """Raise ValueError unless the include was fitted to solves of this GDS digest."""
    found = include_digest(include_path)
    if found != digest:
        raise ValueError(f"{include_path}: fitted to GDS digest {found}, the drawn sections have {digest}")
    return found


def folder_digest(folder):
    """Return the one digest that every solve record under folder carries."""
    if not os.path.isdir(folder):
        raise FileNotFoundError(f"{folder}: no such folder")
    records = []
    for cell in sorted(os.listdir(folder)):
        directory = os.path.join(folder, cell)
        if os.path.isdir(directory):
            records += [os.path.join(directory, name) for name in sorted(os.listdir(directory))
                        if name.endswith(".json") and VARIANT.match(name[:-5])]
    if not records:
        raise FileNotFoundError(f"{folder}: no solve records (CELL/VARIANT.json)")
    digests = {}
    for record in records:
        try:
            with open(record) as handle:
                meta = json.load(handle)
        except json.JSONDecodeError as error:
            raise ValueError(f"{record}:{error.lineno}: not JSON ({error.msg})") from None
        digest = meta.get("digest") if isinstance(meta, dict) else None
        if not isinstance(digest, str) or not re.fullmatch(r"[0-9a-f]{64}", digest):
            raise ValueError(f"{record}: no sha256 'digest' of the solved GDS")
        digests.setdefault(digest, record)
    if len(digests) != 1:
        raise ValueError(f"{folder}: solve records carry {len(digests)} digests: "
                         + ", ".join(f"{digest[:12]} in {record}" for digest, record in digests.items()))
    return next(iter(digests))


# ---- command line ----

def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the solved line sections and write the solved lines' include.")
    commands = parser.add_subparsers(dest="command", required=True)
    fit = commands.add_parser("fit", help="fit build/lines and write the include")
    fit.add_argument("--lines", default="build/lines", help="folder of solves, CELL/VARIANT.s2p with .json")
    fit.add_argument("--out", default="cells/lines_solved.sp", help="include to write")
    fit.add_argument("--stub-l", required=True, help="inductance of each core stub, e.g. 46.2p")
    fit.add_argument("--stub-r", required=True, help="resistance of each core stub at the nominal sheet and 30 C, e.g. 0.81")
    fit.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS), help="metal corners to fit")
    fit.add_argument("--most-branches", type=int, default=4, help="largest R || L ladder to try (at least 2)")
    check = commands.add_parser("check", help="compare an include's digest with the solves or a given digest")
    check.add_argument("--include", default="cells/lines_solved.sp")
    source = check.add_mutually_exclusive_group(required=True)
    source.add_argument("--digest", help="sha256 of the drawn sections' GDS")
    source.add_argument("--lines", help="folder of solves whose records carry the digest")
    source.add_argument("--gds", help="the drawn sections' GDS, whose geometry digest is taken")
    arguments = parser.parse_args(argv)

    if arguments.command == "check":
        try:
            if arguments.gds:
                digest = section_solve.geometry_digest(arguments.gds)
            else:
                digest = arguments.digest or folder_digest(arguments.lines)
            check_digest(arguments.include, digest)
        except (OSError, ValueError, section_solve.SolveError) as error:
            return fail("line_fit", error)
        print(f"line_fit: {arguments.include} matches digest {digest}")
        return 0

    # read, fit and check everything before writing
    try:
        stub_l, stub_r = parse_value(arguments.stub_l), parse_value(arguments.stub_r)
        if not (stub_l > 0 and stub_r > 0):
            raise ValueError(f"stubs of {stub_l:g} H and {stub_r:g} ohm, both must be positive")
        if arguments.most_branches < 2:
            raise ValueError(f"--most-branches {arguments.most_branches}, the ladder needs at least 2")
        model, fits, solves = build_model(arguments.lines, arguments.corners, stub_l, stub_r,
                                          2, arguments.most_branches)
    except (OSError, ValueError) as error:
        return fail("line_fit", error)
    report_fits(fits)
    report_records(model, fits, solves)

    # write the include
    command = "fit --lines {} --stub-l {} --stub-r {}".format(arguments.lines, arguments.stub_l, arguments.stub_r)
    if list(arguments.corners) != list(CORNERS):
        command += " --corners " + " ".join(arguments.corners)
    try:
        folder = os.path.dirname(arguments.out)
        if folder:
            os.makedirs(folder, exist_ok=True)
        with open(arguments.out, "w") as handle:
            handle.write(include_text(model, command))
    except OSError as error:
        return fail("line_fit", error)
    print(f"line_fit: wrote {arguments.out} ({os.path.getsize(arguments.out)} bytes, digest {model.digest[:12]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
