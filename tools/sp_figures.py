#!/usr/bin/env python3
# S-parameter bench figures
import argparse
import math
import os
import sys

import sparam
from benchio import fail, format_figure

# figures judged on the lower-loss substrate bracket
STABILITY = ("k_min", "b1_min")


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description="Print the figures of an sp bench table (port 1 at 50 ohm, port 2 at 100 ohm)."
    )
    parser.add_argument(
        "file", nargs="?", help="wrdata table of s_1_1 s_2_1 s_1_2 s_2_2 (default $SIGNOFF_DIR/sp.txt)"
    )
    parser.add_argument(
        "--figures",
        default=",".join(sparam.FIGURES),
        help="comma-separated figure names (default: all of %(default)s)",
    )
    parser.add_argument(
        "--stability",
        help="table that k_min and b1_min are judged on, the run on the substrate bracket with "
             "less loss (default: sp_k.txt beside the default table, or FILE itself when FILE is given)",
    )
    arguments = parser.parse_args(argv)

    names = [name.strip() for name in arguments.figures.split(",") if name.strip()]
    unknown = [name for name in names if name not in sparam.FIGURES]
    if unknown or not names:
        parser.error(f"unknown figure {', '.join(unknown) or '(none given)'}; "
                     f"choose from {', '.join(sparam.FIGURES)}")
    arguments.figures = names
    return arguments


def main(argv=None):
    arguments = parse_arguments(argv)

    # locate the tables
    path = arguments.file
    stability_path = arguments.stability
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            return fail("sp_figures", "no FILE given and SIGNOFF_DIR is not set")
        path = os.path.join(folder, "sp.txt")
        stability_path = stability_path or os.path.join(folder, "sp_k.txt")
    stability_path = stability_path or path

    try:
        networks = {path: sparam.read_sp(path)}
        if any(name in STABILITY for name in arguments.figures):
            networks[stability_path] = networks.get(stability_path) or sparam.read_sp(stability_path)
    except (OSError, ValueError) as error:
        return fail("sp_figures", error)

    # work out every figure before printing any
    lines = []
    try:
        for name in arguments.figures:
            source = stability_path if name in STABILITY else path
            network = networks[source]
            if name == "bw3db_ghz":
                value, reached = sparam.bandwidth_3db(network)
            else:
                value, reached = sparam.FIGURES[name](network), True
            if math.isnan(value):
                raise ValueError(f"{name} is not a number")
            lines.append(format_figure(name, value))
            if not reached:
                lines.append(
                    f"note: S21 never falls 3 dB below its 1 GHz value up to "
                    f"{value:g} GHz, so bw3db_ghz is only a lower bound"
                )
    except ValueError as error:
        return fail("sp_figures", f"{source}: {error}")

    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
