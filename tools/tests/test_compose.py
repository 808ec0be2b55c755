# Composition and Touchstone tests
import numpy as np
import pytest
import skrf

import compose

FREQUENCY = skrf.Frequency(0.1, 20, 41, unit="GHz")
MEDIA = skrf.media.DefinedGammaZ0(FREQUENCY, z0=50)


def section(inductance, capacitance):
    return MEDIA.inductor(inductance) ** MEDIA.shunt_capacitor(capacitance)


def capacitor_to_ground(capacitance):
    impedance = 1 / (2j * np.pi * FREQUENCY.f * capacitance)
    return ((impedance - 50) / (impedance + 50)).reshape(-1, 1, 1)


# ---- composition ----

def test_two_section_ladder_matches_cascade():
    first, second = section(0.4e-9, 0.3e-12), section(0.7e-9, 0.1e-12)
    result = compose.compose(
        [("first", first), ("second", second)],
        connections=[(("first", 1), ("second", 0))],
        externals=[("first", 0), ("second", 1)],
    )
    assert np.abs(result.s - (first ** second).s).max() < 1e-9
    assert np.allclose(result.z0, 50)


def test_ladder_from_single_elements_matches_cascade():
    elements = [
        ("l1", MEDIA.inductor(0.4e-9)),
        ("c1", MEDIA.shunt_capacitor(0.3e-12)),
        ("l2", MEDIA.inductor(0.7e-9)),
        ("c2", MEDIA.shunt_capacitor(0.1e-12)),
    ]
    result = compose.compose(
        elements,
        connections=[(("c1", 0), ("l1", 1)), (("l2", 0), ("c1", 1)), (("c2", 0), ("l2", 1))],
        externals=[("l1", 0), ("c2", 1)],
    )
    cascade = elements[0][1] ** elements[1][1] ** elements[2][1] ** elements[3][1]
    assert np.abs(result.s - cascade.s).max() < 1e-9


def test_external_port_order_follows_the_list():
    first, second = section(0.4e-9, 0.3e-12), section(0.7e-9, 0.1e-12)
    result = compose.compose(
        [("first", first), ("second", second)],
        connections=[(("first", 1), ("second", 0))],
        externals=[("second", 1), ("first", 0)],
    )
    cascade = (first ** second).s
    assert np.abs(result.s[:, 0, 0] - cascade[:, 1, 1]).max() < 1e-9
    assert np.abs(result.s[:, 1, 1] - cascade[:, 0, 0]).max() < 1e-9


def test_swapped_connection_differs():
    first, second = section(0.4e-9, 0.3e-12), section(0.7e-9, 0.1e-12)
    result = compose.compose(
        [("first", first), ("second", second)],
        connections=[(("first", 1), ("second", 1))],
        externals=[("first", 0), ("second", 0)],
    )
    assert np.abs(result.s - (first ** second).s).max() > 0.05


def test_three_way_junction_with_matched_load():
    # A 50 ohm load on the third arm is a shunt 50 ohm: S11 = -1/3, S21 = 2/3
    result = compose.compose(
        [("tee", compose.junction(3)), ("load", np.zeros((1, 1)))],
        connections=[(("tee", 2), ("load", 0))],
        externals=[("tee", 0), ("tee", 1)],
        frequency=FREQUENCY,
    )
    assert np.allclose(result.s[:, 0, 0], -1 / 3, atol=1e-12)
    assert np.allclose(result.s[:, 1, 0], 2 / 3, atol=1e-12)
    assert np.allclose(result.s, MEDIA.shunt_resistor(50).s, atol=1e-12)


def test_three_way_junction_with_capacitor():
    result = compose.compose(
        [("tee", compose.junction(3)), ("cap", capacitor_to_ground(0.2e-12))],
        connections=[(("cap", 0), ("tee", 1))],
        externals=[("tee", 0), ("tee", 2)],
        frequency=FREQUENCY,
    )
    assert np.abs(result.s - MEDIA.shunt_capacitor(0.2e-12).s).max() < 1e-9


def test_junction_is_lossless_and_matched_as_expected():
    tee = compose.junction(3)
    assert np.allclose(tee @ tee.conj().T, np.eye(3))
    assert np.allclose(np.diag(tee), -1 / 3)
    assert np.allclose(compose.junction(2), [[0, 1], [1, 0]])


@pytest.mark.parametrize(
    "connections, externals, message",
    [
        ([(("first", 1), ("second", 0))], [("first", 0)], "unconnected"),
        ([(("first", 1), ("second", 0))], [("first", 0), ("first", 1), ("second", 1)], "more than once"),
        ([(("first", 2), ("second", 0))], [("first", 0), ("second", 1)], "no port 2"),
        ([(("third", 0), ("second", 0))], [("first", 0), ("second", 1)], "on component third"),
    ],
)
def test_bad_connections_fail(connections, externals, message):
    first, second = section(0.4e-9, 0.3e-12), section(0.7e-9, 0.1e-12)
    with pytest.raises(ValueError, match=message):
        compose.compose([("first", first), ("second", second)], connections, externals)


def test_other_reference_fails():
    odd = section(0.4e-9, 0.3e-12)
    odd.renormalize(75)
    with pytest.raises(ValueError, match="50 ohm"):
        compose.compose([("odd", odd)], [], [("odd", 0), ("odd", 1)])


def test_renormalize_port_to_100_ohm():
    resistor = compose.renormalize_port(MEDIA.resistor(10), 1, 100)
    assert np.allclose(resistor.z0, [[50, 100]])
    assert np.allclose(resistor.s[:, 0, 0], 0.375)
    assert np.allclose(resistor.s[:, 1, 1], -0.25)
    assert np.allclose(resistor.s[:, 1, 0], 2 * np.sqrt(5000) / 160)


