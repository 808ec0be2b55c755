# PRBS7 source tests
import re
from pathlib import Path

import numpy as np
import pytest

import prbs


def read_pwl(path):
    """Return the comment lines, the source line and the PWL corners of an include file."""
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("*")]
    body = [line for line in lines if not line.startswith("*")]
    statement = " ".join(line[1:] if line.startswith("+") else line for line in body)
    match = re.fullmatch(r"\s*(\S+) (\S+) (\S+) pwl\((.*)\)\s*", statement)
    assert match, statement[:80]
    numbers = np.array(match[4].split(), dtype=float).reshape(-1, 2)
    return comments, body, match.groups()[:3], numbers


def crossing(time, volts, level, rising, after):
    """Return the first time after `after` where the PWL passes level."""
    for index in range(len(time) - 1):
        if time[index] < after:
            continue
        low, high = volts[index], volts[index + 1]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return time[index] + (level - low) * (time[index + 1] - time[index]) / (high - low)
    raise AssertionError("no crossing")


def test_period_is_127_and_maximal():
    bits = prbs.prbs7()
    assert len(bits) == 127

    # every nonzero 7-bit state appears once per period
    windows = {tuple(bits[(start + offset) % 127] for offset in range(7)) for start in range(127)}
    assert len(windows) == 127
    assert (0,) * 7 not in windows


def test_first_bits_and_recurrence():
    bits = prbs.prbs7()
    assert "".join(map(str, bits[:22])) == "1111111000000100000110"
    for index in range(127):
        assert bits[(index + 7) % 127] == bits[(index + 1) % 127] ^ bits[index]


def test_balanced_count():
    bits = prbs.prbs7()
    assert bits.count(1) == 64
    assert bits.count(0) == 63


@pytest.fixture
def default_file(tmp_path, capsys):
    path = tmp_path / "prbs7.inc"
    assert prbs.main(["--out", str(path)]) == 0
    assert "wrote" in capsys.readouterr().out
    return path


def test_file_has_one_source_and_a_remake_line(default_file):
    comments, body, (name, plus, minus), _ = read_pwl(default_file)
    assert default_file.read_text().splitlines()[0] == comments[0]
    assert "tools/prbs.py" in comments[0] and "--out" in comments[0]
    assert (name, plus, minus) == ("vprbs", "nprbs", "nsrc")
    assert sum(not line.startswith("+") for line in body) == 1
    for line in body[1:]:
        assert len(line[1:].split()) <= 20


def test_levels_duration_and_bits(default_file):
    *_, corners = read_pwl(default_file)
    time, volts = corners[:, 0], corners[:, 1]
    assert np.all(np.diff(time) > 0)
    assert volts[0] == 0
    assert set(np.round(volts[1:], 12)) == {-0.2, 0.2}
    assert time[-1] == pytest.approx(3 * 127 * 0.5e-9, rel=1e-9)

    # read the level at every bit centre
    centres = (np.arange(3 * 127) + 0.5) * 0.5e-9
    bits = (np.interp(centres, time, volts) > 0).astype(int)
    assert list(bits) == prbs.prbs7() * 3


@pytest.mark.parametrize("edge", [60e-12, 30e-12])
def test_edge_10_90_time(tmp_path, edge):
    path = tmp_path / "prbs7.inc"
    assert prbs.main(["--out", str(path), "--edge", str(edge), "--periods", "1"]) == 0
    *_, corners = read_pwl(path)
    time, volts = corners[:, 0], corners[:, 1]

    # measure the first fall (after the seven ones) and the first rise after it
    fall = crossing(time, volts, -0.16, False, 0) - crossing(time, volts, 0.16, False, 0)
    start = crossing(time, volts, -0.16, False, 0)
    rise = crossing(time, volts, 0.16, True, start) - crossing(time, volts, -0.16, True, start)
    assert fall == pytest.approx(edge, abs=1e-12)
    assert rise == pytest.approx(edge, abs=1e-12)

    # the ramp is centred on the boundary after bit 7
    assert crossing(time, volts, 0.0, False, 0) == pytest.approx(7 * 0.5e-9, abs=1e-15)


def test_options_change_rate_amplitude_and_nodes(tmp_path):
    path = tmp_path / "prbs7.inc"
    assert prbs.main(["--out", str(path), "--rate", "1e9", "--periods", "2",
                      "--vpp", "0.8", "--nodes", "a", "b"]) == 0
    _, _, (_, plus, minus), corners = read_pwl(path)
    assert (plus, minus) == ("a", "b")
    assert set(np.round(corners[1:, 1], 12)) == {-0.4, 0.4}
    assert corners[-1, 0] == pytest.approx(2 * 127 * 1e-9)


def test_edge_longer_than_a_bit_fails(tmp_path):
    with pytest.raises(SystemExit):
        prbs.main(["--out", str(tmp_path / "prbs7.inc"), "--edge", "500e-12"])


def test_committed_bench_source_matches_its_generator(tmp_path):
    committed = Path(__file__).resolve().parents[2] / "benches" / "prbs7.inc"
    first = committed.read_text().splitlines()[0]
    command = first.split("remake with: ", 1)[1].split()
    assert command[:2] == ["python3", "tools/prbs.py"]

    # rerun the recorded command into a scratch file
    arguments = command[2:]
    arguments[arguments.index("--out") + 1] = str(tmp_path / "prbs7.inc")
    assert prbs.main(arguments) == 0
    fresh = (tmp_path / "prbs7.inc").read_text().splitlines()
    assert fresh[1:] == committed.read_text().splitlines()[1:]
