#!/usr/bin/env python3
# Noise bench figures
import argparse
import math
import os
import sys

import numpy as np

from benchio import fail, format_figure, read_table

SWEEP = (16e6, 3e9)
BAND = (0.1e9, 3e9)
LIMIT_DB = 6.5
POINTS_PER_DECADE = 20

# slack for the written frequencies' eleven digits
STEP_TOLERANCE = 1 + 1e-6


def read_spectrum(path):
    """Read a noise figure spectrum ("frequency nf_db") that covers the sweep."""
    header, data = read_table(path, "frequency")
    if header != ["frequency", "nf_db"]:
        raise ValueError(f"{path}:1: header is '{' '.join(header)}', expected 'frequency nf_db'")
    frequency, nf = data[:, 0], data[:, 1]

    # check the span and the density
    if frequency[0] <= 0:
        raise ValueError(f"{path}: frequency {frequency[0]:g} Hz is not positive")
    low, high = SWEEP
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high:
        raise ValueError(
            f"{path}: spans {frequency[0]:g} to {frequency[-1]:g} Hz, expected {low:g} to {high:g} Hz"
        )
    top = int(np.argmax(frequency >= high))
    widest = np.max(frequency[1:top + 1] / frequency[:top])
    if widest > 10 ** (1 / POINTS_PER_DECADE) * STEP_TOLERANCE:
        raise ValueError(
            f"{path}: a step of {widest:.4g} times, expected at least {POINTS_PER_DECADE} points a decade"
        )
    return frequency, nf


def at_frequency(frequency, values, target):
    """Interpolate values in log frequency."""
    return float(np.interp(math.log(target), np.log(frequency), values))


def window(frequency, values, low, high):
    """Return the points from low to high, with both ends interpolated in log frequency."""
    inside = (frequency > low) & (frequency < high)
    ends = [at_frequency(frequency, values, low), at_frequency(frequency, values, high)]
    return (
        np.concatenate([[low], frequency[inside], [high]]),
        np.concatenate([ends[:1], values[inside], ends[1:]]),
    )


def edge(frequency, nf, limit=LIMIT_DB):
    """Return the highest frequency at which nf is above limit, or 0 if it never is.

    The crossing is interpolated in log frequency, and a curve still above the
    limit at its last point returns that point.
    """
    if nf[-1] > limit:
        return float(frequency[-1])
    above = np.nonzero(nf > limit)[0]
    if not above.size:
        return 0.0
    last = above[-1]
    fraction = (nf[last] - limit) / (nf[last] - nf[last + 1])
    return float(np.exp(np.log(frequency[last]) + fraction * np.log(frequency[last + 1] / frequency[last])))


def figures(built, held):
    """Return the noise figures from the built and the held spectra, each (frequency, nf_db)."""
    frequency, nf = built
    if len(held[0]) != len(frequency) or not np.allclose(held[0], frequency, rtol=1e-9, atol=0):
        raise ValueError("the built and held spectra have different frequencies")

    sweep = window(frequency, nf, *SWEEP)
    share = window(frequency, nf - held[1], *SWEEP)
    return {
        "nf_band_db": float(np.max(window(frequency, nf, *BAND)[1])),
        "nf_16m_db": at_frequency(frequency, nf, SWEEP[0]),
        "nf_edge_mhz": edge(*sweep) / 1e6,
        "nf_bias_share_db": float(np.max(share[1])),
        "nf_held_16m_db": at_frequency(frequency, held[1], SWEEP[0]),
        "nf_held_100m_db": at_frequency(frequency, held[1], BAND[0]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print the noise figures from noise.txt and noise_held.txt of a noise bench run."
    )
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        return fail("noise_figures", "no --dir given and SIGNOFF_DIR is not set")

    try:
        built = read_spectrum(os.path.join(folder, "noise.txt"))
        held = read_spectrum(os.path.join(folder, "noise_held.txt"))
        values = figures(built, held)
    except (OSError, ValueError) as error:
        return fail("noise_figures", error)

    for name, value in values.items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
