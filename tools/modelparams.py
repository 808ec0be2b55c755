# Model parameters from block simulations
import math

import numpy as np
from scipy.optimize import least_squares

RANGES = ("high", "low")
R_SOURCE = 50.0
R_LOAD = 100.0
GATE_Z0 = 50.0
DRAIN_Z0 = 100.0
PARAMETER_HZ = 1e8
FIT_BAND_HZ = (2e9, 2e10)

SHARED = ("vdd_v", "rgt_ohm", "rdt_ohm", "line_loss_db")
PER_RANGE = ("gm_s", "gout_s", "zvgb_ohm", "pole1_hz", "pole2_hz", "noise_v_rthz",
             "vgb_v", "out_dc_v", "out_min_v", "out_max_v", "lines_db")
MODEL_HZ = 1e9
NAMES = SHARED + tuple(f"{name}_{key}" for name in RANGES for key in PER_RANGE)

CELLS = 4
GATES = [0, 1, 2, 3]
DRAINS = [4, 5, 6, 7]
GATE_TERMINATION = 8
DRAIN_TERMINATION = 9


def section_loss(network, z0):
    """Return a line section's loss in neper over frequency.

    The section's series impedance and shunt admittance come from its ABCD
    matrix, and the loss is that of a matched line of impedance z0:
    Re(Z)/2z0 + Re(Y)z0/2.
    """
    abcd = network.a
    series = abcd[:, 0, 1]
    shunt = abcd[:, 1, 0]
    return series.real / (2 * z0) + shunt.real * z0 / 2


def path_loss_db(gate_sections, drain_sections):
    """Return the mean loss over the four paths through the cells, in dB over frequency.

    Cell k takes its input after gate sections 0..k and sends its output
    through drain sections k+1..4.
    """
    gate = [section_loss(network, GATE_Z0) for network in gate_sections]
    drain = [section_loss(network, DRAIN_Z0) for network in drain_sections]
    paths = [np.exp(-(sum(gate[:cell + 1]) + sum(drain[cell + 1:]))) for cell in range(CELLS)]
    return -20 * np.log10(np.mean(paths, axis=0))


def core_values(admittance, node, gate_termination):
    """Return the cells' gm and output conductance, the terminations and Z(vgb) over frequency.

    Every gate and every drain move together at low frequency, so gm and
    the output conductance sum the cells' whole blocks of the admittance.
    The vgb node is driven with gt held, which puts the gate termination
    in parallel with Z(vgb).
    """
    gm = admittance[:, DRAINS][:, :, GATES].sum(axis=(1, 2))
    gout = admittance[:, DRAINS][:, :, DRAINS].sum(axis=(1, 2))
    zvgb = 1 / (1 / node - 1 / gate_termination)
    return {
        "gm_s": gm,
        "gout_s": gout,
        "rgt_ohm": gate_termination,
        "zvgb_ohm": zvgb,
        "rdt_ohm": 1 / admittance[:, DRAIN_TERMINATION, DRAIN_TERMINATION],
    }


def divider_gain(values, loss_db):
    """Return the gain from the incident wave to the output voltage, in the divider form."""
    termination = values["rgt_ohm"] + values["zvgb_ohm"]
    drain = 1 / (1 / values["rdt_ohm"] + 1 / R_LOAD + values["gout_s"])
    return 2 * values["gm_s"] * termination / (R_SOURCE + termination) * drain * 10 ** (-loss_db / 20)


def pole_response_db(frequency, poles):
    return -10 * sum(np.log10(1 + (frequency / pole) ** 2) for pole in poles)


