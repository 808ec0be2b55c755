# Field-solve pipeline checks
import json
import math
import subprocess
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest
import skrf

import section_solve
import stack
from section_solve import SolveError

HEADER = ("        f (GHz),             |S[1][1]| (dB),        arg(S[1][1]) (deg.),             |S[2][1]| (dB),"
          "        arg(S[2][1]) (deg.),             |S[1][2]| (dB),        arg(S[1][2]) (deg.),"
          "             |S[2][2]| (dB),        arg(S[2][2]) (deg.)")

# 50 + j50 ohm in series between two 50 ohm ports, at 1 GHz:
# S11 = Z/(Z + 100) = -6.98970 dB at +26.5651 deg, S21 = 100/(Z + 100) = -3.97940 dB at -18.4349 deg
SERIES_ROW = (" 1.00000000e+00, -6.989700043360e+00, +2.656505117708e+01, -3.979400086720e+00,"
              " -1.843494882292e+01, -3.979400086720e+00, -1.843494882292e+01, -6.989700043360e+00,"
              " +2.656505117708e+01")


def random_network(ports, points, seed):
    generator = np.random.default_rng(seed)
    frequencies = np.array([0.1, 1.0, 3.0, 20.0][:points]) * 1e9
    shape = (points, ports, ports)
    matrices = 0.5 * (generator.normal(size=shape) + 1j * generator.normal(size=shape))
    return frequencies, matrices


# touchstone

@pytest.mark.parametrize("ports", [2, 3])
def test_touchstone_round_trip(tmp_path, ports):
    print(f"writing and reading a {ports}-port")
    frequencies, matrices = random_network(ports, 4, seed=ports)
    path = tmp_path / f"section.s{ports}p"
    section_solve.write_touchstone(path, frequencies, matrices, ["cell test", "variant sub20_tt"])
    read_frequencies, read_matrices = section_solve.read_touchstone(path)
    assert np.allclose(read_frequencies, frequencies, rtol=1e-10)
    assert np.allclose(read_matrices, matrices, rtol=1e-10, atol=1e-13)

    # scikit-rf must see the same matrix, which catches the two-port's column order
    network = skrf.Network(str(path))
    assert np.allclose(network.s, matrices, rtol=1e-10, atol=1e-13)
    assert np.allclose(network.z0, 50.0)


def test_touchstone_two_port_order(tmp_path):
    print("checking that a two-port is written S11 S21 S12 S22")
    matrices = np.array([[[1 + 0j, 2], [3, 4]]])
    path = tmp_path / "order.s2p"
    section_solve.write_touchstone(path, np.array([1e9]), matrices, [])
    data = [line for line in path.read_text().splitlines() if not line.startswith(("!", "#"))]
    assert [float(value) for value in data[0].split()[1::2]] == [1.0, 3.0, 2.0, 4.0]


def test_touchstone_garbled_fails(tmp_path):
    frequencies, matrices = random_network(2, 3, seed=7)
    path = tmp_path / "garbled.s2p"
    section_solve.write_touchstone(path, frequencies, matrices, [])
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SolveError, match="non-numeric"):
        section_solve.read_touchstone(path)


def test_touchstone_truncated_fails(tmp_path):
    frequencies, matrices = random_network(3, 3, seed=8)
    path = tmp_path / "short.s3p"
    section_solve.write_touchstone(path, frequencies, matrices, [])
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(SolveError, match="whole 3-port records"):
        section_solve.read_touchstone(path)


def test_touchstone_lost_record_fails(tmp_path):
    frequencies, matrices = random_network(2, 3, seed=9)
    path = tmp_path / "lost.s2p"
    section_solve.write_touchstone(path, frequencies, matrices, [])
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(SolveError, match="header says 3"):
        section_solve.read_touchstone(path)


def test_touchstone_missing_fails(tmp_path):
    with pytest.raises(SolveError, match="no such file"):
        section_solve.read_touchstone(tmp_path / "absent.s2p")


def test_touchstone_refuses_nan(tmp_path):
    frequencies, matrices = random_network(2, 2, seed=3)
    matrices[1, 0, 1] = np.nan
    with pytest.raises(SolveError, match="non-finite"):
        section_solve.write_touchstone(tmp_path / "nan.s2p", frequencies, matrices, [])