# ---- Touchstone ----

def random_network(ports, seed):
    rng = np.random.default_rng(seed)
    s = 0.3 * (rng.standard_normal((5, ports, ports)) + 1j * rng.standard_normal((5, ports, ports)))
    return skrf.Network(frequency=skrf.Frequency(1, 5, 5, unit="GHz"), s=s, z0=50)


@pytest.mark.parametrize("ports", [1, 2, 3, 5])
def test_touchstone_round_trip_agrees_with_skrf(tmp_path, ports):
    original = random_network(ports, ports)

    # read our own file with skrf and skrf's with ours
    ours = tmp_path / f"ours.s{ports}p"
    compose.write_touchstone(original, ours)
    assert np.allclose(skrf.Network(str(ours)).s, original.s, atol=1e-12)
    original.write_touchstone(filename="theirs", dir=str(tmp_path), form="db")
    theirs = compose.read_touchstone(tmp_path / f"theirs.s{ports}p")
    assert np.allclose(theirs.s, original.s, atol=1e-6)
    assert np.allclose(theirs.f, original.f)
    assert np.allclose(compose.read_touchstone(ours).s, original.s, atol=1e-12)


def test_touchstone_units_and_forms(tmp_path):
    path = tmp_path / "thru.s2p"
    path.write_text(
        "! attenuator\n"
        "# MHz S MA R 50\n"
        "100 0.1 0 0.5 -90 0.25 90 0.2 180\n"
        "200 0.1 0 0.5 -90 0.25 90 0.2 180 ! trailing comment\n"
    )
    result = compose.read_touchstone(path)
    assert np.allclose(result.f, [100e6, 200e6])
    assert np.allclose(result.s[0], [[0.1, 0.25j], [-0.5j, -0.2]])


def test_garbled_touchstone_case_fails(cases):
    with pytest.raises(ValueError, match=r"garbled\.s2p:4: 8 numbers"):
        compose.read_touchstone(cases / "garbled.s2p")


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.s2p"):
        compose.read_touchstone(tmp_path / "absent.s2p")


GARBLED_TOUCHSTONE = {
    "no_option.s2p": "1e9 0 0 1 0 1 0 0 0\n",
    "bad_option.s2p": "# GHz S RJ R 50\n1 0 0 1 0 1 0 0 0\n",
    "y_parameters.s2p": "# GHz Y RI R 50\n1 0 0 1 0 1 0 0 0\n",
    "text.s2p": "# GHz S RI R 50\n1 0 0 1 zero 1 0 0 0\n",
    "falling.s2p": "# GHz S RI R 50\n2 0 0 1 0 1 0 0 0\n1 0 0 1 0 1 0 0 0\n",
    "short.s3p": "# GHz S RI R 50\n1 0 0 0 0 0 0\n0 0 0 0 0 0\n0 0 0 0\n",
    "misaligned.s3p": "# GHz S RI R 50\n1 0 0 0 0 0 0\n0 0 0 0 0 0\n0 0 0 0 2 0 0 0 0\n"
    "0 0 0 0 0 0\n0 0 0 0 0 0\n0 0 0 0 0 0\n",
    "no_data.s1p": "# GHz S RI R 50\n",
    "version2.s2p": "[Version] 2.0\n# GHz S RI R 50\n",
    "wrong_name.txt": "# GHz S RI R 50\n1 0 0\n",
}


@pytest.mark.parametrize("name", GARBLED_TOUCHSTONE)
def test_garbled_touchstone_fails_naming_file(tmp_path, name):
    path = tmp_path / name
    path.write_text(GARBLED_TOUCHSTONE[name])
    with pytest.raises(ValueError, match=name.replace(".", r"\.")):
        compose.read_touchstone(path)


def test_write_needs_one_real_reference(tmp_path):
    mixed = compose.renormalize_port(MEDIA.resistor(10), 1, 100)
    with pytest.raises(ValueError, match="one real reference"):
        compose.write_touchstone(mixed, tmp_path / "mixed.s2p")


# ---- ngspice multi-port table ----

def write_table(path, s, names):
    header = ["frequency"] + [name for name in names for _ in range(2)]
    lines = ["  ".join(header)]
    for frequency, matrix in zip(FREQUENCY.f, s):
        values = [frequency]
        for name in names:
            row, column = (int(part) - 1 for part in name.split("_")[1:])
            values += [matrix[row, column].real, matrix[row, column].imag]
        lines.append("  ".join(f"{value:.10e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def test_three_port_table_in_shuffled_order(tmp_path):
    rng = np.random.default_rng(7)
    s = rng.standard_normal((len(FREQUENCY.f), 3, 3)) + 1j * rng.standard_normal((len(FREQUENCY.f), 3, 3))
    names = [f"s_{row}_{column}" for row in range(1, 4) for column in range(1, 4)]
    rng.shuffle(names)
    path = tmp_path / "sp3.txt"
    write_table(path, s, names)
    result = compose.read_sp_table(path, z0=50)
    assert result.nports == 3
    assert np.allclose(result.s, s, rtol=1e-9)
    assert np.allclose(result.z0, 50)


@pytest.mark.parametrize(
    "names",
    [
        ["s_1_1", "s_1_2", "s_2_1"],
        ["s_1_1", "s_1_2", "s_2_1", "s_2_1"],
        ["s_1_1", "s_1_2", "s_2_1", "s_3_3"],
    ],
)
def test_incomplete_table_fails(tmp_path, names):
    path = tmp_path / "sp.txt"
    write_table(path, np.zeros((len(FREQUENCY.f), 3, 3), dtype=complex), names)
    with pytest.raises(ValueError, match=r"sp\.txt:1: "):
        compose.read_sp_table(path)
