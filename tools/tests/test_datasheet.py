# Datasheet generator tests
import json

import pytest

import datasheet


def write_interface(run, corner, lines):
    folder = run / "spec" / "interface" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def offset_lines(skip=None):
    lines = ["vgb_high_v = 0.85", "vgb_low_v = 0.74"]
    for high in (1, 0):
        for offset in datasheet.OFFSETS_MV:
            if (high, offset) != skip:
                lines.append(f"offset {high} {offset} {10 + offset / 100}")
    return lines


def test_offsets_read_every_point(tmp_path):
    write_interface(tmp_path, "tt", offset_lines())
    found = datasheet.offsets(tmp_path, "tt")
    assert found[(1, -30)] == pytest.approx(9.7)
    assert len(found) == 14


def test_missing_offset_point_fails(tmp_path):
    write_interface(tmp_path, "tt", offset_lines(skip=(0, 20)))
    with pytest.raises(datasheet.DatasheetError, match="offsets"):
        datasheet.offsets(tmp_path, "tt")


def test_stale_run_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "PASS", "inputs": {"benches/noise.sp": "0" * 64}}))
    with pytest.raises(datasheet.DatasheetError, match="differ from commit"):
        datasheet.check_inputs(tmp_path, None, allow_changes=True)


def test_worst_entry_is_nearest_its_limit():
    row = {"name": "step", "min": 6, "max": 10}
    entries = [("tt", 8.0, "dB", "configured"), ("ff_cold", 9.5, "dB", "configured"), ("ss_hot", 6.8, "dB", "configured")]
    assert datasheet.worst(row, entries)[0] == "ff_cold"


def test_missing_row_value_fails():
    with pytest.raises(datasheet.DatasheetError, match="no value"):
        datasheet.rows_table([{"name": "absent", "max": 1}], {})