# palace port-S.csv

def test_port_s_series_impedance(tmp_path):
    print("converting a made-up port-S.csv row of 50 + j50 ohm in series")
    path = tmp_path / "port-S.csv"
    path.write_text(HEADER + "\n" + SERIES_ROW + "\n")
    frequencies, matrices = section_solve.read_port_s(path, 2)
    assert frequencies == pytest.approx([1e9])
    assert matrices[0, 0, 0] == pytest.approx((50 + 50j) / (150 + 50j), abs=1e-9)
    assert matrices[0, 1, 0] == pytest.approx(100 / (150 + 50j), abs=1e-9)
    figures = section_solve.branch_figures(frequencies, matrices)
    assert figures["R"][0] == pytest.approx(50.0, rel=1e-6)
    assert figures["L"][0] == pytest.approx(50.0 / (2 * math.pi * 1e9), rel=1e-6)
    assert figures["Q"][0] == pytest.approx(1.0, rel=1e-6)
    assert figures["C_first"][0] == pytest.approx(0.0, abs=1e-20)


def test_port_s_shunt_capacitance(tmp_path):
    print("recovering 100 fF to ground at port 1 behind 10 ohm in series")
    omega = 2 * math.pi * 3e9
    y_series = 1 / 10.0
    y = np.array([[y_series + 1j * omega * 100e-15, -y_series], [-y_series, y_series]])
    s = np.linalg.solve(np.eye(2) + 50 * y, np.eye(2) - 50 * y)
    cells = [f"{20 * math.log10(abs(s[i, j])):.12e}, {math.degrees(np.angle(s[i, j])):+.12e}"
             for j in range(2) for i in range(2)]
    path = tmp_path / "port-S.csv"
    path.write_text(HEADER + "\n 3.0e+00, " + ", ".join(cells) + "\n")
    figures = section_solve.branch_figures(*section_solve.read_port_s(path, 2))
    assert figures["C_first"][0] == pytest.approx(100e-15, rel=1e-6)
    assert figures["C_second"][0] == pytest.approx(0.0, abs=1e-20)
    assert figures["R"][0] == pytest.approx(10.0, rel=1e-6)


def test_port_s_wrong_port_count_fails(tmp_path):
    path = tmp_path / "port-S.csv"
    path.write_text(HEADER + "\n" + SERIES_ROW + "\n")
    with pytest.raises(SolveError, match="for 3 ports"):
        section_solve.read_port_s(path, 3)


def test_port_s_garbled_fails(tmp_path):
    path = tmp_path / "port-S.csv"
    path.write_text(HEADER + "\n" + SERIES_ROW.replace("-3.979400086720e+00", "nan") + "\n")
    with pytest.raises(SolveError, match="non-finite"):
        section_solve.read_port_s(path, 2)
    path.write_text(HEADER + "\n" + SERIES_ROW.rsplit(",", 1)[0] + "\n")
    with pytest.raises(SolveError, match="fields"):
        section_solve.read_port_s(path, 2)


def test_port_s_missing_fails(tmp_path):
    with pytest.raises(SolveError, match="no such file"):
        section_solve.read_port_s(tmp_path / "port-S.csv", 2)


# stack

