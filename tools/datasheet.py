#!/usr/bin/env python3
# distamp datasheet tables
import argparse
import csv
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
GDS = ROOT / "build" / "gds" / "da_core.gds"
GATE_AREA_UM2 = 28 * 4.0 * 0.15
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
OFFSETS_MV = [-30, -20, -10, 0, 10, 20, 30]
MODEL_ROWS = {"model_err_db": "model against extracted", "model_step_db": "model"}
BENCH_SOURCES = {"line_q": "lumped line model"}
# what a row's bench sets up beyond the configuration's words, with the row's limit as {limit}
CONDITIONS = {"startup_us": "timed as a restart after 1 us of power-down in which the filters keep their charge. "
                            "A first enable after power-up starts with the filters empty, settles more slowly and "
                            "fails the {limit} limit (Power-down and start-up)"}
REPORTING = ["tests", "datasheet.py", "lines_table.py", "plots.py", "touchstone.py", "model_eye.py", "layout_png.py", "pins.py", "wiring.py"]
PRINTED = re.compile(r"^(\w+) = (\S+)$", re.M)


class DatasheetError(Exception):
    pass


def report(message):
    print(f"datasheet: {message}", file=sys.stderr, flush=True)


def load_rows(config):
    """Return the [[spec]] rows of a configuration and the files that it includes, in order."""
    rows = []
    path = ROOT / config
    while path:
        data = tomllib.loads(path.read_text())
        rows = data.get("spec", []) + rows
        path = ROOT / data["include"] if "include" in data else None
    return rows


def load_values(run):
    """Return {row: [(where, value, unit, netlist)]} from the run's values.csv."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    values = {}
    with path.open() as handle:
        for number, record in enumerate(csv.DictReader(handle), 2):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: no number in {record}") from None
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"], record["netlist"]))
    return values


def git(*arguments):
    return subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, check=True).stdout


def check_inputs(run, commit, allow_changes):
    """Return the run's verdict and the commit that it names, after checking its inputs against that commit.

    Tracked inputs are compared with their text at the commit, and generated
    ones (the drawn core's GDS) with the working tree.
    """
    report_path = run / "report.json"
    if not report_path.is_file():
        raise DatasheetError(f"{report_path}: no such file")
    result = json.loads(report_path.read_text())
    commit = git("rev-parse", "--short", commit or "HEAD").decode().strip()
    tracked = set(git("ls-files").decode().splitlines())
    stale = []
    for name, digest in result.get("inputs", {}).items():
        if name in tracked:
            content = git("show", f"{commit}:{name}")
        else:
            path = ROOT / name
            content = path.read_bytes() if path.is_file() else b""
        if hashlib.sha256(content).hexdigest() != digest:
            stale.append(name)
    if stale:
        raise DatasheetError(f"the run's inputs differ from commit {commit}: {', '.join(stale[:5])}")

    # the configuration, the model and the benches' scripts are not in the run's inputs
    changed = git("diff", "--name-only", commit, "--", "signoff", "benches", "cells", "layout", "model", "tools",
                  ":(exclude)signoff/pending",
                  *[f":(exclude)tools/{name}" for name in REPORTING]).decode().split()
    if changed:
        if not allow_changes:
            raise DatasheetError(f"{', '.join(changed[:5])} changed since {commit}; give --allow-changes to go on")
        commit += " with later changes"
    return commit, result["verdict"]


def printed(run, bench, corner):
    """Return the figures that a bench printed at a corner, from its logs."""
    folder = run / "spec" / bench / corner
    texts = [path.read_text() for path in (folder / "run.log", folder / "post.log", folder / "command.log")
             if path.is_file()]
    if not texts:
        raise DatasheetError(f"{folder}: no log")
    return {name: float(value) for text in texts for name, value in PRINTED.findall(text)}


def number(value, digits=3):
    return f"{value:.{digits}g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return f"at most {row['max']}{unit}"


def worst(row, entries):
    """Return the entry nearest its limit."""
    def margin(entry):
        value = entry[1]
        margins = []
        if "min" in row:
            margins.append(value - row["min"])
        if "max" in row:
            margins.append(row["max"] - value)
        return min(margins)
    return min(entries, key=margin)


def source(row, entries):
    if row["name"] in MODEL_ROWS:
        return MODEL_ROWS[row["name"]]
    bench = row["figure"].split(".")[0]
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    netlists = {entry[3] for entry in entries}
    if netlists == {"configured"}:
        return "extracted"
    return ", ".join(sorted(netlists))


def load_pending(path):
    """Return the row names that a pending list holds open, from its NAME:spec:ROW keys."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    names = set()
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].count(":") == 2 and fields[0].split(":")[1] == "spec":
            names.add(fields[0].split(":")[2])
    return names


