import pytest

from bedpam import wires
from bedpam.merge import NetlistError

EXTRACTED = """* flat extraction
Cw0 cv_a_msb pd 6.9e-17
Cw1 cv_a_msb s1_a_msb 1.0e-15
+
Cw2 cv_a_msb vdd 4.5f
M0 a b c d nfet_01v8 w=1u l=0.15u
"""


def test_each_capacitor_counts_on_both_nets():
    totals = wires.net_capacitance(EXTRACTED)
    assert totals["cv_a_msb"] == pytest.approx(5.569e-15)
    assert totals["s1_a_msb"] == pytest.approx(1.0e-15)
    assert "a" not in totals


def test_capacitor_without_value_fails():
    with pytest.raises(NetlistError):
        wires.net_capacitance("C1 a b\n")


def test_netlist_without_capacitors_fails(tmp_path, capsys):
    path = tmp_path / "core.spice"
    path.write_text("M0 a b c d nfet_01v8 w=1u l=0.15u\n")
    assert wires.main([str(path)]) == 1
    assert "no capacitor" in capsys.readouterr().err


def test_prints_femtofarads(tmp_path, capsys):
    path = tmp_path / "core.spice"
    path.write_text(EXTRACTED)
    assert wires.main([str(path), "--min-ff", "1"]) == 0
    assert capsys.readouterr().out.splitlines() == ["cv_a_msb = 5.57 fF", "s1_a_msb = 1.00 fF", "vdd = 4.50 fF"]
