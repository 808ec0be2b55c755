# Real-number model tests
import math
import re

import numpy as np
import pytest

import modelsim

STEP = 1e-12
AMPLITUDE = 1e-3
HIGH_GAIN = 2 * 0.1 * 50 / (50 + 50) * 50
LOW_GAIN = 2 * 0.04 * (40 + 20) / (50 + 60) / (1 / 100 + 1 / 100 + 5e-3)


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return modelsim.build(tmp_path_factory.mktemp("model"))


@pytest.fixture
def plain(cases):
    return cases / "model_plain.params"


def variant(plain, folder, changes=None, drop=(), extra=()):
    """Write a copy of the plain case with some values changed, lines dropped or added."""
    changes = changes or {}
    lines = []
    for line in plain.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in drop:
            continue
        if fields and fields[0] in changes:
            line = f"{fields[0]} {changes[fields[0]]}"
        lines.append(line)
    path = folder / "variant.params"
    path.write_text("\n".join([*lines, *extra]) + "\n")
    return path


def phase_from(phase, reference):
    """Return phase - reference folded into (-180, 180]."""
    difference = (phase - reference) % 360.0
    return difference - 360.0 if difference > 180.0 else difference


# ---- gain ----

def test_plain_high_range_gain(vvp, plain):
    figures = modelsim.run_gain(vvp, plain, 1, 1e9, AMPLITUDE)
    assert figures["gain"] == pytest.approx(HIGH_GAIN, rel=1e-3)
    assert abs(phase_from(figures["phase_deg"], 180.0)) < 0.01
    assert -180.0 < figures["phase_deg"] <= 180.0
    assert figures["out_mean"] == pytest.approx(1.2, abs=1e-6)


def test_plain_low_range_gain(vvp, plain):
    figures = modelsim.run_gain(vvp, plain, 0, 1e9, AMPLITUDE)
    assert figures["gain"] == pytest.approx(LOW_GAIN, rel=1e-3)
    assert abs(phase_from(figures["phase_deg"], 180.0)) < 0.01
    assert figures["out_mean"] == pytest.approx(1.35, abs=1e-6)


def test_gain_at_uneven_steps_per_cycle(vvp, plain):
    figures = modelsim.run_gain(vvp, plain, 1, 0.7e9, AMPLITUDE)
    assert figures["gain"] == pytest.approx(HIGH_GAIN, rel=1e-3)
    assert abs(phase_from(figures["phase_deg"], 180.0)) < 0.01


def test_line_loss_halves_gain(vvp, plain, tmp_path):
    params = variant(plain, tmp_path, {"line_loss_db": "6.0206"})
    figures = modelsim.run_gain(vvp, params, 1, 1e9, AMPLITUDE)
    assert figures["gain"] == pytest.approx(HIGH_GAIN / 2, rel=1e-3)


def test_standing_waves_take_either_sign(vvp, plain, tmp_path):
    for value, factor in (("6.0206", 2.0), ("-6.0206", 0.5)):
        params = variant(plain, tmp_path, {"high_lines_db": value})
        figures = modelsim.run_gain(vvp, params, 1, 1e9, AMPLITUDE)
        assert figures["gain"] == pytest.approx(HIGH_GAIN * factor, rel=1e-3)


# ---- poles ----

@pytest.mark.parametrize("pole", ["high_pole1_hz", "high_pole2_hz"])
def test_pole_gives_3db_and_45_degrees(vvp, plain, tmp_path, pole):
    reference = modelsim.run_gain(vvp, plain, 1, 1e9, AMPLITUDE)
    params = variant(plain, tmp_path, {pole: "1e9"})
    figures = modelsim.run_gain(vvp, params, 1, 1e9, AMPLITUDE)
    assert figures["gain"] / reference["gain"] == pytest.approx(1 / math.sqrt(2), rel=2e-3)
    assert phase_from(figures["phase_deg"], 180.0) == pytest.approx(-45.0, abs=0.5)


# ---- power-down ----

def test_disabled_output_stays_at_vdd(vvp, plain):
    figures = modelsim.run_gain(vvp, plain, 1, 1e9, 0.1, en=0)
    assert figures["out_min"] == pytest.approx(1.8, abs=1e-9)
    assert figures["out_max"] == pytest.approx(1.8, abs=1e-9)


# ---- noise ----

