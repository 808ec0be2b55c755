# Icarus runs of the distamp model
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "distamp.sv"
FIGURES = ("gain", "phase_deg", "out_mean", "out_min", "out_max")

# Icarus 13 makes vvp exit with status 1 after $fatal(1, ...) and prints a line
# starting with "FATAL:". Both are checked, because a $fatal with another finish
# number or a runtime "VVP ERROR" would otherwise be easy to miss.
PROBLEM = re.compile(r"^\s*(FATAL|ERROR|VVP ERROR)\b|\berror:", re.I | re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def report(message):
    print(f"modelsim: {message}", file=sys.stderr, flush=True)


def build(folder, testbench="tb_gain"):
    """Compile the model and a testbench of model/ into folder/TESTBENCH.vvp and return its path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / f"{testbench}.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp), str(MODEL), str(ROOT / "model" / f"{testbench}.sv")]
    report(f"compiling {vvp}")
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise RuntimeError("iverilog: not found on PATH") from None
    if result.returncode != 0 or not vvp.is_file():
        raise RuntimeError(f"iverilog failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return vvp


def run_vvp(vvp, arguments, folder):
    """Run a compiled testbench with plusargs and return what it printed."""
    try:
        result = subprocess.run(["vvp", "-n", str(Path(vvp).resolve()), *arguments],
                                cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise RuntimeError("vvp: not found on PATH") from None
    output = result.stdout + result.stderr

    # check the run
    if result.returncode != 0:
        raise RuntimeError(f"vvp exited with {result.returncode}:\n{output}")
    if PROBLEM.search(output):
        raise RuntimeError(f"vvp reported a problem:\n{output}")
    return output


def run_gain(vvp, params, range_level, frequency, amplitude, seed=1, noise=False,
             en=1, dump=None, settle=10, cycles=20, folder=None):
    """Run tb_gain once and return its printed figures as floats.

    folder is the working folder of the run and defaults to the one that holds vvp.
    """
    vvp = Path(vvp).resolve()
    folder = Path(folder).resolve() if folder else vvp.parent
    arguments = [
        f"+distamp_params={Path(params).resolve()}",
        f"+distamp_seed={int(seed)}",
        f"+distamp_noise={int(bool(noise))}",
        f"+range={int(range_level)}",
        f"+freq={float(frequency)!r}",
        f"+amplitude={float(amplitude)!r}",
        f"+en={int(en)}",
        f"+settle={int(settle)}",
        f"+cycles={int(cycles)}",
    ]
    if dump is not None:
        arguments.append(f"+dump={Path(dump).resolve()}")

    report(f"range {range_level}, {frequency:g} Hz, {amplitude:g} V, {Path(params).name}")
    output = run_vvp(vvp, arguments, folder)

    # collect the figures
    printed = {name: value for name, value in FIGURE.findall(output)}
    figures = {}
    for name in FIGURES:
        if name not in printed:
            raise RuntimeError(f"vvp printed no '{name} =' line:\n{output}")
        try:
            figures[name] = float(printed[name])
        except ValueError:
            raise RuntimeError(f"vvp printed '{name} = {printed[name]}', not a number") from None
    return figures


def read_dump(path):
    """Return the time and out columns of a tb_gain dump."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"{path}: cannot read the dump: {error}") from None
    if data.shape[1] != 2 or len(data) == 0:
        raise RuntimeError(f"{path}: expected two columns, time and out")
    return data[:, 0], data[:, 1]
