#!/usr/bin/env python3
# Lumped values of a solved line section
import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from benchio import fail

UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = ("ri", "ma", "db")
EXTENSION = re.compile(r"\.s(\d)p$", re.IGNORECASE)


@dataclass
class Touchstone:
    path: str
    frequencies: np.ndarray
    s: np.ndarray
    z0: float

    @property
    def ports(self):
        return self.s.shape[1]


def record_layout(ports):
    """Return the count of numbers on each line of one frequency record.

    Touchstone 1 puts a two-port on one line (column order 11 21 12 22) and
    starts every matrix row of a larger network on a line of its own.
    """
    if ports <= 2:
        return [1 + 2 * ports * ports]
    return [1 + 2 * ports] + [2 * ports] * (ports - 1)


def parse_options(path, number, fields):
    options = {"unit": "ghz", "parameter": "s", "format": "ma", "z0": 50.0}
    words = [field.lower() for field in fields[1:]]
    index = 0
    while index < len(words):
        word = words[index]
        if word in UNITS:
            options["unit"] = word
        elif word in FORMATS:
            options["format"] = word
        elif word in ("s", "y", "z", "h", "g"):
            options["parameter"] = word
        elif word == "r":
            if index + 1 >= len(words):
                raise ValueError(f"{path}:{number}: option line ends after R, expected a reference")
            try:
                options["z0"] = float(words[index + 1])
            except ValueError:
                raise ValueError(f"{path}:{number}: reference '{words[index + 1]}' is not a number") from None
            index += 1
        else:
            raise ValueError(f"{path}:{number}: unknown option '{fields[index + 1]}'")
        index += 1
    if options["parameter"] != "s":
        raise ValueError(f"{path}:{number}: {options['parameter'].upper()} data, expected S")
    if not options["z0"] > 0:
        raise ValueError(f"{path}:{number}: reference {options['z0']:g} ohm is not positive")
    return options


def to_complex(first, second, form):
    if form == "ri":
        return first + 1j * second
    magnitude = first if form == "ma" else 10 ** (first / 20)
    return magnitude * np.exp(1j * np.deg2rad(second))


def read_touchstone(path):
    """Read a version 1 Touchstone file of S-parameters (one to four ports)."""
    match = EXTENSION.search(path)
    if not match:
        raise ValueError(f"{path}: name does not end in .s1p to .s4p")
    ports = int(match[1])
    if not 1 <= ports <= 4:
        raise ValueError(f"{path}: {ports} ports, expected 1 to 4")
    try:
        with open(path) as handle:
            text = handle.read().splitlines()
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: no such file") from None

    # split option and data lines
    options = None
    lines = []
    for number, line in enumerate(text, 1):
        body = line.split("!", 1)[0].strip()
        if not body:
            continue
        if body.startswith("#"):
            if options is not None:
                raise ValueError(f"{path}:{number}: second option line")
            options = parse_options(path, number, body.split())
            continue
        if body.startswith("["):
            raise ValueError(f"{path}:{number}: keyword '{body.split()[0]}', expected version 1 data")
        if options is None:
            raise ValueError(f"{path}:{number}: data before the option line")
        try:
            values = [float(field) for field in body.split()]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in '{body}'") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite value")
        lines.append((number, values))
    if options is None:
        raise ValueError(f"{path}: no option line")
    if not lines:
        raise ValueError(f"{path}: option line but no data")

    # gather the records line by line
    layout = record_layout(ports)
    if len(lines) % len(layout):
        raise ValueError(
            f"{path}:{lines[-1][0]}: file ends inside a frequency record "
            f"({len(lines)} data lines, {len(layout)} to a record)"
        )
    frequencies = []
    matrices = []
    for start in range(0, len(lines), len(layout)):
        numbers = []
        for (number, values), expected in zip(lines[start:start + len(layout)], layout):
            if len(values) != expected:
                raise ValueError(f"{path}:{number}: {len(values)} numbers, expected {expected}")
            numbers += values
        pairs = np.array(numbers[1:]).reshape(-1, 2)
        entries = to_complex(pairs[:, 0], pairs[:, 1], options["format"]).reshape(ports, ports)
        if ports == 2:
            entries = entries.T
        frequencies.append(numbers[0] * UNITS[options["unit"]])
        matrices.append(entries)

    # check the frequency order
    frequencies = np.array(frequencies)
    for index in range(1, len(frequencies)):
        if not frequencies[index] > frequencies[index - 1]:
            number = lines[index * len(layout)][0]
            raise ValueError(
                f"{path}:{number}: frequency {frequencies[index]:g} Hz does not rise "
                f"from {frequencies[index - 1]:g} Hz"
            )
    if not frequencies[0] > 0:
        raise ValueError(f"{path}:{lines[0][0]}: frequency {frequencies[0]:g} Hz is not positive")
    return Touchstone(path, frequencies, np.array(matrices), options["z0"])


