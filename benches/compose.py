#!/usr/bin/env python3
# distamp compose bench
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import numpy as np  # noqa: E402
import skrf  # noqa: E402

from benchio import fail, format_figure, read_table  # noqa: E402
from compose import compose, junction, read_touchstone, renormalize_port, write_touchstone  # noqa: E402
from sparam import read_sp_table  # noqa: E402

SWEEP = "sp lin 59 0.1e9 3e9"
SWEEP_AC = "ac lin 59 0.1e9 3e9"
CORE_PORTS = ["g1", "g2", "g3", "g4", "d1", "d2", "d3", "d4", "gt", "dt"]
LEVELS = ["line_section", "gate_line", "drain_line", "distamp"]


def header():
    lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / 'cells' / (level + '.sp')}" for level in LEVELS]
    lines += [
        "vdd vdd 0 {vdd}",
        "iref vdd iref dc 100u",
        "vrange range 0 {vdd}",
        "ven en 0 {vdd}",
    ]
    return lines


def simulate(folder, name, title, body, control):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([title, *header(), *body, ".control", *control, ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    problems = [line for line in (result.stdout + result.stderr).splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or problems:
        raise RuntimeError(f"ngspice failed on {deck.name}: {problems[:3] or result.returncode}")
    return result.stdout


def line_sections(cell):
    """Return (instance, parameters) of every section that a line cell holds."""
    sections = []
    for line in (ROOT / "cells" / f"{cell}.sp").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and "line_section" in fields:
            sections.append((fields[0], " ".join(fields[fields.index("line_section") + 1:])))
    if len(sections) != 5:
        raise RuntimeError(f"{cell}: expected five line sections, found {len(sections)}")
    return sections


def whole(folder):
    """Simulate the whole amplifier and return its S21 table and the core's port voltages."""
    body = [
        f".include {ROOT / 'benches' / 'common_mode.inc'}",
        "v1 port 0 dc 0 ac 1 portnum 1 z0 50",
        "ecm in port cm 0 1",
        "v2 out 0 dc {vdd} ac 1 portnum 2 z0 100",
        "xdut in out vgb iref range en vdd 0 distamp",
    ]
    control = [
        "op",
        *[f'echo "node {port} $&v(xdut.{port})"' for port in CORE_PORTS],
        SWEEP,
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata whole.txt s_1_1 s_2_1 s_1_2 s_2_2",
    ]
    output = simulate(folder, "whole", "distamp compose: whole amplifier", body, control)
    levels = dict(re.findall(r"^node (\w+) (\S+)$", output, re.M))
    if sorted(levels) != sorted(CORE_PORTS):
        raise RuntimeError(f"whole amplifier: node voltages missing, read {sorted(levels)}")
    return read_sp_table(folder / "whole.txt", z0=[50.0, 100.0]), {port: float(value) for port, value in levels.items()}


def core(folder, levels):
    """Return the core as a ten-port at the whole amplifier's bias.

    ngspice's .sp slows down steeply with ten ports, so each port is driven in
    turn by an .ac sweep and the admittance columns are turned into S.
    """
    body = [
        "xcore g1 g2 g3 g4 d1 d2 d3 d4 gt dt vgb vgb vcas iref range en vdd 0 da_core",
        *[f"vport_{port} {port} 0 dc {levels[port]:.9g} ac 0" for port in CORE_PORTS],
    ]
    currents = " ".join(f"i(vport_{port})" for port in CORE_PORTS)
    control = ["set wr_singlescale", "set wr_vecnames"]
    for driven in CORE_PORTS:
        control += [f"alter vport_{port} ac = {int(port == driven)}" for port in CORE_PORTS]
        control += [SWEEP_AC, f"wrdata core_{driven}.txt {currents}"]
    simulate(folder, "core", "distamp compose: core ten-port", body, control)

    # assemble the admittance matrix, one driven column a file
    columns = []
    for driven in CORE_PORTS:
        names, data = read_table(folder / f"core_{driven}.txt", "frequency")
        if names[1::2] != [f"i(vport_{port})" for port in CORE_PORTS]:
            raise RuntimeError(f"core_{driven}.txt: unexpected columns {names}")
        columns.append(-(data[:, 1::2] + 1j * data[:, 2::2]))
    admittance = np.stack(columns, axis=2)
    frequency = skrf.Frequency.from_f(data[:, 0], unit="Hz")
    return skrf.Network(frequency=frequency, s=skrf.network.y2s(admittance, z0=50.0), z0=50.0)


def section(folder, name, parameters):
    body = [
        f"xsection a b 0 line_section {parameters}",
        "v1 a 0 dc 0 ac 1 portnum 1 z0 50",
        "v2 b 0 dc 0 ac 1 portnum 2 z0 50",
    ]
    control = [SWEEP, "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt s_1_1 s_2_1 s_1_2 s_2_2"]
    simulate(folder, name, f"distamp compose: section {name}", body, control)
    return read_sp_table(folder / f"{name}.txt", z0=50.0)


def connections():
    """Return the joints of the amplifier as pairs of (component, port)."""
    pairs = []

    # gate line: in, four taps with junctions, then the gate termination
    for tap in range(4):
        pairs += [
            ((f"gate{tap}", 1), (f"gjunction{tap}", 0)),
            ((f"gjunction{tap}", 1), (f"gate{tap + 1}", 0)),
            ((f"gjunction{tap}", 2), ("core", CORE_PORTS.index(f"g{tap + 1}"))),
        ]
    pairs.append((("gate4", 1), ("core", CORE_PORTS.index("gt"))))

    # drain line: reverse termination, four taps, then out
    pairs.append((("drain0", 0), ("core", CORE_PORTS.index("dt"))))
    for tap in range(4):
        pairs += [
            ((f"drain{tap}", 1), (f"djunction{tap}", 0)),
            ((f"djunction{tap}", 1), (f"drain{tap + 1}", 0)),
            ((f"djunction{tap}", 2), ("core", CORE_PORTS.index(f"d{tap + 1}"))),
        ]
    return pairs


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    try:
        print("compose: whole amplifier", file=sys.stderr)
        reference, levels = whole(folder)

        # write every section as Touchstone and compose from the files
        print("compose: core and line sections", file=sys.stderr)
        files = {"core": folder / "core.s10p"}
        write_touchstone(core(folder, levels), files["core"])
        for cell, prefix in (("gate_line", "gate"), ("drain_line", "drain")):
            for index, (_, parameters) in enumerate(line_sections(cell)):
                name = f"{prefix}{index}"
                files[name] = folder / f"{name}.s2p"
                write_touchstone(section(folder, name, parameters), files[name])

        components = [(name, read_touchstone(path)) for name, path in files.items()]
        components += [(f"{line}junction{tap}", junction(3)) for line in "gd" for tap in range(4)]
        composed = compose(components, connections(), [("gate0", 0), ("drain4", 1)])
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
