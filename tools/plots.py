#!/usr/bin/env python3
# Datasheet plots from a sign-off run
import argparse
import csv
import io
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.collections import LineCollection
from matplotlib.lines import Line2D
from matplotlib.ticker import FormatStrFormatter, NullFormatter
from PIL import Image

import eye
import sparam
from benchio import fail, read_table
from prbs import prbs7
from touchstone import RANGES, find_corners, read_tables

REPOSITORY = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(REPOSITORY, "signoff", "distamp.limits.toml")

PLOTS = ("sparams", "noise", "eye", "range_step")
SIZE = (8, 5)
DPI = 100
NOISE_HZ = 1e9
NOISE_LIMIT_DB = 6.5
NOISE_BAND_MHZ = (16, 3000)
NOISE_TICKS_MHZ = (16, 30, 100, 300, 1000, 3000)
STYLES = {"high": "-", "low": "--"}
SAMPLE = re.compile(r"tt sample (\d+)$")

# The amplifier inverts, so a one is the low output level.
POLARITY = -1


def corner_order(limits):
    with open(limits, "rb") as handle:
        config = tomllib.load(handle)
    names = [corner.get("name") for corner in config.get("corner", [])]
    if None in names:
        raise ValueError(f"{limits}: a [[corner]] has no name")
    return names


def spec_limits(limits, name):
    with open(limits, "rb") as handle:
        config = tomllib.load(handle)
    for row in config.get("spec", []):
        if row.get("name") == name:
            if "min" not in row or "max" not in row:
                raise ValueError(f"{limits}: spec {name} lacks a min or a max")
            return float(row["min"]), float(row["max"])
    raise ValueError(f"{limits}: no spec named {name}")


def ordered(corners, order):
    known = [corner for corner in order if corner in corners]
    return known + sorted(set(corners) - set(known))


def colours(corners):
    cycle = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    return {corner: cycle[index % len(cycle)] for index, corner in enumerate(corners)}


def read_values(run):
    """Read spec/values.csv and return its path and (line, row, where, value text) tuples."""
    path = os.path.join(run, "spec", "values.csv")
    try:
        handle = open(path, newline="")
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: no such file") from None
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}:1: header is {header}, expected row,where,value,unit,netlist")
        rows = []
        for number, fields in enumerate(reader, 2):
            if len(fields) != 5:
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected 5")
            rows.append((number, fields[0], fields[1], fields[2]))
    return path, rows


def values_of(values, name):
    """Return [(where, value)] of one values.csv row name, failing on blanks."""
    path, rows = values
    found = []
    for number, row, where, text in rows:
        if row != name:
            continue
        try:
            found.append((where, float(text)))
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} at {where} has no number ('{text}')") from None
    if not found:
        raise ValueError(f"{path}: no {name} rows")
    return found


# ---- loading ----

def load_sparams(run, order):
    networks = read_tables(run)
    corners = ordered({corner for corner, _ in networks}, order)
    return corners, {key: network for key, (_, network) in networks.items()}


def read_noise(path):
    header, data = read_table(path, "frequency")
    if header != ["frequency", "nf_db"]:
        raise ValueError(f"{path}:1: header is '{' '.join(header)}', expected 'frequency nf_db'")
    return data[:, 0], data[:, 1]


def load_noise(run, order):
    folder = os.path.join(run, "spec", "noise")
    corners = ordered(find_corners([folder]), order)
    if "tt" not in corners:
        raise FileNotFoundError(f"{folder}/tt: no such folder")
    curves = {corner: read_noise(os.path.join(folder, corner, "noise.txt")) for corner in corners}
    at_reference = {
        corner: sparam.at_frequency(frequency, nf, NOISE_HZ) for corner, (frequency, nf) in curves.items()
    }
    worst = max(at_reference, key=at_reference.get)
    shown = ["tt"] if worst == "tt" else ["tt", worst]
    held = {corner: read_noise(os.path.join(folder, corner, "noise_held.txt")) for corner in shown}
    return {
        "tt": curves["tt"],
        "worst": worst,
        "worst_curve": curves[worst],
        "worst_nf": at_reference[worst],
        "held": held,
    }