def test_conductivity_by_corner():
    print("checking conductivities against worked numbers")
    # 1 / (0.0275 ohm/sq * (1 - 3.5e-3 * 3 - 7.5e-7 * 9) * 1.26 um)
    assert stack.metal_conductivity("met5", "tt", 3.0) == pytest.approx(2.91665e7, rel=1e-4)
    # (2.83 / 3) / (0.032 * (1 + 3.5e-3 * 55 - 7.5e-7 * 3025) * 1.26 um)
    assert stack.metal_conductivity("met5", "ss_hot", 3.0) == pytest.approx(1.96568e7, rel=1e-4)
    # (3.17 / 3) / (0.022 * (1 - 3.5e-3 * 70 - 7.5e-7 * 4900) * 1.26 um)
    assert stack.metal_conductivity("met5", "ff_cold", 3.0) == pytest.approx(5.07361e7, rel=1e-4)
    # 1 / (0.046 * (1 - 3.424e-3 * 3 - 7.739e-7 * 9) * 0.845 um)
    assert stack.metal_conductivity("met4", "tt", 3.0) == pytest.approx(2.59940e7, rel=1e-4)
    # 0.38 ohm * 6.623 / 3.41 * (1 + 1.77e-3 * 55 - 1.6e-7 * 3025)
    assert stack.via_resistance("ss_hot") == pytest.approx(0.80954, rel=1e-4)
    # 25 cuts of 0.37798 ohm on a 8 x 8 um block, 0.505 um thick
    assert stack.via_conductivity("tt", 25, 64.0) == pytest.approx(5.21892e5, rel=1e-4)
    assert stack.silicon_conductivity(20) == pytest.approx(5.0)
    assert stack.silicon_conductivity(1) == pytest.approx(100.0)


def test_poly_sheet_by_corner():
    print("checking the shield's poly sheet against worked numbers")
    # (3.944 / 4) / (48.2 ohm/sq * 0.18 um), at 27 C where res_generic_po's tempco counts from
    assert stack.metal_conductivity("poly", "tt", 4.0) == pytest.approx(1.136468e5, rel=1e-5)
    # (3.922 / 4) / (55.6 * (1 + 8.916e-4 * 58 + 8.443e-7 * 3364) * 0.18 um)
    assert stack.metal_conductivity("poly", "ss_hot", 4.0) == pytest.approx(9.29035e4, rel=1e-4)
    # (3.966 / 4) / (42.1 * (1 - 8.916e-4 * 67 + 8.443e-7 * 4489) * 0.18 um)
    assert stack.metal_conductivity("poly", "ff_cold", 4.0) == pytest.approx(1.385932e5, rel=1e-4)
    sheet = 1 / (stack.metal_conductivity("poly", "tt", 4.0) * stack.POLY_T * 1e-6)
    assert sheet == pytest.approx(48.2 * 4 / 3.944, rel=1e-9)


def test_conductivity_refuses_bad_input():
    with pytest.raises(ValueError, match="unknown corner"):
        stack.metal_conductivity("met5", "typical", 3.0)
    with pytest.raises(ValueError, match="positive"):
        stack.metal_conductivity("met5", "tt", 0.0)
    with pytest.raises(ValueError, match="positive"):
        stack.silicon_conductivity(0)


def test_oxide_matches_kit_area_cap():
    permittivity = stack.MET5_AREA_CAP * stack.MET5_Z * 1e-6 / stack.EPS0
    assert permittivity == pytest.approx(stack.OXIDE_PERMITTIVITY, rel=2e-3)


def test_variant_names():
    assert section_solve.variant_name("tt", 20) == "sub20_tt"
    assert section_solve.variant_name("ff_cold", 1) == "sub1_ff_cold"


# geometry

def pads_gds(path, labels, bar=True):
    layout = db.Layout()
    layout.dbu = 0.001
    met5 = layout.layer(72, 20)
    text = layout.layer(72, 5)
    cell = layout.create_cell("section")
    for number, name in enumerate(labels):
        x = 100_000 * number
        cell.shapes(met5).insert(db.Box(x - 4000, 0, x + 4000, 8000))
        if name:
            cell.shapes(text).insert(db.Text(name, db.Trans(db.Point(x, 4000))))
    if bar:
        cell.shapes(met5).insert(db.Box(-1500, 8000, 100_000 * (len(labels) - 1) + 1500, 40_000))
    layout.write(str(path))
    return path


def shield_gds(path, labels, strip_top=30.0, floating=False, bar=True, under_pad=False):
    """Pads and a bar as pads_gds draws them, over a poly comb tied to a grounded bar below the pads."""
    pads_gds(path, labels)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("section")
    right = 100 * (len(labels) - 1) + 5
    if bar:
        for spec in ((65, 44), (67, 20), (68, 20)):
            cell.shapes(layout.layer(*spec)).insert(db.Box(-5000, -8000, right * 1000, -6000))
    poly = layout.layer(66, 20)
    start = -2.0 if under_pad else 0.5
    x = start
    while x + 4 <= right:
        cell.shapes(poly).insert(db.Box(round(x * 1000), -7000, round((x + 4) * 1000), round(strip_top * 1000)))
        x += 5.0
    if floating:
        cell.shapes(poly).insert(db.Box(30_500, 35_000, 34_500, 45_000))
    layout.write(str(path))
    return path


