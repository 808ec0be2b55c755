# Line fit tests
import json
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest
import skrf

import line_fit
import section_values
import sparam

ROOT = Path(__file__).resolve().parents[2]
FREQUENCIES = np.array([0.1, 0.3, 1, 2, 3, 5, 8, 10, 15, 20]) * 1e9
DIGEST = "ab" * 32
SIZE = {"gate_half": 0.5, "gate_full": 1.0, "gate_end": 1.2, "drain_half": 1.0, "drain_full": 2.0, "drain_end": 1.8}

# Substrate resistance at ends a and b. The gate kinds lose more on sub20 and
# the drain kinds on sub1, so each kind must pick its own bracket.
RSUB = {
    "gate": {"sub1": (120.0, 150.0), "sub20": (900.0, 1100.0)},
    "drain": {"sub1": (700.0, 800.0), "sub20": (90.0, 110.0)},
}
COUPLING = {"gate": -0.03, "drain": -0.05}
STUB_L, STUB_R = 46.2e-12, 0.81


def three_branch(size=1.0, factor=1.0):
    """Return a known ladder with branch corners near 0.5, 3 and 15 GHz."""
    return line_fit.SeriesFit(
        1.5 * factor * size,
        700e-12 * size * (1 - 0.02 * (factor - 1)),
        tuple(value * factor ** 0.5 * size for value in (0.314, 1.51, 4.71)),
        tuple(value * size for value in (100e-12, 80e-12, 50e-12)),
    )


def section(kind, substrate, corner):
    size = SIZE[kind]
    ends = RSUB[kind.split("_")[0]][substrate]
    return (
        three_branch(size, line_fit.corner_factor(corner)),
        line_fit.ShuntFit(60e-15 * size, ends[0]),
        line_fit.ShuntFit(45e-15 * size, ends[1]),
    )


def pi(series, shunt_a, shunt_b, frequencies=FREQUENCIES):
    omega = 2 * np.pi * frequencies
    y_series = series.admittance(omega)
    y = np.empty((len(frequencies), 2, 2), dtype=complex)
    y[:, 0, 0] = shunt_a.admittance(omega) + y_series
    y[:, 1, 1] = shunt_b.admittance(omega) + y_series
    y[:, 0, 1] = y[:, 1, 0] = -y_series
    return y


def pair(first, second, coupling, frequencies=FREQUENCIES):
    """Return Y of two sections in series, a-m and m-b, coupled on their L0."""
    incidence = np.array([[1, 0], [-1, 1], [0, -1]])
    mutual = coupling * np.sqrt(first[0].l0 * second[0].l0)
    y = np.empty((len(frequencies), 3, 3), dtype=complex)
    for index, omega in enumerate(2 * np.pi * frequencies):
        branches = np.array([
            [first[0].ladder(omega), 1j * omega * mutual],
            [1j * omega * mutual, second[0].ladder(omega)],
        ])
        y[index] = incidence @ np.linalg.inv(branches) @ incidence.T
        y[index] += np.diag([
            first[1].admittance(omega),
            first[2].admittance(omega) + second[1].admittance(omega),
            second[2].admittance(omega),
        ])
    return y


def write_solve(folder, cell, variant, y, digest=DIGEST, frequencies=FREQUENCIES):
    directory = Path(folder) / cell
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / (variant + (".s2p" if y.shape[1] == 2 else ".s3p"))
    s = section_values.scattering(y, 50.0)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"), s=s, z0=50.0)
    network.write_touchstone(str(path), form="ri")
    record = {"frequencies": list(frequencies), "stack": "test", "variant": variant, "digest": digest}
    (directory / (variant + ".json")).write_text(json.dumps(record))
    return path


def make_solves(folder, corners=tuple(line_fit.CORNERS), coupling=COUPLING):
    for kind in SIZE:
        for substrate in ("sub1", "sub20"):
            for corner in corners:
                write_solve(folder, kind, f"{substrate}_{corner}", pi(*section(kind, substrate, corner)))
    for line, k in coupling.items():
        full = f"{line}_full"
        for substrate, value in zip(("sub1", "sub20"), np.broadcast_to(k, 2)):
            sections = section(full, substrate, "tt")
            write_solve(folder, f"{line}_pair", f"{substrate}_tt", pair(sections, sections, value))
    return folder


def quiet(*_):
    pass


@pytest.fixture(scope="module")
def solved(tmp_path_factory):
    """Fit every kind at every corner once and write the include."""
    folder = make_solves(tmp_path_factory.mktemp("lines"))
    include = folder / "lines_solved.sp"
    # the include takes the lines of record from beside it, as in cells/
    for name in ("line_section.sp", "gate_line.sp", "drain_line.sp"):
        shutil.copy(ROOT / "cells" / name, folder / name)
    arguments = ["fit", "--lines", str(folder), "--out", str(include), "--stub-l", "46.2p", "--stub-r", "0.81"]
    assert line_fit.main(arguments) == 0
    model, fits, solves = line_fit.build_model(str(folder), list(line_fit.CORNERS), STUB_L, STUB_R, report=quiet)
    return folder, include, model, fits, solves


