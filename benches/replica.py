#!/usr/bin/env python3
# distamp replica bench
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from benchio import fail, format_figure  # noqa: E402
from blocks import echoed, simulate  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
REPLICA_GATES = ("xbias_rg", "xbias.rg")
SHIFT_AMPS = {"high": 100e-6, "low": 62.5e-6}
REPLICA_AMPS = {"high": 2000e-6, "low": 500e-6}
SENSE_AMPS = 100e-6
PLAUSIBLE = (0.8, 1.2)
VALUES = ("cells", "replica", "gates", "vgb", "rg")


def subcircuits(text):
    """Return {subcircuit: (ports, [fields of each instance])} from a netlist's text."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    found = {}
    current = None
    for line in lines:
        fields = line.lower().split()
        if fields[0] == ".subckt":
            current = found[fields[1]] = ([field for field in fields[2:] if "=" not in field], [])
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0][0] == "x":
            current[1].append([field for field in fields if "=" not in field])
    return found


def devices(library, name, prefix="", nets=None):
    """Yield (path, model, nets) of every kit device under a subcircuit, nets named from its top."""
    ports, instances = library[name]
    nets = nets or {port: port for port in ports}
    for fields in instances:
        path, terminals, model = prefix + fields[0], fields[1:-1], fields[-1]
        named = [nets.get(net, f"{prefix}{net}") for net in terminals]
        if model in library:
            inner = dict(zip(library[model][0], named))
            yield from devices(library, model, path + ".", inner)
        else:
            yield path, model, named


def replica_fingers(text, top="da_core"):
    """Return the replica's gate net and the paths of its M1 fingers in the top cell.

    Magic names either side of a finger its drain. Either way round, ngspice's
    [id] of the kit's BSIM4 instance reads the channel current from the side
    that acts as drain, so every finger reads positive and needs no sign.
    """
    library = subcircuits(text)
    if top not in library:
        raise ValueError(f"no subcircuit {top} in the netlist")

    gate = None
    fingers = []
    for path, model, nets in devices(library, top):
        if model != NFET or len(nets) != 4 or nets[1] not in REPLICA_GATES:
            continue
        if (nets[0] == "vss") == (nets[2] == "vss"):
            continue
        gate = nets[1]
        fingers.append(path)
    if not fingers:
        raise ValueError(f"no {NFET} in {top} with its gate on {' or '.join(REPLICA_GATES)} and vss on one side")
    return gate, fingers


def deck(gate, fingers):
    """Return the body and control lines of the bench deck."""
    prefix = "xcore." + gate[:-len("rg")]
    body = [
        f".include {ROOT / 'benches' / 'driver.inc'}",
        "xcore gates gates gates gates d1 d2 d3 d4 gates drains vgb gates vcm vcas iref range en vdd 0 da_core",
        "rsrc cm gates 50",
        "vd1 drains d1 dc 0",
        "vd2 drains d2 dc 0",
        "vd3 drains d3 dc 0",
        "vd4 drains d4 dc 0",
        "xrload drains vdd sky130_fd_pr__res_generic_po w=10 l=20.63",
        f"isense 0 sense dc {SENSE_AMPS:g}",
        "xrsense sense 0 sky130_fd_pr__res_generic_po w=4 l=32.7",
    ]
    replica = " + ".join(f"@m.xcore.{path}.m{NFET}[id]" for path in fingers)
    saved = ["v(gates)", "v(vgb)", f"v({prefix}rg)", "v(sense)"]
    saved += [f"vd{cell}#branch" for cell in range(1, 5)]
    control = ["set numdgt=12", "save " + " ".join(saved)]
    for name in ("high", "low"):
        if name == "low":
            control.append("alter vrange dc = 0")
        control += [
            "op",
            "let cells = i(vd1) + i(vd2) + i(vd3) + i(vd4)",
            f"let replica = {replica}",
            "let gates = v(gates)",
            f"let rg = v({prefix}rg)",
            "let vgb = v(vgb)",
            "let sense = v(sense)",
            *[f'echo "value {name}_{value} $&{value}"' for value in VALUES],
        ]
    control.append('echo "value sense $&sense"')
    return body, control


def figures(values):
    """Return the bench's figures and the replica's current against its design, per range."""
    shift_ohms = values["sense"] / SENSE_AMPS
    result = {}
    plausibility = {}
    split = {}
    for name in ("high", "low"):
        replica = values[f"{name}_replica"]
        shift = SHIFT_AMPS[name] * shift_ohms
        result[f"{name}_over_replica"] = values[f"{name}_cells"] / replica
        result[f"accuracy_{name}_mv"] = 1000 * (values[f"{name}_gates"] - (values[f"{name}_rg"] - shift))
        result[f"replica_{name}_ua"] = 1e6 * replica
        plausibility[name] = (replica, REPLICA_AMPS[name])
        split[name] = (values[f"{name}_gates"] - values[f"{name}_vgb"], values[f"{name}_rg"] - values[f"{name}_gates"], shift)
    return result, plausibility, split


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    names = [f"{name}_{value}" for name in ("high", "low") for value in VALUES]
    names.append("sense")
    try:
        # find the replica's fingers
        gate, fingers = replica_fingers(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        print(f"replica: M1 on {gate} as {' '.join(fingers)}", file=sys.stderr)

        # run both ranges in one deck
        body, control = deck(gate, fingers)
        output = simulate(folder, "replica", "distamp replica: cells against the replica, both ranges", body, control)
        # reject an operating point that ngspice took from a transient
        if "transient op" in (folder / "replica.log").read_text().lower():
            raise RuntimeError("the operating point fell back to a transient one")
        values = echoed(output, "value", names, "replica")
        if not all(math.isfinite(value) for value in values.values()):
            raise RuntimeError(f"non-finite value in {values}")

        # check the fingers against the replica's design current
        result, plausibility, split = figures(values)
        for name, (measured, design) in plausibility.items():
            print(f"replica: {name} range, fingers {1e6 * measured:.2f} uA against {1e6 * design:.2f} uA "
                  f"designed ({100 * (measured / design - 1):+.2f} %)", file=sys.stderr)
            if not PLAUSIBLE[0] < measured / design < PLAUSIBLE[1]:
                raise RuntimeError(f"{name} range: the fingers carry {measured:.4g} A against {design:.4g} A")
            offset, shift, design_shift = split[name]
            print(f"replica: {name} range, gates {1000 * offset:+.3f} mV from vgb, rg {1000 * shift:.3f} mV "
                  f"above the gates against {1000 * design_shift:.3f} mV designed", file=sys.stderr)
    except (OSError, KeyError, ValueError, RuntimeError) as problem:
        return fail("replica", problem)

    for name, value in result.items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
