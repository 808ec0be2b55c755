# Noise figure tests
import shutil

import numpy as np
import pytest

import noise_figures

# the bench's sweep: 20 points a decade from 16 MHz, stopped at 3.2 GHz
GRID = 16e6 * 10 ** (np.arange(47) / 20)
DECADES = np.log10(GRID / 16e6)
NAMES = ["nf_band_db", "nf_16m_db", "nf_edge_mhz", "nf_bias_share_db", "nf_held_16m_db", "nf_held_100m_db"]


def write_spectrum(path, frequency, nf, header=" frequency         nf_db"):
    rows = [header] + [f" {f:.10e}  {value:.10e} " for f, value in zip(frequency, nf)]
    path.write_text("\n".join(rows) + "\n")


def write_run(folder, built, held, frequency=GRID):
    write_spectrum(folder / "noise.txt", frequency, built)
    write_spectrum(folder / "noise_held.txt", frequency, held)


def run_figures(folder, capsys):
    assert noise_figures.main(["--dir", str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    values = dict(line.split(" = ") for line in lines)
    assert list(values) == NAMES
    return {name: float(value) for name, value in values.items()}


def knots(points):
    """Return a curve through (decades above 16 MHz, nf) knots, straight in log frequency."""
    positions, values = zip(*points)
    return np.interp(DECADES, positions, values)


# ---- known answers ----

def test_falling_curve(tmp_path, capsys):
    # 8 dB a decade down from 22 dB, and a held curve 3 dB a decade down from 10 dB
    write_run(tmp_path, 22 - 8 * DECADES, 10 - 3 * DECADES)
    values = run_figures(tmp_path, capsys)
    assert values["nf_16m_db"] == pytest.approx(22, abs=1e-4)

    # 100 MHz lies between points, so only log-frequency interpolation gives this
    assert values["nf_band_db"] == pytest.approx(22 - 8 * np.log10(100 / 16), abs=1e-4)
    assert values["nf_edge_mhz"] == pytest.approx(16 * 10 ** (15.5 / 8), rel=1e-5)
    assert values["nf_bias_share_db"] == pytest.approx(12, abs=1e-4)


def test_rising_curve_peaks_at_the_band_top(tmp_path, capsys):
    top = np.log10(3e9 / 16e6)
    write_run(tmp_path, 5 + 2 * DECADES, 5 + 1.5 * DECADES)
    values = run_figures(tmp_path, capsys)
    assert values["nf_band_db"] == pytest.approx(5 + 2 * top, abs=1e-4)
    assert values["nf_16m_db"] == pytest.approx(5, abs=1e-4)
    assert values["nf_edge_mhz"] == 3000
    assert values["nf_bias_share_db"] == pytest.approx(0.5 * top, abs=1e-4)


def test_edge_is_the_highest_crossing(tmp_path, capsys):
    # above 6.5 dB below 38 MHz and again from 74 to 345 MHz
    built = knots([(0, 8), (0.5, 6), (1.0, 7.5), (1.5, 6), (2.3, 5)])
    write_run(tmp_path, built, built - 1)
    values = run_figures(tmp_path, capsys)
    assert values["nf_edge_mhz"] == pytest.approx(16 * 10 ** (4 / 3), rel=1e-5)
    assert values["nf_band_db"] == pytest.approx(7.5, abs=1e-4)


def test_curve_never_above_the_limit(tmp_path, capsys):
    write_run(tmp_path, np.full(len(GRID), 6.5), np.full(len(GRID), 6.2))
    values = run_figures(tmp_path, capsys)
    assert values["nf_edge_mhz"] == 0
    assert values["nf_bias_share_db"] == pytest.approx(0.3, abs=1e-4)


@pytest.mark.parametrize("slope, expected", [(0.1, -0.5), (-0.1, -0.8 + 0.1 * np.log10(3e9 / 16e6))])
def test_negative_share_keeps_its_sign(tmp_path, capsys, slope, expected):
    # held above built everywhere: the largest difference is the least negative
    built = 20 - 6 * DECADES
    offset = 0.5 + slope * DECADES if slope > 0 else 0.8 + slope * DECADES
    write_run(tmp_path, built, built + offset)
    assert run_figures(tmp_path, capsys)["nf_bias_share_db"] == pytest.approx(expected, abs=1e-4)


def test_band_and_share_in_both_orders(tmp_path, capsys):
    # the band's worst at 143 MHz and the share's at 28 MHz, then the other way round
    built = knots([(0, 9), (0.95, 10), (2.3, 6)])
    held = built - knots([(0, 1), (0.25, 3), (2.3, 0.5)])
    write_run(tmp_path, built, held)
    values = run_figures(tmp_path, capsys)
    assert values["nf_band_db"] == pytest.approx(10, abs=1e-4)
    assert values["nf_bias_share_db"] == pytest.approx(3, abs=1e-4)

    built = knots([(0, 11), (0.95, 8), (2.1, 9), (2.3, 8.5)])
    held = built - knots([(0, 1), (1.85, 2), (2.3, 0.5)])
    write_run(tmp_path, built, held)
    values = run_figures(tmp_path, capsys)
    assert values["nf_band_db"] == pytest.approx(9, abs=1e-4)
    assert values["nf_bias_share_db"] == pytest.approx(2, abs=1e-4)


def test_ngspice_spectra(tmp_path, cases, capsys):
    # ff_hot on the extracted core; the largest share is at 16 MHz
    shutil.copy(cases / "noise_ff_hot.txt", tmp_path / "noise.txt")
    shutil.copy(cases / "noise_held_ff_hot.txt", tmp_path / "noise_held.txt")
    values = run_figures(tmp_path, capsys)
    assert values["nf_16m_db"] == pytest.approx(22.6573, abs=1e-4)
    assert values["nf_bias_share_db"] == pytest.approx(22.6573066 - 10.7148397, abs=1e-4)
    assert 11.329 < values["nf_band_db"] < 12.364
    assert 505.96 < values["nf_edge_mhz"] < 567.70


# ---- bad input ----

def test_missing_and_garbled_inputs_fail(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, 22 - 8 * DECADES, 10 - 3 * DECADES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_figures.main([]) == 0
    capsys.readouterr()

    (tmp_path / "noise_held.txt").unlink()
    assert noise_figures.main([]) != 0
    assert "noise_held.txt: no such file" in capsys.readouterr().err

    write_spectrum(tmp_path / "noise_held.txt", GRID, 10 - 3 * DECADES, header=" frequency  nf")
    assert noise_figures.main([]) != 0
    assert "noise_held.txt:1: header is 'frequency nf', expected 'frequency nf_db'" in capsys.readouterr().err

    text = (tmp_path / "noise.txt").read_text().splitlines()
    text[5] = text[5].replace("e+", "x+", 1)
    (tmp_path / "noise.txt").write_text("\n".join(text) + "\n")
    assert noise_figures.main([]) != 0
    assert "noise.txt:6: non-numeric field" in capsys.readouterr().err


@pytest.mark.parametrize("frequency, message", [
    (GRID[:-1], "spans 1.6e+07 to 2.84"),
    (GRID[1:], "spans 1.79"),
    (GRID[::2], "points a decade"),
])
def test_short_or_sparse_sweep_fails(tmp_path, capsys, frequency, message):
    nf = 20 - 6 * np.log10(frequency / 16e6)
    write_run(tmp_path, nf, nf - 1, frequency)
    assert noise_figures.main(["--dir", str(tmp_path)]) != 0
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("held_grid", [GRID * 0.9999, np.append(GRID, GRID[-1] * 10 ** (1 / 20))])
def test_different_grids_fail(tmp_path, capsys, held_grid):
    write_spectrum(tmp_path / "noise.txt", GRID, 20 - 6 * DECADES)
    write_spectrum(tmp_path / "noise_held.txt", held_grid, 19 - 6 * np.log10(held_grid / 16e6))
    assert noise_figures.main(["--dir", str(tmp_path)]) != 0
    assert "different frequencies" in capsys.readouterr().err


def test_no_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise_figures.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_held_floor(tmp_path, capsys):
    held = 10 - 3 * DECADES
    write_run(tmp_path, held + 0.2, held)
    values = run_figures(tmp_path, capsys)
    assert values["nf_held_16m_db"] == pytest.approx(10, abs=1e-4)
    assert values["nf_held_100m_db"] == pytest.approx(10 - 3 * np.log10(100 / 16), abs=1e-4)