def test_ports_in_label_order(tmp_path):
    print("reading a pair's three ports")
    geometry = section_solve.read_section(str(pads_gds(tmp_path / "pair.gds", ["b", "a", "m"])), "section")
    assert [port["name"] for port in geometry["ports"]] == ["a", "m", "b"]
    assert [port["x0"] for port in geometry["ports"]] == [96.0, 196.0, -4.0]
    assert [port["plane"] for port in geometry["ports"]] == [100.0, 200.0, 0.0]
    assert all(port["y"] == 0.0 and port["length"] == 8.0 and port["top"] == stack.MET5_Z
               for port in geometry["ports"])
    assert geometry["widths"]["met4"] is None and geometry["widths"]["poly"] is None
    assert geometry["strips"] == [] and geometry["bars"] == []
    assert stack.describe("tt", 20, geometry["widths"])["met4"] is None


def test_shield_strips_leave_the_bar(tmp_path):
    print("reading a comb of poly strips on a ground bar")
    geometry = section_solve.read_section(str(shield_gds(tmp_path / "shield.gds", ["a", "b"])), "section")
    assert len(geometry["bars"]) == 1
    assert len(geometry["strips"]) == 21
    bottoms = {min(y for _, y in hull) for hull, _ in geometry["strips"]}
    assert bottoms == {-6.0}
    assert geometry["widths"]["poly"] == pytest.approx(4.0)
    assert geometry["bbox"][1] == -8.0
    poly = stack.describe("tt", 20, geometry["widths"])["poly"]
    assert poly["sheet_ohm"] == pytest.approx(48.2)


def test_floating_strip_is_refused(tmp_path):
    path = shield_gds(tmp_path / "floating.gds", ["a", "b"], floating=True)
    with pytest.raises(SolveError, match="does not reach the ground bar"):
        section_solve.read_section(str(path), "section")


def test_shield_without_bar_is_refused(tmp_path):
    path = shield_gds(tmp_path / "nobar.gds", ["a", "b"], bar=False)
    with pytest.raises(SolveError, match="has no ground bar"):
        section_solve.read_section(str(path), "section")


def test_strip_under_a_port_is_refused(tmp_path):
    path = shield_gds(tmp_path / "under.gds", ["a", "b"], under_pad=True)
    with pytest.raises(SolveError, match="runs under the middle of pad a"):
        section_solve.read_section(str(path), "section")


def test_cell_without_both_labels_is_refused(tmp_path):
    path = pads_gds(tmp_path / "one.gds", ["a", None])
    with pytest.raises(SolveError, match="needs labels a and b"):
        section_solve.read_section(str(path), "section")


def test_label_off_metal_is_refused(tmp_path):
    layout = db.Layout()
    layout.read(str(pads_gds(tmp_path / "off.gds", ["a", "b"])))
    cell = layout.cell("section")
    cell.shapes(layout.layer(72, 5)).insert(db.Text("m", db.Trans(db.Point(50_000, -20_000))))
    layout.write(str(tmp_path / "off.gds"))
    with pytest.raises(SolveError, match="not on met5"):
        section_solve.read_section(str(tmp_path / "off.gds"), "section")


def test_missing_gds_and_cell_fail(tmp_path):
    with pytest.raises(SolveError, match="no such GDS"):
        section_solve.read_section(str(tmp_path / "absent.gds"), "section")
    path = pads_gds(tmp_path / "two.gds", ["a", "b"])
    with pytest.raises(SolveError, match="no cell 'drain_full'"):
        section_solve.read_section(str(path), "drain_full")


