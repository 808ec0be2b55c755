# Tests of the drawn line sections
import math
import struct
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import TOOLS

LAYOUT = TOOLS.parent / "layout"
sys.path.insert(0, str(LAYOUT))

import floorplan  # noqa: E402
import sections  # noqa: E402

MET4, VIA4, MET5, LABEL = (71, 20), (71, 44), (72, 20), (72, 5)
POLY, LICON, TAP, LI, MET1, MET1_LABEL = (66, 20), (66, 44), (65, 44), (67, 20), (68, 20), (68, 5)

# tap spacing that each kind must land on, from the drawn core's floorplan
TAPS = {"gate_full": floorplan.PITCH, "gate_half": floorplan.GATE_HALF_SPACING, "gate_end": floorplan.GATE_HALF_SPACING,
        "drain_full": floorplan.PITCH, "drain_half": floorplan.DRAIN_HALF_SPACING,
        "drain_end": floorplan.DRAIN_HALF_SPACING}
TRACKS = {"gate": 8.0, "drain": 3.0}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("sections") / "sections.gds"
    lay, _ = sections.draw()
    sections.write_gds(lay, path)
    layout = db.Layout()
    layout.read(str(path))
    return path, layout


def cell_of(layout, name):
    cell = layout.cell(name)
    assert cell is not None, f"no cell {name}"
    return cell


