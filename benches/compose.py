#!/usr/bin/env python3
# distamp compose bench
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import numpy as np  # noqa: E402

from benchio import fail, format_figure  # noqa: E402
from blocks import core_admittance, core_network, line_connections, line_sections, section, whole  # noqa: E402
from compose import compose, junction, read_touchstone, renormalize_port, write_touchstone  # noqa: E402

SWEEP = "sp lin 59 0.1e9 3e9"
SWEEP_AC = "ac lin 59 0.1e9 3e9"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    try:
        print("compose: whole amplifier", file=sys.stderr)
        reference, levels = whole(folder, "whole", SWEEP)

        # write every section as Touchstone and compose from the files
        print("compose: core and line sections", file=sys.stderr)
        files = {"core": folder / "core.s10p"}
        write_touchstone(core_network(*core_admittance(folder, "core", levels, SWEEP_AC)), files["core"])
        for cell, prefix in (("gate_line", "gate"), ("drain_line", "drain")):
            for index, (_, parameters) in enumerate(line_sections(cell)):
                name = f"{prefix}{index}"
                files[name] = folder / f"{name}.s2p"
                write_touchstone(section(folder, name, parameters, SWEEP), files[name])

        components = [(name, read_touchstone(path)) for name, path in files.items()]
        components += [(f"{line}junction{tap}", junction(3)) for line in "gd" for tap in range(4)]
        composed = compose(components, line_connections(), [("gate0", 0), ("drain4", 1)])
        composed = renormalize_port(composed, 1, 100.0)

        if not np.allclose(composed.f, reference.f, rtol=1e-9, atol=0):
            raise RuntimeError("composed and whole-circuit frequencies differ")
        error = np.abs(20 * np.log10(np.abs(composed.s[:, 1, 0])) - 20 * np.log10(np.abs(reference.s[:, 1, 0])))
    except (OSError, ValueError, RuntimeError, KeyError) as problem:
        return fail("compose", problem)

    print(format_figure("err_db", float(error.max())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