# ---- kit numbers ----

def test_metal_numbers_match_the_kit():
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    name = "sw_sky130_fd_pr__res_generic_m5_rs"
    for corner, sheet in line_fit.SHEETS.items():
        text = (kit / f"parameters_res_{corner}.spice").read_text()
        match = re.search(rf"\.param {name} = \{{([0-9.e+-]+)\+corner_factor\*([0-9.e+-]+)\}}", text)
        assert match, f"no {name} line in parameters_res_{corner}.spice"
        assert sheet == pytest.approx(float(match[1]) + float(match[2]), rel=1e-12)
    models = (kit / "models_resistors.spice").read_text()
    tc1 = re.search(r"tc1sky130_fd_pr__res_generic_m5\s*=\s*([0-9.e+-]+)", models)
    tc2 = re.search(r"tc2sky130_fd_pr__res_generic_m5\s*=\s*([0-9.e+-]+)", models)
    assert float(tc1[1]) == line_fit.METAL_TC1
    assert float(tc2[1]) == line_fit.METAL_TC2
    assert "tref = 30" in models


def test_corners_match_the_limits():
    limits = tomllib.loads((ROOT / "signoff" / "distamp.limits.toml").read_text())
    for corner in limits["corner"]:
        res, temperature = line_fit.CORNERS[corner["name"]]
        assert temperature == corner["temp"]
        assert res == {"high": "high", "low": "low"}.get(corner.get("res"), "nom")


def test_corner_factors():
    factors = {corner: line_fit.corner_factor(corner) for corner in line_fit.CORNERS}
    print(factors)
    expected = {"tt": 0.98949, "ss_hot": 1.38500, "ss_cold": 0.87427, "ff_cold": 0.60106, "ff_hot": 0.95219}
    for corner, value in expected.items():
        assert factors[corner] == pytest.approx(value, abs=5e-5)


def test_parses_spice_numbers():
    assert line_fit.parse_value("46.2p") == pytest.approx(46.2e-12)
    assert line_fit.parse_value("0.81") == 0.81
    assert line_fit.parse_value("2meg") == 2e6
    assert line_fit.parse_value("46.2pH") == pytest.approx(46.2e-12)
    for text in ("4x6p", "46.2x", "", "p"):
        with pytest.raises(ValueError, match="not a number"):
            line_fit.parse_value(text)


# ---- series and shunt fits ----

def test_recovers_three_branch_ladder():
    known = three_branch()
    y_series = known.admittance(2 * np.pi * FREQUENCIES)
    for branches in (2, 3):
        fit = line_fit.fit_series(FREQUENCIES, y_series, branches)
        l_error, r_error = line_fit.series_errors(fit, FREQUENCIES, y_series)
        print(f"{branches} branches: L {np.max(np.abs(l_error)) * 100:.3f} %, R {np.max(np.abs(r_error)) * 100:.3f} %")
        line_fit.check_series(fit, FREQUENCIES, y_series, "ladder")
        # held up to 10 GHz; the three-branch fit recovers the ladder at every point
        points = line_fit.held(FREQUENCIES) if branches == 2 else np.ones(len(FREQUENCIES), bool)
        assert np.all(np.abs(l_error[points]) <= 0.01) and np.all(np.abs(r_error[points]) <= 0.05)
    assert fit.l0 == pytest.approx(known.l0, rel=1e-4)
    assert sorted(fit.resistances) == pytest.approx(sorted(known.resistances), rel=1e-3)


def test_refuses_one_branch_on_three():
    y_series = three_branch().admittance(2 * np.pi * FREQUENCIES)
    fit = line_fit.fit_series(FREQUENCIES, y_series, 1)
    with pytest.raises(line_fit.FitError, match=r"1 branch misses at [0-9.]+ GHz: L [-+][0-9.]+ %"):
        line_fit.check_series(fit, FREQUENCIES, y_series, "ladder")


@pytest.mark.parametrize("low, high, worst", [(1.03, 1.015, 2), (1.015, 1.03, 10)])
def test_refusal_names_the_worst_point(low, high, worst):
    fit = three_branch()
    omega = 2 * np.pi * FREQUENCIES
    measured = 1 / fit.admittance(omega)
    inductance = measured.imag / omega
    inductance[FREQUENCIES == 2e9] *= low
    inductance[FREQUENCIES == 10e9] *= high
    y_series = 1 / (measured.real + 1j * omega * inductance)
    with pytest.raises(line_fit.FitError, match=rf"misses at {worst} GHz: L -2.9.*2 of \d+ held points miss"):
        line_fit.check_series(fit, FREQUENCIES, y_series, "ladder")


