import os
import subprocess
import sys
import textwrap

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

# a cell with a met2 pin "a" (an L of two boxes), a met1 pin "vss", loose met1 and a met3 box
DRAW = textwrap.dedent("""
    import sys
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("toy")
    met1, met2, met3 = layout.layer(68, 20), layout.layer(69, 20), layout.layer(70, 20)
    shift = {shift}
    def box(layer, *c):
        cell.shapes(layer).insert(db.DBox(c[0] + shift, c[1] + shift, c[2] + shift, c[3] + shift))
    box(met1, 0, 0, 10, 1)
    box(met1, 0, 5, 4, 6)
    box(met2, 2, 2, 3, 8)
    box(met2, 2, 7, 9, 8)
    box(met3, 6, 0, 7, 4)
    cell.shapes(layout.layer(69, 5)).insert(db.DText("a", db.DTrans(db.DVector(2.5 + shift, 3 + shift))))
    cell.shapes(layout.layer(68, 5)).insert(db.DText("vss", db.DTrans(db.DVector({vss_x} + shift, 0.5 + shift))))
    layout.write(sys.argv[1])
""")


def make(tmp_path, shift=0, vss_x=5):
    gds = tmp_path / "toy.gds"
    subprocess.run([PYTHON, "-c", DRAW.format(shift=shift, vss_x=vss_x), str(gds)], check=True)
    return gds


def run(gds, lef):
    return subprocess.run([PYTHON, os.path.join(ROOT, "layout", "lef.py"), str(gds), str(lef)],
                          capture_output=True, text=True)


def test_pins_and_obstruction(tmp_path):
    lef = tmp_path / "toy.lef"
    result = run(make(tmp_path), lef)
    assert result.returncode == 0, result.stderr
    text = lef.read_text()
    assert "SIZE 10.000 BY 8.000 ;" in text
    pin_a = text[text.index("PIN a"):text.index("END a")]
    assert "LAYER met2 ;" in pin_a and "USE SIGNAL ;" in pin_a
    boxes = [[float(value) for value in line.split()[1:5]] for line in pin_a.splitlines() if line.strip().startswith("RECT")]
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes) == pytest.approx(12.0)
    assert min(b[0] for b in boxes) == 2 and min(b[1] for b in boxes) == 2
    assert max(b[2] for b in boxes) == 9 and max(b[3] for b in boxes) == 8
    pin_vss = text[text.index("PIN vss"):text.index("END vss")]
    assert "USE GROUND ;" in pin_vss and "RECT 0.000 0.000 10.000 1.000 ;" in pin_vss
    obstruction = text[text.index("  OBS"):]
    assert "RECT 0.000 5.000 4.000 6.000 ;" in obstruction
    assert "LAYER met3 ;" in obstruction and "RECT 6.000 0.000 7.000 4.000 ;" in obstruction
    assert "RECT 0.000 0.000 10.000 1.000 ;" not in obstruction


def test_label_off_metal_fails(tmp_path):
    result = run(make(tmp_path, vss_x=12), tmp_path / "toy.lef")
    assert result.returncode != 0
    assert "vss" in result.stderr


def test_cell_off_origin_fails(tmp_path):
    result = run(make(tmp_path, shift=-1), tmp_path / "toy.lef")
    assert result.returncode != 0
    assert "origin" in result.stderr


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "none.gds", tmp_path / "toy.lef")
    assert result.returncode != 0
    assert not (tmp_path / "toy.lef").exists()