def test_noise_repeats_for_a_seed(vvp, plain, tmp_path):
    samples = {}
    for name, seed in (("first", 1), ("again", 1), ("other", 2)):
        dump = tmp_path / f"{name}.dump"
        modelsim.run_gain(vvp, plain, 1, 1e9, 0.0, seed=seed, noise=True, dump=dump)
        samples[name] = modelsim.read_dump(dump)[1]

    assert len(samples["first"]) == 20000
    assert np.array_equal(samples["first"], samples["again"])
    assert not np.array_equal(samples["first"], samples["other"])

    expected = HIGH_GAIN * 1e-9 * math.sqrt(1 / (2 * STEP))
    for name in ("first", "other"):
        assert np.std(samples[name]) == pytest.approx(expected, rel=0.05)


# ---- soft limit ----

@pytest.mark.parametrize("range_level, lowest, highest", [(1, 0.5, 1.8), (0, 0.6, 1.8)])
def test_soft_limit_holds_levels(vvp, plain, range_level, lowest, highest):
    figures = modelsim.run_gain(vvp, plain, range_level, 1e9, 10.0)
    assert lowest - 1e-12 <= figures["out_min"] <= lowest * 1.01
    assert highest * 0.99 <= figures["out_max"] <= highest + 1e-12


# ---- parameter file errors ----

def test_missing_plusarg_stops(vvp):
    with pytest.raises(RuntimeError, match="no parameter file"):
        modelsim.run_vvp(vvp, ["+range=1", "+freq=1e9", "+amplitude=1e-3"], vvp.parent)


def test_missing_file_stops(vvp, tmp_path):
    with pytest.raises(RuntimeError, match=r"absent\.params: cannot open"):
        modelsim.run_gain(vvp, tmp_path / "absent.params", 1, 1e9, AMPLITUDE)


def test_garbled_line_stops_with_status_1(vvp, cases):
    with pytest.raises(RuntimeError, match=r"(?s)exited with 1\b.*model_garbled\.params:8: cannot parse"):
        modelsim.run_gain(vvp, cases / "model_garbled.params", 1, 1e9, AMPLITUDE)


@pytest.mark.parametrize("changes, drop, extra, message", [
    ({}, (), ["high_gain_s 0.1"], r"variant\.params:\d+: unknown parameter high_gain_s"),
    ({}, ("low_pole2_hz",), [], r"variant\.params: parameter low_pole2_hz missing"),
    ({}, (), ["rgt_ohm 55"], r"variant\.params:\d+: parameter rgt_ohm given twice"),
    ({"high_gm_s": "1e400"}, (), [], r"parameter high_gm_s is not finite"),
    ({"high_gm_s": "nan"}, (), [], r"variant\.params:\d+: cannot parse as 'name value': high_gm_s nan"),
    ({"low_gm_s": "0"}, (), [], r"parameter low_gm_s = 0 is out of range"),
    ({"line_loss_db": "-0.5"}, (), [], r"parameter line_loss_db = -0.5 is out of range"),
    ({"low_out_dc_v": "1.9"}, (), [], r"low_out_min_v < low_out_dc_v < low_out_max_v does not hold"),
])
def test_bad_file_stops(vvp, plain, tmp_path, changes, drop, extra, message):
    params = variant(plain, tmp_path, changes, drop, extra)
    with pytest.raises(RuntimeError, match=message):
        modelsim.run_gain(vvp, params, 1, 1e9, AMPLITUDE)


def test_zero_is_allowed_where_documented(vvp, plain, tmp_path):
    params = variant(plain, tmp_path, {"low_gout_s": "0", "low_zvgb_ohm": "0", "low_noise_v_rthz": "0"})
    figures = modelsim.run_gain(vvp, params, 0, 1e9, AMPLITUDE)
    expected = 2 * 0.04 * 50 / (50 + 50) * 50
    assert figures["gain"] == pytest.approx(expected, rel=1e-3)


def test_missing_figure_is_an_error(vvp, plain, monkeypatch):
    monkeypatch.setattr(modelsim, "FIGURES", (*modelsim.FIGURES, "bandwidth"))
    with pytest.raises(RuntimeError, match=re.escape("no 'bandwidth =' line")):
        modelsim.run_gain(vvp, plain, 1, 1e9, AMPLITUDE)
