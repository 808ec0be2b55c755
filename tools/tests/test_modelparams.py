# Model parameter extraction tests
import numpy as np
import pytest
import skrf

import modelparams


def series_resistor(resistance, frequency):
    """Return a series resistor as a 50 ohm two-port."""
    scale = skrf.Frequency.from_f(frequency, unit="Hz")
    z = resistance / 50.0
    s11 = z / (z + 2)
    s21 = 2 / (z + 2)
    s = np.tile(np.array([[s11, s21], [s21, s11]]), (len(frequency), 1, 1))
    return skrf.Network(frequency=scale, s=s, z0=50.0)


def test_section_loss_of_a_series_resistor():
    frequency = np.array([1e8, 1e9])
    loss = modelparams.section_loss(series_resistor(2.0, frequency), 50.0)
    assert np.allclose(loss, 2.0 / 100.0, rtol=1e-9)


def test_path_loss_sums_the_sections_on_each_path():
    frequency = np.array([1e9])
    gate = [series_resistor(1.0, frequency) for _ in range(5)]
    drain = [series_resistor(2.0, frequency) for _ in range(5)]

    # every path crosses k + 1 gate sections and 4 - k drain sections
    paths = [np.exp(-((k + 1) * 1.0 / 100 + (4 - k) * 2.0 / 200)) for k in range(4)]
    expected = -20 * np.log10(np.mean(paths))
    assert modelparams.path_loss_db(gate, drain)[0] == pytest.approx(expected, rel=1e-9)


def test_fit_poles_finds_two_known_poles():
    frequency = 10 ** np.linspace(8, 10.3, 24)
    poles = [6e9, 2.2e10]
    gain = 3.0 * 10 ** (modelparams.pole_response_db(frequency, poles) / 20)
    found, misfit = modelparams.fit_poles(frequency, gain)
    assert found == pytest.approx(poles, rel=1e-3)
    assert misfit < 1e-3


def test_fit_poles_needs_points_in_its_band():
    frequency = 10 ** np.linspace(8, 9.2, 10)
    with pytest.raises(ValueError, match="points between"):
        modelparams.fit_poles(frequency, np.ones(len(frequency)))


def test_core_values_read_gm_and_terminations():
    admittance = np.zeros((1, 10, 10), complex)
    for cell in range(4):
        admittance[0, 4 + cell, cell] = 0.02
        admittance[0, 4 + cell, 4 + cell] = 1e-4
    admittance[0, 9, 9] = 1 / 100.0
    gate_termination = np.array([55.0])
    vgb = 5.0
    node = np.array([1 / (1 / vgb + 1 / 55.0)])
    values = modelparams.core_values(admittance, node, gate_termination)
    assert values["gm_s"][0] == pytest.approx(0.08)
    assert values["gout_s"][0] == pytest.approx(4e-4)
    assert values["zvgb_ohm"][0] == pytest.approx(vgb)
    assert values["rdt_ohm"][0] == pytest.approx(100.0)


def test_divider_gain_of_matched_terminations():
    values = {"gm_s": 0.08, "gout_s": 0.0, "rgt_ohm": 50.0, "zvgb_ohm": 0.0, "rdt_ohm": 100.0}
    assert modelparams.divider_gain(values, 0.0) == pytest.approx(2 * 0.08 * 0.5 * 50)


def test_standing_waves_close_the_gap_to_the_composed_gain():
    values = {"rgt_ohm": 50.0, "rdt_ohm": 100.0, "line_loss_db": 1.0, "high_gm_s": 0.08, "high_gout_s": 0.0,
              "high_zvgb_ohm": 0.0, "high_pole1_hz": 1e10, "high_pole2_hz": 2e10}
    plain = modelparams.model_gain(values, "high")
    assert plain == pytest.approx(2 * 0.08 * 0.5 * 50 * 10 ** (-1 / 20))
    at_model = 10 ** (modelparams.pole_response_db(modelparams.MODEL_HZ, (1e10, 2e10)) / 20)
    assert modelparams.lines_db(values, "high", plain * at_model) == pytest.approx(0.0, abs=1e-12)
    assert modelparams.lines_db(values, "high", -2 * plain * at_model) == pytest.approx(6.0206, abs=1e-4)
    values["high_lines_db"] = modelparams.lines_db(values, "high", 0.5 * plain * at_model)
    assert modelparams.model_gain(values, "high") * at_model == pytest.approx(0.5 * plain * at_model, rel=1e-12)


def test_write_parameters_refuses_a_missing_name(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        modelparams.write_parameters(tmp_path / "model.params", {"vdd_v": 1.8}, "test")