def test_config_excites_every_port(tmp_path):
    geometry = section_solve.read_section(str(pads_gds(tmp_path / "pair.gds", ["a", "m", "b"])), "section")
    attributes = {"domains": {"silicon": 1, "oxide": 2, "air": 3, "met5": 4}, "ports": [11, 12, 13],
                  "ring": 21, "backside": 22, "outer": 23}
    config = section_solve.palace_config(geometry, attributes, "tt", 20, (1.0, 3.0), "m.msh", "post", 2)
    ports = config["Boundaries"]["LumpedPort"]
    assert [(p["Index"], p["Attributes"], p["Excitation"], p["R"]) for p in ports] == [
        (1, [11], 1, 50.0), (2, [12], 2, 50.0), (3, [13], 3, 50.0)]
    assert config["Boundaries"]["PEC"]["Attributes"] == [21, 22]
    assert "Conductivity" not in config["Boundaries"]
    silicon = config["Domains"]["Materials"][0]
    assert silicon["Conductivity"] == pytest.approx(5.0)


def test_config_shield_sheet(tmp_path):
    print("checking the shield's conductivity boundary")
    geometry = section_solve.read_section(str(shield_gds(tmp_path / "shield.gds", ["a", "b"])), "section")
    attributes = {"domains": {"silicon": 1, "oxide": 2, "air": 3, "met5": 4}, "ports": [11, 12],
                  "ring": 21, "backside": 22, "outer": 23, "shield": 24}
    config = section_solve.palace_config(geometry, attributes, "tt", 20, (1.0,), "m.msh", "post", 2)
    [sheet] = config["Boundaries"]["Conductivity"]
    assert sheet["Attributes"] == [24]
    assert sheet["External"] is True and config["Model"]["CrackInternalBoundaryElements"] is False
    # 48.2 ohm/sq on 4 um strips narrowed by 0.056 um
    assert 1 / (sheet["Conductivity"] * sheet["Thickness"] * 1e-6) == pytest.approx(48.2 * 4 / 3.944, rel=1e-9)

    geometry["widths"]["poly"] = None
    with pytest.raises(SolveError, match="no poly strips"):
        section_solve.palace_config(geometry, attributes, "tt", 20, (1.0,), "m.msh", "post", 2)


# palace runs, with a stand-in command

def fake_palace(tmp_path, monkeypatch, output, code):
    script = tmp_path / "palace"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setattr(section_solve, "palace_command", lambda: str(script))
    config = tmp_path / "palace.json"
    config.write_text("{}\n")
    return config


GOOD_LOG = """Git changeset ID: v0.18.1
 Level 1 (p = 2): 648192 unknowns
 H1 (p = 1): 17419, ND (p = 2): 648192, RT (p = 2): 1
GMRES solver converged in 9 iterations (avg. reduction factor: 1.2e-01)
Estimated peak per-node memory usage is: Min. 8.4G, Max. 8.4G, Avg. 8.4G, Total 8.4G"""


def test_palace_figures_from_log(tmp_path, monkeypatch):
    config = fake_palace(tmp_path, monkeypatch, GOOD_LOG, 0)
    figures = section_solve.run_palace(config, 4, tmp_path / "palace.log")
    assert figures == {"memory_gb": 8.4, "unknowns": 648192, "palace": "v0.18.1"}


def test_palace_failure_is_an_error(tmp_path, monkeypatch):
    config = fake_palace(tmp_path, monkeypatch, "MFEM abort: Unable to open configuration file", 1)
    with pytest.raises(SolveError, match="palace exited with 1"):
        section_solve.run_palace(config, 4, tmp_path / "palace.log")


def test_palace_unconverged_solve_is_an_error(tmp_path, monkeypatch):
    log = GOOD_LOG.replace("converged in 9", "did NOT converge in 400")
    config = fake_palace(tmp_path, monkeypatch, log, 0)
    with pytest.raises(SolveError, match="did not converge"):
        section_solve.run_palace(config, 4, tmp_path / "palace.log")


def test_palace_log_without_memory_is_an_error(tmp_path, monkeypatch):
    config = fake_palace(tmp_path, monkeypatch, GOOD_LOG.splitlines()[0], 0)
    with pytest.raises(SolveError, match="no memory or unknowns"):
        section_solve.run_palace(config, 4, tmp_path / "palace.log")


