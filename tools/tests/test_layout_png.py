# Tests of the layout picture
import subprocess
import sys

import klayout.db as db
import matplotlib.image

from conftest import TOOLS

SCRIPT = TOOLS / "layout_png.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_missing_gds_fails(tmp_path):
    print("layout_png: a missing GDS must fail")
    result = run(tmp_path / "none.gds", tmp_path / "none.png")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not (tmp_path / "none.png").exists()


def test_small_gds_gives_png(tmp_path):
    print("layout_png: one met1 box gives a PNG")
    layout = db.Layout()
    cell = layout.create_cell("box")
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 2000, 1000))
    layout.write(str(tmp_path / "box.gds"))
    result = run(tmp_path / "box.gds", tmp_path / "box.png", "--width", "64", "--height", "32")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "box.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def dark_pixels(path):
    image = matplotlib.image.imread(str(path))
    return int((image[:, :, :3].max(axis=2) < 0.25).sum())


def test_sections_drawn_in_picture_only(tmp_path):
    print("layout_png: --sections outlines the line sections beside a small core")
    layout = db.Layout()
    cell = layout.create_cell("box")
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 200000, 100000))
    gds = tmp_path / "box.gds"
    layout.write(str(gds))
    drawn = gds.read_bytes()

    plain = run(gds, tmp_path / "plain.png", "--width", "400", "--height", "300")
    result = run(gds, tmp_path / "sections.png", "--width", "400", "--height", "300", "--sections")
    assert plain.returncode == 0, plain.stderr
    assert result.returncode == 0, result.stderr
    picture = tmp_path / "sections.png"
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size < 150_000
    assert dark_pixels(picture) > dark_pixels(tmp_path / "plain.png") + 100
    assert gds.read_bytes() == drawn


def test_sections_need_a_floorplan(tmp_path):
    print("layout_png: --sections with a missing floorplan must fail")
    layout = db.Layout()
    layout.create_cell("box").shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 2000, 1000))
    layout.write(str(tmp_path / "box.gds"))
    result = run(tmp_path / "box.gds", tmp_path / "box.png", "--sections", "--floorplan", tmp_path / "none.py")
    assert result.returncode != 0
    assert "no such file" in result.stderr
