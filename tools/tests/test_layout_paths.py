# Tests of the drawn core's path table
import shutil
import subprocess
import sys

from conftest import TOOLS

ROOT = TOOLS.parent


def test_small_pads_are_refused(tmp_path, cases):
    print("layout: tap pads too small for their via4 cuts must stop the GDS")
    shutil.copytree(ROOT / "layout", tmp_path / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    patch = subprocess.run(["patch", "-p1", "-i", str(cases / "small_tap_pads.patch")], cwd=tmp_path,
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr

    gds = tmp_path / "build" / "da_core.gds"
    result = subprocess.run([sys.executable, "layout/da_core.py", "--out", str(gds)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "d1 pad: via4" in result.stderr
    assert "over the electromigration limit" in result.stderr
    assert not gds.exists()