def test_fits_bridging_capacitance():
    known = three_branch()
    known.bridge = 5e-15
    y_series = known.admittance(2 * np.pi * FREQUENCIES)
    assert line_fit.shows_bridge(FREQUENCIES, y_series)
    assert not line_fit.shows_bridge(FREQUENCIES, three_branch().admittance(2 * np.pi * FREQUENCIES))
    fit = line_fit.fit_series(FREQUENCIES, y_series, 3, bridge=True)
    print(f"bridge {fit.bridge * 1e15:.4f} fF")
    line_fit.check_series(fit, FREQUENCIES, y_series, "bridged")
    assert fit.bridge == pytest.approx(5e-15, rel=1e-3)


@pytest.mark.parametrize("branches, parallel, known", [
    (1, False, line_fit.ShuntFit(60e-15, 250.0)),
    (1, True, line_fit.ShuntFit(60e-15, 250.0, 12e-15)),
    (2, True, line_fit.ShuntFit(40e-15, 900.0, 12e-15, ((25e-15, 60.0),))),
])
def test_recovers_shunt(branches, parallel, known):
    y_shunt = known.admittance(2 * np.pi * FREQUENCIES)
    fit = line_fit.fit_shunt(FREQUENCIES, y_shunt, branches, parallel)
    print(fit)
    line_fit.check_shunt(fit, FREQUENCIES, y_shunt, "shunt")
    assert fit.cox == pytest.approx(known.cox, rel=1e-5)
    assert fit.rsub == pytest.approx(known.rsub, rel=1e-5)
    assert fit.parallel == pytest.approx(known.parallel, rel=1e-5, abs=1e-20)
    for (capacitance, resistance), (expected_c, expected_r) in zip(fit.more, known.more):
        assert capacitance == pytest.approx(expected_c, rel=1e-5)
        assert resistance == pytest.approx(expected_r, rel=1e-5)


def test_refuses_shunt_that_needs_more():
    y_shunt = line_fit.ShuntFit(60e-15, 250.0, 30e-15).admittance(2 * np.pi * FREQUENCIES)
    fit = line_fit.fit_shunt(FREQUENCIES, y_shunt)
    with pytest.raises(line_fit.FitError, match="shunt fit with 1 branch misses at"):
        line_fit.check_shunt(fit, FREQUENCIES, y_shunt, "shunt")


def test_refuses_inductive_shunt():
    omega = 2 * np.pi * FREQUENCIES
    y_shunt = line_fit.ShuntFit(60e-15, 250.0).admittance(omega) + 1 / (1j * omega * 20e-9)
    with pytest.raises(line_fit.FitError, match="expected a capacitance"):
        line_fit.fit_shunt(FREQUENCIES, y_shunt)


def test_fit_kind_refuses_one_branch(tmp_path):
    folder = make_solves(tmp_path, corners=("tt",))
    solves = line_fit.find_solves(str(folder), "gate_full", 2, ("tt",))
    # one branch corner gives two branches at it, one that scales with the metal and one that does not
    with pytest.raises(line_fit.FitError, match=r"gate_full sub\d+_tt: series fit with 2 branches misses at"):
        line_fit.fit_kind("gate_full", solves, 1, 1, report=quiet)


# Palace solve of a drawn drain section (tools/section_solve.py, fine mesh, 20 ohm cm, tt)
PROBE = """\
# Hz S RI R 50
1.0000000000e+08 8.630079431823e-02 5.530689656820e-03 9.136709767478e-01 -7.134475780475e-03 9.136709833790e-01 -7.134474889443e-03 8.630207849751e-02 5.542476959511e-03
3.0000000000e+08 8.655643025662e-02 1.659633677789e-02 9.131920019527e-01 -2.138436491782e-02 9.131920020060e-01 -2.138436411767e-02 8.656796844323e-02 1.663090333288e-02
1.0000000000e+09 8.958487188493e-02 5.543243505544e-02 9.078986716353e-01 -7.060947255655e-02 9.078986718295e-01 -7.060946947397e-02 8.970394178604e-02 5.552084047667e-02
3.0000000000e+09 1.198791599239e-01 1.640132143710e-01 8.678468515004e-01 -1.997592546224e-01 8.678468507668e-01 -1.997592536696e-01 1.206218657303e-01 1.639236855399e-01
6.0000000000e+09 2.178100814776e-01 2.931738009673e-01 7.616953314548e-01 -3.508032766249e-01 7.616953296583e-01 -3.508032743716e-01 2.198354595155e-01 2.921615582235e-01
1.0000000000e+10 3.870674870284e-01 3.768770348130e-01 5.865023511955e-01 -4.634439683018e-01 5.865023511183e-01 -4.634439655838e-01 3.909676632473e-01 3.734923002569e-01
2.0000000000e+10 7.190131721181e-01 3.076514310439e-01 2.409107378137e-01 -4.694252494286e-01 2.409107387247e-01 -4.694252535380e-01 7.248569979569e-01 2.951808985070e-01
"""


