#!/usr/bin/env python3
# Model eye at every corner
import argparse
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.collections import LineCollection

import eye
import modelsim
import plots
from prbs import PERIOD, prbs7

ROOT = modelsim.ROOT
LIMITS = ROOT / "signoff" / "distamp.limits.toml"
WATCHED = ("model", "tools", "benches")

BITS = 10000
PHASES = 50
SEED = 1
GAIN_AMPLITUDE = 1e-3
NOISE_NAME = "high_noise_v_rthz"
WORKERS = 2
SIZE = (8, 5)
DPI = 100

# The amplifier inverts, so a one is the low output level.
POLARITY = -1

COUNT = re.compile(r"^(bits|samples) = (\d+)$", re.M)
RUNS = (("clean", False), ("noisy", True))


def report(message):
    print(f"model_eye: {message}", flush=True)


# ---- model runs ----

def run_eye(vvp, params, dump, noise, bits=BITS, phases=PHASES, seed=SEED):
    """Run tb_eye once and return the out samples, phases per bit."""
    vvp = Path(vvp).resolve()
    dump = Path(dump).resolve()
    dump.parent.mkdir(parents=True, exist_ok=True)
    arguments = [
        f"+distamp_params={Path(params).resolve()}",
        f"+distamp_seed={int(seed)}",
        f"+distamp_noise={int(bool(noise))}",
        f"+bits={int(bits)}",
        f"+phases={int(phases)}",
        f"+dump={dump}",
    ]
    output = modelsim.run_vvp(vvp, arguments, vvp.parent)

    # check the counts against the dump
    printed = dict(COUNT.findall(output))
    expected = {"bits": bits, "samples": bits * phases}
    for name, value in expected.items():
        if name not in printed:
            raise RuntimeError(f"vvp printed no '{name} =' line:\n{output}")
        if int(printed[name]) != value:
            raise RuntimeError(f"vvp printed '{name} = {printed[name]}', expected {value}")
    times, values = modelsim.read_dump(dump)
    if len(values) != bits * phases:
        raise RuntimeError(f"{dump}: {len(values)} samples, expected {bits * phases}")
    grid = np.arange(len(times)) / (eye.BIT_RATE * phases)
    if not np.allclose(times, grid, rtol=0, atol=0.25 / (eye.BIT_RATE * phases)):
        raise RuntimeError(f"{dump}: sample times are off the {1e12 / (eye.BIT_RATE * phases):g} ps grid")
    if not np.all(np.isfinite(values)):
        raise RuntimeError(f"{dump}: non-finite output sample")
    return values


# ---- eye measurement ----

def pattern_ones(bit_index):
    return np.array(prbs7())[np.asarray(bit_index) % PERIOD] == 1


