# Connection-matrix composition of S-parameters
import math
import re
from pathlib import Path

import numpy as np
import skrf

from sparam import read_sp_table

Z0 = 50.0
UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = ("ri", "ma", "db")

__all__ = [
    "compose", "junction", "renormalize_port", "read_touchstone",
    "write_touchstone", "read_sp_table",
]


def junction(ports):
    """Return the S matrix of an ideal lossless junction of equal ports."""
    return 2.0 / ports * np.ones((ports, ports)) - np.eye(ports)


def renormalize_port(network, port, z0):
    """Return a copy of network with one port (counted from 0) referred to z0."""
    result = network.copy()
    impedances = np.array(result.z0, dtype=complex)
    impedances[:, port] = z0
    result.renormalize(impedances)
    return result


def component_matrices(components, frequency):
    """Return the S arrays [f, n, n] of every component and the common frequency."""
    if frequency is not None and not isinstance(frequency, skrf.Frequency):
        frequency = skrf.Frequency.from_f(np.asarray(frequency, dtype=float), unit="Hz")
    for name, part in components:
        if isinstance(part, skrf.Network):
            if frequency is None:
                frequency = part.frequency
            elif not np.allclose(part.f, frequency.f, rtol=1e-9, atol=0):
                raise ValueError(f"component {name}: frequencies differ from the others")
    if frequency is None:
        raise ValueError("no Network among the components, so give the frequency")

    matrices = {}
    points = len(frequency.f)
    for name, part in components:
        if name in matrices:
            raise ValueError(f"component name {name} is used twice")
        if isinstance(part, skrf.Network):
            if not np.allclose(part.z0, Z0, rtol=1e-12, atol=0):
                raise ValueError(f"component {name}: ports must be referred to {Z0:g} ohm")
            s = part.s
        else:
            s = np.asarray(part, dtype=complex)
            if s.ndim == 2:
                s = np.broadcast_to(s, (points,) + s.shape)
        if s.ndim != 3 or s.shape[0] != points or s.shape[1] != s.shape[2]:
            raise ValueError(f"component {name}: S array of shape {s.shape} does not fit {points} points")
        matrices[name] = s
    return matrices, frequency


# The method follows the co-simulation section of K. Moez and M. Elmasry,
# "A 20-Stage CMOS Distributed Amplifier using CMOS Interconnects for
# Artificial Transmission Lines". With the component ports split into
# external (e) and connected (i) ones, S = See + Sei (Gamma - Sii)^-1 Sie,
# where Gamma holds a 1 for every pair of connected ports.
def compose(components, connections, externals, frequency=None):
    """Connect S-parameter components and return the network seen at the external ports.

    components is a list of (name, Network or S array) with every port at 50 ohm.
    An array is [f, n, n], or [n, n] for a frequency-independent part such as
    junction(3). Ports are counted from 0. connections lists pairs of
    ((name, port), (name, port)), and externals lists (name, port) in the order
    of the result's ports. Every port must be either connected once or external.
    """
    matrices, frequency = component_matrices(components, frequency)

    # number every port
    index = {}
    for name, s in matrices.items():
        for port in range(s.shape[1]):
            index[(name, port)] = len(index)

    def lookup(port):
        key = tuple(port)
        if key not in index:
            raise ValueError(f"no port {key[1]} on component {key[0]}")
        return index[key]

    # sort the ports into external and internal
    external = [lookup(port) for port in externals]
    internal = []
    for first, second in connections:
        internal += [lookup(first), lookup(second)]
    used = external + internal
    if len(set(used)) != len(used):
        raise ValueError("a port is connected or listed as external more than once")
    loose = [key for key, number in index.items() if number not in used]
    if loose:
        raise ValueError(f"ports left unconnected: {loose}")

    # stack the block-diagonal S of all components in (external, internal) order
    total = len(index)
    points = len(frequency.f)
    s_all = np.zeros((points, total, total), dtype=complex)
    offset = 0
    for s in matrices.values():
        size = s.shape[1]
        s_all[:, offset:offset + size, offset:offset + size] = s
        offset += size
    order = np.array(external + internal)
    s_all = s_all[:, order][:, :, order]
    count = len(external)
    s_ee = s_all[:, :count, :count]
    s_ei = s_all[:, :count, count:]
    s_ie = s_all[:, count:, :count]
    s_ii = s_all[:, count:, count:]

    # Internal ports follow the connection list pairwise, so Gamma is block swaps.
    gamma = np.zeros((len(internal), len(internal)))
    for pair in range(0, len(internal), 2):
        gamma[pair, pair + 1] = gamma[pair + 1, pair] = 1

    s = s_ee + s_ei @ np.linalg.solve(gamma - s_ii, s_ie)
    return skrf.Network(frequency=frequency, s=s, z0=Z0)