def test_fits_a_field_solve(tmp_path):
    path = tmp_path / "drain_full" / "sub20_tt.s2p"
    path.parent.mkdir()
    path.write_text(PROBE)
    path.with_suffix(".json").write_text(json.dumps({"digest": DIGEST, "variant": "sub20_tt", "ports": ["a", "b"]}))
    fits = line_fit.fit_kind("drain_full", {"sub20_tt": line_fit.read_solve(str(path))}, report=print)
    fit = fits["sub20_tt"]
    print(line_fit.describe_series(fit.series), fit.shunt_a, fit.shunt_b)
    errors = fit.residuals()
    for key, bound in (("l", 0.01), ("r", 0.05), ("c_a", 0.02), ("c_b", 0.02), ("g_a", 1), ("g_b", 1)):
        print(f"{key}: worst {np.max(np.abs(errors[key])):.4f} of {bound}")
        assert np.all(np.abs(errors[key]) <= bound)
    # the solve's L rises 2 % from 10 to 20 GHz, which only a bridging C holds
    assert fit.series.bridge > 1e-15


# ---- the fitted model ----

def test_every_variant_within_bounds(solved):
    _, _, model, fits, _ = solved
    for kind, variants in fits.items():
        assert len(variants) == 10
        for variant, fit in variants.items():
            errors = fit.residuals()
            keep = line_fit.held(fit.frequencies)
            assert np.all(np.abs(errors["l"][keep]) <= 0.01), (kind, variant)
            assert np.all(np.abs(errors["r"][keep]) <= 0.05), (kind, variant)
            assert np.all(np.abs(errors["c_a"]) <= 0.02) and np.all(np.abs(errors["c_b"]) <= 0.02)
            assert np.all(np.abs(errors["g_a"]) <= 1) and np.all(np.abs(errors["g_b"]) <= 1)
            assert len(fit.series.resistances) >= 2
    line_fit.report_fits(fits)


def test_model_gives_each_solved_corner(solved):
    _, _, model, fits, _ = solved
    for kind, variants in fits.items():
        for variant, fit in variants.items():
            substrate, corner = line_fit.VARIANT.match(variant).group("substrate", "corner")
            res, temperature = line_fit.CORNERS[corner]
            lowloss = substrate != model.lossy[kind]
            for name, expected in fit.elements().items():
                value = model.element(kind, name, line_fit.SHEETS[res], temperature, lowloss)
                assert value == pytest.approx(expected, rel=1e-9), (kind, variant, name)


def test_each_kind_picks_its_lossier_bracket(solved):
    _, _, model, _, _ = solved
    print(model.lossy)
    assert model.lossy == {"gate_half": "sub20", "gate_full": "sub20", "gate_end": "sub20",
                           "drain_end": "sub1", "drain_full": "sub1", "drain_half": "sub1"}


@pytest.mark.parametrize("swap", [False, True])
def test_lossier_bracket_in_both_orders(solved, swap):
    _, _, _, _, solves = solved
    group = dict(solves["gate_full"])
    if swap:
        group["sub1_tt"], group["sub20_tt"] = group["sub20_tt"], group["sub1_tt"]
    lossy, figures = line_fit.lossier_bracket("gate_full", group, ["sub1", "sub20"])
    print(figures)
    assert figures[lossy] > figures["sub1" if lossy == "sub20" else "sub20"]
    assert lossy == ("sub1" if swap else "sub20")


def test_coupling_gives_the_solved_mutual(solved):
    folder, _, model, fits, _ = solved
    sheet = line_fit.SHEETS["nom"]
    for line, k in COUPLING.items():
        spec = line_fit.LINES[line]
        for substrate in ("sub1", "sub20"):
            variant = f"{substrate}_tt"
            lowloss = substrate != model.lossy[spec["full"]]
            full = fits[spec["full"]][variant].series

            # the pair reads k of M over the sections' whole L at 1 GHz
            known = section(spec["full"], substrate, "tt")[0]
            solve = line_fit.read_solve(str(folder / spec["pair"] / f"{variant}.s3p"))
            measured = section_values.pair_values(solve.frequencies, solve.y)["k"][FREQUENCIES == 1e9][0]
            assert measured == pytest.approx(k * known.l0 / known.inductance(1e9), rel=1e-6)

            # K on the L0 inductors gives M = k sqrt(L1 L2) back, between full sections
            full_full = model.coupling(line, line_fit.neighbour_name(1), sheet, lowloss)
            assert full_full * full.l0 == pytest.approx(measured * full.inductance(1e9), rel=1e-9)
            assert full_full * full.l0 == pytest.approx(k * known.l0, rel=1e-2)

            # and between each end section and its full neighbour
            sections = spec["sections"]
            for index in (0, 3):
                first = fits[sections[index]][variant].series
                second = fits[sections[index + 1]][variant].series
                coupling = model.coupling(line, line_fit.neighbour_name(index), sheet, lowloss)
                target = measured * np.sqrt(first.inductance(1e9) * second.inductance(1e9))
                assert coupling * np.sqrt(first.l0 * second.l0) == pytest.approx(target, rel=1e-9)


