# Replica bench tests
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import replica  # noqa: E402


def test_extracted_naming(cases):
    gate, fingers = replica.replica_fingers((cases / "replica_extracted.spice").read_text())
    assert gate == "xbias_rg"
    assert fingers == ["x2", "x4", "x7"]


def test_schematic_naming(cases):
    gate, fingers = replica.replica_fingers((cases / "replica_schematic.spice").read_text())
    assert gate == "xbias.rg"
    assert fingers == ["xbias.xm1r"]


def test_no_replica_fails(cases):
    with pytest.raises(ValueError, match="no sky130_fd_pr__nfet_01v8"):
        replica.replica_fingers((cases / "replica_none.spice").read_text())


def test_no_core_fails(cases):
    text = (cases / "replica_extracted.spice").read_text().replace("da_core", "other")
    with pytest.raises(ValueError, match="no subcircuit da_core"):
        replica.replica_fingers(text)


def test_figures():
    values = {"sense": 0.05}
    for name, replica_amps, cells_amps in (("high", 500e-6, 10e-3), ("low", 125e-6, 2.5e-3)):
        values |= {f"{name}_cells": cells_amps, f"{name}_replica": replica_amps, f"{name}_gates": 0.85,
                   f"{name}_vgb": 0.845, f"{name}_rg": 0.9}
    result, plausibility, _ = replica.figures(values)

    # 500 ohm: shifts of 50 and 31.25 mV
    assert result["high_over_replica"] == pytest.approx(20)
    assert result["low_over_replica"] == pytest.approx(20)
    assert result["accuracy_high_mv"] == pytest.approx(0)
    assert result["accuracy_low_mv"] == pytest.approx(-18.75)
    assert plausibility["high"] == pytest.approx((500e-6, 2000e-6))