def region(layout, cell, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


def labels(layout, cell):
    found = {}
    for shape in cell.shapes(layout.layer(*LABEL)).each():
        assert shape.is_text()
        found[shape.text.string] = (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    return found


def pad_at(layout, cell, x, y):
    """The merged met5 polygon that holds a point, as a box in um."""
    point = db.Box(round(x / layout.dbu), round(y / layout.dbu), round(x / layout.dbu) + 1, round(y / layout.dbu) + 1)
    hits = region(layout, cell, MET5) & db.Region(point)
    assert not hits.is_empty(), f"no met5 at ({x}, {y})"
    return hits


def test_pads_land_on_the_taps(drawn):
    print("sections: each kind's pads sit at its tap spacing")
    _, layout = drawn
    assert floorplan.PITCH == 180.0 and floorplan.GATE_HALF_SPACING == 120.0 and floorplan.DRAIN_HALF_SPACING == 150.0
    for kind, spacing in TAPS.items():
        cell = cell_of(layout, kind)
        found = labels(layout, cell)
        assert set(found) == {"a", "b"}, f"{kind}: labels {sorted(found)}"
        assert found["a"] == (0.0, 0.0)
        assert found["b"] == pytest.approx((spacing, 0.0), abs=1e-9)
        assert sections.kind_table(kind)["spacing"] == spacing
        for x in (0.0, spacing):
            pad_at(layout, cell, x, 0.0)


def test_pairs_share_the_middle_pad(drawn):
    print("sections: the pairs hold a, m and b 180 um apart")
    _, layout = drawn
    for pair in sections.PAIRS:
        found = labels(layout, cell_of(layout, pair))
        assert found == {"a": (0.0, 0.0), "m": (180.0, 0.0), "b": (360.0, 0.0)}


def test_no_via4_on_the_body(drawn):
    print("sections: no via4 inside the 72/13 marker")
    _, layout = drawn
    for name in list(sections.KINDS) + list(sections.PAIRS):
        cell = cell_of(layout, name)
        via4 = region(layout, cell, VIA4)
        assert not via4.is_empty(), f"{name}: no via4 at all"
        assert (via4 & region(layout, cell, sections.MARKER)).is_empty(), name


def test_marker_covers_met5_but_the_pads(drawn):
    print("sections: the marker covers all met5 except the three pads")
    _, layout = drawn
    for name in list(sections.KINDS) + list(sections.PAIRS):
        cell = cell_of(layout, name)
        met5, marker = region(layout, cell, MET5), region(layout, cell, sections.MARKER)
        assert (marker - met5).is_empty(), f"{name}: marker off the metal"
        bare = (met5 - marker).merged()
        pads = 3 if name in sections.KINDS else 5
        assert bare.count() == pads, f"{name}: {bare.count()} bare met5 pieces"

        # each bare piece is a pad: a terminal pad at y = 0 or an inner pad holding via4
        via4 = region(layout, cell, VIA4)
        for piece in bare.each():
            box = piece.bbox()
            assert piece.is_box(), f"{name}: bare met5 at {box} is no pad"
            terminal = box.width() == box.height() == round(floorplan.PAD / layout.dbu) and box.center().y == 0
            inner = not (via4 & db.Region(box)).is_empty()
            assert terminal or inner, f"{name}: bare met5 at {box} is no pad"


def test_drawing_on_the_grid(drawn):
    print("sections: every vertex on the 5 nm grid")
    _, layout = drawn
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    points = [shape.text.trans.disp]
                else:
                    points = list(shape.polygon.each_point_hull())
                assert all(point.x % 5 == 0 and point.y % 5 == 0 for point in points), (cell.name, shape)


def test_rule_check_passes_and_catches_a_cut_on_the_body():
    print("sections: the rule check passes the drawing and fails a via4 on the body")
    lay, cells = sections.draw()
    for name, (cell, _) in cells.items():
        assert sections.rule_check(lay.layout, cell) == [], name
    cell = cells["drain_full"][0]
    plan = sections.layout_plan("drain_full")
    x, y = plan["body"][2]
    lay.box(cell, "via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    problems = sections.rule_check(lay.layout, cell)
    assert any("marked body" in problem for problem in problems), problems


def test_drawn_cuts_match_the_count():
    print("sections: cut counts of the current check match the drawing")
    _, cells = sections.draw()
    for kind in sections.KINDS:
        geometry = sections.kind_table(kind)
        expected = sections.via4_count(geometry["inner_pad"]) + sections.via4_count(floorplan.PAD)
        assert cells[kind][1] == expected
    assert sections.via4_count(3.4) == 4
    assert sections.via4_count(8.0) == 25


def test_digest_stable_and_moves_with_a_coordinate(tmp_path):
    print("sections: the digest repeats across draws and moves with one coordinate")
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    sections.write_gds(sections.draw()[0], first)
    sections.write_gds(sections.draw()[0], second)
    assert first.read_bytes() == second.read_bytes()
    digest = sections.geometry_digest(first)
    assert digest == sections.geometry_digest(second)
    assert len(digest) == 64

    # the same shapes written in another order give the same digest
    layout = db.Layout()
    layout.read(str(first))
    reordered = db.Layout()
    reordered.dbu = layout.dbu
    for cell in sorted(layout.each_cell(), key=lambda each: each.name, reverse=True):
        target = reordered.create_cell(cell.name)
        for index in reversed(list(layout.layer_indexes())):
            info = layout.get_info(index)
            shapes = list(cell.shapes(index).each())
            for shape in reversed(shapes):
                target.shapes(reordered.layer(info)).insert(shape)
    reordered.write(str(tmp_path / "reordered.gds"))
    assert sections.geometry_digest(tmp_path / "reordered.gds") == digest

    # one box moved by 5 nm
    cell = layout.cell("gate_half")
    shape = next(iter(cell.shapes(layout.layer(*MET4)).each()))
    shape.transform(db.Trans(5, 0))
    layout.write(str(tmp_path / "moved.gds"))
    assert sections.geometry_digest(tmp_path / "moved.gds") != digest

    # one outer size changed in the table
    kinds = dict(sections.KINDS)
    row = list(kinds["drain_full"])
    row[sections.COLUMNS.index("outer")] += 0.005
    kinds["drain_full"] = tuple(row)
    sections.write_gds(sections.draw(kinds)[0], tmp_path / "resized.gds")
    assert sections.geometry_digest(tmp_path / "resized.gds") != digest


def gds_dates(path):
    """The twelve date words of every BGNLIB and BGNSTR record."""
    data, position, dates = path.read_bytes(), 0, []
    while position < len(data):
        length, record = struct.unpack(">HH", data[position:position + 4])
        if length < 4:
            break
        if record in (0x0102, 0x0502):
            dates.append(struct.unpack(">12h", data[position + 4:position + 28]))
        position += length
    return dates


def test_gds_carries_no_dates(drawn):
    print("sections: the GDS is written without timestamps")
    path, layout = drawn
    dates = gds_dates(path)
    assert len(dates) == 1 + layout.cells()
    assert all(words == (0,) * 12 for words in dates)


def test_digest_moves_with_a_label(drawn, tmp_path):
    print("sections: moving a label changes the digest")
    path, _ = drawn
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("drain_half")
    shape = next(iter(cell.shapes(layout.layer(*LABEL)).each()))
    shape.transform(db.Trans(0, 5))
    layout.write(str(tmp_path / "label.gds"))
    assert sections.geometry_digest(tmp_path / "label.gds") != sections.geometry_digest(path)


def test_digest_refuses_missing_and_garbled(tmp_path):
    print("sections: a missing or garbled GDS fails the digest")
    with pytest.raises(FileNotFoundError):
        sections.geometry_digest(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03 not a stream")
    with pytest.raises(ValueError):
        sections.geometry_digest(garbled)


def test_wheeler_against_a_hand_value():
    print("sections: modified Wheeler and current sheet against worked values")
    # 4 turns, 100 um out, 64 um in: d_avg 82 um, fill 36/164
    # 2.34 * 4 pi 1e-7 * 16 * 82e-6 / (1 + 2.75 * 0.219512) = 2.4057 nH
    assert sections.wheeler(100.0, 64.0, 4) == pytest.approx(2.4057e-9, rel=2e-4)
    # 4 pi 1e-7 * 16 * 82e-6 * 0.635 = 1.04693e-9, times ln(9.4300) + 0.039512 + 0.006264 = 2.28967, is 2.3971 nH
    assert sections.current_sheet(100.0, 64.0, 4) == pytest.approx(2.3971e-9, rel=2e-4)
    # the field-solved probe of 2.5 um spaces read 872 pH modified Wheeler and 881 pH current sheet
    assert sections.wheeler(160.0, 30.0, 3) == pytest.approx(872e-12, abs=1e-12)
    assert sections.current_sheet(160.0, 30.0, 3) == pytest.approx(881e-12, abs=1e-12)
    with pytest.raises(ValueError):
        sections.wheeler(40.0, 50.0, 3)


def test_partial_inductances():
    print("sections: Greenhouse pieces against closed forms and signs")
    length, distance = 100.0, 10.0
    expected = 2e-7 * length * 1e-6 * (math.log(length / distance + math.hypot(1, length / distance))
                                       - math.hypot(1, distance / length) + distance / length)
    assert sections.filament_mutual(0, length, 0, length, distance) == pytest.approx(expected, rel=1e-12)

    # a straight bar is its own self term, 2e-7 l (ln(2l/(w+t)) + 0.50049 + (w+t)/3l)
    bar = sections.segments([(0.0, 0.0), (100.0, 0.0)], 0.0, 3.0, 1.26)
    assert sections.greenhouse(bar) == pytest.approx(2e-7 * 100e-6 * (math.log(200 / 4.26) + 0.50049 + 4.26 / 300), rel=1e-9)

    # a hairpin has less inductance than its two legs alone, a folded pair with like currents more
    hairpin = sections.segments([(0.0, 0.0), (100.0, 0.0), (100.0, 10.0), (0.0, 10.0)], 0.0, 3.0, 1.26)
    legs = sum(sections.self_partial(abs(piece[3] - piece[2]), 3.0, 1.26) for piece in hairpin)
    assert sections.greenhouse(hairpin) < legs
    alike = hairpin[:1] + sections.segments([(0.0, 10.0), (100.0, 10.0)], 0.0, 3.0, 1.26)
    assert sections.greenhouse(alike) > 2 * sections.self_partial(100.0, 3.0, 1.26)


def test_estimates_of_each_kind():
    print("sections: Greenhouse sums on the target times 1/0.925 and the rest in a sane order")
    targets = {"gate_full": 625, "gate_half": 313, "gate_end": 813, "drain_full": 1250, "drain_half": 625,
               "drain_end": 1125}
    assert set(targets) == set(sections.KINDS)
    assert sections.SOLVED_OVER_GREENHOUSE == 0.925
    for kind, target in targets.items():
        figures = sections.estimates(kind)
        assert figures["target"] == pytest.approx(target * 1e-12), kind
        assert figures["goal"] == pytest.approx(target * 1e-12 / 0.925), kind
        assert figures["greenhouse"] == pytest.approx(figures["goal"], rel=0.005), kind
        assert figures["wheeler"] < figures["greenhouse"], kind
        assert figures["current_sheet"] == pytest.approx(figures["wheeler"], rel=0.05), kind
        assert 0 < figures["inner"] < figures["outer"] <= figures["spacing"] - floorplan.SECTION_GAP, kind

        # capacitance: the body's plate to the shield, its fringe on top, and more than to the substrate
        plate = sections.MET5_SHIELD_PLATE * figures["body_area"]
        assert plate < figures["body_c"] < 4 * plate, kind
        assert figures["body_c"] > figures["substrate_body_c"], kind
        assert figures["shield_c"] == pytest.approx(figures["body_c"] + figures["pads_c"] + figures["underpass_c"])

        # body on met5 alone, corners counted short
        assert figures["body_r"] == pytest.approx(0.0275 * figures["body_squares"]), kind
        assert figures["body_squares"] < figures["body_length"] / figures["width"]
        total = figures["body_r"] + figures["underpass_r"]
        assert figures["dc_q"] == pytest.approx(2 * math.pi * 3e9 * target * 1e-12 / total), kind


def lef_with(tmp_path, layer, keyword, value):
    """The kit's technology LEF with one keyword of one layer replaced."""
    text = paths.Limits.default().source
    lines, inside, found = [], False, False
    for line in Path(text).read_text().splitlines():
        words = line.split()
        if words[:2] == ["LAYER", layer]:
            inside = True
        elif words[:2] == ["END", layer]:
            inside = False
        if inside and words and words[0] == keyword:
            line = f"  {keyword} {value} ;" if value is not None else ""
            found = True
        lines.append(line)
    assert found, f"no {keyword} in layer {layer}"
    path = tmp_path / "changed.tlef"
    path.write_text("\n".join(lines) + "\n")
    return paths.Limits.from_lef(path)


def test_shield_coefficients():
    print("sections: coefficients to the shield against a parallel plate and the height ratio")
    # 3.83 * 8.854e-18 / (5.3711 - 0.5062) = 6.9706 aF/um2; 6.32 * 5.3711 / 4.8649 = 6.9777 aF/um2
    assert sections.POLY_TOP == pytest.approx(0.5062)
    assert sections.MET5_SHIELD_PLATE == pytest.approx(6.9777e-18, rel=1e-4)
    assert sections.MET5_SHIELD_PLATE == pytest.approx(3.83 * 8.854e-18 / 4.8649, rel=2e-3)
    assert sections.MET5_SHIELD_FRINGE == pytest.approx(38.85e-18 * 5.3711 / 4.8649, rel=1e-9)
    # met4 is 4.0211 um up, 3.5149 um over the poly
    assert sections.MET4_SHIELD_PLATE == pytest.approx(8.42e-18 * 4.0211 / 3.5149, rel=1e-9)


def test_table_refuses_bad_geometry():
    print("sections: off-grid numbers and a crowded opening are refused")
    kinds = dict(sections.KINDS)
    row = list(kinds["gate_half"])
    row[sections.COLUMNS.index("outer")] = 60.202
    kinds["gate_half"] = tuple(row)
    with pytest.raises(ValueError, match="grid"):
        sections.layout_plan("gate_half", kinds=kinds)

    # two 8 um turns in 46 um leave a 10 um opening, too small for the 8 um inner pad
    row[sections.COLUMNS.index("outer")] = 46.0
    kinds["gate_half"] = tuple(row)
    with pytest.raises(ValueError, match="inner pad"):
        sections.layout_plan("gate_half", kinds=kinds)
    with pytest.raises(KeyError):
        sections.layout_plan("nokind")


def test_track_widths(drawn):
    print("sections: gate tracks are 8 um and drain tracks 3 um as drawn")
    _, layout = drawn
    for name in list(sections.KINDS) + list(sections.PAIRS):
        kind = sections.PAIRS.get(name, name)
        width = TRACKS[sections.line_of(kind)]
        assert sections.kind_table(kind)["width"] == width
        body = region(layout, cell_of(layout, name), sections.MARKER)

        # eroding by just under half the track leaves a spine, just over leaves nothing
        assert not body.sized(-round((width / 2 - 0.01) / layout.dbu)).is_empty(), name
        assert body.sized(-round((width / 2 + 0.01) / layout.dbu)).is_empty(), name
        assert body.width_check(round(width / layout.dbu)).is_empty(), name


def shield_layers(layout, cell):
    return {name: region(layout, cell, spec) for name, spec in
            (("poly", POLY), ("licon", LICON), ("tap", TAP), ("li", LI), ("met1", MET1))}


def test_shield_under_all_metal(drawn):
    print("sections: every kind and pair has poly within its gaps under all metal grown by 5 um")
    _, layout = drawn
    for name in list(sections.KINDS) + list(sections.PAIRS):
        cell = cell_of(layout, name)
        poly = region(layout, cell, POLY)
        assert not poly.is_empty(), f"{name}: no shield"
        metal = (region(layout, cell, MET5) + region(layout, cell, MET4)).merged()
        grown = metal.sized(5000, 5000, 2)
        closed = poly.sized(500, 0, 2).merged()
        assert (grown - closed).is_empty(), f"{name}: metal without shield under it"

        # strips 4 um wide with 1 um gaps, running in y
        for polygon in poly.each():
            box = polygon.bbox()
            assert polygon.is_box() and box.width() == 4000 and box.height() > box.width(), (name, box)
        lefts = sorted(polygon.bbox().left for polygon in poly.each())
        assert {second - first for first, second in zip(lefts, lefts[1:])} == {5000}, name


def test_shield_has_no_closed_loop(drawn):
    print("sections: the shield poly has no holes and each strip meets the bar once")
    _, layout = drawn
    for name in list(sections.KINDS) + list(sections.PAIRS):
        cell = cell_of(layout, name)
        layers = shield_layers(layout, cell)
        raw = db.Region(cell.begin_shapes_rec(layout.layer(*POLY)))
        assert layers["poly"].count() == raw.count(), f"{name}: strips touch each other"
        assert all(polygon.holes() == 0 for polygon in layers["poly"].each()), name
        bar = layers["li"]
        assert bar.count() == 1 and all(polygon.holes() == 0 for polygon in bar.each()), name
        assert layers["met1"].count() == 1, name
        on_poly = layers["licon"].interacting(layers["poly"])
        for polygon in layers["poly"].each():
            contacts = (on_poly & db.Region(polygon)).sized(100).merged()
            assert contacts.count() == 1, f"{name}: strip at {polygon.bbox()} meets the bar {contacts.count()} times"
            assert not (contacts & bar).is_empty(), name

        # the bar lies below every met5 and met4 shape and sits on a tap stripe
        metal = (region(layout, cell, MET5) + region(layout, cell, MET4)).merged()
        assert bar.bbox().top <= metal.bbox().bottom - 5000, name
        assert not (layers["tap"] & bar).is_empty(), name
        assert not layers["licon"].interacting(layers["tap"]).is_empty(), name
        assert sections.shield_check(layout, cell) == [], name


def test_shield_check_catches_a_loop_and_a_missing_strip():
    print("sections: the shield check fails a poly bridge across two strips, a removed strip and no shield")
    lay, cells = sections.draw()
    cell = cells["gate_full"][0]
    plan = sections.shield_plan(sections.metal_region(lay.layout, cell))
    first, second = plan["strips"][10], plan["strips"][11]
    lay.box(cell, "poly", first[0], 0.0, second[2], 2.0)
    problems = sections.shield_check(lay.layout, cell)
    assert any("meets the bar at 2 places" in problem for problem in problems), problems

    lay, cells = sections.draw()
    cell = cells["drain_full"][0]
    poly = lay.layout.layer(*POLY)
    middle = sorted(cell.shapes(poly).each(), key=lambda shape: shape.bbox().left)[20]
    cell.shapes(poly).erase(middle)
    problems = sections.shield_check(lay.layout, cell)
    assert any("has no shield" in problem for problem in problems), problems

    lay, cells = sections.draw()
    cell = cells["drain_full"][0]
    cell.shapes(lay.layout.layer(*POLY)).clear()
    assert sections.shield_check(lay.layout, cell) == ["no shield poly"]


def test_shield_check_finds_a_hole():
    print("sections: the shield check fails a strip with a hole cut in it")
    lay, cells = sections.draw()
    cell = cells["drain_half"][0]
    x1, _, x2, _ = sections.shield_plan(sections.metal_region(lay.layout, cell))["strips"][3]
    shapes = cell.shapes(lay.layout.layer(*POLY))
    poly = db.Region(shapes)
    hole = db.Region(db.Box(round(x1 * 1000) + 1000, 500, round(x2 * 1000) - 1000, 2500))
    shapes.clear()
    shapes.insert((poly - hole).merged())
    problems = sections.shield_check(lay.layout, cell)
    assert any("holes" in problem for problem in problems), problems


def test_sub_label_on_the_met1_bar(drawn):
    print("sections: one 'sub' label on 68/5, inside the met1 bar")
    _, layout = drawn
    for name in list(sections.KINDS) + list(sections.PAIRS):
        cell = cell_of(layout, name)
        texts = [shape.text for shape in cell.shapes(layout.layer(*MET1_LABEL)).each() if shape.is_text()]
        assert [text.string for text in texts] == ["sub"], name
        point = db.Region(db.Box(texts[0].x - 1, texts[0].y - 1, texts[0].x + 1, texts[0].y + 1))
        assert (point - region(layout, cell, MET1)).is_empty(), f"{name}: 'sub' is off the met1 bar"
        assert "sub" not in labels(layout, cell), name


def test_shield_plan_refuses_no_metal():
    print("sections: a shield with no metal above it is refused")
    with pytest.raises(ValueError, match="metal"):
        sections.shield_plan(db.Region())


def test_script_writes_the_gds(tmp_path):
    print("sections: the script draws, checks and writes the GDS")
    out = tmp_path / "sections.gds"
    result = subprocess.run([sys.executable, str(LAYOUT / "sections.py"), "--out", str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "Greenhouse" in result.stdout and "DC current check" in result.stdout
    assert f"digest {sections.geometry_digest(out)}" in result.stdout