def test_no_coupling_under_the_floor(tmp_path, capsys):
    folder = make_solves(tmp_path, corners=("tt",), coupling={"gate": 0.004, "drain": -0.05})
    include = tmp_path / "lines.sp"
    arguments = ["fit", "--lines", str(folder), "--out", str(include), "--stub-l", "46p", "--stub-r", "0.8", "--corners", "tt"]
    assert line_fit.main(arguments) == 0
    text = include.read_text()
    assert re.search(r"gate line: \|k\| at most 0\.00\d+, under 0.01, so no mutual", capsys.readouterr().out)
    gate = text[text.index(".subckt gate_line"):text.index(".ends gate_line")]
    drain = text[text.index(".subckt drain_line"):text.index(".ends drain_line")]
    assert not re.search(r"^k", gate, re.M)
    assert len(re.findall(r"^k\d\d lx\d_0 lx\d_0 ", drain, re.M)) == 4


@pytest.mark.parametrize("gate", [(0.004, 0.02), (0.02, 0.004)])
def test_strongest_pair_decides_the_floor(tmp_path, gate):
    folder = make_solves(tmp_path, corners=("tt",), coupling={"gate": gate, "drain": (0.003, -0.003)})
    model, _, _ = line_fit.build_model(str(folder), ["tt"], STUB_L, STUB_R, report=quiet)
    assert set(model.couplings) == {"gate"}
    weak = "sub1" if gate[0] < gate[1] else "sub20"
    lowloss = weak != model.lossy["gate_full"]
    assert 0 < model.coupling("gate", line_fit.neighbour_name(1), line_fit.SHEETS["nom"], lowloss) < 0.01


def test_refuses_coupling_of_one(tmp_path):
    # M of 1.1 L0 reads k near 0.9 against the whole L, but needs K = 1.1 on L0
    folder = make_solves(tmp_path, corners=("tt",), coupling={"gate": -0.03, "drain": 1.1})
    with pytest.raises(line_fit.FitError, match=r"\|K\| must stay under 1"):
        line_fit.build_model(str(folder), ["tt"], STUB_L, STUB_R, report=quiet)


def test_nodal_evaluation_matches_the_pi():
    series, shunt_a, shunt_b = section("drain_full", "sub1", "tt")
    fit = line_fit.SectionFit(series, shunt_a, shunt_b, FREQUENCIES, pi(series, shunt_a, shunt_b))
    values = fit.elements()
    rows = line_fit.section_elements("x1", "drain_full", values.keys(), "p", "q")
    elements = [(name, letter, first, second, values[element]) for name, letter, first, second, _, element in rows]
    for frequency in (0.1e9, 3e9, 20e9):
        y = line_fit.nodal_admittance(elements, [], ("p", "q"), frequency)
        assert np.allclose(y, fit.admittance([frequency])[0], rtol=1e-10, atol=0)


# ---- the include ----

def subckt_line(text, name):
    match = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    assert match, f"no .subckt {name}"
    return match[1].split()


def test_include_ports_and_header(solved):
    _, include, model, _, _ = solved
    text = include.read_text()
    print(f"{include}: {len(text)} bytes")
    for name in ("gate_line", "drain_line"):
        # the same ports as the line of record, and each section alone as a two-port
        assert subckt_line(text, name) == subckt_line((ROOT / "cells" / f"{name}.sp").read_text(), f"{name}_record")
        assert [subckt_line(text, f"{name}_section{index}") for index in range(5)] == [["a", "b", "sub"]] * 5
    assert re.findall(r"^\.include (\S+)$", text, re.M) == ["line_section.sp", "gate_line.sp", "drain_line.sp"]
    assert ".param lines_brackets = 2\n.csparam lines_brackets = {lines_brackets}" in text
    assert text.startswith("* distamp solved lines\n* Generated by tools/line_fit.py")
    assert re.findall(r"^\* digest: (\S+)$", text, re.M) == [DIGEST]
    assert text.count("gate_full/sub20_ss_cold.s2p") == 1
    assert ".param lines_lowloss = 0\n.csparam lines_lowloss = {lines_lowloss}" in text


def test_include_orientation_and_stubs(solved):
    _, include, _, _, _ = solved
    text = include.read_text()
    gate = text[text.index(".subckt gate_line"):text.index(".ends gate_line")]
    # terminal a of the first half faces in, of the terminated end faces g4's tap
    assert re.search(r"^lx0_0 in x0_1 \{lines_gate_half_l0\}", gate, re.M)
    assert re.search(r"^cx0_oxa in x0_sa \{lines_gate_half_cox_a\}", gate, re.M)
    assert re.search(r"^lx4_0 t4 x4_1 \{lines_gate_end_l0\}", gate, re.M)
    assert re.search(r"^cx4_oxb gt x4_sb \{lines_gate_end_cox_b\}", gate, re.M)
    for index, pin in enumerate(("g1", "g2", "g3", "g4"), 1):
        assert re.search(rf"^ls{pin} t{index} s{pin} \{{lines_stub_l\}}$", gate, re.M)
        assert re.search(rf"^rs{pin} s{pin} {pin} \{{lines_stub_r\}}", gate, re.M)
    drain = text[text.index(".subckt drain_line"):text.index(".ends drain_line")]
    # the drain taps have no stubs, so the sections meet at the core pins
    assert re.search(r"^lx0_0 dt x0_1 \{lines_drain_end_l0\}", drain, re.M)
    assert re.search(r"^lx1_0 d1 x1_1 \{lines_drain_full_l0\}", drain, re.M)
    assert re.search(r"^cx4_oxb out x4_sb \{lines_drain_half_cox_b\}", drain, re.M)
    assert "lines_stub" not in drain


