# PRBS7 eye figures
import os

import numpy as np

from benchio import read_table
from prbs import PERIOD, prbs7

BIT_RATE = 2e9
PERIODS = 3
INCIDENT_VPP = 0.2
AC_HZ = 1e9
PHASES = 64


def read_waveforms(path):
    """Read eye.txt and return time, v(out) and v(vgb)."""
    header, data = read_table(path, "time", strict=False)
    if header != ["time", "v(out)", "v(vgb)"]:
        raise ValueError(f"{path}:1: header is '{' '.join(header)}', expected 'time v(out) v(vgb)'")

    # Drop a sample that repeats the previous time, because the printed
    # digits can merge two very short solver steps.
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]

    span = PERIODS * PERIOD / BIT_RATE
    if data[0, 0] > 0 or data[-1, 0] < span * (1 - 1e-6):
        raise ValueError(
            f"{path}: waveform spans {data[0, 0]:g} to {data[-1, 0]:g} s, "
            f"needs 0 to {span:g} s ({PERIODS} PRBS7 periods)"
        )
    return data[:, 0], data[:, 1], data[:, 2]


def read_gain(path):
    """Read eye_ac.txt and return the complex gain at 1 GHz."""
    header, data = read_table(path, "frequency")
    if header != ["frequency", "gain", "gain"]:
        raise ValueError(f"{path}:1: header is '{' '.join(header)}', expected 'frequency gain gain'")
    if len(data) != 1 or abs(data[0, 0] - AC_HZ) > 1e-6 * AC_HZ:
        raise ValueError(f"{path}: expected one row at {AC_HZ:g} Hz")
    gain = complex(data[0, 1], data[0, 2])
    if gain == 0:
        raise ValueError(f"{path}:2: gain is zero")
    return gain


def measured_window():
    period = PERIOD / BIT_RATE
    return period, PERIODS * period


def resample(time, values):
    """Sample the measured window at PHASES points per bit."""
    start, _ = measured_window()
    count = (PERIODS - 1) * PERIOD * PHASES
    grid = start + np.arange(count) / (BIT_RATE * PHASES)
    return np.interp(grid, time, values)


def find_delay(samples, bits):
    """Return the delay, in samples, that best lines the output up with the bits."""
    pattern = np.repeat(np.where(np.array(bits) == 1, 1.0, -1.0), PHASES)
    pattern = np.tile(pattern, len(samples) // len(pattern))

    # Correlate circularly, which is exact because the window holds whole periods.
    centred = samples - samples.mean()
    correlation = np.fft.irfft(np.fft.rfft(centred) * np.conj(np.fft.rfft(pattern)), len(centred))
    return int(np.argmax(correlation[:PERIOD * PHASES]))


def eye_by_phase(samples, bits, delay):
    """Return the vertical eye opening at each of PHASES phases after the delay."""
    shifted = np.roll(samples, -delay).reshape(-1, PHASES)
    ones = np.tile(np.array(bits) == 1, len(shifted) // len(bits))
    return shifted[ones].min(axis=0) - shifted[~ones].max(axis=0)


def eye_height(time, vout, polarity=1):
    """Return the inner eye height in volts at the best sampling phase.

    polarity is -1 for an inverting amplifier, whose output low stands for a one.
    """
    samples = polarity * resample(time, vout)
    bits = prbs7()
    delay = find_delay(samples, bits)
    return float(eye_by_phase(samples, bits, delay).max())


def window_values(time, values):
    start, stop = measured_window()
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise ValueError("no samples in the measured window")
    return values[inside]


def figures(folder, polarity=1):
    time, vout, vgb = read_waveforms(os.path.join(folder, "eye.txt"))
    gain = read_gain(os.path.join(folder, "eye_ac.txt"))
    height = eye_height(time, vout, polarity)
    wander = window_values(time, vgb)
    return {
        "eye_height_mv": height * 1e3,
        "eye_ratio": height / (abs(gain) * INCIDENT_VPP),
        "trough_v": float(window_values(time, vout).min()),
        "vgb_wander_mv": float(wander.max() - wander.min()) * 1e3,
    }
