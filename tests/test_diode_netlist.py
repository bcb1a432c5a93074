import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import diode_netlist  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "diode_toy.spice")


def test_diodes_only(tmp_path):
    output = tmp_path / "own.spice"
    assert diode_netlist.main([CASE, str(output)]) == 0
    lines = output.read_text().splitlines()
    assert lines[3] == "X0 pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=25 pj=52 rs_int=0"
    assert lines[4] == "X1 vss pad sky130_fd_pr__diode_pw2nd_05v5 area=25 pj=52 rs_int=0"
    assert "rs_int" not in lines[5]
    assert lines[6] == "C0 pad vss 1e-14"


def test_count():
    with open(CASE) as handle:
        assert diode_netlist.rewrite(handle.read())[1] == 2


@pytest.mark.parametrize("text", [
    ".subckt toy a b\nC0 a b 1e-15\n.ends toy\n",
    ".subckt toy a b\nD0 a b sky130_fd_pr__diode_pd2nw_05v5 area=1\n.ends toy\n",
    ".subckt toy a b\nX0 a b sky130_fd_pr__diode_pd2nw_05v5 area=1 rs_int=1\n.ends toy\n",
])
def test_no_diode_primitive_or_set_fails(text):
    with pytest.raises(diode_netlist.NetlistError):
        diode_netlist.rewrite(text)


def test_missing_file_fails(tmp_path):
    assert diode_netlist.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