def test_dry_run_needs_confirmation(tmp_path, monkeypatch):
    config = fake_palace(tmp_path, monkeypatch, "Dry-run: something else", 0)
    with pytest.raises(SolveError, match="did not confirm"):
        section_solve.run_palace(config, 4, tmp_path / "dry.log", dry_run=True)


def test_mesh_groups(tmp_path):
    print("meshing a bar between two pads")
    geometry = section_solve.read_section(str(pads_gds(tmp_path / "bar.gds", ["a", "b"])), "section")
    settings = {"metal": 4.0, "near": 1.5, "far": 60.0, "reach": 60.0, "ring": 8.0, "order": 1, "name": "test"}
    attributes, mesh = section_solve.build_mesh(geometry, settings, tmp_path / "bar.msh")
    assert attributes["ports"] == [11, 12]
    assert set(attributes["domains"]) == {"met5", "silicon", "oxide", "air"}
    assert 0 < mesh["metal_tetrahedra"] < mesh["tetrahedra"]
    assert (tmp_path / "bar.msh").stat().st_size > 0


def test_mesh_shield_groups(tmp_path):
    print("meshing a bar between two pads over a shield")
    path = shield_gds(tmp_path / "shield.gds", ["a", "b"], strip_top=12.0)
    geometry = section_solve.read_section(str(path), "section")
    settings = {"metal": 4.0, "near": 1.5, "far": 60.0, "reach": 60.0, "ring": 8.0, "shield": 8.0, "order": 1,
                "name": "test"}
    attributes, mesh = section_solve.build_mesh(geometry, settings, tmp_path / "shield.msh")
    assert attributes["shield"] == 4
    assert set(attributes["domains"]) == {"met5", "silicon", "oxide", "air"}

    # the bar has left the mesh, and its faces are ground
    import gmsh
    gmsh.initialize(readConfigFiles=False)
    try:
        gmsh.option.setNumber("General.Terminal", 0)
        gmsh.open(str(tmp_path / "shield.msh"))
        node_tags, coords, _ = gmsh.model.mesh.getNodes()
        position = dict(zip(node_tags, coords.reshape(-1, 3)))

        def centres(dim, tag):
            found = []
            for entity in gmsh.model.getEntitiesForPhysicalGroup(dim, tag):
                _, _, nodes = gmsh.model.mesh.getElements(dim, entity)
                size = 4 if dim == 3 else 3
                for element in nodes[0].reshape(-1, size):
                    found.append(np.mean([position[n] for n in element], axis=0))
            return np.array(found)

        oxide = centres(3, attributes["domains"]["oxide"])
        inside = ((oxide[:, 0] > -5) & (oxide[:, 0] < 105) & (oxide[:, 1] > -8) & (oxide[:, 1] < -6)
                  & (oxide[:, 2] < stack.BAR_TOP))
        assert not inside.any()
        shield = centres(2, attributes["shield"])
        assert np.allclose(shield[:, 2], stack.POLY_SHEET_Z)
        ring = centres(2, attributes["ring"])
        assert (np.abs(ring[:, 2] - stack.BAR_TOP) < 1e-9).sum() > 0
    finally:
        gmsh.finalize()