def fold_eye(folder):
    """Return 2 UI traces of v(out) centred between the crossings, and the inner eye.

    The inner eye is (time in UI, low, high) at the best sampling phase, where
    tools/eye.py measures the eye height.
    """
    time, vout, _ = eye.read_waveforms(os.path.join(folder, "eye.txt"))
    samples = eye.resample(time, vout)
    bits = prbs7()

    # find the crossing and the best sampling phase
    delay = eye.find_delay(POLARITY * samples, bits)
    opening = eye.eye_by_phase(POLARITY * samples, bits, delay)
    best = int(np.argmax(opening))
    centre = (int(np.argmin(opening)) + eye.PHASES // 2) % eye.PHASES

    # cut one trace per bit, each starting one UI before its eye centre
    count = len(samples) // eye.PHASES
    starts = delay + centre - eye.PHASES + eye.PHASES * np.arange(count)
    offsets = np.arange(2 * eye.PHASES + 1)
    traces = np.take(samples, starts[:, None] + offsets[None, :], mode="wrap")

    # find the inner eye at the best phase within the centre bit
    column = (best - centre) % eye.PHASES
    if column > eye.PHASES // 2:
        column -= eye.PHASES
    column += eye.PHASES
    level = traces[:, column]
    ones = np.tile(np.array(bits) == 1, count // len(bits))
    if POLARITY < 0:
        inner = (level[ones].max(), level[~ones].min())
    else:
        inner = (level[~ones].max(), level[ones].min())
    return traces, (column / eye.PHASES, *inner)


def load_eyes(run, values):
    ratios = {}
    for where, value in values_of(values, "eye_ratio"):
        ratios[where] = value
    if "tt" not in ratios:
        raise ValueError(f"{values[0]}: no eye_ratio row at tt")
    worst = min(ratios, key=ratios.get)
    eyes = {}
    for label, corner in (("tt", "tt"), ("worst", worst)):
        traces, inner = fold_eye(os.path.join(run, "spec", "eye", corner))
        eyes[label] = {"corner": corner, "ratio": ratios[corner], "traces": traces, "inner": inner}
    return eyes


def load_range_step(values, limits):
    samples = []
    for where, value in values_of(values, "range_step_mismatch_db"):
        match = SAMPLE.match(where)
        if not match:
            raise ValueError(f"{values[0]}: range_step_mismatch_db at '{where}', expected 'tt sample N'")
        samples.append((int(match[1]), value))
    samples.sort()
    return {"samples": samples, "limits": spec_limits(limits, "range_step_mismatch_db")}


# ---- drawing ----

def figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def draw_sparams(data):
    corners, networks = data
    palette = colours(corners)
    fig, axes = figure(1, 3, sharex=True)
    panels = (("S21", 1, 0), ("S11", 0, 0), ("S22", 1, 1))
    for axis, (title, row, column) in zip(axes, panels):
        axis.axvspan(sparam.FLAT_BAND[0] / 1e9, sparam.FLAT_BAND[1] / 1e9, color="0.9", zorder=0)
        axis.text(0.55, 0.03, "0.1 to 3 GHz", transform=axis.transAxes, fontsize=8, color="0.4")
        for corner in corners:
            for level in RANGES:
                network = networks[corner, level]
                axis.plot(network.f / 1e9, sparam.db(network.s[:, row, column]),
                          STYLES[level], color=palette[corner], linewidth=1)
        axis.set_xscale("log")
        axis.xaxis.set_major_formatter(FormatStrFormatter("%g"))
        axis.set_xlim(networks[corners[0], "high"].f[0] / 1e9, networks[corners[0], "high"].f[-1] / 1e9)
        axis.set_title(f"{title} (dB)")
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, linewidth=0.3)

    # Clip the reflection panels 5 to 15 dB below their least in-band value,
    # because the notches above the band would squeeze the curves together.
    for axis, (_, row, column) in zip(axes[1:], panels[1:]):
        floor = min(
            sparam.least(sparam.over_band(network.f, sparam.db(network.s[:, row, column]), *sparam.FLAT_BAND))
            for network in networks.values()
        )
        bottom, top = axis.get_ylim()
        axis.set_ylim(max(bottom, 10 * np.floor(floor / 10 - 0.5)), max(top, 0))

    # one legend for every panel
    handles = [Line2D([], [], color=palette[corner], label=corner) for corner in corners]
    handles += [Line2D([], [], color="k", linestyle=STYLES[level], label=f"{level} range") for level in RANGES]
    fig.legend(handles=handles, loc="lower center", ncol=len(handles), fontsize=8, frameon=False)
    fig.suptitle("distamp S-parameters, port 1 at 50 ohm, port 2 at 100 ohm", fontsize=11)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    return fig


def draw_noise(data):
    fig, axis = figure()
    worst = data["worst"]
    highest = f"highest NF at 1 GHz, {data['worst_nf']:.2f} dB"
    if worst == "tt":
        shown = [("tt", data["tt"], "k", f"tt (also the {highest})")]
    else:
        shown = [("tt", data["tt"], "k", "tt"), (worst, data["worst_curve"], "tab:red", f"{worst} ({highest})")]

    # each corner beside its held copy
    for corner, (frequency, nf), colour, label in shown:
        axis.plot(frequency / 1e6, nf, color=colour, label=label)
        frequency, nf = data["held"][corner]
        axis.plot(frequency / 1e6, nf, "--", color=colour, label=f"{corner}, vgb and vcas held on 1 uF")

    # limit label at the left, where every curve is well above it
    axis.axhline(NOISE_LIMIT_DB, color="0.3", linestyle=":", linewidth=1.2)
    axis.text(NOISE_BAND_MHZ[0] * 1.05, NOISE_LIMIT_DB + 0.1, f"limit at 1 GHz, {NOISE_LIMIT_DB:g} dB",
              color="0.3", ha="left", va="bottom", fontsize=8)
    axis.set_xscale("log")
    axis.set_xlim(*NOISE_BAND_MHZ)
    axis.set_xticks(NOISE_TICKS_MHZ)
    axis.xaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.xaxis.set_minor_formatter(NullFormatter())
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_title("distamp noise figure, high range, 50 ohm source at 290 K")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=9)
    fig.tight_layout()
    return fig