def admittance(s, z0):
    identity = np.eye(s.shape[-1])
    return (identity - s) @ np.linalg.inv(identity + s) / z0


def scattering(y, z0):
    identity = np.eye(y.shape[-1])
    return (identity - z0 * y) @ np.linalg.inv(identity + z0 * y)


def dissipation(y, z0):
    """Return 1 - |S11|^2 - |S21|^2 of a two-port in a reference of z0."""
    s = scattering(y, z0)
    return 1 - np.abs(s[..., 0, 0]) ** 2 - np.abs(s[..., 1, 0]) ** 2


def series_pair(omega, y):
    """Return C = Im(Y)/omega and the series Cox and Rsub that give y exactly."""
    y = np.asarray(y, dtype=complex)
    capacitance = y.imag / omega
    impedance = 1 / y
    with np.errstate(divide="ignore", invalid="ignore"):
        cox = np.where(impedance.imag < 0, -1 / (omega * impedance.imag), np.nan)
    return capacitance, cox, impedance.real


def two_port_values(frequencies, y):
    """Return the pi values of a two-port at every frequency."""
    omega = 2 * np.pi * np.asarray(frequencies)
    series = -1 / y[:, 0, 1]
    shunt_a = y[:, 0, 0] + y[:, 0, 1]
    shunt_b = y[:, 1, 1] + y[:, 0, 1]
    c_a, cox_a, rsub_a = series_pair(omega, shunt_a)
    c_b, cox_b, rsub_b = series_pair(omega, shunt_b)
    return {
        "frequency": np.asarray(frequencies),
        "series": series,
        "l": series.imag / omega,
        "r": series.real,
        "q": np.divide(series.imag, series.real, out=np.full(len(series), np.inf), where=series.real != 0),
        "shunt_a": shunt_a,
        "shunt_b": shunt_b,
        "c_a": c_a,
        "c_b": c_b,
        "c_total": c_a + c_b,
        "cox_a": cox_a,
        "rsub_a": rsub_a,
        "cox_b": cox_b,
        "rsub_b": rsub_b,
    }


def crossing(frequencies, susceptance):
    """Return the first frequency where the susceptance turns from negative to positive."""
    for index in range(1, len(frequencies)):
        low, high = susceptance[index - 1], susceptance[index]
        if low < 0 <= high:
            share = -low / (high - low)
            return frequencies[index - 1] + share * (frequencies[index] - frequencies[index - 1])
    return None


def self_resonance(frequencies, y):
    """Return the self-resonance seen from each end with the far end grounded.

    Each end's entry holds the solved crossing of Im(Y_end) through zero, or
    None when the data hold no crossing, and a lumped estimate from L and that
    end's shunt C at the highest frequency. The least of the two ends is the
    section's figure.
    """
    values = two_port_values(frequencies, y)
    ends = {}
    for end, index, capacitance in (("a", 0, values["c_a"]), ("b", 1, values["c_b"])):
        solved = crossing(frequencies, y[:, index, index].imag)
        inductance = values["l"][-1]
        if inductance > 0 and capacitance[-1] > 0:
            estimate = 1 / (2 * np.pi * math.sqrt(inductance * capacitance[-1]))
        else:
            estimate = None
        ends[end] = {"solved": solved, "estimate": estimate}
    solved = [entry["solved"] for entry in ends.values() if entry["solved"] is not None]
    estimates = [entry["estimate"] for entry in ends.values() if entry["estimate"] is not None]
    ends["least"] = min(solved) if solved else None
    ends["least_estimate"] = min(estimates) if estimates else None
    return ends


def pair_values(frequencies, y):
    """Return each branch's L and R, their mutual M and coupling k of a three-port pair.

    The ports are a, m and b, with branches a-m and m-b. The branch admittance
    matrix W of a pi of branches is exact whatever shunts each pad has to ground.
    """
    omega = 2 * np.pi * np.asarray(frequencies)
    y_am, y_ab, y_mb = y[:, 0, 1], y[:, 0, 2], y[:, 1, 2]
    w = np.empty((len(frequencies), 2, 2), dtype=complex)
    w[:, 0, 0] = -y_am - y_ab
    w[:, 0, 1] = w[:, 1, 0] = -y_ab
    w[:, 1, 1] = -y_mb - y_ab
    z = np.linalg.inv(w)
    return {
        "frequency": np.asarray(frequencies),
        "l_am": z[:, 0, 0].imag / omega,
        "l_mb": z[:, 1, 1].imag / omega,
        "r_am": z[:, 0, 0].real,
        "r_mb": z[:, 1, 1].real,
        "m": z[:, 0, 1].imag / omega,
        "k": z[:, 0, 1].imag / np.sqrt(z[:, 0, 0].imag * z[:, 1, 1].imag),
    }


