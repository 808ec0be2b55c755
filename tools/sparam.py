# S-parameter tables and figures
import re

import numpy as np
import skrf

from benchio import read_table

PORT_Z0 = (50.0, 100.0)
REFERENCE_HZ = 1e9
FLAT_BAND = (0.1e9, 3e9)
STABILITY_BAND = (10e6, 20e9)

# Allow for frequencies printed with nine digits at the band edges.
EDGE_TOLERANCE = 1e-6

ENTRY = re.compile(r"s_(\d+)_(\d+)$")


def read_sp_table(path, z0=50.0):
    """Read an ngspice table of s_i_j pairs (row i, column j) into a Network."""
    header, data = read_table(path, "frequency")

    # pair the columns
    names = header[1:]
    if len(names) % 2:
        raise ValueError(f"{path}:1: odd number of S columns, expected real/imag pairs")
    entries = {}
    for column in range(0, len(names), 2):
        name = names[column]
        match = ENTRY.match(name)
        if not match or names[column + 1] != name:
            raise ValueError(
                f"{path}:1: columns {column + 2} and {column + 3} are "
                f"'{name}' '{names[column + 1]}', expected one s_i_j pair"
            )
        key = (int(match[1]) - 1, int(match[2]) - 1)
        if key in entries:
            raise ValueError(f"{path}:1: {name} appears twice")
        entries[key] = data[:, column + 1] + 1j * data[:, column + 2]

    # check the matrix is complete
    ports = int(round(len(entries) ** 0.5))
    expected = {(row, column) for row in range(ports) for column in range(ports)}
    if ports * ports != len(entries) or set(entries) != expected:
        raise ValueError(f"{path}:1: S entries do not form a full square matrix")

    s = np.zeros((len(data), ports, ports), dtype=complex)
    for (row, column), values in entries.items():
        s[:, row, column] = values
    frequency = skrf.Frequency.from_f(data[:, 0], unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=z0, s_def="power")


def read_sp(path):
    """Read the two-port table of an sp bench (port 1 at 50 ohm, port 2 at 100 ohm)."""
    network = read_sp_table(path, z0=list(PORT_Z0))
    if network.nports != 2:
        raise ValueError(f"{path}:1: {network.nports}-port table, expected a two-port")
    return network


def db(values):
    return 20 * np.log10(np.abs(values))


def least(values):
    return float(np.min(values))


def greatest(values):
    return float(np.max(values))


def check_covers(frequencies, low, high):
    slack = EDGE_TOLERANCE * high
    if frequencies[0] > low + slack or frequencies[-1] < high - slack:
        raise ValueError(
            f"data spans {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
            f"band needs {low:g} to {high:g} Hz"
        )


def over_band(frequencies, values, low, high):
    """Return the values inside [low, high] plus those interpolated at both edges."""
    check_covers(frequencies, low, high)
    inside = (frequencies > low) & (frequencies < high)
    edges = np.interp([low, high], frequencies, values)
    return np.concatenate([values[inside], edges])


def at_frequency(frequencies, values, target):
    check_covers(frequencies, target, target)
    return float(np.interp(target, frequencies, values))


def rollett_k(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2

    # Give a unilateral point an infinite K rather than a division warning.
    denominator = 2 * abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.where(denominator > 0, numerator / denominator, np.inf)
    return k


def stability_b1(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return 1 + abs(s11) ** 2 - abs(s22) ** 2 - abs(delta) ** 2


def s21_1g_db(network):
    return at_frequency(network.f, db(network.s[:, 1, 0]), REFERENCE_HZ)


def s21_min_db(network):
    return least(over_band(network.f, db(network.s[:, 1, 0]), *FLAT_BAND))


def s21_ripple_db(network):
    values = over_band(network.f, db(network.s[:, 1, 0]), *FLAT_BAND)
    return greatest(values) - least(values)


def s11_max_db(network):
    return greatest(over_band(network.f, db(network.s[:, 0, 0]), *FLAT_BAND))


def s22_max_db(network):
    return greatest(over_band(network.f, db(network.s[:, 1, 1]), *FLAT_BAND))


def k_min(network):
    return least(over_band(network.f, rollett_k(network.s), *STABILITY_BAND))


def b1_min(network):
    return least(over_band(network.f, stability_b1(network.s), *STABILITY_BAND))


def bandwidth_3db(network):
    """Return the -3 dB frequency in GHz and whether the data reached it.

    When S21 never falls 3 dB the last frequency is returned, which is only a
    lower bound on the bandwidth.
    """
    gain = db(network.s[:, 1, 0])
    reference = at_frequency(network.f, gain, REFERENCE_HZ)
    target = reference - 3

    # walk up from 1 GHz
    above = network.f > REFERENCE_HZ
    frequencies = np.concatenate([[REFERENCE_HZ], network.f[above]])
    values = np.concatenate([[reference], gain[above]])
    for index in range(1, len(values)):
        if values[index] <= target:
            f_before, f_after = frequencies[index - 1], frequencies[index]
            v_before, v_after = values[index - 1], values[index]
            crossing = f_before + (target - v_before) * (f_after - f_before) / (v_after - v_before)
            return crossing / 1e9, True
    return network.f[-1] / 1e9, False


def bw3db_ghz(network):
    return bandwidth_3db(network)[0]


FIGURES = {
    "s21_1g_db": s21_1g_db,
    "s21_min_db": s21_min_db,
    "s21_ripple_db": s21_ripple_db,
    "s11_max_db": s11_max_db,
    "s22_max_db": s22_max_db,
    "k_min": k_min,
    "b1_min": b1_min,
    "bw3db_ghz": bw3db_ghz,
}
