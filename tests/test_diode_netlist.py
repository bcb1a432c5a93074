import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import diode_netlist  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "diode_toy.spice")


def test_diodes_only():
    with open(CASE) as handle:
        lines = diode_netlist.rewrite(handle.read())[0].splitlines()
    assert lines[2] == "X0 pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=25 pj=52 rs_int=0"
    assert lines[3] == "X1 vss pad sky130_fd_pr__diode_pw2nd_05v5 area=25 pj=52 rs_int=0"
    assert "rs_int" not in lines[4]
    assert lines[5] == "C0 pad vss 1e-14"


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


MAGIC = os.path.join(os.path.dirname(__file__), "cases", "diode_magic.spice")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


def magic_text():
    with open(MAGIC) as handle:
        return handle.read()


def test_block_keeps_port_order_and_sizes_in_um():
    text = diode_netlist.block(magic_text(), "toy", ["vss", "pad", "inner", "vdd"])
    lines = text.splitlines()
    assert lines[0] == ".subckt toy vss pad inner vdd"
    assert lines[1] == "X0 pad vdd sky130_fd_pr__diode_pd2nw_05v5 perim=26.6 area=10"
    assert lines[2] == "X1 vss pad sky130_fd_pr__diode_pw2nd_05v5 perim=26.6 area=10"
    assert lines[3] == "X2 pad inner vss sky130_fd_pr__res_high_po_5p73 l=2.4"
    assert lines[5] == "C1 pad vss 15.655f"
    assert lines[-1] == ".ends toy"
    assert diode_netlist.rewrite(text)[1] == 2


def test_block_port_not_extracted_fails():
    with pytest.raises(diode_netlist.NetlistError, match="en"):
        diode_netlist.block(magic_text(), "toy", ["pad", "inner", "vdd", "vss", "en"])


def test_block_size_in_other_units_fails():
    with pytest.raises(diode_netlist.NetlistError):
        diode_netlist.block(magic_text().replace("area=1e+13", "area=10"), "toy", ["pad"])


def test_extracted_netlist_without_diode_fails(tmp_path, monkeypatch):
    gds = tmp_path / "toy.gds"
    gds.write_bytes(b"")
    text = "".join(line for line in magic_text().splitlines(True) if "diode" not in line and "area" not in line)
    monkeypatch.setattr(diode_netlist, "extract", lambda path, cell: text)
    output = tmp_path / "toy.spice"
    assert diode_netlist.main(["--gds", str(gds), "--cell", "toy", "--ports", "pad inner vss", str(output)]) == 1
    assert not output.exists()


def test_missing_gds_fails(tmp_path):
    output = tmp_path / "pad_esd.spice"
    arguments = ["--gds", str(tmp_path / "none.gds"), "--cell", "pad_esd", "--ports", "pad inner vdd vss", str(output)]
    assert diode_netlist.main(arguments) == 1
    assert not output.exists()


def test_drawn_block_through_magic(tmp_path):
    gds = tmp_path / "pad_esd.gds"
    subprocess.run([PYTHON, os.path.join(ROOT, "layout", "pad_esd.py"), str(gds)], check=True, capture_output=True)
    output = tmp_path / "pad_esd.spice"
    assert diode_netlist.main(["--gds", str(gds), "--cell", "pad_esd", "--ports", "vss pad inner vdd", str(output)]) == 0
    lines = output.read_text().splitlines()
    assert lines[1] == ".subckt pad_esd vss pad inner vdd"
    diodes = [line for line in lines if "sky130_fd_pr__diode_" in line]
    assert len(diodes) == 10 and all(line.endswith(" rs_int=0") for line in diodes)
    assert sum("area=10 " in line for line in diodes) == 8
