#!/usr/bin/env python3
# distamp extracted wiring per net
import argparse
import sys
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def value(text):
    """A SPICE number with an optional scale suffix."""
    lower = text.lower()
    for suffix, scale in SUFFIXES.items():
        if lower.endswith(suffix):
            return float(lower[:-1]) * scale
    return float(lower)


def wiring(text, subcircuit):
    """Return the subcircuit's ports and each net's wiring capacitance in farads.

    A capacitor between two nets counts in full on each of them, as its load
    on either net when the other is held.
    """
    ports = None
    totals = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and fields[1] == subcircuit:
            ports = fields[2:]
            totals = {port: 0.0 for port in ports}
        elif ports is not None and fields[0].lower() == ".ends":
            return ports, totals
        elif ports is not None and fields[0][0] in "cC":
            if len(fields) < 4:
                raise ValueError(f"line {number}: a capacitor needs two nets and a value: {line.strip()}")
            try:
                farads = value(fields[3])
            except ValueError:
                raise ValueError(f"line {number}: unreadable value {fields[3]!r}") from None
            for net in fields[1:3]:
                totals[net] = totals.get(net, 0.0) + farads
    if ports is None:
        raise ValueError(f"no subcircuit {subcircuit}")
    raise ValueError(f"subcircuit {subcircuit} has no .ends")


def table(columns, nets):
    """Markdown table of each net's wiring in fF, one column for each netlist."""
    lines = ["| net | " + " | ".join(name for name, _ in columns) + " |", "|---|" + "---|" * len(columns)]
    for net in nets:
        cells = []
        for _, totals in columns:
            cells.append(f"{1e15 * totals[net]:.1f}" if net in totals else "absent")
        lines.append(f"| {net} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Sum the extracted wiring capacitance on each port of a subcircuit.")
    parser.add_argument("netlists", nargs="+", help="NAME=PATH of each extracted netlist")
    parser.add_argument("--cell", default="da_core")
    parser.add_argument("--nets", default="", help="inner nets to add, with commas")
    arguments = parser.parse_args()

    columns = []
    ports = []
    try:
        for entry in arguments.netlists:
            name, _, path = entry.partition("=")
            if not path:
                raise ValueError(f"{entry}: give NAME=PATH")
            print(f"wiring: reading {path}", file=sys.stderr)
            found, totals = wiring(Path(path).read_text(), arguments.cell)
            ports = ports or found
            columns.append((name, totals))
    except (OSError, ValueError) as problem:
        print(f"wiring: error: {problem}", file=sys.stderr)
        return 1
    extra = [net for net in arguments.nets.split(",") if net]
    print(table(columns, ports + extra))
    return 0


if __name__ == "__main__":
    sys.exit(main())
