#!/usr/bin/env python3
# Eye bench figures
import argparse
import math
import os
import sys

import eye
from benchio import fail, format_figure


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print the eye figures from eye.txt and eye_ac.txt of an eye bench run."
    )
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--inverting", action="store_true", help="the amplifier inverts (output low for a one)")
    arguments = parser.parse_args(argv)

    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        return fail("eye_figures", "no --dir given and SIGNOFF_DIR is not set")

    try:
        values = eye.figures(folder, -1 if arguments.inverting else 1)
        for name, value in values.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is {value}")
    except (OSError, ValueError) as error:
        return fail("eye_figures", error)

    for name, value in values.items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
