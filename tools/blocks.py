# Block simulations for command benches
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import skrf

from benchio import read_table
from sparam import read_sp_table

ROOT = Path(__file__).resolve().parent.parent
CORE_PORTS = ["g1", "g2", "g3", "g4", "d1", "d2", "d3", "d4", "gt", "dt"]
# the lines come in signoff's header, from the configuration's [spice] include
LEVELS = ["distamp"]


def header(range_level="{vdd}"):
    """Return the lines that every deck starts with: signoff's header (with the lines), the core, the amplifier and the pins.

    The core comes from $SIGNOFF_NETLIST alone, so a drawn core is simulated
    as extracted and never next to its schematic.
    """
    lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / 'cells' / (level + '.sp')}" for level in LEVELS]
    lines += [
        "vdd vdd 0 {vdd}",
        "iref vdd iref dc 100u",
        f"vrange range 0 {range_level}",
        "ven en 0 {vdd}",
    ]
    return lines


def simulate(folder, name, title, body, control, range_level="{vdd}"):
    """Write and run one deck in folder; return ngspice's output or raise on any error."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join([title, *header(range_level), *body, ".control", *control, ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    problems = [line for line in (result.stdout + result.stderr).splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or problems:
        raise RuntimeError(f"ngspice failed on {deck.name}: {problems[:3] or result.returncode}")
    return result.stdout


def echoed(output, tag, names, where):
    """Return the values printed as 'tag name value' lines, one for each name."""
    values = dict(re.findall(rf"^{tag} (\w+) (\S+)$", output, re.M))
    if sorted(values) != sorted(names):
        raise RuntimeError(f"{where}: expected {tag} lines for {sorted(names)}, read {sorted(values)}")
    return {name: float(value) for name, value in values.items()}


def lines_include():
    """Return the lines' include that signoff's header names (cells/lines_<variant>.sp)."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    found = re.findall(r'^\.include\s+"?([^"\s]*lines_\w+\.sp)"?\s*$', header, re.M)
    if len(found) != 1:
        raise RuntimeError(f"{os.environ['SIGNOFF_HEADER']}: expected one lines include, found {found}")
    return Path(found[0])


def line_sections(cell):
    """Return (name, instance text) of the five sections of the line cell in use.

    The solved lines define each section alone as <cell>_section0..4; the lines
    of record are line_section instances in the record cell's own file.
    """
    include = lines_include()
    text = include.read_text()
    own = [f"{cell}_section{index}" for index in range(5)]
    if all(re.search(rf"^\.subckt {name} a b sub\s*$", text, re.M) for name in own):
        return [(name, f"{name}") for name in own]
    sections = []
    for line in (include.parent / f"{cell}.sp").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and "line_section" in fields:
            sections.append((fields[0], " ".join(fields[fields.index("line_section"):])))
    if len(sections) != 5:
        raise RuntimeError(f"{include}: {cell} has no five sections of its own, and {cell}.sp holds {len(sections)}")
    return sections


def whole(folder, name, sweep, range_level="{vdd}"):
    """Simulate the whole amplifier; return its S-parameters and the core's port voltages.

    Port 1 is 50 ohm on the driving stage's common mode, port 2 the next
    stage's 100 ohm to vdd.
    """
    # ideal driving stage: S-parameters against a plain 50 ohm port at vgb
    body = [
        f".include {ROOT / 'benches' / 'common_mode.inc'}",
        "v1 port 0 dc 0 ac 1 portnum 1 z0 50",
        "ecm in port cm 0 1",
        "v2 out 0 dc {vdd} ac 1 portnum 2 z0 100",
        "xdut in out vgb vcm iref range en vdd 0 distamp",
    ]
    ports = CORE_PORTS + ["vgb", "out"]
    control = [
        "op",
        *[f'echo "node {port} $&v({port if port in ("vgb", "out") else "xdut." + port})"' for port in ports],
        sweep,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt s_1_1 s_2_1 s_1_2 s_2_2",
    ]
    output = simulate(folder, name, f"distamp {name}: whole amplifier", body, control, range_level)
    levels = echoed(output, "node", ports, f"{name}: node voltages")
    return read_sp_table(Path(folder) / f"{name}.txt", z0=[50.0, 100.0]), levels


def core_admittance(folder, name, levels, sweep, range_level="{vdd}", extra=None):
    """Return the core's ten-port admittance (frequency, Y) at the given port voltages.

    ngspice's .sp slows down steeply with ten ports, so each port is driven in
    turn by an .ac sweep. extra lists (deck lines, control lines) that ride
    along in the same deck.
    """
    body = [
        "xcore g1 g2 g3 g4 d1 d2 d3 d4 gt dt vgb gt vcm vcas iref range en vdd 0 da_core",
        *[f"vport_{port} {port} 0 dc {levels[port]:.9g} ac 0" for port in CORE_PORTS],
    ]
    currents = " ".join(f"i(vport_{port})" for port in CORE_PORTS)
    control = ["set wr_singlescale", "set wr_vecnames"]
    for driven in CORE_PORTS:
        control += [f"alter vport_{port} ac = {int(port == driven)}" for port in CORE_PORTS]
        control += [sweep, f"wrdata {name}_{driven}.txt {currents}"]
    if extra:
        body += extra[0]
        control += [f"alter vport_{port} ac = 0" for port in CORE_PORTS] + extra[1]
    simulate(folder, name, f"distamp {name}: core ports", body, control, range_level)

    # assemble the admittance matrix, one driven column a file
    columns = []
    for driven in CORE_PORTS:
        names, data = read_table(Path(folder) / f"{name}_{driven}.txt", "frequency")
        if names[1::2] != [f"i(vport_{port})" for port in CORE_PORTS]:
            raise RuntimeError(f"{name}_{driven}.txt: unexpected columns {names}")
        columns.append(-(data[:, 1::2] + 1j * data[:, 2::2]))
    return data[:, 0], np.stack(columns, axis=2)


def core_network(frequency, admittance):
    """Turn the core's admittance into a 50 ohm scikit-rf Network."""
    scale = skrf.Frequency.from_f(frequency, unit="Hz")
    return skrf.Network(frequency=scale, s=skrf.network.y2s(admittance, z0=50.0), z0=50.0)


def section(folder, name, instance, sweep):
    """Return one line section's S-parameters at 50 ohm; instance is its subcircuit and parameters."""
    body = [
        f"xsection a b 0 {instance}",
        "v1 a 0 dc 0 ac 1 portnum 1 z0 50",
        "v2 b 0 dc 0 ac 1 portnum 2 z0 50",
    ]
    control = [sweep, "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt s_1_1 s_2_1 s_1_2 s_2_2"]
    simulate(folder, name, f"distamp {name}: line section", body, control)
    return read_sp_table(Path(folder) / f"{name}.txt", z0=50.0)


def line_connections():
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
