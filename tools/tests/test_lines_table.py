# Solved line table tests
import math

import numpy as np
import pytest

import line_fit
import lines_table
from test_line_fit import pi, write_solve


def known_section(inductance, capacitance, resistance):
    """A section of plain L and R with half its C at each end."""
    series = line_fit.SeriesFit(resistance, inductance, (), ())
    return series, line_fit.ShuntFit(capacitance / 2, 1e-3), line_fit.ShuntFit(capacitance / 2, 1e-3)


def test_budget_of_known_sections(tmp_path, capsys):
    print("lines_table: impedance, delay and cut-off of two known full sections")
    for kind, (inductance, capacitance) in {"gate_full": (600e-12, 76e-15), "drain_full": (1250e-12, 55e-15)}.items():
        write_solve(tmp_path, kind, "sub20_tt", pi(*known_section(inductance, capacitance, 3.0)))
    lines = lines_table.budget(tmp_path, "sub20", 194.0, 70.0)
    rows = {line.split(" | ")[0].strip("| "): line.split(" | ") for line in lines[2:]}

    # gate: 194 + 76 fF on 600 pH; drain: 70 + 55 fF on 1250 pH
    for name, inductance, tap in (("gate", 600e-12, 270e-15), ("drain", 1250e-12, 125e-15)):
        row = rows[name]
        assert float(row[3]) == pytest.approx(tap * 1e15, abs=0.5)
        assert float(row[5]) == pytest.approx(math.sqrt(inductance / tap), abs=0.05)
        assert float(row[6]) == pytest.approx(math.sqrt(inductance * tap) * 1e12, abs=0.005)
        assert float(row[7]) == pytest.approx(1e-9 / (math.pi * math.sqrt(inductance * tap)), abs=0.05)
        quality = 2 * np.pi * 3e9 * inductance / 3.0
        assert float(row[8].strip(" |")) == pytest.approx(quality, abs=0.005)


def test_missing_solve_fails(tmp_path, capsys):
    print("lines_table: a missing solve stops the tables")
    assert lines_table.main(["--lines", str(tmp_path), "--gate-tap", "194", "--drain-tap", "70"]) != 0
    assert "no such file" in capsys.readouterr().err