def status(row, entries, pending=frozenset()):
    inside = all(("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
                 for _, value, _, _ in entries)
    if inside:
        return "met"
    if row.get("stretch"):
        return "missed (stretch)"
    return "missed, open in signoff/pending" if row["name"] in pending else "missed"


def rows_table(rows, values, pending=frozenset()):
    lines = ["| Row | Parameter | Limit | Worst | At | tt | Source | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        entries = values.get(row["name"])
        if not entries:
            raise DatasheetError(f"row {row['name']}: no value in the run")
        unit = f" {row['unit']}" if row.get("unit") else ""
        low = worst(row, entries)
        typical = [value for where, value, _, _ in entries if where == "tt"]
        about = row.get("about", "") + (" (stretch)" if row.get("stretch") else "")
        if row["name"] in CONDITIONS:
            about += "; " + CONDITIONS[row["name"]].format(limit=f"{row['max']}{unit}")
        if row.get("samples"):
            low_where = f"{low[0]}, {len(entries)} runs"
        else:
            low_where = low[0]
        lines.append(f"| {row['name']} | {about} | {limit_text(row)} | {number(low[1], 4)}{unit} | {low_where} | "
                     f"{number(typical[0], 4) + unit if typical else ''} | {source(row, entries)} | "
                     f"{status(row, entries, pending)} |")
    return "\n".join(lines)


def vgb_table(run):
    lines = ["| Corner | vcm, high range | vcm, low range |", "|---|---|---|"]
    for corner in CORNERS:
        figures = printed(run, "interface", corner)
        lines.append(f"| {corner} | {figures['vcm_high_v']:.3f} V | {figures['vcm_low_v']:.3f} V |")
    return "\n".join(lines) + "\n\nvcm is measured at the operating point with the driving stage on it (interface bench, extracted core)."


def offsets(run, corner):
    """Return {(high, offset_mv): s21_db} from the interface bench's offset lines."""
    text = (run / "spec" / "interface" / corner / "run.log").read_text()
    found = {(int(high), int(offset)): float(value)
             for high, offset, value in re.findall(r"^offset ([01]) (-?\d+) (\S+)$", text, re.M)}
    expected = {(high, offset) for high in (0, 1) for offset in OFFSETS_MV}
    if set(found) != expected:
        raise DatasheetError(f"{corner}: interface bench printed offsets {sorted(found)}, expected {sorted(expected)}")
    return found


def offset_table(run, worst_corner):
    corners = ["tt"] + ([worst_corner] if worst_corner != "tt" else [])
    data = {corner: offsets(run, corner) for corner in corners}
    header = "| Driving stage's offset from vcm | " + " | ".join(
        f"{corner}, {name}" for corner in corners for name in ("S21 high", "S21 low", "step")) + " |"
    lines = [header, "|---|" + "---|" * (3 * len(corners))]
    for offset in OFFSETS_MV:
        cells = []
        for corner in corners:
            high, low = data[corner][(1, offset)], data[corner][(0, offset)]
            cells += [f"{high:.2f} dB", f"{low:.2f} dB", f"{high - low:.2f} dB"]
        lines.append(f"| {offset:+d} mV | " + " | ".join(cells) + " |")
    return (f"S21 at 1 GHz and the range step against the driving stage's DC offset from vcm, at tt and at "
            f"{worst_corner}, the corner with the least S21 at 1 GHz (interface bench, extracted core):\n\n"
            + "\n".join(lines))


def noise_table(run):
    lines = ["| Corner | NF at 1 GHz | highest NF, 0.1 to 3 GHz | NF at 16 MHz | highest frequency above 6.5 dB | "
             "the gate bias's share | floor at 16 MHz | floor at 100 MHz |", "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        figures = printed(run, "noise", corner)
        edge = figures["nf_edge_mhz"]
        lines.append(f"| {corner} | {figures['nf_db']:.2f} dB | {figures['nf_band_db']:.2f} dB | "
                     f"{figures['nf_16m_db']:.2f} dB | {'none' if edge == 0 else f'{edge:.0f} MHz'} | "
                     f"{figures['nf_bias_share_db']:.2f} dB | {figures['nf_held_16m_db']:.2f} dB | "
                     f"{figures['nf_held_100m_db']:.2f} dB |")
    return ("\n".join(lines) + "\n\nThe floor is the noise figure with vgb and vcas each held by an external 1 uF, "
            "which leaves the cells' own flicker and channel noise and the terminations.")


def bias_table(run):
    lines = ["| Corner | phase margin, high | phase margin, low | crossover, high | Z(vgb) from 16 MHz | "
             "Z(vgb) from 100 MHz | Z(vcas), 1 to 20 GHz | vgb wander in the eye |", "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        text = (run / "spec" / "bias_loop" / corner / "run.log").read_text()
        margins = [float(value) for value in re.findall(r"^pm_deg = (\S+)$", text, re.M)]
        crossings = [float(value) for value in re.findall(r"^ugf_hz\s+=\s+(\S+)", text, re.M)]
        impedances = {name: max(float(value) for value in re.findall(rf"^{name}\s+=\s+(\S+)", text, re.M))
                      for name in ("zvgb_16m_ohm", "zvgb_ohm", "zvcas_ohm")}
        if len(margins) != 2 or len(crossings) != 2:
            raise DatasheetError(f"bias_loop at {corner}: expected a phase margin and a crossover for each range")
        wander = printed(run, "eye", corner)["vgb_wander_mv"]
        lines.append(f"| {corner} | {margins[0]:.1f} deg | {margins[1]:.1f} deg | {crossings[0] / 1e3:.0f} kHz | "
                     f"{impedances['zvgb_16m_ohm']:.1f} ohm | {impedances['zvgb_ohm']:.2f} ohm | "
                     f"{impedances['zvcas_ohm']:.1f} ohm | {wander:.1f} mV |")
    return ("\n".join(lines) + "\n\nThe loop is broken at the sense joint (gts and gt) with the driving-stage model in "
            "place. Each impedance is the largest magnitude of the closed loop's over the range named (bias_loop and eye benches, extracted core).")


def figure_table(values, rows, pending):
    """Tabulate project rows by their figures: tt, the worst corner, the limit and the status."""
    lines = ["| Figure | Limit | tt | Worst | At | Status |", "|---|---|---|---|---|---|"]
    for row, label in rows:
        entries = values.get(row["name"])
        if not entries:
            raise DatasheetError(f"row {row['name']}: no value in the run")
        unit = f" {row['unit']}" if row.get("unit") else ""
        typical = [value for where, value, _, _ in entries if where == "tt"]
        low = worst(row, entries)
        lines.append(f"| {label} | {limit_text(row)} | {number(typical[0]) + unit if typical else ''} | "
                     f"{number(low[1])}{unit} | {low[0]} | {status(row, entries, pending)} |")
    return "\n".join(lines)


MODE_ROWS = (("powerdown_long_supply_na", "supply current in the last 10 us of a 50 us power-down"),
             ("powerdown_long_input_na", "current drawn from the driving stage in the same 10 us"),
             ("powerdown_long_settle_us", "settling after en rises from the 50 us power-down"),
             ("range_toggle_low_us", "settling after range falls"),
             ("range_toggle_high_us", "settling after range rises again"))


def modes_table(values, rows, pending):
    named = {row["name"]: row for row in rows}
    missing = [name for name, _ in MODE_ROWS if name not in named]
    if missing:
        raise DatasheetError(f"no row {', '.join(missing)} in the configuration")
    return figure_table(values, [(named[name], label) for name, label in MODE_ROWS], pending)


def power_table(values):
    lines = ["| Figure | tt | Worst | At |", "|---|---|---|---|"]
    for row, label, scale, unit in (("powerdown_supply_na", "supply current with en low", 1, "nA"),
                                    ("powerdown_input_na", "current drawn from the driving stage with en low", 1, "nA"),
                                    ("startup_us", "restart from en rising after 1 us of power-down, high range", 1, "us"),
                                    ("power_mw", "supply power with en high, high range", 1, "mW")):
        entries = values[row]
        typical = [value for where, value, _, _ in entries if where == "tt"]
        high = max(entries, key=lambda entry: entry[1])
        lines.append(f"| {label} | {number(typical[0] * scale)} {unit} | {number(high[1] * scale)} {unit} | {high[0]} |")
    return "\n".join(lines)


def model_table(run):
    lines = ["| Corner | S21 model | S21 transistors | Error | Model range step | high gm | low gm | Z(vgb) high | "
             "standing waves, high range | poles, high range | noise, high range, band mean |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        figures = printed(run, "model", corner)
        params_path = run / "spec" / "model" / corner / "model.params"
        if not params_path.is_file():
            raise DatasheetError(f"{params_path}: no such file")
        params = {name: float(value) for name, value in
                  re.findall(r"^(\w+) (\S+)$", params_path.read_text(), re.M)}
        lines.append(
            f"| {corner} | {figures['s21_model_db']:.2f} dB | {figures['s21_transistor_db']:.2f} dB | "
            f"{figures['err_db']:.3f} dB | {figures['step_db']:.2f} dB | {params['high_gm_s'] * 1e3:.1f} mS | "
            f"{params['low_gm_s'] * 1e3:.1f} mS | {params['high_zvgb_ohm']:.1f} ohm | {params['high_lines_db']:+.2f} dB | "
            f"{params['high_pole1_hz'] / 1e9:.1f} and {params['high_pole2_hz'] / 1e9:.1f} GHz | "
            f"{params['high_noise_v_rthz'] * 1e9:.2f} nV/rtHz |")
    return ("The model bench's figures and the main parameters at each corner (the whole parameter file is "
            "`spec/model/<corner>/model.params` in the run folder):\n\n" + "\n".join(lines))


def pin_table():
    import pins

    try:
        box, found = pins.read_pins(GDS)
        text = pins.table(found)
    except pins.PinError as problem:
        raise DatasheetError(str(problem)) from None
    return box, text


def strip_text(box):
    import floorplan

    return (f"The core measures {box.width():.0f} x {box.height():.0f} um ({box.width() * box.height() / 1e6:.3f} mm2), "
            f"read from the outline of `build/gds/da_core.gds`. Each drawn section lands on two taps, and its "
            f"spiral fits the spacing less a gap of {floorplan.SECTION_GAP:.0f} um.\n\n" + "\n".join(floorplan.table()))


def antenna_text():
    import paths

    limits = paths.Limits.default()
    tap = paths.antenna_allowance(limits, GATE_AREA_UM2, 20.0)
    line = paths.antenna_allowance(limits, 4 * GATE_AREA_UM2, 20.0)
    return (f"Each gate tap carries the gates of one cell's M1, {GATE_AREA_UM2:.1f} um2. The kit's technology LEF "
            f"gives met5 a side-area ratio of {tap.ratio:.0f} ({tap.keyword} with no diode), so a tap allows "
            f"{tap.allowed_area:.0f} um2 of met5 side wall, about {tap.length / 1000:.1f} mm of a 20 um turn. The gate "
            f"line joins all four taps, {4 * GATE_AREA_UM2:.1f} um2 of gate, which allows about "
            f"{line.length / 1000:.1f} mm of met5 line. The core's own met5 on a gate tap is a 2 um stub under 0.1 mm "
            f"long. Antenna rules are not run by the sign-off, so a line drawn longer than this needs a diode.")


def sparameter(run, corner, entry, frequency):
    path = run / "spec" / "sp_high" / corner / "sp.txt"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    data = np.loadtxt(path, skiprows=1)
    column = {"s11": 1, "s21": 3}[entry]
    index = int(np.argmin(abs(data[:, 0] - frequency)))
    return 20 * np.log10(abs(data[index, column] + 1j * data[index, column + 1]))


def bringup_text(run, values):
    lines = ["| Corner | vgb high / low | vcas | iref pin | out, high / low | supply current, high range | low range |",
             "|---|---|---|---|---|---|---|"]
    supply = {}
    for corner in CORNERS:
        figures = printed(run, "bringup", corner)
        high = figures["pin_high_ma"] + figures["load_high_ma"]
        low = figures["pin_low_ma"] + figures["load_low_ma"]
        supply[corner] = (high, low)
        lines.append(f"| {corner} | {figures['vgb_high_v']:.3f} / {figures['vgb_low_v']:.3f} V | {figures['vcas_high_v']:.3f} V | "
                     f"{figures['iref_high_v']:.3f} V | {figures['out_high_v']:.3f} / {figures['out_low_v']:.3f} V | "
                     f"{high:.2f} mA | {low:.2f} mA |")
    down = values["powerdown_long_supply_na"]
    typical_down = [value for where, value, _, _ in down if where == "tt"][0]
    first = ["| Measurement | Expected at tt | Over the corners |", "|---|---|---|"]
    s21 = {corner: sparameter(run, corner, "s21", 1e9) for corner in CORNERS}
    s11 = {corner: sparameter(run, corner, "s11", 1e9) for corner in CORNERS}
    step = {where: value for where, value, _, _ in values["range_step_db"]}
    first.append(f"| S21 at 1 GHz, high range | {s21['tt']:.2f} dB | {min(s21.values()):.2f} to {max(s21.values()):.2f} dB |")
    first.append(f"| S11 at 1 GHz, high range | {s11['tt']:.1f} dB | {min(s11.values()):.1f} to {max(s11.values()):.1f} dB |")
    first.append(f"| range step at 1 GHz | {step['tt']:.2f} dB | {min(step.values()):.2f} to {max(step.values()):.2f} dB |")
    first.append(f"| supply current with en low, reference excluded | {typical_down:.2g} nA | "
                 f"{min(value for _, value, _, _ in down):.2g} to {max(value for _, value, _, _ in down):.2g} nA |")
    currents = [value for pair in supply.values() for value in pair]
    return ("DC levels and supply current at the operating point in each range, with the driving-stage model on the input "
            "and the next stage on the output (bringup bench, extracted core). The supply current counts the amplifier's "
            "vdd pins and the next stage's 100 ohm, which carries about half the cells' current, and leaves out iref:\n\n"
            + "\n".join(lines)
            + f"\n\nThe supply current spans {min(currents):.2f} to {max(currents):.2f} mA over the corners and ranges. "
            "The first measurements to make, with the values that the same run gives (S-parameters from the sp_high bench, "
            "the step from range_step, the power-down current from powerdown_long):\n\n" + "\n".join(first))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fill the datasheet template's tables from a signoff run.")
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/distamp", help="signoff run folder")
    parser.add_argument("--solved-run", type=Path, default=ROOT / "build/signoff/distamp-solved",
                        help="the same configuration's run with -D lines=solved")
    parser.add_argument("--lines-table", type=Path, default=ROOT / "doc/lines.md",
                        help="the solved sections' tables from tools/lines_table.py")
    parser.add_argument("--config", default="signoff/distamp.toml")
    parser.add_argument("--template", type=Path, default=ROOT / "doc/datasheet.in.md")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/datasheet.md")
    parser.add_argument("--commit", help="the commit that the run was made at (default HEAD)")
    parser.add_argument("--allow-changes", action="store_true", help="accept later changes to the configuration and scripts")
    arguments = parser.parse_args(argv)

    try:
        run = arguments.run.resolve()
        report(f"reading {run}")
        commit, verdict = check_inputs(run, arguments.commit, arguments.allow_changes)
        rows = load_rows(arguments.config)
        values = load_values(run)
        pending = load_pending(ROOT / "signoff" / "pending")
        limits_names = {row["name"] for row in load_rows("signoff/distamp.limits.toml")}
        specification = [row for row in rows if row["name"] in limits_names]
        project = [row for row in rows if row["name"] not in limits_names]

        s21 = values["function_db"]
        worst_corner = min(s21, key=lambda entry: entry[1])[0]
        origin = (f"Generated by `tools/datasheet.py` from `doc/datasheet.in.md`; edit the template, not this file. "
                  f"Every table and plot below comes from one run of `signoff run {arguments.config}` at commit "
                  f"{commit}, which ended SIGNOFF {verdict}, read from its folder `build/signoff/distamp`. "
                  f"The model's eye record names its own run.")
        solved_commit, solved_verdict = check_inputs(arguments.solved_run.resolve(), arguments.commit,
                                                     arguments.allow_changes)
        solved_values = load_values(arguments.solved_run.resolve())
        solved_rows = (f"The same rows on the solved lines, from `signoff run {arguments.config} -D lines=solved "
                       f"--only spec` at commit {solved_commit}, which ended SIGNOFF {solved_verdict} "
                       f"(PARTIAL: the spec group alone):\n\n" + rows_table(specification, solved_values, pending))
        if not arguments.lines_table.is_file():
            raise DatasheetError(f"{arguments.lines_table}: no such file; run tools/lines_table.py --out")
        lines = re.sub(r"^<!--.*?-->\n\n", "", arguments.lines_table.read_text(), flags=re.S)
        lines_source = re.match(r"<!-- Generated by tools/lines_table.py from the field solves of (.*?); do not edit",
                                arguments.lines_table.read_text())
        if not lines_source:
            raise DatasheetError(f"{arguments.lines_table}: no generator header")
        lines = f"From the field solves of {lines_source[1]}, tabled by `tools/lines_table.py`.\n\n" + lines
        box, pin_rows = pin_table()
        fills = {
            "origin": origin,
            "pins": pin_rows,
            "strip": strip_text(box),
            "antenna": antenna_text(),
            "lines": lines,
            "solved_rows": solved_rows,
            "bringup": bringup_text(run, values),
            "rows": rows_table(specification, values, pending),
            "project_rows": rows_table(project, values, pending),
            "vgb": vgb_table(run),
            "offset": offset_table(run, worst_corner),
            "noise": noise_table(run),
            "bias": bias_table(run),
            "power": power_table(values),
            "modes": modes_table(values, rows, pending),
            "model": model_table(run),
        }
        text = arguments.template.read_text()
        for key, fill in fills.items():
            marker = "{{" + key + "}}"
            if marker not in text:
                raise DatasheetError(f"{arguments.template}: no {marker}")
            text = text.replace(marker, fill)
        leftover = re.findall(r"\{\{\w+\}\}", text)
        if leftover:
            raise DatasheetError(f"{arguments.template}: unknown markers {leftover}")
        header = "<!-- Generated by tools/datasheet.py from doc/datasheet.in.md. Do not edit. -->\n"
        arguments.out.write_text(header + text)
    except (DatasheetError, OSError, KeyError, ValueError, subprocess.CalledProcessError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    report(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