def find_delay(samples, phases):
    """Return the delay, in samples, that best lines the record after its first period up with the bits.

    The record need not hold whole periods. It is folded onto one period
    before the circular correlation, which keeps the correlation exact.
    """
    length = PERIOD * phases
    if len(samples) < 2 * length:
        raise ValueError(f"{len(samples)} samples, need at least two PRBS7 periods ({2 * length})")
    window = samples[length:] - samples[length:].mean()
    folded = np.bincount(np.arange(len(window)) % length, weights=window, minlength=length)
    pattern = np.where(pattern_ones(np.arange(length) // phases), 1.0, -1.0)
    correlation = np.fft.irfft(np.fft.rfft(folded) * np.conj(np.fft.rfft(pattern)), length)
    return int(np.argmax(correlation))


def eye_by_phase(samples, phases, delay):
    """Return the lowest one and the highest zero at each phase, over the record after its first period."""
    start = PERIOD * phases
    position = np.arange(start, len(samples)) - delay
    phase = position % phases
    ones = pattern_ones(position // phases)
    values = samples[start:]
    lowest_one = np.full(phases, np.inf)
    highest_zero = np.full(phases, -np.inf)
    np.minimum.at(lowest_one, phase[ones], values[ones])
    np.maximum.at(highest_zero, phase[~ones], values[~ones])
    return lowest_one, highest_zero


def measure(out, phases, polarity=POLARITY):
    """Return the inner eye height, trough, delay and best phase of an out record."""
    out = np.asarray(out, dtype=float)
    samples = polarity * out
    delay = find_delay(samples, phases)
    lowest_one, highest_zero = eye_by_phase(samples, phases, delay)
    opening = lowest_one - highest_zero
    best = int(np.argmax(opening))
    return {
        "height": float(opening[best]),
        "trough": float(np.min(out[PERIOD * phases:])),
        "delay": delay,
        "best": best,
        "opening": opening,
        "inner": inner_levels(lowest_one[best], highest_zero[best], polarity),
    }


def inner_levels(lowest_one, highest_zero, polarity):
    """Return the out levels below and above the inner eye."""
    one, zero = float(polarity * lowest_one), float(polarity * highest_zero)
    return (one, zero) if polarity < 0 else (zero, one)


# ---- corner runs ----

def read_noise_density(path):
    """Return the high range's input-referred noise density from a parameter file."""
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if fields and fields[0] == NOISE_NAME:
                try:
                    return float(fields[1])
                except (IndexError, ValueError):
                    raise ValueError(f"{path}:{number}: cannot read {NOISE_NAME}") from None
    raise ValueError(f"{path}: no {NOISE_NAME} line")


def run_corner(corner, params, noise_density, gain_vvp, eye_vvp, work, bits, pool):
    report(f"{corner}: gain at {eye.AC_HZ:g} Hz")
    figures = modelsim.run_gain(gain_vvp, params, 1, eye.AC_HZ, GAIN_AMPLITUDE, noise=False)
    gain = figures["gain"]
    if not gain > 0:
        raise RuntimeError(f"{corner}: model gain at {eye.AC_HZ:g} Hz is {gain}")
    report(f"{corner}: gain {gain:.4f}, running {bits} bits without and with noise")

    # run both eyes side by side
    jobs = {
        name: pool.submit(run_eye, eye_vvp, params, work / corner / f"{name}.txt", noise, bits)
        for name, noise in RUNS
    }
    result = {"corner": corner, "gain": gain, "noise_v_rthz": noise_density}
    for name, _ in RUNS:
        out = jobs[name].result()
        figures = measure(out, PHASES)
        figures["ratio"] = figures["height"] / (gain * eye.INCIDENT_VPP)
        result[name] = figures
        if name == "noisy":
            result["out"] = out
        report(f"{corner}: {name}, inner eye {figures['height'] * 1e3:.1f} mV, ratio {figures['ratio']:.3f}, "
               f"trough {figures['trough']:.3f} V")
    return result


# ---- record ----

def eye_limit(path=LIMITS):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    for row in config.get("spec", []):
        if row.get("name") == "eye_ratio":
            if "min" not in row:
                raise ValueError(f"{path}: spec eye_ratio has no min")
            return float(row["min"])
    raise ValueError(f"{path}: no spec named eye_ratio")


def commit():
    def git(*arguments):
        try:
            result = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
        except FileNotFoundError:
            raise RuntimeError("git: not found on PATH") from None
        if result.returncode != 0:
            raise RuntimeError(f"git {' '.join(arguments)} failed:\n{result.stderr}")
        return result.stdout

    head = git("rev-parse", "--short", "HEAD").strip()
    changed = [folder for folder in WATCHED if git("status", "--porcelain", "--", folder).strip()]
    if changed:
        return f"{head} with uncommitted changes in {', '.join(f'{folder}/' for folder in changed)}"
    return head


def duration(seconds):
    minutes, seconds = divmod(round(seconds), 60)
    return f"{minutes} min {seconds} s" if minutes else f"{seconds} s"


def verdict(ratio, limit):
    return "met" if ratio >= limit else "missed"


def record_text(results, worst, limit, context):
    lines = [
        "Generated by `tools/model_eye.py`. Do not edit this file by hand, run the tool again instead.",
        "",
        "# Model eye record",
        "",
        f"This record holds the eye of the real-number model (`model/distamp.sv`) over {context['bits']:,} bits "
        "at every corner, each corner with the parameters of its own block simulations.",
        "",
        f"It was made with `{context['command']}` at commit {context['commit']}, "
        f"started at {context['started']} and took {context['run_time']}.",
        "",
        "## Stimulus and measurement",
        "",
        f"The model is driven in the high range, with en high, by a {eye.BIT_RATE / 1e9:g} Gb/s PRBS7 pattern "
        f"of {eye.INCIDENT_VPP * 1e3:.0f} mV peak to peak incident on its input, with 60 ps 10-90 % edges.",
        "",
        f"The output is sampled {PHASES} times per bit. The bits are lined up with the output by correlation, "
        f"and the inner eye height is the vertical opening at the best sampling phase over every bit after the "
        f"first {PERIOD}. The eye ratio is that height over the model's gain at {eye.AC_HZ / 1e9:g} GHz times "
        f"{eye.INCIDENT_VPP:g} V, and the specification requires at least {limit:g}. The trough is the lowest "
        "output over the same bits. Each corner is run twice, without noise and with the model's input-referred "
        f"noise samples (seed {SEED}).",
        "",
        "## Results",
        "",
    ]

    # add one table per corner
    for result in results:
        corner = result["corner"]
        clean, noisy = result["clean"], result["noisy"]
        closing = (clean["height"] - noisy["height"]) * 1e3
        lines += [
            f"### {corner}",
            "",
            f"The gain at {eye.AC_HZ / 1e9:g} GHz, from the incident wave to the output voltage, is "
            f"{result['gain']:.3f} (S21 {20 * np.log10(result['gain'] / np.sqrt(2)):.2f} dB), and the "
            f"input-referred noise density is {result['noise_v_rthz'] * 1e9:.3f} nV/sqrt(Hz).",
            "",
            f"| Run | Eye ratio | Inner height (mV) | Trough (V) | Limit ({limit:g}) |",
            "|---|---|---|---|---|",
        ]
        for name, label in (("clean", "Without noise"), ("noisy", f"With noise, seed {SEED}")):
            figures = result[name]
            lines.append(f"| {label} | {figures['ratio']:.3f} | {figures['height'] * 1e3:.1f} | "
                         f"{figures['trough']:.3f} | {verdict(figures['ratio'], limit)} |")
        lines += ["", f"The noise closes the eye by {closing:.1f} mV.", ""]

    # add the verdict and the plots
    misses = [f"{result['corner']} ({label})" for result in results
              for name, label in (("clean", "without noise"), ("noisy", "with noise"))
              if result[name]["ratio"] < limit]
    lines += ["## Verdict", ""]
    if misses:
        lines.append(f"The eye limit of {limit:g} is missed at {', '.join(misses)}.")
    else:
        lines.append(f"The eye limit of {limit:g} is met at every corner, without and with noise.")
    lines += [
        f"The worst corner is {worst['corner']}, which has the lowest eye ratio with noise "
        f"({worst['noisy']['ratio']:.3f}).",
        "",
    ]
    for corner, path in context["plots"]:
        lines += [f"![Model eye at {corner}]({path})", ""]
    return "\n".join(lines)


# ---- plot ----

def fold(out, figures, phases):
    """Return 2 UI traces centred between the crossings and the best phase's column in them."""
    delay, best, opening = figures["delay"], figures["best"], figures["opening"]
    centre = (int(np.argmin(opening)) + phases // 2) % phases

    # cut one trace per whole bit after the first period
    first = delay + centre - phases
    starts = first + phases * np.arange(len(out) // phases + 1)
    starts = starts[(starts >= PERIOD * phases) & (starts + 2 * phases < len(out))]
    traces = out[starts[:, None] + np.arange(2 * phases + 1)[None, :]]

    column = (best - centre) % phases
    if column > phases // 2:
        column -= phases
    return traces, column + phases


def draw(result, limit):
    figures = result["noisy"]
    traces, column = fold(result["out"], figures, PHASES)
    interval = 1e12 / eye.BIT_RATE
    time_ps = np.arange(traces.shape[1]) * interval / PHASES

    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    lines = np.stack([np.broadcast_to(time_ps, traces.shape), traces], axis=-1)
    axis.add_collection(LineCollection(lines, colors="tab:blue", linewidths=0.4, alpha=0.05))
    axis.set_xlim(0, 2 * interval)
    span = traces.max() - traces.min()
    axis.set_ylim(traces.min() - 0.05 * span, traces.max() + 0.05 * span)

    # mark the inner eye at the best phase
    low, high = figures["inner"]
    at = time_ps[column]
    axis.annotate("", xy=(at, low), xytext=(at, high), arrowprops={"arrowstyle": "<->", "color": "tab:red"})
    axis.text(at - 0.03 * interval, (low + high) / 2, f"inner eye\n{(high - low) * 1e3:.0f} mV",
              color="tab:red", ha="right", va="center")

    axis.set_xlabel("time (ps)")
    axis.set_ylabel("out (V)")
    axis.set_title(f"Model eye at {result['corner']} with noise, {len(traces):,} bits, "
                   f"ratio {figures['ratio']:.3f} (limit {limit:g})")
    axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    return fig


# ---- main ----

def parameter_files(pattern, corners):
    if "{corner}" not in pattern:
        raise ValueError(f"--params '{pattern}' has no {{corner}} placeholder")
    paths = {corner: Path(pattern.replace("{corner}", corner)) for corner in corners}
    missing = [f"{corner}: {path}" for corner, path in paths.items() if not path.is_file()]
    if missing:
        raise FileNotFoundError("no parameter file for " + ", ".join(missing))
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the model's long PRBS7 eye at each corner and record it.")
    parser.add_argument("--corners", nargs="+", required=True, help="corner names, tt first by custom")
    parser.add_argument("--params", required=True, help="parameter file path with a {corner} placeholder")
    parser.add_argument("--out", required=True, help="Markdown record to write")
    parser.add_argument("--plots", required=True, help="folder for the eye PNG files")
    parser.add_argument("--work", default=str(ROOT / "build" / "model-eye"),
                        help="folder for the compiled testbenches and dumps (default %(default)s)")
    parser.add_argument("--bits", type=int, default=BITS, help="bits per run (default %(default)s)")
    parser.add_argument("--blocks-seconds", type=float,
                        help="time the block simulations took, added to the recorded run time")
    arguments = parser.parse_args(argv)
    if arguments.bits < 2 * PERIOD:
        parser.error(f"--bits must be at least {2 * PERIOD}")
    if len(set(arguments.corners)) != len(arguments.corners):
        parser.error("a corner is named twice")

    started = time.monotonic()
    start_stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        # check every input before the long runs
        paths = parameter_files(arguments.params, arguments.corners)
        densities = {corner: read_noise_density(path) for corner, path in paths.items()}
        limit = eye_limit()
        revision = commit()

        work = Path(arguments.work).resolve()
        gain_vvp = modelsim.build(work)
        eye_vvp = modelsim.build(work, "tb_eye")
        results = []
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            for corner in arguments.corners:
                results.append(run_corner(corner, paths[corner], densities[corner], gain_vvp, eye_vvp, work,
                                          arguments.bits, pool))
        worst = min(results, key=lambda result: result["noisy"]["ratio"])

        # draw tt, if run, and the worst corner
        pictures = Path(arguments.plots)
        pictures.mkdir(parents=True, exist_ok=True)
        out = Path(arguments.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        drawn = []
        for result in results:
            if result["corner"] in ("tt", worst["corner"]):
                path = pictures / f"model-eye-{result['corner']}.png"
                plots.save(draw(result, limit), path, prefix="model_eye")
                drawn.append((result["corner"], os.path.relpath(path, out.parent)))

        # write the record
        seconds = time.monotonic() - started
        run_time = f"{duration(seconds)} of model runs"
        if arguments.blocks_seconds is not None:
            run_time += f" after {duration(arguments.blocks_seconds)} of block simulations"
        context = {
            "bits": arguments.bits,
            "command": shlex.join(["python3", "tools/model_eye.py", *(sys.argv[1:] if argv is None else argv)]),
            "commit": revision,
            "started": start_stamp,
            "run_time": run_time,
            "plots": drawn,
        }
        out.write_text(record_text(results, worst, limit, context) + "\n")
    except (OSError, ValueError, RuntimeError, tomllib.TOMLDecodeError) as error:
        print(f"model_eye: error: {error}", file=sys.stderr)
        return 1

    report(f"wrote {out} in {duration(seconds)}, worst corner {worst['corner']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
