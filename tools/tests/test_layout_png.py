# Tests of the layout picture
import subprocess
import sys

import klayout.db as db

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
