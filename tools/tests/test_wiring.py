# Tests of the wiring sums
import subprocess
import sys

import pytest

from conftest import TOOLS
from wiring import table, value, wiring

NETLIST = """* two ports
.subckt core a b
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 a b 2f
Cw1 a inner 3e-15
Cw2 b vss 0.5f
.ends
"""


def test_sums_each_side():
    print("wiring: a coupling capacitor counts on both nets")
    ports, totals = wiring(NETLIST, "core")
    assert ports == ["a", "b"]
    assert totals["a"] == pytest.approx(5e-15)
    assert totals["b"] == pytest.approx(2.5e-15)
    assert totals["inner"] == pytest.approx(3e-15)


def test_suffixes():
    print("wiring: scale suffixes")
    assert value("1.5f") == pytest.approx(1.5e-15)
    assert value("2p") == pytest.approx(2e-12)
    assert value("7e-16") == pytest.approx(7e-16)


def test_table_orders_columns():
    print("wiring: both netlists in their columns")
    text = table([("first", {"a": 1e-15}), ("second", {"a": 4e-15})], ["a", "b"])
    assert "| a | 1.0 | 4.0 |" in text
    assert "| b | absent | absent |" in text


def test_garbled_value_fails():
    print("wiring: an unreadable value must fail")
    with pytest.raises(ValueError, match="unreadable"):
        wiring(NETLIST.replace("2f", "two"), "core")


def test_missing_subcircuit_and_end_fail():
    print("wiring: a missing subcircuit or .ends must fail")
    with pytest.raises(ValueError, match="no subcircuit"):
        wiring(NETLIST, "other")
    with pytest.raises(ValueError, match="no .ends"):
        wiring(NETLIST.replace(".ends", ""), "core")


def test_missing_file_fails(tmp_path):
    print("wiring: a missing netlist must fail")
    result = subprocess.run([sys.executable, str(TOOLS / "wiring.py"), f"strip={tmp_path / 'none.spice'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error" in result.stderr