def draw_eye(data):
    fig, axis = figure()
    interval = 1e12 / eye.BIT_RATE
    traces = data["traces"]
    time = np.arange(traces.shape[1]) * interval / eye.PHASES
    lines = np.stack([np.broadcast_to(time, traces.shape), traces], axis=-1)
    axis.add_collection(LineCollection(lines, colors="tab:blue", linewidths=0.5, alpha=0.25))
    axis.set_xlim(0, 2 * interval)
    span = traces.max() - traces.min()
    axis.set_ylim(traces.min() - 0.05 * span, traces.max() + 0.05 * span)

    # mark the inner eye at the best sampling phase
    phase, low, high = data["inner"]
    axis.annotate("", xy=(phase * interval, low), xytext=(phase * interval, high),
                  arrowprops={"arrowstyle": "<->", "color": "tab:red"})
    axis.text(phase * interval - 0.03 * interval, (low + high) / 2, f"inner eye\n{(high - low) * 1e3:.0f} mV",
              color="tab:red", ha="right", va="center")

    axis.set_xlabel("time (ps)")
    axis.set_ylabel("v(out) (V)")
    axis.set_title(f"Eye at {data['corner']}, 2 Gb/s PRBS7, eye ratio {data['ratio']:.3f}")
    axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    return fig


def draw_range_step(data):
    fig, axis = figure()
    runs = [run for run, _ in data["samples"]]
    steps = [step for _, step in data["samples"]]
    low, high = data["limits"]
    axis.axhspan(low, high, color="tab:green", alpha=0.08, zorder=0)
    for limit, name in ((low, "least"), (high, "greatest")):
        axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
        axis.text(runs[-1] + 1.8, limit + 0.05, f"{name} {limit:g} dB", color="tab:red",
                  ha="right", va="bottom", fontsize=9)
    axis.plot(runs, steps, "o", color="k")
    axis.set_xlim(0, runs[-1] + 2)
    axis.set_ylim(low - 1, high + 1)
    axis.set_xticks(runs)
    axis.set_xlabel("mismatch run")
    axis.set_ylabel("S21 high minus S21 low at 1 GHz (dB)")
    axis.set_title(f"Range step over {len(runs)} mismatch runs at tt, "
                   f"{min(steps):.2f} to {max(steps):.2f} dB")
    axis.grid(True, axis="y", linewidth=0.3)
    fig.tight_layout()
    return fig


def save(fig, path, prefix="plots"):
    # Store 256 colours, because antialiased RGBA curves at every corner run
    # past 100 kB and the palette image looks the same.
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    plt.close(fig)
    image = Image.open(buffer).convert("RGB")
    image.quantize(256, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE).save(path, optimize=True)
    width, height = image.size
    print(f"{prefix}: wrote {path} ({width} x {height} px, {os.path.getsize(path) / 1024:.0f} kB)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots of a sign-off run.")
    parser.add_argument("--run", required=True, help="sign-off run folder, e.g. build/signoff/distamp")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--limits", default=LIMITS, help="limits file for the corner order and range-step limits")
    parser.add_argument("--plots", default=",".join(PLOTS),
                        help="comma-separated subset of %(default)s")
    arguments = parser.parse_args(argv)
    chosen = [name.strip() for name in arguments.plots.split(",") if name.strip()]
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown or not chosen:
        parser.error(f"unknown plot {', '.join(unknown) or '(none given)'}; choose from {', '.join(PLOTS)}")

    # read every input before drawing anything
    try:
        if not os.path.isdir(arguments.run):
            raise FileNotFoundError(f"{arguments.run}: no such run folder")
        order = corner_order(arguments.limits)
        jobs = []
        if "sparams" in chosen:
            jobs.append(("sparams.png", draw_sparams, load_sparams(arguments.run, order)))
        if "noise" in chosen:
            jobs.append(("noise.png", draw_noise, load_noise(arguments.run, order)))
        if "eye" in chosen or "range_step" in chosen:
            values = read_values(arguments.run)
        if "eye" in chosen:
            eyes = load_eyes(arguments.run, values)
            jobs.append(("eye_tt.png", draw_eye, eyes["tt"]))
            jobs.append(("eye_worst.png", draw_eye, eyes["worst"]))
        if "range_step" in chosen:
            jobs.append(("range_step.png", draw_range_step, load_range_step(values, arguments.limits)))
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        return fail("plots", error)

    # draw and save
    try:
        os.makedirs(arguments.out, exist_ok=True)
        for name, draw, data in jobs:
            save(draw(data), os.path.join(arguments.out, name))
    except (OSError, ValueError) as error:
        return fail("plots", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