def parse_options(path, number, fields):
    """Return the frequency multiplier, format and reference of an option line."""
    multiplier, form, reference = 1e9, "ma", 50.0
    tokens = [field.lower() for field in fields]
    position = 0
    while position < len(tokens):
        token = tokens[position]
        if token in UNITS:
            multiplier = UNITS[token]
        elif token in FORMATS:
            form = token
        elif token == "s":
            pass
        elif token in ("y", "z", "h", "g"):
            raise ValueError(f"{path}:{number}: only S parameters are read, not {token.upper()}")
        elif token == "r" and position + 1 < len(tokens):
            position += 1
            try:
                reference = float(tokens[position])
            except ValueError:
                raise ValueError(f"{path}:{number}: bad reference '{tokens[position]}'") from None
            if not reference > 0:
                raise ValueError(f"{path}:{number}: reference must be positive")
        else:
            raise ValueError(f"{path}:{number}: unknown option '{fields[position]}'")
        position += 1
    return multiplier, form, reference


def read_touchstone(path):
    """Read a Touchstone version 1 file of S parameters into a Network."""
    path = Path(path)
    match = re.fullmatch(r"\.s(\d+)p", path.suffix.lower())
    if not match or int(match[1]) < 1:
        raise ValueError(f"{path}: name must end in .sNp")
    ports = int(match[1])
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None

    # gather the option line and the numbers with their line numbers
    options = None
    numbers = []
    line_counts = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("!", 1)[0].split()
        if not fields:
            continue
        if fields[0].startswith("#"):
            if options is not None:
                raise ValueError(f"{path}:{number}: second option line")
            if numbers:
                raise ValueError(f"{path}:{number}: option line after data")
            fields = [fields[0][1:]] + fields[1:]
            options = parse_options(path, number, [field for field in fields if field])
            continue
        if fields[0].startswith("["):
            raise ValueError(f"{path}:{number}: Touchstone 2 keyword {fields[0]} is not supported")
        if options is None:
            raise ValueError(f"{path}:{number}: data before the option line")
        for position, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise ValueError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: '{field}' is not finite")
            numbers.append((number, value, position == 0))
        line_counts.append((number, len(fields)))
    if options is None:
        raise ValueError(f"{path}: no option line")
    if not numbers:
        raise ValueError(f"{path}: no data")

    # check the count of numbers per frequency
    record = 1 + 2 * ports * ports
    if ports <= 2:
        for number, count in line_counts:
            if count != record:
                raise ValueError(f"{path}:{number}: {count} numbers, a {ports}-port line holds {record}")
    else:
        for start in range(0, len(numbers), record):
            number, _, first = numbers[start]
            if not first or start + record > len(numbers):
                raise ValueError(
                    f"{path}:{number}: numbers do not fall into records of {record} "
                    f"for a {ports}-port, each starting a line"
                )

    # split into records
    multiplier, form, reference = options
    values = np.array([value for _, value, _ in numbers]).reshape(-1, record)
    starts = [numbers[row * record][0] for row in range(len(values))]
    frequencies = values[:, 0] * multiplier
    for row in range(1, len(frequencies)):
        if frequencies[row] <= frequencies[row - 1]:
            raise ValueError(f"{path}:{starts[row]}: frequency does not rise")

    # convert the pairs to complex
    first, second = values[:, 1::2], values[:, 2::2]
    if form == "ri":
        entries = first + 1j * second
    else:
        magnitude = first if form == "ma" else 10 ** (first / 20)
        entries = magnitude * np.exp(1j * np.radians(second))
    s = entries.reshape(-1, ports, ports)
    if ports == 2:
        # Two-port files list S11 S21 S12 S22, column by column.
        s = s.transpose(0, 2, 1)

    frequency = skrf.Frequency.from_f(frequencies, unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=reference, name=path.stem)


def write_touchstone(network, path):
    """Write a Network as a Touchstone version 1 file in real/imaginary form."""
    path = Path(path)
    ports = network.nports
    if path.suffix.lower() != f".s{ports}p":
        raise ValueError(f"{path}: a {ports}-port file must end in .s{ports}p")
    z0 = np.asarray(network.z0)
    if np.any(z0.imag != 0) or not np.allclose(z0, z0.flat[0].real, rtol=1e-12, atol=0):
        raise ValueError(f"{path}: every port must share one real reference, renormalize first")

    lines = [f"! {ports}-port S parameters", f"# Hz S RI R {z0.flat[0].real:.12g}"]
    for frequency, s in zip(network.f, network.s):
        if ports == 2:
            s = s.T
        pairs = [f"{value.real:.15e} {value.imag:.15e}" for value in s.reshape(-1)]
        if ports <= 2:
            lines.append(f"{frequency:.15e} " + " ".join(pairs))
            continue

        # Start each matrix row on its own line, with at most four pairs per line.
        for row in range(ports):
            row_pairs = pairs[row * ports:(row + 1) * ports]
            for start in range(0, ports, 4):
                prefix = f"{frequency:.15e}" if row == 0 and start == 0 else " " * 21
                lines.append(prefix + " " + " ".join(row_pairs[start:start + 4]))
    path.write_text("\n".join(lines) + "\n")
