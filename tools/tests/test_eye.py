# Eye figure tests
import numpy as np
import pytest

import eye
import eye_figures
import prbs

INTERVAL = 1 / eye.BIT_RATE
SPAN = 3 * 127 * INTERVAL
GAIN = 2.5
TAU = 200e-12


def uneven_time(delay=137e-12, seed=5):
    """Return random steps of 1 to 15 ps that also land on every bit boundary.

    The boundaries are kept because the ideal low-pass output has a corner
    there, and interpolating across it would blunt the eye.
    """
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 15e-12, int(SPAN / 7e-12))
    boundaries = delay + INTERVAL * np.arange(3 * 127)
    time = np.unique(np.concatenate([[0.0, SPAN], np.cumsum(steps), boundaries]))
    return time[time <= SPAN]


def boundary_values(levels, tau=TAU):
    """Return the low-pass output at every bit boundary, starting from 0 V."""
    decay = np.exp(-INTERVAL / tau)
    values = [0.0]
    for level in levels:
        values.append(level + (values[-1] - level) * decay)
    return np.array(values)


def lowpass_prbs(time, delay=137e-12, gain=GAIN, tau=TAU):
    """Return the ideal PRBS7 (0.2 V p-p) through gain, a first-order low-pass and a delay."""
    time = np.asarray(time)
    levels = gain * np.where(np.array(prbs.prbs7() * 4) == 1, 0.1, -0.1)
    starts = boundary_values(levels, tau)
    index = np.clip(np.floor((time - delay) / INTERVAL).astype(int), 0, len(levels) - 1)
    since = time - delay - index * INTERVAL
    output = levels[index] + (starts[index] - levels[index]) * np.exp(-since / tau)
    return np.where(time < delay, 0.0, output)


def expected_height(gain=GAIN, tau=TAU):
    # A first-order response is closest to every level at the end of its bit.
    levels = gain * np.where(np.array(prbs.prbs7() * 3) == 1, 0.1, -0.1)
    ends = boundary_values(levels, tau)[1:]
    measured = slice(127, 3 * 127)
    ones = levels[measured] > 0
    return ends[measured][ones].min() - ends[measured][~ones].max()


def write_run(folder, time, vout, vgb, gain=GAIN * np.exp(-0.7j)):
    rows = [" time            v(out)          v(vgb)"]
    rows += [f" {t:.10e} {v: .10e} {g: .10e}" for t, v, g in zip(time, vout, vgb)]
    (folder / "eye.txt").write_text("\n".join(rows) + "\n")
    (folder / "eye_ac.txt").write_text(
        " frequency       gain            gain\n"
        f" 1.0000000000e+09 {gain.real: .10e} {gain.imag: .10e}\n"
    )


# ---- eye height ----

def test_expected_height_is_sensible():
    height = expected_height()
    assert 0.6 * GAIN * 0.2 < height < GAIN * 0.2


def test_low_pass_eye_height():
    time = uneven_time()
    assert eye.eye_height(time, lowpass_prbs(time)) == pytest.approx(expected_height(), rel=0.015)


def test_gain_scales_height_and_ratio(tmp_path):
    time = uneven_time()
    write_run(tmp_path, time, lowpass_prbs(time, gain=1.25), np.full(len(time), 0.9), gain=1.25 + 0j)
    values = eye.figures(tmp_path)
    height = expected_height(gain=1.25)
    assert values["eye_height_mv"] == pytest.approx(height * 1e3, rel=0.015)
    assert values["eye_ratio"] == pytest.approx(height / (1.25 * 0.2), rel=0.015)


def test_inverted_waveform_closes_eye():
    time = uneven_time()
    assert eye.eye_height(time, -lowpass_prbs(time)) < 0

    # the delay must come from the positive peak, not the inverted one
    samples = eye.resample(time, lowpass_prbs(time))
    aligned = eye.find_delay(samples, prbs.prbs7())
    assert abs(aligned - 137e-12 * eye.BIT_RATE * eye.PHASES) < eye.PHASES / 2
    assert abs(eye.find_delay(-samples, prbs.prbs7()) - aligned) > eye.PHASES


