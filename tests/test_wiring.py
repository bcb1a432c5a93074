import os

import pytest

from measure import wiring

CASE = os.path.join(os.path.dirname(__file__), "cases", "wiring_toy.spice")


def test_totals_by_net():
    totals = wiring.wiring(CASE, "toy")
    assert totals["g2"] == pytest.approx(170e-15)
    assert totals["nin"] == pytest.approx(270e-15)
    assert totals["x"] == pytest.approx(50e-15)
    assert "a" not in totals


def test_printed_figures(capsys):
    assert wiring.main(["--cell", "toy", "--net", "nin", "--net", "g2", CASE]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["nin_wiring_pf = 0.2700", "g2_wiring_pf = 0.1700"]


def test_other_cell():
    assert wiring.wiring(CASE, "other")["a"] == pytest.approx(9e-12)


@pytest.mark.parametrize("argv", [
    ["--cell", "missing", "--net", "g2"],
    ["--cell", "toy", "--net", "out"],
])
def test_absent_cell_or_net_fails(argv):
    assert wiring.main(argv + [CASE]) == 1


def test_missing_or_garbled_file_fails(tmp_path):
    assert wiring.main(["--cell", "toy", "--net", "g2", str(tmp_path / "none.spice")]) == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt toy g2 vss\nC0 g2 vss lots\n.ends toy\n")
    assert wiring.main(["--cell", "toy", "--net", "g2", str(garbled)]) == 1
