# Datasheet generator tests
import json

import pytest

import datasheet


def write_interface(run, corner, lines):
    folder = run / "spec" / "interface" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def offset_lines(skip=None):
    lines = ["vcm_high_v = 0.85", "vcm_low_v = 0.74"]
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


def test_offset_table_gives_the_step(tmp_path):
    write_interface(tmp_path, "tt", offset_lines())
    table = datasheet.offset_table(tmp_path, "tt")
    # high and low ranges print the same S21 here, so every step is 0
    assert "| -30 mV | 9.70 dB | 9.70 dB | 0.00 dB |" in table


def test_offset_table_step_is_high_minus_low(tmp_path):
    lines = ["vcm_high_v = 0.85", "vcm_low_v = 0.74"]
    lines += [f"offset 1 {offset} 10.5" for offset in datasheet.OFFSETS_MV]
    lines += [f"offset 0 {offset} 3.0" for offset in datasheet.OFFSETS_MV]
    write_interface(tmp_path, "tt", lines)
    assert "| +30 mV | 10.50 dB | 3.00 dB | 7.50 dB |" in datasheet.offset_table(tmp_path, "tt")


def test_line_rows_name_the_lumped_model():
    entries = [("tt", 8.0, "", "configured")]
    assert datasheet.source({"name": "line_q_gate", "figure": "line_q.q_gate"}, entries) == "lumped line model"
    assert datasheet.source({"name": "nf_db", "figure": "noise.nf_db"}, entries) == "extracted"


def test_pending_rows_are_read_by_key(tmp_path):
    path = tmp_path / "pending"
    path.write_text("distamp:spec:range_toggle_low_us  9.9 us at ff_hot, waits for the gate bias\n"
                    "distamp:faults  not a row\n\n")
    assert datasheet.load_pending(path) == {"range_toggle_low_us"}
    row = {"name": "range_toggle_low_us", "max": 2}
    assert datasheet.status(row, [("ff_hot", 9.9, "us", "configured")], {"range_toggle_low_us"}).startswith("missed, open")
    assert datasheet.status(row, [("ff_hot", 9.9, "us", "configured")]) == "missed"
    assert datasheet.status(row, [("ff_hot", 1.5, "us", "configured")], {"range_toggle_low_us"}) == "met"


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.load_pending(tmp_path / "pending")


def test_noise_table_needs_every_figure(tmp_path):
    for corner in datasheet.CORNERS:
        folder = tmp_path / "spec" / "noise" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("nf_db = 6.1\n")
        (folder / "post.log").write_text("nf_band_db = 11.0\nnf_16m_db = 20.5\nnf_edge_mhz = 420\n"
                                         "nf_bias_share_db = 5.2\nnf_held_16m_db = 10.4\nnf_held_100m_db = 7.5\n")
    assert ("| ff_hot | 6.10 dB | 11.00 dB | 20.50 dB | 420 MHz | 5.20 dB | 10.40 dB | 7.50 dB |"
            in datasheet.noise_table(tmp_path))
    (tmp_path / "spec" / "noise" / "ss_cold" / "post.log").write_text("nf_band_db = 11.0\n")
    with pytest.raises(KeyError):
        datasheet.noise_table(tmp_path)


def test_mode_table_needs_its_rows():
    with pytest.raises(datasheet.DatasheetError, match="no row"):
        datasheet.modes_table({}, [{"name": "powerdown_long_supply_na", "max": 10000}], set())


def test_startup_row_names_the_restart():
    row = {"name": "startup_us", "figure": "startup.settle_us", "max": 2, "unit": "us", "about": "from en rising, high range"}
    table = datasheet.rows_table([row], {"startup_us": [("tt", 0.78, "us", "configured")]})
    assert "high range; timed as a restart after 1 us of power-down" in table
    assert "fails the 2 us limit" in table
