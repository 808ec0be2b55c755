#!/usr/bin/env python3
# distamp model bench
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import numpy as np  # noqa: E402

import modelsim  # noqa: E402
from benchio import fail, format_figure, read_table  # noqa: E402
from blocks import core_admittance, core_network, echoed, line_connections, line_sections, section, simulate, whole  # noqa: E402
from compose import compose, junction, renormalize_port  # noqa: E402
from modelparams import RANGES, core_values, parameters, path_loss_db, write_parameters  # noqa: E402

SWEEP_SP = "sp dec 10 1e8 2e10"
SWEEP_AC = "ac dec 10 1e8 2e10"
SWEEP_NOISE = "noise v(out) vsrc lin 59 0.1e9 3e9"
SWING_V = 0.4
MODEL_HZ = 1e9
MODEL_AMPLITUDE = 1e-3
RANGE_LEVELS = {"high": "{vdd}", "low": "0"}


def transistor_s21(folder, name, level):
    """Return the whole amplifier's S21 at 1 GHz and its operating point."""
    network, levels = whole(folder, name, f"sp lin 1 {MODEL_HZ:g} {MODEL_HZ:g}", level)
    return complex(network.s[0, 1, 0]), levels


def core_blocks(folder, name, levels, level):
    """Return the core's admittance and the vgb node's impedance over frequency."""
    extra = (
        ["ivgb 0 vgb dc 0 ac 0"],
        ["alter ivgb ac = 1", SWEEP_AC, f"wrdata {name}_vgb.txt v(vgb) i(vport_gt)"],
    )
    frequency, admittance = core_admittance(folder, name, levels, SWEEP_AC, level, extra)
    names, data = read_table(Path(folder) / f"{name}_vgb.txt", "frequency")
    if names != ["frequency", "v(vgb)", "v(vgb)", "i(vport_gt)", "i(vport_gt)"]:
        raise RuntimeError(f"{name}_vgb.txt: unexpected columns {names}")
    if not np.allclose(data[:, 0], frequency, rtol=1e-9, atol=0):
        raise RuntimeError(f"{name}_vgb.txt: frequencies differ from the admittance sweep")
    node = data[:, 1] + 1j * data[:, 2]
    gate_termination = node / (data[:, 3] + 1j * data[:, 4])
    return frequency, admittance, node, gate_termination


def swing(folder, name, levels, level):
    """Return the output DC level and the levels reached over a large gate swing.

    The lines are DC shorts, so every gate and gt move together, and every
    drain and dt share the next stage's 100 ohm to vdd.
    """
    gate = levels["g1"]
    body = [
        "xcore g g g g d d d d g d vgb g vcm vcas iref range en vdd 0 da_core",
        f"vgate g 0 dc {gate:.9g}",
        "rload d vdd 100",
    ]
    control = [
        f"dc vgate {gate - SWING_V:.9g} {gate + SWING_V:.9g} 0.01",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(d)",
        "op",
        'echo "level out $&v(d)"',
    ]
    output = simulate(folder, name, f"distamp {name}: large-signal output", body, control, level)
    names, data = read_table(Path(folder) / f"{name}.txt", "v-sweep")
    if names != ["v-sweep", "v(d)"]:
        raise RuntimeError(f"{name}.txt: unexpected columns {names}")
    centre = echoed(output, "level", ["out"], name)["out"]
    return centre, float(data[:, 1].min()), float(data[:, 1].max())


def noise(folder, name, level):
    """Return the input-referred noise density, incident-wave terms, mean power over 0.1 to 3 GHz."""
    # ideal driving stage: the noise density against a bare 50 ohm source, as the noise bench
    body = [
        f".include {ROOT / 'benches' / 'common_mode.inc'}",
        ".options sparse",
        "vsrc src cm dc 0 ac 1",
        "rsrc src in 50 noisy=0",
        "xdut in out vgb vcm iref range en vdd 0 distamp",
        "rload out vdd 100 noisy=0",
    ]
    control = [
        SWEEP_NOISE,
        "setplot previous",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt inoise_spectrum",
    ]
    simulate(folder, name, f"distamp {name}: input-referred noise", body, control, level)
    names, data = read_table(Path(folder) / f"{name}.txt", "frequency")
    if names != ["frequency", "inoise_spectrum"]:
        raise RuntimeError(f"{name}.txt: unexpected columns {names}")

    # the source's open-circuit voltage is twice the incident wave
    return float(np.sqrt(np.mean(data[:, 1] ** 2)) / 2)