def test_refuses_mixed_digests(tmp_path):
    folder = make_solves(tmp_path, corners=("tt",))
    write_solve(folder, "drain_half", "sub20_tt", pi(*section("drain_half", "sub20", "tt")), digest="cd" * 32)
    with pytest.raises(ValueError, match="different GDS digests"):
        line_fit.build_model(str(folder), ["tt"], STUB_L, STUB_R, report=quiet)


def test_refuses_missing_record_and_variant(tmp_path):
    folder = make_solves(tmp_path, corners=("tt",))
    (folder / "gate_half" / "sub1_tt.json").unlink()
    with pytest.raises(FileNotFoundError, match="sub1_tt.json: no such file"):
        line_fit.build_model(str(folder), ["tt"], STUB_L, STUB_R, report=quiet)
    folder = make_solves(tmp_path / "second", corners=("tt", "ss_hot"))
    (folder / "gate_half" / "sub20_ss_hot.s2p").unlink()
    with pytest.raises(FileNotFoundError, match="gate_half: no solve for sub20_ss_hot"):
        line_fit.build_model(str(folder), ["tt", "ss_hot"], STUB_L, STUB_R, report=quiet)
    (folder / "gate_half" / "sub20_tt.s2p").unlink()
    with pytest.raises(ValueError, match="gate_half: substrates sub1, expected two brackets"):
        line_fit.build_model(str(folder), ["tt", "ss_hot"], STUB_L, STUB_R, report=quiet)


@pytest.mark.parametrize("change, message", [
    ({"digest": None}, "no sha256 'digest'"),
    ({"digest": "AB" * 32}, "no sha256 'digest'"),
    ({"variant": "sub20_tt"}, "variant 'sub20_tt' but the file is sub1_tt"),
    ({"frequencies_hz": list(FREQUENCIES[:-1])}, "frequencies_hz differ"),
    ({"frequencies": list(FREQUENCIES * 1.01)}, "frequencies differ"),
    ({"ports": ["a", "m", "b"]}, "ports a m b, expected a b"),
])
def test_refuses_inconsistent_record(tmp_path, change, message):
    path = write_solve(tmp_path, "gate_full", "sub1_tt", pi(*section("gate_full", "sub1", "tt")))
    record = path.with_suffix(".json")
    meta = json.loads(record.read_text())
    meta.update(change)
    record.write_text(json.dumps(meta))
    with pytest.raises(ValueError, match=message):
        line_fit.read_solve(str(path))


def test_refuses_garbled_record(tmp_path):
    path = write_solve(tmp_path, "gate_full", "sub1_tt", pi(*section("gate_full", "sub1", "tt")))
    path.with_suffix(".json").write_text('{"digest": ')
    with pytest.raises(ValueError, match="sub1_tt.json:1: not JSON"):
        line_fit.read_solve(str(path))


def test_refuses_short_band(tmp_path):
    folder = make_solves(tmp_path, corners=("tt",))
    short = FREQUENCIES[FREQUENCIES <= 10e9]
    write_solve(folder, "gate_full", "sub1_tt", pi(*section("gate_full", "sub1", "tt"), frequencies=short), frequencies=short)
    with pytest.raises(line_fit.FitError, match="solved from 0.1 to 10 GHz, the fit needs 0.1 to 20 GHz"):
        line_fit.build_model(str(folder), ["tt"], STUB_L, STUB_R, report=quiet)


def test_refuses_to_write_a_missed_fit(tmp_path, capsys):
    folder = make_solves(tmp_path, corners=("tt",))
    # a series R that falls with frequency, which no R || L ladder gives
    series, shunt_a, shunt_b = section("drain_full", "sub1", "tt")
    y = pi(series, shunt_a, shunt_b)
    omega = 2 * np.pi * FREQUENCIES
    impedance = -1 / y[:, 0, 1]
    falling = impedance.real[0] * (1 - 0.5 * FREQUENCIES / FREQUENCIES[-1]) + 1j * impedance.imag
    y += (1 / impedance - 1 / falling)[:, None, None] * np.array([[1, -1], [-1, 1]])
    write_solve(folder, "drain_full", "sub1_tt", y)
    include = tmp_path / "never.sp"
    arguments = ["fit", "--lines", str(folder), "--out", str(include), "--stub-l", "46p", "--stub-r", "0.8", "--corners", "tt"]
    assert line_fit.main(arguments) == 1
    error = capsys.readouterr().err
    print(error)
    assert re.search(r"drain_full sub1_tt: series fit with \d branches misses at [0-9.]+ GHz", error)
    assert not include.exists()


