# Tests of the DC path and route table
import sys

import pytest

from conftest import TOOLS

sys.path.insert(0, str(TOOLS.parent / "layout"))

import paths  # noqa: E402


@pytest.fixture(scope="module")
def limits():
    return paths.Limits.default()


@pytest.fixture
def table(limits):
    return paths.PathTable(limits, margin=1.25)


def test_kit_lef_values(limits):
    print("paths: met4 and via4 from the kit's technology LEF")
    assert limits.density("met4") == pytest.approx(6.8)
    assert limits.cut_density("via4") == pytest.approx(2.49)
    assert limits.cut_resistance("via1") == pytest.approx(4.5)
    assert limits.thickness("met5") == pytest.approx(1.2)
    assert "ANTENNADIFFSIDEAREARATIO" in limits.antenna("met5")


def test_missing_value_names_layer(limits):
    print("paths: li1 has no current density in the LEF")
    with pytest.raises(paths.LefError, match=r"sky130_fd_sc_hd__nom\.tlef.*li1.*DCCURRENTDENSITY"):
        limits.density("li")


def test_wire_limit_and_resistance(table):
    print("paths: met4, 2 um wide and 100 um long")
    path = table.wire("strap", 4e-3, "met4", 2.0, 100.0)
    assert path.limit == pytest.approx(13.6e-3)
    assert path.resistance == pytest.approx(2.35)
    assert path.required == pytest.approx(5e-3)


def test_cut_limit_and_resistance(table):
    print("paths: four via4 cuts")
    path = table.cuts("tap", 4e-3, "via4", 4)
    assert path.limit == pytest.approx(9.96e-3)
    assert path.resistance == pytest.approx(0.095)


def test_bar_inductance(table):
    print("paths: met5 route, 10 um wide and 500 um long")
    # 2e-7 H/m x 500 um x [ln(1000/11.2) + 0.5 + 0.2235 x 11.2/500] = 499.685 pH
    route = table.route("line", "met5", 10.0, 500.0)
    assert route.inductance * 1e12 == pytest.approx(499.685, abs=0.05)
    assert route.resistance == pytest.approx(1.425)


def test_strapped_route(table):
    print("paths: met3 strapped to met4, 10 um wide and 500 um long")
    # 0.047 ohm/sq on each layer in parallel; 2e-7 H/m x 500 um x [ln(1000/11.6) + 0.5 + 0.2235 x 11.6/500]
    route = table.route("spine", "met3+met4", 10.0, 500.0)
    assert route.resistance == pytest.approx(1.175)
    assert route.inductance * 1e12 == pytest.approx(496.194, abs=0.05)
    assert "| spine | met3+met4 | 10 | 500 |" in table.report()


def check_verdict(table, name, refused):
    """The table refuses exactly when the named path is over its limit."""
    assert bool(table.violations()) == refused
    if refused:
        with pytest.raises(paths.PathError, match=name):
            table.check()
    else:
        table.check()


@pytest.mark.parametrize("factor, refused", [(1.001, True), (0.999, False)])
def test_wire_at_its_limit(table, factor, refused):
    print(f"paths: a met4 wire carrying {factor} of its limit with margin")
    table.wire("strap", 13.6e-3 * factor / 1.25, "met4", 2.0, 50.0)
    check_verdict(table, "strap", refused)


@pytest.mark.parametrize("factor, refused", [(1.001, True), (0.999, False)])
def test_cuts_at_their_limit(table, factor, refused):
    print(f"paths: two via4 cuts carrying {factor} of their limit with margin")
    table.cuts("drop", 2 * 2.49e-3 * factor / 1.25, "via4", 2)
    check_verdict(table, "drop", refused)


def test_add_takes_shares(table):
    print("paths: a block's list with shares of the cell current")
    added = table.add([
        {"name": "source", "share": 1.0, "layer": "met2", "width": 1.0, "length": 20.0},
        {"name": "drop", "amps": 1e-3, "cut": "via2", "count": 3},
    ], scale=2.0, amps_per_share=2.6e-3)
    assert added[0].amps == pytest.approx(5.2e-3)
    assert added[1].amps == pytest.approx(2e-3)
    assert added[1].limit == pytest.approx(1.44e-3)
    with pytest.raises(ValueError):
        table.add([{"name": "loose", "share": 1.0, "layer": "met2", "width": 1.0, "length": 1.0}])


@pytest.mark.parametrize("order", [("light", "heavy"), ("heavy", "light")])
def test_report_leads_with_the_worst(limits, order):
    print(f"paths: report after adding {' then '.join(order)}")
    table = paths.PathTable(limits)
    currents = {"light": 1e-3, "heavy": 9e-3}
    for name in order:
        table.wire(name, currents[name], "met3", 2.0, 10.0)
    table.route("feed", "met5", 5.0, 200.0)
    text = table.report()
    rows = [line for line in text.splitlines() if line.startswith("| light") or line.startswith("| heavy")]
    assert rows[0].startswith("| heavy")
    assert "The worst path is heavy" in text
    assert "| feed | met5 |" in text


def test_antenna_allowance(limits):
    print("paths: met5 side area on a 0.5 um2 gate")
    allowance = paths.antenna_allowance(limits, 0.5, 2.0)
    assert allowance.keyword == "ANTENNADIFFSIDEAREARATIO"
    assert allowance.ratio == pytest.approx(400)
    # 400 x 0.5 um2 of side wall at 1.2 um thick: 2 (l + 2) x 1.2 = 200
    assert allowance.length == pytest.approx(200 / 2.4 - 2)


def test_garbled_lef_fails(cases):
    print("paths: a garbled LEF names its file and layer")
    with pytest.raises(paths.LefError, match=r"garbled\.tlef.*met4.*6,8"):
        paths.Limits.from_lef(cases / "garbled.tlef")


def test_missing_lef_fails(tmp_path):
    print("paths: a missing LEF fails")
    with pytest.raises(paths.LefError, match="none.tlef"):
        paths.Limits.from_lef(tmp_path / "none.tlef")
