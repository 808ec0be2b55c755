# ngspice table reading and figure printing
import math
import sys

import numpy as np


def read_table(path, scale, strict=True):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns the header names and a float array with one row per data line.
    The scale column must rise from row to row, or may repeat a value when
    strict is false.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: no such file") from None

    # find the header
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1)]
    numbered = [(number, fields) for number, fields in numbered if fields]
    if not numbered:
        raise ValueError(f"{path}:1: empty file, expected a '{scale}' header")
    header_line, header = numbered[0]
    if header[0] != scale:
        raise ValueError(
            f"{path}:{header_line}: header starts with '{header[0]}', expected '{scale}'"
        )

    # parse the rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(header):
            raise ValueError(
                f"{path}:{number}: {len(fields)} columns, header has {len(header)}"
            )
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in row") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite value in row")
        rows.append((number, values))
    if not rows:
        raise ValueError(f"{path}:{header_line}: header but no data rows")

    # check the scale order
    for (_, before), (number, after) in zip(rows, rows[1:]):
        if after[0] < before[0] or (strict and after[0] == before[0]):
            raise ValueError(
                f"{path}:{number}: {scale} {after[0]:g} does not rise from {before[0]:g}"
            )

    return header, np.array([values for _, values in rows])


def format_figure(name, value):
    text = np.format_float_positional(
        value, precision=6, unique=False, fractional=False, trim="-"
    )
    return f"{name} = {text}"


def fail(command, error):
    print(f"{command}: error: {error}", file=sys.stderr)
    return 1