def test_interior_sheet_reads_its_sheet_resistance(tmp_path):
    """A 40 x 4 um strip, shorted at one end and read through a lumped port, must show 10 squares."""
    print("solving a shorted poly strip with Palace on one rank")
    import gmsh

    gmsh.initialize(readConfigFiles=False)
    try:
        gmsh.option.setNumber("General.Terminal", 0)
        occ = gmsh.model.occ
        box = occ.addBox(-10, -10, 0, 60, 24, 10)
        strip = occ.addRectangle(0, 0, 1, 40, 4)
        short = occ.addRectangle(0, 0, 0, 1, 4)
        port = occ.addRectangle(40, 0, 0, 1, 4)
        occ.rotate([(2, short)], 0, 0, 0, 0, 1, 0, -math.pi / 2)
        occ.rotate([(2, port)], 40, 0, 0, 0, 1, 0, -math.pi / 2)
        _, pieces = occ.fragment([(3, box)], [(2, strip), (2, short), (2, port)])
        occ.synchronize()
        volume, strip_faces, short_faces, port_faces = [[t for _, t in piece] for piece in pieces]
        ground, outer = [], []
        for _, tag in gmsh.model.getEntities(2):
            x0, y0, z0, x1, y1, z1 = gmsh.model.getBoundingBox(2, tag)
            if abs(z0) < 1e-6 and abs(z1) < 1e-6:
                ground.append(tag)
            elif min(abs(x0 + 10), abs(x1 - 50), abs(y0 + 10), abs(y1 - 14), abs(z0 - 10)) < 1e-6:
                outer.append(tag)
        gmsh.model.addPhysicalGroup(3, volume, 1)
        gmsh.model.addPhysicalGroup(2, ground + short_faces, 1)
        gmsh.model.addPhysicalGroup(2, outer, 3)
        gmsh.model.addPhysicalGroup(2, strip_faces, 4)
        gmsh.model.addPhysicalGroup(2, port_faces, 11)
        gmsh.option.setNumber("Mesh.MeshSizeMax", 2.0)
        gmsh.option.setNumber("Mesh.MshFileVersion", 2.2)
        gmsh.model.mesh.generate(3)
        gmsh.write(str(tmp_path / "strip.msh"))
    finally:
        gmsh.finalize()

    # the shield boundary and model flags exactly as a section solve writes them
    geometry = section_solve.read_section(str(shield_gds(tmp_path / "shield.gds", ["a", "b"])), "section")
    attributes = {"domains": {"silicon": 1, "oxide": 1, "air": 1, "met5": 1}, "ports": [11],
                  "ring": 1, "backside": 1, "outer": 3, "shield": 4}
    config = section_solve.palace_config(geometry, attributes, "tt", 20, (0.1,), str(tmp_path / "strip.msh"),
                                         str(tmp_path / "postpro"), 1)
    config["Domains"]["Materials"] = [{"Attributes": [1], "Permittivity": 1.0}]
    config["Boundaries"]["PEC"]["Attributes"] = [1]
    config["Solver"].pop("PartialAssemblyOrder")
    (tmp_path / "strip.json").write_text(json.dumps(config))
    section_solve.run_palace(tmp_path / "strip.json", 1, tmp_path / "strip.log")
    _, matrices = section_solve.read_port_s(tmp_path / "postpro" / "port-S.csv", 1)
    s11 = matrices[0, 0, 0]
    impedance = 50 * (1 + s11) / (1 - s11)
    sheet = 1 / (config["Boundaries"]["Conductivity"][0]["Conductivity"] * stack.POLY_T * 1e-6)
    print(f"strip reads {impedance.real:.1f} ohm, 10 squares of {sheet:.2f} ohm/sq")
    assert impedance.real == pytest.approx(10 * sheet, rel=0.01)


# batch

def test_batch_variants_with_own_corners():
    variants = section_solve.batch_variants(["gate_full", "drain_full"], ["tt", "ss_hot"], [20.0, 1.0],
                                            {1.0: ["tt"]})
    assert variants == [("gate_full", 20.0, "tt"), ("gate_full", 20.0, "ss_hot"), ("gate_full", 1.0, "tt"),
                        ("drain_full", 20.0, "tt"), ("drain_full", 20.0, "ss_hot"), ("drain_full", 1.0, "tt")]
    assert section_solve.parse_corners_for(["1=tt,ff_cold", "20=ss_hot"]) == {1.0: ["tt", "ff_cold"],
                                                                              20.0: ["ss_hot"]}


