#!/usr/bin/env python3
# Least worst-case error of any R || L ladder on a solved section's series branch
"""For each solved section, the smallest worst error, in units of the fit's
tolerance (L 1 %, R 5 %), that any ladder of R0, L0 and R || L branches can
reach on the series branch -1/Y12 at the solved points of a band.

A branch R || L with time constant tau adds R w^2 tau^2 / (1 + w^2 tau^2) to
the resistance and R tau / (1 + w^2 tau^2) to the inductance, linear in R. With
a dense grid of tau every ladder is a non-negative sum of grid columns, so a
linear program over the grid gives the bound: a figure above 1 means that no
such ladder holds the tolerance in that band.
"""
import argparse
import sys

import numpy as np
from scipy.optimize import linprog

import line_fit
from benchio import fail

TAUS = np.geomspace(1e-13, 1e-8, 300)


def bound(frequencies, impedance):
    omega = 2 * np.pi * frequencies
    resistance = impedance.real
    inductance = impedance.imag / omega * 1e12  # pH, so both rows are of order one
    rows, limits = [], []
    for index, w in enumerate(omega):
        r_row = np.concatenate([[1.0, 0.0], (w * TAUS) ** 2 / (1 + (w * TAUS) ** 2)])
        l_row = np.concatenate([[0.0, 1.0], TAUS * 1e12 / (1 + (w * TAUS) ** 2)])
        for row, value, tolerance in ((r_row, resistance[index], line_fit.R_TOLERANCE * resistance[index]),
                                      (l_row, inductance[index], line_fit.L_TOLERANCE * inductance[index])):
            rows.append(np.append(row, -tolerance))
            limits.append(value)
            rows.append(np.append(-row, -tolerance))
            limits.append(-value)
    cost = np.zeros(len(TAUS) + 3)
    cost[-1] = 1.0
    result = linprog(cost, A_ub=np.array(rows), b_ub=np.array(limits), bounds=[(0, None)] * len(cost), method="highs")
    if result.status != 0:
        raise RuntimeError(f"linear program: {result.message}")
    return float(result.x[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("solves", nargs="+", help="solved two-ports, KIND/VARIANT.s2p")
    parser.add_argument("--tops", default="10e9,20e9", help="upper ends of the bands, Hz, comma-separated")
    arguments = parser.parse_args(argv)
    tops = [float(top) for top in arguments.tops.split(",")]
    print("| solve | " + " | ".join(f"0.1 to {top / 1e9:g} GHz" for top in tops) + " |")
    print("|---|" + "---|" * len(tops))
    try:
        for path in arguments.solves:
            solve = line_fit.read_solve(path)
            frequencies = solve.frequencies
            impedance = -1 / solve.y[:, 0, 1]
            figures = []
            for top in tops:
                keep = frequencies <= top * (1 + 1e-6)
                figures.append(f"{bound(frequencies[keep], impedance[keep]):.3f}")
            print(f"| {path} | " + " | ".join(figures) + " |")
    except (OSError, ValueError, RuntimeError) as error:
        return fail("rl_bound", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