def test_inverting_polarity_opens_an_inverted_eye():
    time = uneven_time()
    upright = eye.eye_height(time, lowpass_prbs(time))
    assert eye.eye_height(time, -lowpass_prbs(time), polarity=-1) == pytest.approx(upright, rel=1e-9)
    assert eye.eye_height(time, lowpass_prbs(time), polarity=-1) < 0


def test_delay_search_follows_a_half_interval_shift():
    for delay in (137e-12 + INTERVAL / 2, 4.3e-9):
        time = uneven_time(delay)
        shifted = eye.eye_height(time, lowpass_prbs(time, delay=delay))
        assert shifted == pytest.approx(expected_height(), rel=0.015)


def test_sampling_half_an_interval_off_is_worse():
    time = uneven_time()
    samples = eye.resample(time, lowpass_prbs(time))
    bits = prbs.prbs7()
    heights = eye.eye_by_phase(samples, bits, eye.find_delay(samples, bits))
    best = int(np.argmax(heights))
    assert heights[(best + eye.PHASES // 2) % eye.PHASES] < 0.8 * heights[best]
    assert heights[best] - heights.min() > 0.5 * heights[best]


# ---- trough and wander ----

def test_trough_and_wander_use_the_last_two_periods(tmp_path, capsys):
    time = uneven_time()
    vout = 0.9 + lowpass_prbs(time)
    vgb = np.full(len(time), 0.62)

    # Put larger excursions in the dropped first period than in the window.
    early = np.argmin(abs(time - 30e-9))
    late = np.argmin(abs(time - 150e-9))
    vout[early], vout[late] = 0.1, 0.35
    vgb[early] = 1.2
    vgb[np.argmin(abs(time - 100e-9))] = 0.632
    vgb[late] = 0.615

    write_run(tmp_path, time, vout, vgb)
    assert eye_figures.main(["--dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    values = dict(line.split(" = ") for line in lines)
    assert list(values) == ["eye_height_mv", "eye_ratio", "trough_v", "vgb_wander_mv"]
    assert float(values["trough_v"]) == pytest.approx(0.35)
    assert float(values["vgb_wander_mv"]) == pytest.approx(17.0)


# ---- bad input ----

def test_short_waveform_fails(tmp_path, capsys):
    time = uneven_time()
    keep = time < 2.9 * 127 * INTERVAL
    write_run(tmp_path, time[keep], lowpass_prbs(time[keep]), np.zeros(keep.sum()))
    with pytest.raises(ValueError, match="3 PRBS7 periods"):
        eye.figures(tmp_path)
    assert eye_figures.main(["--dir", str(tmp_path)]) != 0
    assert "eye.txt" in capsys.readouterr().err


def test_missing_and_garbled_inputs_fail(tmp_path, capsys, monkeypatch):
    time = uneven_time()
    write_run(tmp_path, time, lowpass_prbs(time), np.zeros(len(time)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert eye_figures.main([]) == 0
    capsys.readouterr()

    (tmp_path / "eye_ac.txt").unlink()
    assert eye_figures.main([]) != 0
    assert "eye_ac.txt: no such file" in capsys.readouterr().err

    (tmp_path / "eye_ac.txt").write_text("frequency gain gain\n2e9 1 0\n")
    assert eye_figures.main([]) != 0
    assert "one row at 1e+09 Hz" in capsys.readouterr().err

    text = (tmp_path / "eye.txt").read_text().replace("v(vgb)", "v(vg)")
    (tmp_path / "eye.txt").write_text(text)
    assert eye_figures.main([]) != 0
    assert "eye.txt:1: header" in capsys.readouterr().err


def test_no_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert eye_figures.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