def fit_poles(frequency, gain, band=FIT_BAND_HZ, reference=PARAMETER_HZ):
    """Fit two real poles to the fall of |gain| from its value at the reference frequency.

    Only points inside band are fitted, so the fit never sees 1 GHz.
    """
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 4:
        raise ValueError(f"only {inside.sum()} points between {band[0]:g} and {band[1]:g} Hz to fit two poles")
    start = np.argmin(abs(frequency - reference))
    if abs(frequency[start] - reference) > 1e-6 * reference:
        raise ValueError(f"no point at the reference frequency {reference:g} Hz")
    fall = 20 * np.log10(abs(gain[inside]) / abs(gain[start]))

    def residual(logs):
        return pole_response_db(frequency[inside], 10 ** logs) - fall

    result = least_squares(residual, x0=[math.log10(5e9), math.log10(2e10)], bounds=([8, 8], [13, 13]))
    if not result.success:
        raise ValueError(f"pole fit failed: {result.message}")
    poles = sorted(10 ** result.x)
    return poles, float(np.abs(result.fun).max())


def model_gain(values, name):
    """Return the model's A for one range from its parameters, as model/distamp.sv computes it."""
    termination = values["rgt_ohm"] + values[f"{name}_zvgb_ohm"]
    drain = 1 / (1 / values["rdt_ohm"] + 1 / R_LOAD + values[f"{name}_gout_s"])
    return (2 * values[f"{name}_gm_s"] * termination / (R_SOURCE + termination) * drain
            * 10 ** ((values.get(f"{name}_lines_db", 0.0) - values["line_loss_db"]) / 20))


def lines_db(values, name, composed):
    """Return one range's standing-wave term, in dB.

    composed is the gain from the incident wave to the output voltage at
    MODEL_HZ that composing the core with the line sections gives. The term
    is that gain over the model's A without it and its poles at MODEL_HZ:
    what the divider form leaves out where the terminations sit off the
    lines' impedance.
    """
    plain = model_gain({**values, f"{name}_lines_db": 0.0}, name)
    poles = (values[f"{name}_pole1_hz"], values[f"{name}_pole2_hz"])
    return float(20 * np.log10(abs(composed) / plain) - pole_response_db(MODEL_HZ, poles))


def parameters(frequency, blocks, loss_db, vdd):
    """Return the model's parameters from the block simulations of both ranges.

    blocks maps each range to its core values over frequency (core_values),
    noise density, vgb level, output levels (dc, min, max) and the composed
    gain at MODEL_HZ.
    """
    index = int(np.argmin(abs(frequency - PARAMETER_HZ)))
    if abs(frequency[index] - PARAMETER_HZ) > 1e-6 * PARAMETER_HZ:
        raise ValueError(f"no point at {PARAMETER_HZ:g} Hz in the block sweep")

    high = blocks["high"]["values"]
    values = {
        "vdd_v": vdd,
        "rgt_ohm": high["rgt_ohm"][index].real,
        "rdt_ohm": high["rdt_ohm"][index].real,
        "line_loss_db": float(loss_db[index]),
    }
    fits = {}
    for name in RANGES:
        block = blocks[name]
        core = block["values"]
        poles, misfit = fit_poles(frequency, divider_gain(core, loss_db))
        fits[name] = misfit
        values.update({
            f"{name}_gm_s": abs(core["gm_s"][index]),
            f"{name}_gout_s": max(core["gout_s"][index].real, 0.0),
            f"{name}_zvgb_ohm": max(core["zvgb_ohm"][index].real, 0.0),
            f"{name}_pole1_hz": poles[0],
            f"{name}_pole2_hz": poles[1],
            f"{name}_noise_v_rthz": block["noise_v_rthz"],
            f"{name}_vgb_v": block["vgb_v"],
            f"{name}_out_dc_v": block["out_dc_v"],
            f"{name}_out_min_v": block["out_min_v"],
            f"{name}_out_max_v": block["out_max_v"],
        })
        values[f"{name}_lines_db"] = lines_db(values, name, block["composed"])
    return values, fits


def write_parameters(path, values, title):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {title}"]
    for name in NAMES:
        value = float(values[name])
        if not math.isfinite(value):
            raise ValueError(f"parameter {name} is {value}")
        lines.append(f"{name} {value:.9e}")
    path.write_text("\n".join(lines) + "\n")