def test_batch_refuses_bad_lists():
    with pytest.raises(SolveError, match="unknown corner 'typical'"):
        section_solve.batch_variants(["gate_full"], ["typical"], [20.0], {})
    with pytest.raises(SolveError, match="does not list"):
        section_solve.batch_variants(["gate_full"], ["tt"], [20.0], {1.0: ["tt"]})
    with pytest.raises(SolveError, match="needs --cells"):
        section_solve.batch_variants([], ["tt"], [20.0], {})
    with pytest.raises(SolveError, match="SUBSTRATE=CORNER"):
        section_solve.parse_corners_for(["1:tt"])
    with pytest.raises(SolveError, match="no resistivity"):
        section_solve.parse_corners_for(["one=tt"])
    with pytest.raises(SolveError, match="twice"):
        section_solve.parse_corners_for(["1=tt", "1.0=ss_hot"])
    with pytest.raises(SolveError, match="as a list"):
        section_solve.parse_list("20,x", float)


def fake_children(monkeypatch, failing):
    """Stand in for the per-variant solves: write results with digest d1, or fail on the named variant."""
    started = []

    def run(command, stdout, stderr):
        option = dict(zip(command[2::2], command[3::2]))
        variant = section_solve.variant_name(option["--corner"], float(option["--substrate"]))
        started.append((option["--cell"], variant, option["--np"], option["--mesh"]))
        if (option["--cell"], variant) == failing:
            stdout.write("section_solve: error: palace exited with 1, see palace.log\n")
            return subprocess.CompletedProcess(command, 1)
        folder = Path(option["--out"]) / option["--cell"]
        (folder / f"{variant}.s2p").write_text("")
        (folder / f"{variant}.json").write_text(json.dumps({"digest": "d1", "memory_gb": 1.0, "unknowns": 10}))
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(section_solve.subprocess, "run", run)
    monkeypatch.setattr(section_solve, "geometry_digest", lambda gds: "d1")
    return started


def test_batch_skips_current_and_names_failures(tmp_path, monkeypatch, capsys):
    print("running a batch of stand-in solves")
    gds = pads_gds(tmp_path / "two.gds", ["a", "b"])
    out = tmp_path / "lines"
    started = fake_children(monkeypatch, failing=("section", "sub1_tt"))

    # one variant already solved on this GDS, one on an older one
    (out / "section").mkdir(parents=True)
    (out / "section" / "sub20_tt.s2p").write_text("")
    (out / "section" / "sub20_tt.json").write_text(json.dumps({"digest": "d1"}))
    (out / "section" / "sub20_ss_hot.s2p").write_text("")
    (out / "section" / "sub20_ss_hot.json").write_text(json.dumps({"digest": "d0"}))

    code = section_solve.main(["--batch", "--gds", str(gds), "--cells", "section", "--corners", "tt,ss_hot",
                               "--substrates", "20,1", "--corners-for", "1=tt", "--np", "2", "--jobs", "2",
                               "--mesh", "coarse", "--out", str(out)])
    assert code == 1
    assert sorted(started) == [("section", "sub1_tt", "2", "coarse"), ("section", "sub20_ss_hot", "2", "coarse")]
    captured = capsys.readouterr()
    assert "sub20_tt is current, skipped" in captured.out
    assert "failed: section sub1_tt (palace exited with 1, see palace.log" in captured.err
    assert "1 of 2 solves failed" in captured.err
    assert json.loads((out / "section" / "sub20_ss_hot.json").read_text())["digest"] == "d1"


def test_batch_passes_when_every_solve_writes(tmp_path, monkeypatch):
    gds = pads_gds(tmp_path / "two.gds", ["a", "b"])
    started = fake_children(monkeypatch, failing=None)
    code = section_solve.main(["--batch", "--gds", str(gds), "--cells", "section", "--corners", "tt",
                               "--substrates", "20", "--jobs", "1", "--out", str(tmp_path / "lines")])
    assert code == 0 and len(started) == 1


def test_batch_counts_a_silent_child_as_failed(tmp_path, monkeypatch):
    gds = pads_gds(tmp_path / "two.gds", ["a", "b"])
    monkeypatch.setattr(section_solve, "geometry_digest", lambda gds: "d1")
    monkeypatch.setattr(section_solve.subprocess, "run",
                        lambda command, stdout, stderr: subprocess.CompletedProcess(command, 0))
    code = section_solve.main(["--batch", "--gds", str(gds), "--cells", "section", "--corners", "tt",
                               "--substrates", "20", "--out", str(tmp_path / "lines")])
    assert code == 1
