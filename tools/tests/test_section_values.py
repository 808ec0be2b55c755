# Section value tests
import csv

import numpy as np
import pytest
import skrf

import section_values

FREQUENCIES = np.array([0.1e9, 0.5e9, 1e9, 3e9, 10e9, 20e9])
SERIES_R = 2.5
SERIES_L = 0.9e-9
COX_A, RSUB_A = 40e-15, 150.0
COX_B, RSUB_B = 65e-15, 80.0


def shunt(omega, cox, rsub):
    return 1j * omega * cox / (1 + 1j * omega * cox * rsub)


def pi_admittance(frequencies, series, shunt_a, shunt_b):
    """Return Y of a pi from its series impedance and end admittances."""
    y = np.empty((len(frequencies), 2, 2), dtype=complex)
    y[:, 0, 0] = shunt_a + 1 / series
    y[:, 1, 1] = shunt_b + 1 / series
    y[:, 0, 1] = y[:, 1, 0] = -1 / series
    return y


def known_pi(frequencies=FREQUENCIES):
    omega = 2 * np.pi * frequencies
    return pi_admittance(
        frequencies,
        SERIES_R + 1j * omega * SERIES_L,
        shunt(omega, COX_A, RSUB_A),
        shunt(omega, COX_B, RSUB_B),
    )


def write(path, frequencies, y, z0=50.0):
    """Write S-parameters with scikit-rf, a writer independent of the reader."""
    s = section_values.scattering(y, z0)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"), s=s, z0=z0)
    network.write_touchstone(str(path), form="ri")
    return str(path)


def coupled_pair(frequencies, l1, l2, coupling, r1=1.2, r2=2.1, pads=(30e-15, 55e-15, 20e-15)):
    """Return Y of two coupled branches a-m and m-b with a capacitor at every pad."""
    omega = 2 * np.pi * frequencies
    mutual = coupling * np.sqrt(l1 * l2)
    incidence = np.array([[1, 0], [-1, 1], [0, -1]])
    y = np.empty((len(frequencies), 3, 3), dtype=complex)
    for index, w in enumerate(omega):
        branches = np.array([[r1 + 1j * w * l1, 1j * w * mutual], [1j * w * mutual, r2 + 1j * w * l2]])
        y[index] = incidence @ np.linalg.inv(branches) @ incidence.T
        y[index] += np.diag([1j * w * pad for pad in pads])
    return y


# ---- reading Touchstone files ----

