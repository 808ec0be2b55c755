# S-parameter figure tests
import numpy as np
import pytest
import skrf
from scipy.optimize import brentq

import sp_figures
import sparam


def network(frequencies, s11=0.0, s21=0.0, s12=0.0, s22=0.0, z0=(50.0, 100.0)):
    frequencies = np.asarray(frequencies, dtype=float)
    s = np.zeros((len(frequencies), 2, 2), dtype=complex)
    for (row, column), value in {(0, 0): s11, (1, 0): s21, (0, 1): s12, (1, 1): s22}.items():
        s[:, row, column] = np.broadcast_to(value, frequencies.shape)
    frequency = skrf.Frequency.from_f(frequencies, unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=list(z0))


def from_abcd(abcd, r1=50.0, r2=100.0):
    """Return power-wave S of ABCD matrices [f, 2, 2] between real references."""
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    denominator = a * r2 + b + c * r1 * r2 + d * r1
    root = 2 * np.sqrt(r1 * r2)
    s = np.empty_like(abcd)
    s[:, 0, 0] = (a * r2 + b - c * r1 * r2 - d * r1) / denominator
    s[:, 0, 1] = root * (a * d - b * c) / denominator
    s[:, 1, 0] = root / denominator
    s[:, 1, 1] = (-a * r2 + b - c * r1 * r2 + d * r1) / denominator
    return s


def series_r_shunt_c(frequencies, resistance=10.0, capacitance=0.5e-12):
    admittance = 2j * np.pi * np.asarray(frequencies) * capacitance
    abcd = np.empty((np.size(frequencies), 2, 2), dtype=complex)
    abcd[:, 0, 0] = 1 + resistance * admittance
    abcd[:, 0, 1] = resistance
    abcd[:, 1, 0] = admittance
    abcd[:, 1, 1] = 1
    return from_abcd(abcd)


