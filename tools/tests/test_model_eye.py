# Model eye tests
import numpy as np
import pytest

import model_eye
import modelsim
import prbs

PHASES = model_eye.PHASES
MIDDLE = 1.3
LEVEL = 0.25


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return modelsim.build(tmp_path_factory.mktemp("eye"), "tb_eye")


def inverted_nrz(count, delay):
    """Return a clean inverting NRZ record of count PRBS7 bits, delay samples late."""
    bits = (prbs.prbs7() * (count // prbs.PERIOD + 1))[:count]
    record = MIDDLE - np.repeat(np.where(np.array(bits) == 1, LEVEL, -LEVEL), PHASES)
    return np.concatenate([np.full(delay, MIDDLE), record])[:count * PHASES], bits


# ---- measurement ----

@pytest.mark.parametrize("count, delay", [(1000, 137), (2 * prbs.PERIOD, 0), (1301, 49)])
def test_clean_record_gives_its_height(count, delay):
    record, _ = inverted_nrz(count, delay)
    figures = model_eye.measure(record, PHASES)
    assert figures["delay"] == delay
    assert figures["height"] == pytest.approx(2 * LEVEL, abs=1e-12)
    assert figures["trough"] == pytest.approx(MIDDLE - LEVEL, abs=1e-12)
    assert figures["inner"] == pytest.approx((MIDDLE - LEVEL, MIDDLE + LEVEL), abs=1e-12)


@pytest.mark.parametrize("bit, closing", [(40, 0.0), (600, 0.1)])
def test_only_bits_after_the_first_period_count(bit, closing):
    # raise a whole one bit, which is a low output level
    delay = 137
    record, bits = inverted_nrz(1000, delay)
    bit = bits.index(1, bit)
    record[delay + bit * PHASES:delay + (bit + 1) * PHASES] += 0.1
    figures = model_eye.measure(record, PHASES)
    assert figures["height"] == pytest.approx(2 * LEVEL - closing, abs=1e-12)


def test_short_record_is_refused():
    record, _ = inverted_nrz(2 * prbs.PERIOD - 1, 0)
    with pytest.raises(ValueError, match="at least two PRBS7 periods"):
        model_eye.measure(record, PHASES)


# ---- testbench ----

def test_testbench_plays_prbs7(vvp, cases, tmp_path):
    count = 2 * prbs.PERIOD
    out = model_eye.run_eye(vvp, cases / "model_eye_plain.params", tmp_path / "plain.txt", noise=False, bits=count)
    assert len(out) == count * PHASES

    # unit gain, so out is 10 V minus the pattern source's own waveform
    corners = np.array(prbs.pwl_points(prbs.prbs7() * 2, model_eye.eye.BIT_RATE, 0.2, 60e-12))
    time = np.arange(len(out)) / (model_eye.eye.BIT_RATE * PHASES)
    expected = 10.0 - np.interp(time, corners[:, 0], corners[:, 1])
    assert np.max(np.abs(out - expected)) < 1e-5

    # bits read at mid-bit
    middle = out[PHASES // 2::PHASES]
    assert (middle < 10.0).astype(int).tolist() == prbs.prbs7() * 2

    figures = model_eye.measure(out, PHASES)
    assert figures["height"] == pytest.approx(0.2, abs=1e-5)


# ---- failures ----

def run_tool(tmp_path, pattern, corners=("tt",), bits=400):
    return model_eye.main([
        "--corners", *corners, "--params", pattern, "--out", str(tmp_path / "record.md"),
        "--plots", str(tmp_path), "--work", str(tmp_path / "work"), "--bits", str(bits),
    ])


def test_missing_parameter_file_fails(tmp_path, cases, capsys):
    (tmp_path / "tt.params").write_text((cases / "model_eye_plain.params").read_text())
    assert run_tool(tmp_path, str(tmp_path / "{corner}.params"), ("tt", "ss_hot")) == 1
    assert "no parameter file for ss_hot" in capsys.readouterr().err
    assert not (tmp_path / "record.md").exists()


def test_pattern_without_placeholder_fails(tmp_path, cases, capsys):
    assert run_tool(tmp_path, str(cases / "model_eye_plain.params")) == 1
    assert "no {corner} placeholder" in capsys.readouterr().err


def test_failed_run_fails(tmp_path, cases, capsys):
    (tmp_path / "tt.params").write_text((cases / "model_garbled.params").read_text())
    assert run_tool(tmp_path, str(tmp_path / "{corner}.params")) == 1
    assert "cannot parse" in capsys.readouterr().err
    assert not (tmp_path / "record.md").exists()


def test_short_run_writes_record_and_picture(tmp_path, cases):
    (tmp_path / "tt.params").write_text((cases / "model_eye_plain.params").read_text())
    assert run_tool(tmp_path, str(tmp_path / "{corner}.params"), ("tt",)) == 0
    record = (tmp_path / "record.md").read_text()
    assert "tools/model_eye.py" in record.splitlines()[0]
    assert (tmp_path / "model-eye-tt.png").stat().st_size > 0