def test_reads_two_port_column_order(tmp_path):
    s = np.zeros((2, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = 0.11, 0.12 + 0.01j, 0.21 - 0.02j, 0.22
    network = skrf.Network(frequency=skrf.Frequency.from_f([1e9, 2e9], unit="Hz"), s=s, z0=50)
    path = tmp_path / "order.s2p"
    network.write_touchstone(str(path), form="ri")
    read = section_values.read_touchstone(str(path))
    print(f"S12 {read.s[0, 0, 1]}, S21 {read.s[0, 1, 0]}")
    assert read.z0 == 50.0
    assert np.allclose(read.frequencies, [1e9, 2e9])
    assert np.allclose(read.s, s, atol=1e-12)


def test_reads_three_port_rows(tmp_path):
    s = (np.arange(18).reshape(2, 3, 3) * 0.01 + 0.001j).astype(complex)
    network = skrf.Network(frequency=skrf.Frequency.from_f([1e9, 3e9], unit="Hz"), s=s, z0=50)
    path = tmp_path / "rows.s3p"
    network.write_touchstone(str(path), form="ri")
    assert np.allclose(section_values.read_touchstone(str(path)).s, s, atol=1e-12)


def test_reads_indented_three_port_rows(tmp_path):
    # the layout of tools/section_solve.py: continuation rows indented under the frequency
    s = (np.arange(18).reshape(2, 3, 3) * 0.01 - 0.002j).astype(complex)
    lines = ["! points 2", "# Hz S RI R 50"]
    for frequency, matrix in zip((1e9, 3e9), s):
        for row in range(3):
            values = " ".join(f"{value.real:.12e} {value.imag:.12e}" for value in matrix[row])
            lines.append((f"{frequency:.10e} " if row == 0 else " " * 17) + values)
    path = tmp_path / "solved.s3p"
    path.write_text("\n".join(lines) + "\n")
    read = section_values.read_touchstone(str(path))
    assert np.allclose(read.frequencies, [1e9, 3e9])
    assert np.allclose(read.s, s, atol=1e-15)


def test_reads_magnitude_angle_in_ghz(tmp_path):
    path = tmp_path / "ma.s2p"
    path.write_text("# GHz S MA R 50\n1.5 0.5 90 0.25 0 0.25 0 0.5 -90\n")
    read = section_values.read_touchstone(str(path))
    assert read.frequencies[0] == pytest.approx(1.5e9)
    assert read.s[0, 0, 0] == pytest.approx(0.5j)
    assert read.s[0, 1, 1] == pytest.approx(-0.5j)


@pytest.mark.parametrize("text, message", [
    ("# Hz S RI R 50\n1e9 0.1 0 0.9 0 0.9 zero 0.1 0\n", "non-numeric"),
    ("# Hz S RI R 50\n1e9 0.1 0 0.9 0 0.9 0 0.1 0\n2e9 0.1 0 0.9 0 0.9 0\n", "7 numbers, expected 9"),
    ("# Hz Y RI R 50\n1e9 0.1 0 0.9 0 0.9 0 0.1 0\n", "expected S"),
    ("1e9 0.1 0 0.9 0 0.9 0 0.1 0\n", "before the option line"),
    ("# Hz S RI R 50\n2e9 0.1 0 0.9 0 0.9 0 0.1 0\n1e9 0.1 0 0.9 0 0.9 0 0.1 0\n", "does not rise"),
    ("# Hz S RI R 50\n", "no data"),
])
def test_refuses_garbled_two_port(tmp_path, text, message):
    path = tmp_path / "garbled.s2p"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        section_values.read_touchstone(str(path))


def test_refuses_truncated_three_port(tmp_path):
    y = coupled_pair(FREQUENCIES, 0.5e-9, 0.5e-9, -0.03)
    path = write(tmp_path / "pair.s3p", FREQUENCIES, y)
    lines = open(path).read().splitlines()
    (tmp_path / "cut.s3p").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="ends inside a frequency record"):
        section_values.read_touchstone(str(tmp_path / "cut.s3p"))


def test_refuses_missing_file(tmp_path, capsys):
    path = str(tmp_path / "absent.s2p")
    with pytest.raises(FileNotFoundError, match="no such file"):
        section_values.read_touchstone(path)
    assert section_values.main([path]) == 1
    assert "absent.s2p: no such file" in capsys.readouterr().err


# ---- two-port values ----

def test_recovers_known_pi(tmp_path):
    path = write(tmp_path / "pi.s2p", FREQUENCIES, known_pi())
    network, y = section_values.read_section(path)
    values = section_values.two_port_values(network.frequencies, y)
    omega = 2 * np.pi * FREQUENCIES
    print(f"L {values['l'] * 1e12} pH, Cox a {values['cox_a'] * 1e15} fF, Cox b {values['cox_b'] * 1e15} fF")

    expected = {
        "l": SERIES_L, "r": SERIES_R, "q": omega * SERIES_L / SERIES_R,
        "cox_a": COX_A, "rsub_a": RSUB_A, "cox_b": COX_B, "rsub_b": RSUB_B,
        "c_a": shunt(omega, COX_A, RSUB_A).imag / omega,
        "c_b": shunt(omega, COX_B, RSUB_B).imag / omega,
    }
    for key, value in expected.items():
        assert np.allclose(values[key], value, rtol=1e-6, atol=0), key
    assert np.allclose(values["c_total"], expected["c_a"] + expected["c_b"], rtol=1e-6)


def test_swapped_ports_read_swapped_ends(tmp_path):
    y = known_pi()[:, ::-1, ::-1]
    path = write(tmp_path / "flipped.s2p", FREQUENCIES, y)
    network, y = section_values.read_section(path)
    values = section_values.two_port_values(network.frequencies, y)
    assert np.allclose(values["cox_a"], COX_B, rtol=1e-6)
    assert np.allclose(values["rsub_b"], RSUB_A, rtol=1e-6)


def test_reference_of_file_is_used(tmp_path):
    path = write(tmp_path / "pi100.s2p", FREQUENCIES, known_pi(), z0=100.0)
    network, y = section_values.read_section(path)
    assert network.z0 == 100.0
    assert np.allclose(section_values.two_port_values(network.frequencies, y)["l"], SERIES_L, rtol=1e-6)


def lossless_pi(frequencies, c_a, c_b, inductance=1e-9):
    omega = 2 * np.pi * frequencies
    return pi_admittance(frequencies, 1e-3 + 1j * omega * inductance, 1j * omega * c_a, 1j * omega * c_b)


@pytest.mark.parametrize("c_a, c_b", [(100e-15, 300e-15), (300e-15, 100e-15)])
def test_self_resonance_takes_the_lower_end(c_a, c_b):
    frequencies = np.linspace(1e9, 20e9, 400)
    resonance = section_values.self_resonance(frequencies, lossless_pi(frequencies, c_a, c_b))
    expected_a = 1 / (2 * np.pi * np.sqrt(1e-9 * c_a))
    expected_b = 1 / (2 * np.pi * np.sqrt(1e-9 * c_b))
    print(f"a {resonance['a']['solved'] / 1e9:.3f} GHz, b {resonance['b']['solved'] / 1e9:.3f} GHz")
    assert resonance["a"]["solved"] == pytest.approx(expected_a, rel=2e-3)
    assert resonance["b"]["solved"] == pytest.approx(expected_b, rel=2e-3)
    assert resonance["least"] == pytest.approx(min(expected_a, expected_b), rel=2e-3)


def test_self_resonance_above_the_data():
    resonance = section_values.self_resonance(FREQUENCIES, known_pi())
    assert resonance["least"] is None
    expected = 1 / (2 * np.pi * np.sqrt(SERIES_L * shunt(2 * np.pi * 20e9, COX_B, RSUB_B).imag / (2 * np.pi * 20e9)))
    assert resonance["least_estimate"] == pytest.approx(expected, rel=1e-6)


# ---- pairs ----

@pytest.mark.parametrize("coupling", [0.3, -0.3, -0.03])
def test_recovers_coupling_of_pair(tmp_path, coupling):
    y = coupled_pair(FREQUENCIES, 0.45e-9, 0.8e-9, coupling)
    path = write(tmp_path / "pair.s3p", FREQUENCIES, y)
    network, y = section_values.read_section(path)
    values = section_values.pair_values(network.frequencies, y)
    print(f"k = {values['k'][2]:.6f} against {coupling}")
    assert np.allclose(values["k"], coupling, rtol=1e-6)
    assert np.allclose(values["l_am"], 0.45e-9, rtol=1e-6)
    assert np.allclose(values["l_mb"], 0.8e-9, rtol=1e-6)
    assert np.allclose(values["m"], coupling * np.sqrt(0.45e-9 * 0.8e-9), rtol=1e-6)


def test_value_at_interpolates_and_refuses_outside():
    assert section_values.value_at(FREQUENCIES, FREQUENCIES * 2, 3e9) == pytest.approx(6e9)
    assert section_values.value_at([1e9, 3e9], np.array([1.0, 2.0]), 2e9) == pytest.approx(1.5)
    assert section_values.value_at([1e9, 3e9], np.array([1.0, 2.0 - 4j]), 2e9) == pytest.approx(1.5 - 2j)
    with pytest.raises(ValueError, match="outside the solved"):
        section_values.value_at(FREQUENCIES, FREQUENCIES, 30e9)


def test_dissipation_of_matched_attenuator():
    # a 6.02 dB matched pi attenuator in 50 ohm passes a quarter of the power
    series, shunt_g = 37.5, 1 / 150.0
    y = pi_admittance(np.array([1e9]), np.array([series + 0j]), shunt_g, shunt_g)
    assert section_values.dissipation(y, 50.0)[0] == pytest.approx(0.75, rel=1e-9)


# ---- command line ----

def test_prints_tables_and_writes_csv(tmp_path, capsys):
    section = write(tmp_path / "pi.s2p", FREQUENCIES, known_pi())
    pair = write(tmp_path / "pair.s3p", FREQUENCIES, coupled_pair(FREQUENCIES, 0.5e-9, 0.5e-9, -0.03))
    table = tmp_path / "values.csv"
    assert section_values.main([section, pair, "--csv", str(table)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "| f (GHz) | L (pH) |" in out
    assert "| 1 | 900.00 | 2.5000 |" in out
    assert "| -0.03000 |" in out
    assert "self-resonance with the far end grounded: none below 20 GHz" in out

    with open(table) as handle:
        written = list(csv.reader(handle))
    assert written[0][:3] == ["file", "f (GHz)", "L (pH)"]
    assert float(written[3][2]) == pytest.approx(900.0, rel=1e-6)
    assert len(written) == 2 + 2 * len(FREQUENCIES)
