#!/usr/bin/env python3
# Solved line tables
import argparse
import math
import sys
from pathlib import Path


import section_values
from benchio import fail

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

KINDS = ("gate_half", "gate_full", "gate_end", "drain_end", "drain_full", "drain_half")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
LINE_Z0 = {"gate": 50.0, "drain": 100.0}


def solved(folder, kind, variant):
    """Pi values of one solve, or an error naming the missing file."""
    path = Path(folder) / kind / f"{variant}.s2p"
    network, y = section_values.read_section(str(path))
    return section_values.two_port_values(network.frequencies, y)


def at(values, name, frequency):
    return float(section_values.value_at(values["frequency"], values[name], frequency, name))


def kind_table(folder, substrate):
    """L, R, Q and C of every kind at every solved frequency, at tt."""
    lines = ["| kind | f (GHz) | L (pH) | R (ohm) | Q | C to ground (fF) |", "|---|---|---|---|---|---|"]
    for kind in KINDS:
        values = solved(folder, kind, f"{substrate}_tt")
        for index, frequency in enumerate(values["frequency"]):
            lines.append(f"| {kind if index == 0 else ''} | {frequency / 1e9:g} | {values['l'][index] * 1e12:.1f} | "
                         f"{values['r'][index]:.2f} | {values['q'][index]:.2f} | {values['c_total'][index] * 1e15:.1f} |")
    return lines


def q_table(folder, substrate):
    """Q at 3 GHz of every kind at every corner."""
    lines = ["| kind | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for kind in KINDS:
        cells = [f"{at(solved(folder, kind, f'{substrate}_{corner}'), 'q', 3e9):.2f}" for corner in CORNERS]
        lines.append(f"| {kind} | " + " | ".join(cells) + " |")
    return lines


def estimate_table(folder, substrate):
    """The solved L at 1 GHz beside the closed forms of the same drawing."""
    import sections

    lines = ["| kind | solved L at 1 GHz (pH) | modified Wheeler, spiral (pH) | current sheet, spiral (pH) | "
             "Greenhouse, whole drawing (pH) | solved C (fF) | kit coefficients (fF) |",
             "|---|---|---|---|---|---|---|"]
    for kind in KINDS:
        values = solved(folder, kind, f"{substrate}_tt")
        figures = sections.estimates(kind)
        lines.append(f"| {kind} | {at(values, 'l', 1e9) * 1e12:.0f} | {figures['wheeler'] * 1e12:.0f} | "
                     f"{figures['current_sheet'] * 1e12:.0f} | {figures['greenhouse'] * 1e12:.0f} | "
                     f"{at(values, 'c_total', 1e9) * 1e15:.1f} | {figures['shield_c'] * 1e15:.1f} |")
    return lines


def budget(folder, substrate, gate_tap, drain_tap):
    """Tap capacitance, impedance, delay and cut-off of each line's inner sections."""
    lines = ["| line | core on a tap (fF) | section (fF) | C a tap (fF) | L a section (pH) | Z (ohm) | "
             "delay a section (ps) | cut-off (GHz) | Q at 3 GHz |", "|---|---|---|---|---|---|---|---|---|"]
    for line, core in (("gate", gate_tap), ("drain", drain_tap)):
        values = solved(folder, f"{line}_full", f"{substrate}_tt")
        inductance = at(values, "l", 1e9)
        section = at(values, "c_total", 1e9)
        tap = core * 1e-15 + section
        lines.append(f"| {line} | {core:.0f} | {section * 1e15:.1f} | {tap * 1e15:.0f} | {inductance * 1e12:.0f} | "
                     f"{math.sqrt(inductance / tap):.1f} | {math.sqrt(inductance * tap) * 1e12:.2f} | "
                     f"{1 / (math.pi * math.sqrt(inductance * tap)) / 1e9:.1f} | {at(values, 'q', 3e9):.2f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the README's tables of the solved line sections.")
    parser.add_argument("--lines", default="build/lines", help="folder of solves, KIND/VARIANT.s2p")
    parser.add_argument("--substrate", default="sub20", help="bracket to table (default the lossier, sub20)")
    parser.add_argument("--gate-tap", type=float, required=True, help="the core's capacitance on a gate tap, fF")
    parser.add_argument("--drain-tap", type=float, required=True, help="the core's capacitance on a drain tap, fF")
    parser.add_argument("--out", help="write the tables here as a generated Markdown file (default: print them)")
    parser.add_argument("--command", default="make lines", help="the run that made the solves, for the file's header")
    parser.add_argument("--commit", default="", help="the commit whose drawing was solved, for the file's header")
    arguments = parser.parse_args(argv)

    try:
        print(f"lines_table: solves in {arguments.lines}, {arguments.substrate}", file=sys.stderr)
        blocks = [budget(arguments.lines, arguments.substrate, arguments.gate_tap, arguments.drain_tap),
                  kind_table(arguments.lines, arguments.substrate),
                  q_table(arguments.lines, arguments.substrate),
                  estimate_table(arguments.lines, arguments.substrate)]
    except (OSError, ValueError, KeyError) as error:
        return fail("lines_table", error)
    if not arguments.out:
        print("\n\n".join("\n".join(block) for block in blocks))
        return 0
    source = f"`{arguments.command}`" + (f" at commit {arguments.commit}" if arguments.commit else "")
    titles = [
        f"The line budget: each line's inner section and tap at tt, the core's extracted capacitance on a tap "
        f"({arguments.gate_tap:g} and {arguments.drain_tap:g} fF, the taps bench) with the solved section's own",
        "Each kind at tt, as the solve gives it at every solved frequency: L and R of the series branch, "
        "its Q, and the capacitance from both ends to ground",
        "Q at 3 GHz of each kind at every corner (metal at the corner's sheet resistance and temperature)",
        "Solved L and C beside estimates of the same drawing: the modified Wheeler and current-sheet expressions "
        "for the spiral alone, Greenhouse's sum over every segment with the leads, and the kit's plate and fringe "
        "coefficients to the shield",
    ]
    text = [f"<!-- Generated by tools/lines_table.py from the field solves of {source} "
            f"({arguments.substrate} bracket); do not edit. -->", ""]
    for title, block in zip(titles, blocks):
        text += [title + ":", "", *block, ""]
    Path(arguments.out).write_text("\n".join(text))
    print(f"lines_table: wrote {arguments.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