def test_check_digest(solved, tmp_path, capsys):
    folder, include, _, _, _ = solved
    assert line_fit.check_digest(str(include), DIGEST) == DIGEST
    with pytest.raises(ValueError, match=f"fitted to GDS digest {DIGEST}, the drawn sections have {'ef' * 32}"):
        line_fit.check_digest(str(include), "ef" * 32)
    assert line_fit.main(["check", "--include", str(include), "--lines", str(folder)]) == 0
    work = folder / "gate_full" / "sub1_tt.work"
    work.mkdir()
    (work / "palace.json").write_text("{}")
    assert line_fit.folder_digest(str(folder)) == DIGEST
    assert line_fit.main(["check", "--include", str(include), "--lines", str(tmp_path / "none")]) == 1
    assert line_fit.main(["check", "--include", str(include), "--digest", "ef" * 32]) == 1
    assert "the drawn sections have" in capsys.readouterr().err

    # an include without its digest line, and none at all
    bare = tmp_path / "bare.sp"
    bare.write_text("".join(line for line in include.read_text().splitlines(True) if "digest" not in line))
    with pytest.raises(ValueError, match="no '\\* digest: <sha256>' line"):
        line_fit.check_digest(str(bare), DIGEST)
    with pytest.raises(FileNotFoundError, match="no such file"):
        line_fit.check_digest(str(tmp_path / "absent.sp"), DIGEST)


# ---- ngspice ----

DECK = """\
solved lines check
.option scale=1.0u
.options num_threads=1
.param sw_sky130_fd_pr__res_generic_m5_rs = {sheet}
.include {include}
.temp {temperature}
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 gt 0 dc 0 ac 0 portnum 2 z0 50
xg in g1 g2 g3 g4 gt 0 gate_line
cg1 g1 0 150f
cg2 g2 0 150f
cg3 g3 0 150f
cg4 g4 0 150f
vd dt 0 dc 0 ac 1 portnum 3 z0 100
vo out 0 dc 0 ac 0 portnum 4 z0 100
xd dt d1 d2 d3 d4 out 0 drain_line
cd1 d1 0 60f
cd2 d2 0 60f
cd3 d3 0 60f
cd4 d4 0 60f
.control
set wr_singlescale
set wr_vecnames
sp lin 1 {frequency} {frequency}
wrdata lossy.txt s_1_1 s_2_1 s_1_2 s_2_2 s_3_3 s_4_3 s_3_4 s_4_4
alterparam lines_lowloss = 1
reset
sp lin 1 {frequency} {frequency}
wrdata lowloss.txt s_1_1 s_2_1 s_1_2 s_2_2 s_3_3 s_4_3 s_3_4 s_4_4
.endc
.end
"""


def run_ngspice(folder, include, sheet, temperature, frequency):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    deck = folder / "deck.sp"
    deck.write_text(DECK.format(sheet=sheet, include=include, temperature=temperature, frequency=frequency))
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "rror" not in log, log
    tables = {}
    for name in ("lossy", "lowloss"):
        header, data = sparam.read_table(str(folder / f"{name}.txt"), "frequency")
        assert data.shape[0] == 1
        values = data[0, 1::2] + 1j * data[0, 2::2]
        tables[name] = dict(zip(header[1::2], values))
    return tables


def python_s(model, line, sheet, temperature, frequency, lowloss):
    elements, mutual = line_fit.line_values(model, line, sheet, temperature, lowloss)
    pins = line_fit.LINES[line]["ports"]
    load = 150e-15 if line == "gate" else 60e-15
    loads = {pin: 2j * np.pi * frequency * load for pin in pins[1:-1]}
    y = line_fit.nodal_admittance(elements, mutual, (pins[0], pins[-1]), frequency, loads=loads)
    return section_values.scattering(y, line_fit.LINES[line]["z0"])


def test_ngspice_agrees_with_python(solved, tmp_path):
    _, include, model, _, _ = solved
    frequency = 3e9
    sheet = line_fit.SHEETS["high"]
    results = {}
    # -40 and 50 C hold tc2, which the 27 and 85 C nodes alone never read
    for temperature in (-40.0, 27.0, 50.0, 85.0):
        tables = run_ngspice(tmp_path / f"t{temperature:g}", include, sheet, temperature, frequency)
        for bracket, lowloss in (("lossy", False), ("lowloss", True)):
            gate = python_s(model, "gate", sheet, temperature, frequency, lowloss)
            drain = python_s(model, "drain", sheet, temperature, frequency, lowloss)
            simulated = tables[bracket]
            print(f"{temperature:g} C {bracket}: S21 gate {simulated['s_2_1']:.6f} python {gate[1, 0]:.6f}, "
                  f"drain {simulated['s_4_3']:.6f} python {drain[1, 0]:.6f}")
            for name, value in (("s_1_1", gate[0, 0]), ("s_2_1", gate[1, 0]), ("s_2_2", gate[1, 1]),
                                ("s_3_3", drain[0, 0]), ("s_4_3", drain[1, 0]), ("s_4_4", drain[1, 1])):
                assert abs(simulated[name] - value) < 1e-6, (temperature, bracket, name)
            results[temperature, bracket] = simulated

    # temperature and the bracket must both move the answer
    for name in ("s_2_1", "s_4_3"):
        assert abs(results[27.0, "lossy"][name] - results[85.0, "lossy"][name]) > 1e-3
        assert abs(results[27.0, "lossy"][name] - results[27.0, "lowloss"][name]) > 1e-3