def write_table(path, frequencies, s, order=("s_1_1", "s_2_1", "s_1_2", "s_2_2")):
    header = ["frequency"] + [name for name in order for _ in range(2)]
    lines = [" ".join(f"{name:<15}" for name in header)]
    for frequency, matrix in zip(frequencies, s):
        values = [frequency]
        for name in order:
            value = matrix[int(name[2]) - 1, int(name[4]) - 1]
            values += [value.real, value.imag]
        lines.append(" ".join(f"{value: .8e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


WIDE = np.geomspace(10e6, 20e9, 121)


# ---- reading sp.txt ----

def test_reads_series_resistor_row(tmp_path):
    path = tmp_path / "sp.txt"
    path.write_text(
        " frequency       s_1_1           s_1_1           s_2_1           s_2_1"
        "           s_1_2           s_1_2           s_2_2           s_2_2\n"
        " 1.00000000e+07  3.75000154e-01 -9.68946050e-11  8.83883258e-01 -5.55360312e-04"
        "  8.83883258e-01 -5.55360312e-04 -2.49999988e-01  3.14159304e-04\n"
    )
    result = sparam.read_sp(path)
    assert result.nports == 2
    assert np.allclose(result.z0, [[50, 100]])
    assert result.s[0, 0, 0] == pytest.approx(0.375000154 - 9.68946050e-11j)
    assert result.s[0, 1, 0] == pytest.approx(0.883883258 - 5.55360312e-04j)
    assert result.s[0, 1, 1] == pytest.approx(-0.249999988 + 3.14159304e-04j)


def test_reads_entries_in_any_column_order(tmp_path):
    s = series_r_shunt_c(WIDE)
    s[:, 0, 1] *= 0.5
    path = tmp_path / "sp.txt"
    write_table(path, WIDE, s, order=("s_2_2", "s_1_2", "s_1_1", "s_2_1"))
    assert np.allclose(sparam.read_sp(path).s, s, rtol=1e-7, atol=1e-8)


def test_series_resistor_against_z0_renormalisation():
    s = series_r_shunt_c(WIDE, capacitance=0.0)
    assert s[0, 0, 0] == pytest.approx(0.375)
    assert s[0, 1, 1] == pytest.approx(-0.25)
    assert s[0, 1, 0] == pytest.approx(2 * np.sqrt(5000) / 160)

    # check the references against skrf
    media = skrf.media.DefinedGammaZ0(skrf.Frequency.from_f(WIDE, unit="Hz"), z0=50)
    resistor = media.resistor(10)
    resistor.renormalize([50, 100])
    assert np.allclose(resistor.s, s, atol=1e-12)


GARBLED_TABLES = {
    "wrong_header": "freq s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2\n1e7 0 0 0 0 0 0 0 0\n",
    "unpaired_column": "frequency s_1_1 s_2_1 s_2_1 s_1_1 s_1_2 s_1_2 s_2_2 s_2_2\n1e7 0 0 0 0 0 0 0 0\n",
    "missing_entry": "frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2\n1e7 0 0 0 0 0 0\n",
    "short_row": "frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2\n1e7 0 0 0 0 0 0 0 0\n2e7 0 0 0 0 0 0 0\n",
    "text_in_row": "frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2\n1e7 0 0 0 0 0 0 0 0\n2e7 0 0 0 x 0 0 0 0\n",
    "no_rows": "frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2\n",
    "falling_frequency": "frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2\n2e7 0 0 0 0 0 0 0 0\n1e7 0 0 0 0 0 0 0 0\n",
    "repeated_frequency": "frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2\n2e7 0 0 0 0 0 0 0 0\n2e7 0 0 0 0 0 0 0 0\n",
    "empty": "",
}


@pytest.mark.parametrize("case", GARBLED_TABLES)
def test_garbled_table_fails_naming_file_and_line(tmp_path, case):
    path = tmp_path / f"{case}.txt"
    path.write_text(GARBLED_TABLES[case])
    with pytest.raises(ValueError, match=rf"{case}\.txt:\d+: "):
        sparam.read_sp(path)


def test_garbled_case_file_fails(cases):
    with pytest.raises(ValueError, match=r"garbled_sp\.txt:3: 8 columns, header has 9"):
        sparam.read_sp(cases / "garbled_sp.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="nothere.txt"):
        sparam.read_sp(tmp_path / "nothere.txt")


# ---- figures on known networks ----

def test_gain_block_at_1ghz():
    block = network(WIDE, s11=0.1, s21=10 ** (12.5 / 20), s12=0.01, s22=0.05)
    assert sparam.s21_1g_db(block) == pytest.approx(12.5, abs=1e-9)


def test_1ghz_interpolated_between_grid_points():
    block = network([0.5e9, 0.9e9, 1.1e9, 2e9], s21=10 ** (np.array([6.0, 8.0, 10.0, 4.0]) / 20))
    assert sparam.s21_1g_db(block) == pytest.approx(9.0, abs=1e-9)


def test_1ghz_outside_data_fails():
    with pytest.raises(ValueError, match="band needs"):
        sparam.s21_1g_db(network([1.5e9, 3e9], s21=1.0))


@pytest.mark.parametrize("rising", [True, False])
def test_s21_minimum_and_ripple_in_band(rising):
    inside = np.linspace(0.1e9, 3e9, 30)
    frequencies = np.concatenate([[50e6, 80e6], inside, [3.5e9, 5e9]])

    # Slope S21 from 9 to 11 dB across the band and put deeper and higher values outside it.
    slope = np.linspace(9.0, 11.0, 30)
    gain_db = np.concatenate([[0.0, 0.0], slope if rising else slope[::-1], [20.0, 20.0]])
    block = network(frequencies, s21=10 ** (gain_db / 20))
    assert sparam.s21_min_db(block) == pytest.approx(9.0, abs=1e-9)
    assert sparam.s21_ripple_db(block) == pytest.approx(2.0, abs=1e-9)


def test_s11_and_s22_swap():
    block = network(WIDE, s11=0.375, s21=0.88, s12=0.88, s22=-0.25)
    swapped = network(WIDE, s11=-0.25, s21=0.88, s12=0.88, s22=0.375)
    assert sparam.s11_max_db(block) == pytest.approx(20 * np.log10(0.375))
    assert sparam.s22_max_db(block) == pytest.approx(20 * np.log10(0.25))
    assert sparam.s11_max_db(swapped) == pytest.approx(20 * np.log10(0.25))
    assert sparam.s22_max_db(swapped) == pytest.approx(20 * np.log10(0.375))


@pytest.mark.parametrize("rising", [True, False])
def test_return_loss_takes_the_worst_point(rising):
    frequencies = np.linspace(0.1e9, 3e9, 30)
    magnitude = np.linspace(0.1, 0.4, 30)
    if not rising:
        magnitude = magnitude[::-1]
    block = network(frequencies, s11=magnitude, s21=1.0, s22=magnitude / 2)
    assert sparam.s11_max_db(block) == pytest.approx(20 * np.log10(0.4))
    assert sparam.s22_max_db(block) == pytest.approx(20 * np.log10(0.2))


def test_rollett_k_and_b1_of_known_networks():
    attenuator = network(WIDE, s21=0.5, s12=0.5)
    assert sparam.k_min(attenuator) == pytest.approx((1 + 0.5 ** 4) / (2 * 0.25))
    assert sparam.b1_min(attenuator) == pytest.approx(1 - 0.5 ** 4)

    # B1 changes when S11 and S22 swap, K does not
    mismatched = network(WIDE, s11=0.5, s21=0.5, s12=0.5)
    swapped = network(WIDE, s22=0.5, s21=0.5, s12=0.5)
    assert sparam.k_min(mismatched) == pytest.approx(1.625)
    assert sparam.k_min(swapped) == pytest.approx(1.625)
    assert sparam.b1_min(mismatched) == pytest.approx(1.1875)
    assert sparam.b1_min(swapped) == pytest.approx(0.6875)


def test_rollett_k_matches_skrf():
    rng = np.random.default_rng(3)
    s = 0.6 * (rng.standard_normal((len(WIDE), 2, 2)) + 1j * rng.standard_normal((len(WIDE), 2, 2)))
    block = network(WIDE, s11=s[:, 0, 0], s21=s[:, 1, 0], s12=s[:, 0, 1], s22=s[:, 1, 1])
    assert np.allclose(sparam.rollett_k(block.s), block.stability)


@pytest.mark.parametrize("rising", [True, False])
def test_stability_takes_the_least_point(rising):
    reverse = np.linspace(0.2, 0.5, len(WIDE))
    if not rising:
        reverse = reverse[::-1]
    block = network(WIDE, s21=0.5, s12=reverse, s11=0.3)
    k = sparam.rollett_k(block.s)
    b1 = sparam.stability_b1(block.s)
    assert sparam.k_min(block) == pytest.approx(k.min())
    assert sparam.b1_min(block) == pytest.approx(b1.min())
    assert k.max() - k.min() > 0.5


def test_unilateral_point_has_infinite_k():
    assert np.isinf(sparam.rollett_k(network([1e9], s21=3.0).s)).all()


def test_worst_picking_in_both_orders():
    assert sparam.least([3.0, -1.0]) == sparam.least([-1.0, 3.0]) == -1.0
    assert sparam.greatest([3.0, -1.0]) == sparam.greatest([-1.0, 3.0]) == 3.0


@pytest.mark.parametrize(
    "figure, low, high",
    [
        ("s21_min_db", 0.2e9, 5e9),
        ("s21_ripple_db", 10e6, 2.5e9),
        ("s11_max_db", 0.2e9, 5e9),
        ("s22_max_db", 10e6, 2.5e9),
        ("k_min", 20e6, 25e9),
        ("k_min", 10e6, 19.9526231e9),
        ("b1_min", 10e6, 10e9),
    ],
)
def test_band_not_covered_fails(figure, low, high):
    block = network(np.geomspace(low, high, 50), s11=0.1, s21=2.0, s12=0.01, s22=0.1)
    with pytest.raises(ValueError, match="band needs"):
        sparam.FIGURES[figure](block)


# ---- bandwidth ----

def test_bandwidth_interpolates_first_crossing():
    # S21 rises 2 dB, falls back, and crosses 7 dB between 3.1 and 3.8 GHz
    frequencies = np.array([0.1, 1.0, 1.7, 2.4, 3.1, 3.8, 4.5, 6.0]) * 1e9
    gain_db = np.array([10.0, 10.0, 12.0, 10.0, 8.0, 6.0, 8.0, 2.0])
    ghz, reached = sparam.bandwidth_3db(network(frequencies, s21=10 ** (gain_db / 20)))
    assert reached
    assert ghz == pytest.approx(3.1 + 0.7 * (8 - 7) / (8 - 6), abs=1e-9)


def test_bandwidth_lower_bound_when_never_reached(tmp_path, capsys):
    frequencies = np.geomspace(10e6, 20e9, 60)
    block_s = np.zeros((60, 2, 2), dtype=complex)
    block_s[:, 1, 0] = 2.0
    block_s[:, 0, 1] = 0.01
    path = tmp_path / "sp.txt"
    write_table(path, frequencies, block_s)
    assert sp_figures.main([str(path), "--figures", "bw3db_ghz"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "bw3db_ghz = 20"
    assert lines[1].startswith("note:") and "lower bound" in lines[1]


# ---- ngspice table of a known circuit ----

def test_ngspice_rc_table_against_analysis(cases):
    table = sparam.read_sp(cases / "sp_rc.txt")
    assert np.allclose(table.s, series_r_shunt_c(table.f), atol=2e-8)

    def gain_db(frequency):
        return 20 * np.log10(abs(series_r_shunt_c([frequency])[0, 1, 0]))

    def s11_db(frequency):
        return 20 * np.log10(abs(series_r_shunt_c([frequency])[0, 0, 0]))

    # S21 falls and S11 rises across the band, so both extremes sit at 3 GHz
    assert sparam.s21_1g_db(table) == pytest.approx(gain_db(1e9), abs=1e-6)
    assert sparam.s21_min_db(table) == pytest.approx(gain_db(3e9), abs=2e-3)
    assert sparam.s21_ripple_db(table) == pytest.approx(gain_db(0.1e9) - gain_db(3e9), abs=2e-3)
    assert sparam.s11_max_db(table) == pytest.approx(s11_db(3e9), abs=2e-3)
    edge = brentq(lambda frequency: gain_db(frequency) - gain_db(1e9) + 3, 1e9, 20e9)
    assert sparam.bw3db_ghz(table) == pytest.approx(edge / 1e9, abs=0.02)


def test_command_prints_every_figure(cases, capsys):
    assert sp_figures.main([str(cases / "sp_rc.txt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(sparam.FIGURES)
    for line in lines:
        float(line.split(" = ")[1])


def test_command_fails_on_bad_input(tmp_path, capsys, monkeypatch):
    assert sp_figures.main([str(tmp_path / "sp.txt")]) != 0
    assert "sp.txt: no such file" in capsys.readouterr().err

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "sp.txt").write_text(GARBLED_TABLES["text_in_row"])
    assert sp_figures.main([]) != 0
    assert "sp.txt:3: non-numeric" in capsys.readouterr().err

    # The stability figures need the second bracket's table beside the first.
    frequencies = np.geomspace(10e6, 20e9, 60)
    write_table(tmp_path / "sp.txt", frequencies, series_r_shunt_c(frequencies))
    assert sp_figures.main(["--figures", "s21_1g_db,k_min"]) != 0
    assert "sp_k.txt: no such file" in capsys.readouterr().err

    # Coverage errors come from the figures and must still name the file.
    write_table(tmp_path / "sp.txt", np.geomspace(10e6, 10e9, 20), series_r_shunt_c(np.geomspace(10e6, 10e9, 20)))
    write_table(tmp_path / "sp_k.txt", np.geomspace(10e6, 10e9, 20), series_r_shunt_c(np.geomspace(10e6, 10e9, 20)))
    assert sp_figures.main(["--figures", "s21_1g_db,k_min"]) != 0
    error = capsys.readouterr()
    assert error.out == ""
    assert "sp_k.txt: data spans" in error.err


def test_stability_figures_come_from_their_own_table(tmp_path, capsys, monkeypatch):
    # one network with two forward gains, in both orders: S21 follows sp.txt and K follows sp_k.txt
    frequencies = np.geomspace(10e6, 20e9, 60)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def amplified(gain):
        s = series_r_shunt_c(frequencies)
        s[:, 1, 0] *= gain
        return s

    read = {}
    for gain in (2.0, 4.0):
        write_table(tmp_path / "check.txt", frequencies, amplified(gain))
        read[gain] = sparam.read_sp(tmp_path / "check.txt")
    for first, second in ((2.0, 4.0), (4.0, 2.0)):
        print(f"sp.txt with gain {first}, sp_k.txt with gain {second}")
        write_table(tmp_path / "sp.txt", frequencies, amplified(first))
        write_table(tmp_path / "sp_k.txt", frequencies, amplified(second))
        capsys.readouterr()
        assert sp_figures.main(["--figures", "s21_1g_db,k_min"]) == 0
        figures = {name: float(value) for name, value in
                   (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
        assert figures["s21_1g_db"] == pytest.approx(sparam.s21_1g_db(read[first]), abs=1e-4)
        assert figures["k_min"] == pytest.approx(sparam.k_min(read[second]), rel=1e-4)
        assert figures["k_min"] != pytest.approx(sparam.k_min(read[first]), rel=1e-2)