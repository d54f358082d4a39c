import pytest

from helpers import load
from gadrect.netlist import NetlistError

EXTRACTED = """.subckt vco_core TP TN VDD VSS
C0 TP TN 10f
C1 TP VSS 5e-15
C2 VSS TN 4.5e-15
C3 TP gp 2e-15
C4 gn TN 3e-15
C5 gp VSS 1f
.ends vco_core
"""


def tool():
    return load("tools/tank_capacitance.py", "tank_capacitance")


def test_each_pin_sums_its_capacitors():
    found = tool().wiring(EXTRACTED)
    assert sum(found["TP"].values()) == pytest.approx(17e-15)
    assert sum(found["TN"].values()) == pytest.approx(17.5e-15)
    assert found["gp"]["VSS"] == pytest.approx(1e-15)


def test_rows_pair_each_net_with_its_mirror():
    module = tool()
    rows = module.compare(module.wiring(EXTRACTED), "TP", "TN")
    assert [(row[0], row[2]) for row in rows] == [("VSS", "VSS"), ("gp", "gn")]
    assert rows[1][1] == pytest.approx(2e-15) and rows[1][3] == pytest.approx(3e-15)


def test_unreadable_value_fails():
    with pytest.raises(NetlistError, match="unreadable capacitance 5x"):
        tool().wiring(EXTRACTED.replace("5e-15", "5x"))


def test_unequal_pins_fail(tmp_path, monkeypatch, capsys):
    path = tmp_path / "vco_core.spice"
    path.write_text(EXTRACTED.replace("C4 gn TN 3e-15", "C4 gn TN 9e-15"))
    monkeypatch.setattr("sys.argv", ["tank_capacitance.py", str(path)])
    assert tool().main() == 1
    assert "outside 5%" in capsys.readouterr().out


def test_missing_extraction_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["tank_capacitance.py", str(tmp_path / "none.spice")])
    assert "is missing" in tool().main()