def test_lines_lowloss_switches_to_the_other_bracket(solved):
    _, _, model, fits, _ = solved
    sheet, temperature = line_fit.SHEETS["nom"], 27.0
    for kind in line_fit.KINDS:
        lossy = model.lossy[kind]
        other = "sub1" if lossy == "sub20" else "sub20"
        for name, table in model.tables[kind].items():
            assert model.element(kind, name, sheet, temperature) == pytest.approx(fits[kind][f"{lossy}_tt"].elements()[name], rel=1e-9)
            assert model.element(kind, name, sheet, temperature, True) == pytest.approx(fits[kind][f"{other}_tt"].elements()[name], rel=1e-9)


def test_records_and_main_report(solved, capsys):
    _, _, model, fits, solves = solved
    line_fit.report_records(model, fits, solves)
    out = capsys.readouterr().out
    print(out)
    assert "| gate_full | sub20 |" in out and "| drain_full | sub1 |" in out

    # L at 1 GHz, and the series pair of both ends' shunts at 3 GHz
    values = line_fit.record_values(solves["gate_full"]["sub20_tt"])
    series, shunt_a, shunt_b = section("gate_full", "sub20", "tt")
    expected_l = (1 / series.admittance(2 * np.pi * 1e9)).imag / (2 * np.pi * 1e9)
    whole = 1 / (shunt_a.admittance(2 * np.pi * 3e9) + shunt_b.admittance(2 * np.pi * 3e9))
    assert values["l"] == pytest.approx(expected_l, rel=1e-6)
    assert values["rsub"] == pytest.approx(whole.real, rel=1e-6)
    assert values["cox"] == pytest.approx(-1 / (2 * np.pi * 3e9 * whole.imag), rel=1e-6)
    assert 100e-15 < values["cox"] < 105e-15


def test_refuses_a_corner_missing_on_either_bracket(tmp_path):
    folder = make_solves(tmp_path, corners=("tt", "ss_hot"))
    for name in ("drain_full/sub20_ss_hot", "gate_half/sub1_ss_hot"):
        (folder / f"{name}.s2p").unlink()
        with pytest.raises(FileNotFoundError, match="no solve for"):
            line_fit.build_model(str(folder), ["tt", "ss_hot"], STUB_L, STUB_R, report=quiet)
        (folder / f"{name}.json").unlink()


def test_shunt_split_keeps_the_sum():
    # a pi whose ends trade capacitance with frequency and whose end b reads a negative conductance
    omega = 2 * np.pi * FREQUENCIES
    series = three_branch().admittance(omega)
    trade = 5e-15 * FREQUENCIES / FREQUENCIES[-1]
    shunt_a = 1j * omega * (25e-15 - trade) + 2e-5
    shunt_b = 1j * omega * (25e-15 + trade) - 1e-5
    y = np.empty((len(FREQUENCIES), 2, 2), dtype=complex)
    y[:, 0, 0], y[:, 1, 1] = shunt_a + series, shunt_b + series
    y[:, 0, 1] = y[:, 1, 0] = -series
    target_a, target_b, share, change = line_fit.shunt_targets(y, FREQUENCIES)
    assert np.allclose(target_a + target_b, shunt_a + shunt_b, rtol=1e-9, atol=0)
    assert np.all(target_a.real > 0) and np.all(target_b.real > 0)
    assert 0.45 < share < 0.5
    assert max(change) < 0.25


def test_joint_fit_moves_each_element_linearly_with_the_metal(solved):
    # every element of one substrate's fits is a + b m in the metal's factor m
    _, _, _, fits, _ = solved
    for kind, variants in fits.items():
        for substrate in ("sub1", "sub20"):
            group = {variant: fit for variant, fit in variants.items() if variant.startswith(substrate + "_")}
            ratios = np.array([float((1 / -fit.y[0, 0, 1]).real) for fit in group.values()])
            for name in next(iter(group.values())).elements():
                if name.startswith(("cox", "rsub", "cpar")):
                    continue
                values = np.array([fit.elements()[name] for fit in group.values()])
                slope, offset = np.polyfit(ratios, values, 1)
                assert np.allclose(offset + slope * ratios, values, rtol=1e-9, atol=1e-9 * np.max(np.abs(values))), (kind, name)
