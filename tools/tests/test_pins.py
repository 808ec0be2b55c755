# Tests of the pin table
import klayout.db as db
import pytest

from pins import PINS, PinError, read_pins, table


def core(tmp_path, labels, outline=True):
    """A 100 x 50 um core with a met4 bar under each label."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("da_core")
    if outline:
        cell.shapes(layout.layer(235, 4)).insert(db.Box(0, 0, 100000, 50000))
    metal = layout.layer(71, 20)
    text = layout.layer(71, 5)
    for name, x, y, box in labels:
        cell.shapes(metal).insert(db.Box(*[int(value * 1000) for value in box]))
        cell.shapes(text).insert(db.Text(name, db.Trans(int(x * 1000), int(y * 1000))))
    path = tmp_path / "core.gds"
    layout.write(str(path))
    return path


def test_edges_and_positions(tmp_path):
    print("pins: each label's metal gives its edge and position")
    path = core(tmp_path, [("iref", 30, 49, (29, 45, 31, 50)), ("vss", 10, 1, (5, 0, 15, 3)),
                           ("vdd", 1, 20, (0, 18, 3, 22)), ("vss", 70, 1, (65, 0, 75, 3))])
    box, pins = read_pins(path)
    assert box.width() == pytest.approx(100)
    assert pins["iref"] == [("met4", "top", pytest.approx(30))]
    assert pins["vdd"] == [("met4", "left", pytest.approx(20))]
    assert sorted(along for _, _, along in pins["vss"]) == [pytest.approx(10), pytest.approx(70)]


def test_inner_pin_fails(tmp_path):
    print("pins: a pin whose metal stops inside the outline must fail")
    path = core(tmp_path, [("en", 50, 25, (49, 20, 51, 30))])
    with pytest.raises(PinError, match="inside the outline"):
        read_pins(path)


def test_missing_outline_and_metal_fail(tmp_path):
    print("pins: a core without an outline, or a label on no metal, must fail")
    with pytest.raises(PinError, match="no outline"):
        read_pins(core(tmp_path, [("en", 50, 49, (49, 45, 51, 50))], outline=False))
    layout = db.Layout()
    cell = layout.create_cell("da_core")
    cell.shapes(layout.layer(235, 4)).insert(db.Box(0, 0, 100000, 50000))
    cell.shapes(layout.layer(71, 5)).insert(db.Text("en", db.Trans(50000, 49000)))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(PinError, match="lies on no met4"):
        read_pins(tmp_path / "bare.gds")


def test_table_needs_every_pin(tmp_path):
    print("pins: the table refuses a missing or unknown pin")
    pins = {name: [("met4", "top", 1.0)] for name in PINS}
    text = table(pins)
    assert text.count("\n") == len(PINS) + 1
    assert "| iref | met4 | top | 1.0 |" in text
    with pytest.raises(PinError, match="no pin en"):
        table({name: places for name, places in pins.items() if name != "en"})
    with pytest.raises(PinError, match="no description"):
        table(pins | {"spare": [("met4", "top", 2.0)]})


def test_drawn_core_has_every_pin_on_its_outline(tmp_path):
    print("pins: the drawn core puts every port on its outline")
    import subprocess
    import sys

    from conftest import TOOLS

    gds = tmp_path / "da_core.gds"
    result = subprocess.run([sys.executable, str(TOOLS.parent / "layout" / "da_core.py"), "--out", str(gds)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    box, pins = read_pins(gds)
    assert set(pins) == set(PINS)
    assert box.height() < box.width()
    assert {edge for _, edge, _ in pins["g1"]} == {"bottom"}
    assert {edge for _, edge, _ in pins["d1"]} == {"top"}