def value_at(frequencies, values, frequency, what="value"):
    """Return values at one frequency, interpolated linearly between solved points."""
    frequencies = np.asarray(frequencies)
    slack = 1e-6 * frequency
    if frequency < frequencies[0] - slack or frequency > frequencies[-1] + slack:
        raise ValueError(
            f"{what} at {frequency / 1e9:g} GHz is outside the solved "
            f"{frequencies[0] / 1e9:g} to {frequencies[-1] / 1e9:g} GHz"
        )
    near = np.flatnonzero(np.abs(frequencies - frequency) <= slack)
    if near.size:
        return values[near[0]]
    values = np.asarray(values)
    if np.iscomplexobj(values):
        return np.interp(frequency, frequencies, values.real) + 1j * np.interp(frequency, frequencies, values.imag)
    return np.interp(frequency, frequencies, values)


def read_section(path):
    network = read_touchstone(path)
    return network, admittance(network.s, network.z0)


# ---- tables ----

TWO_PORT_COLUMNS = (
    ("f (GHz)", "frequency", 1e-9, "{:.4g}"),
    ("L (pH)", "l", 1e12, "{:.2f}"),
    ("R (ohm)", "r", 1.0, "{:.4f}"),
    ("Q", "q", 1.0, "{:.3f}"),
    ("C a (fF)", "c_a", 1e15, "{:.3f}"),
    ("C b (fF)", "c_b", 1e15, "{:.3f}"),
    ("C total (fF)", "c_total", 1e15, "{:.3f}"),
    ("Cox a (fF)", "cox_a", 1e15, "{:.3f}"),
    ("Rsub a (ohm)", "rsub_a", 1.0, "{:.2f}"),
    ("Cox b (fF)", "cox_b", 1e15, "{:.3f}"),
    ("Rsub b (ohm)", "rsub_b", 1.0, "{:.2f}"),
)

PAIR_COLUMNS = (
    ("f (GHz)", "frequency", 1e-9, "{:.4g}"),
    ("L a-m (pH)", "l_am", 1e12, "{:.2f}"),
    ("L m-b (pH)", "l_mb", 1e12, "{:.2f}"),
    ("R a-m (ohm)", "r_am", 1.0, "{:.4f}"),
    ("R m-b (ohm)", "r_mb", 1.0, "{:.4f}"),
    ("M (pH)", "m", 1e12, "{:.3f}"),
    ("k", "k", 1.0, "{:.5f}"),
)


def rows(values, columns):
    table = []
    for index in range(len(values["frequency"])):
        table.append([values[key][index] * scale for _, key, scale, _ in columns])
    return table


def markdown(values, columns):
    lines = ["| " + " | ".join(title for title, _, _, _ in columns) + " |"]
    lines.append("|" + "---|" * len(columns))
    for row in rows(values, columns):
        cells = [form.format(value) for value, (_, _, _, form) in zip(row, columns)]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def describe(path):
    """Return the values, their columns and any notes of one Touchstone file."""
    network, y = read_section(path)
    if network.ports == 2:
        values = two_port_values(network.frequencies, y)
        resonance = self_resonance(network.frequencies, y)
        if resonance["least"] is not None:
            note = f"self-resonance with the far end grounded: {resonance['least'] / 1e9:.3g} GHz"
        elif resonance["least_estimate"] is not None:
            note = (
                f"self-resonance with the far end grounded: none below "
                f"{network.frequencies[-1] / 1e9:g} GHz (lumped estimate "
                f"{resonance['least_estimate'] / 1e9:.3g} GHz)"
            )
        else:
            note = "self-resonance with the far end grounded: none in the data"
        return values, TWO_PORT_COLUMNS, [note]
    if network.ports == 3:
        return pair_values(network.frequencies, y), PAIR_COLUMNS, []
    raise ValueError(f"{path}: {network.ports}-port file, expected a section (2) or a pair (3)")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print the lumped values of solved line sections (.s2p) and pairs (.s3p)."
    )
    parser.add_argument("files", nargs="+", help="Touchstone files from tools/section_solve.py")
    parser.add_argument("--csv", help="write every file's rows to this CSV file as well")
    arguments = parser.parse_args(argv)

    # read everything before printing
    try:
        described = [(path, *describe(path)) for path in arguments.files]
    except (OSError, ValueError) as error:
        return fail("section_values", error)

    # print one table per file
    for path, values, columns, notes in described:
        print(f"## {path}\n")
        print(markdown(values, columns))
        for note in notes:
            print(f"\n{note}")
        print()

    # write the rows as CSV
    if arguments.csv:
        try:
            folder = os.path.dirname(arguments.csv)
            if folder:
                os.makedirs(folder, exist_ok=True)
            with open(arguments.csv, "w", newline="") as handle:
                writer = csv.writer(handle)
                header = None
                for path, values, columns, _ in described:
                    if columns is not header:
                        writer.writerow(["file"] + [title for title, _, _, _ in columns])
                        header = columns
                    for row in rows(values, columns):
                        writer.writerow([path] + [f"{value:.9g}" for value in row])
        except OSError as error:
            return fail("section_values", error)
        print(f"section_values: wrote {arguments.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