def composed_gain(frequency, admittance, sections):
    """Return the gain from the incident wave to the output voltage, composed from the blocks.

    The core's ten-port and every line section, simulated at the same
    frequencies, are joined as the amplifier joins them; S21 into the next
    stage's 100 ohm is A/sqrt(2).
    """
    components = [("core", core_network(frequency, admittance))]
    for prefix in ("gate", "drain"):
        components += [(f"{prefix}{index}", network) for index, network in enumerate(sections[prefix])]
    components += [(f"{line}junction{tap}", junction(3)) for line in "gd" for tap in range(4)]
    composed = renormalize_port(compose(components, line_connections(), [("gate0", 0), ("drain4", 1)]), 1, 100.0)
    return composed.s[:, 1, 0] * math.sqrt(2)


def block_parameters(folder):
    """Run the block simulations of both ranges and return the model's parameters."""
    print("model: line sections", file=sys.stderr)
    sections = {}
    for cell, prefix in (("gate_line", "gate"), ("drain_line", "drain")):
        sections[prefix] = [section(folder, f"{prefix}{index}", parameters, SWEEP_SP)
                            for index, (_, parameters) in enumerate(line_sections(cell))]
    loss = path_loss_db(sections["gate"], sections["drain"])
    sections_at_model = {prefix: [section(folder, f"{prefix}{index}_1g", parameters, f"sp lin 1 {MODEL_HZ:g} {MODEL_HZ:g}")
                                  for index, (_, parameters) in enumerate(line_sections(cell))]
                         for cell, prefix in (("gate_line", "gate"), ("drain_line", "drain"))}

    blocks = {}
    transistors = {}
    for name, level in RANGE_LEVELS.items():
        print(f"model: {name} range, whole amplifier at 1 GHz", file=sys.stderr)
        transistors[name], levels = transistor_s21(folder, f"whole_{name}", level)

        print(f"model: {name} range, core ports, swing and noise", file=sys.stderr)
        frequency, admittance, node, gate_termination = core_blocks(folder, f"core_{name}", levels, level)
        out_dc, out_min, out_max = swing(folder, f"swing_{name}", levels, level)
        blocks[name] = {
            "values": core_values(admittance, node, gate_termination),
            "noise_v_rthz": noise(folder, f"noise_{name}", level),
            "vgb_v": levels["vgb"],
            "out_dc_v": out_dc,
            "out_min_v": out_min,
            "out_max_v": out_max,
        }
        # the blocks at the model's frequency alone, composed
        at_model = core_admittance(folder, f"core_{name}_1g", levels, f"ac lin 1 {MODEL_HZ:g} {MODEL_HZ:g}", level)
        blocks[name]["composed"] = complex(composed_gain(*at_model, sections_at_model)[0])
    # .ac spreads its points to end on the stop frequency and .sp does not
    line_frequency = sections["gate"][0].f
    if not np.allclose(line_frequency[[0, -1]], frequency[[0, -1]], rtol=5e-3, atol=0):
        raise RuntimeError("line-section and core sweeps span different frequencies")
    loss = np.interp(np.log(frequency), np.log(line_frequency), loss)

    values, misfits = parameters(frequency, blocks, loss, float(os.environ["SIGNOFF_VDD"]))
    for name, misfit in misfits.items():
        print(f"model: {name} range, standing waves {values[name + '_lines_db']:+.3f} dB, "
              f"poles {values[name + '_pole1_hz']:.4g} and "
              f"{values[name + '_pole2_hz']:.4g} Hz, fit within {misfit:.3f} dB", file=sys.stderr)
    return values, transistors


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    try:
        values, transistors = block_parameters(folder)
        params = folder / "model.params"
        write_parameters(params, values, f"distamp model parameters at {corner}, written by benches/model.py "
                                         "from block simulations")

        # the model at 1 GHz in both ranges
        vvp = modelsim.build(folder)
        gains = {}
        for name in RANGES:
            figures = modelsim.run_gain(vvp, params, int(name == "high"), MODEL_HZ, MODEL_AMPLITUDE)
            gains[name] = figures["gain"]
            if not gains[name] > 0:
                raise RuntimeError(f"{name} range: model gain {gains[name]}")

        # S21 = A/sqrt(2): an incident wave on 50 ohm in, a voltage across 100 ohm out
        model_db = 20 * math.log10(gains["high"] / math.sqrt(2))
        transistor_db = 20 * math.log10(abs(transistors["high"]))
        step_db = 20 * math.log10(gains["high"] / gains["low"])
    except (OSError, ValueError, RuntimeError, KeyError) as problem:
        return fail("model", problem)

    print(format_figure("s21_model_db", model_db))
    print(format_figure("s21_transistor_db", transistor_db))
    print(format_figure("err_db", abs(model_db - transistor_db)))
    print(format_figure("step_db", step_db))
    return 0


if __name__ == "__main__":
    sys.exit(main())
