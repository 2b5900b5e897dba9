import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "lef.py"

# The layout scripts may need another interpreter than pytest's, so the cell is drawn and abstracted
# in a child process, and a missing klayout module fails the drawing.
KLAYOUT_PYTHON = os.environ.get("KLAYOUT_PYTHON") or os.environ.get("PYTHON_EXE") or sys.executable

DRAW = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(sys.argv[2])
for (number, datatype), shape in json.loads(sys.argv[3]):
    shapes = cell.shapes(layout.layer(number, datatype))
    if isinstance(shape, str):
        text, x, y = shape.split()
        shapes.insert(db.DText(text, db.DTrans(float(x), float(y))))
    else:
        shapes.insert(db.DBox(*shape))
layout.write(sys.argv[1])
"""

# TEST CELL
# 20 um by 10 um with its lower left corner at (-2, -1). RFIN's met4 has a stub inside the cell,
# and the met4 island and the met1 plate belong to no port.
LI, MET1, MET2, MET3, MET4 = (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)
SHAPES = [
    (MET2, [-2, -1, 18, 0]), ((69, 5), "VSS 8 -0.5"),
    (MET2, [-2, 8, 18, 9]), ((69, 5), "VDD 8 8.5"),
    (MET4, [-2, 3, -1, 5]), (MET4, [-1, 3.5, 1, 4.5]), ((71, 5), "RFIN -1.5 4"),
    (MET4, [17, 3, 18, 5]), ((71, 5), "RFOUT 17.5 4"),
    (MET3, [3, 8, 4, 9]), ((70, 5), "EN 3.5 8.5"),
    (LI, [10, 1, 11, 2]), ((67, 5), "BAND 10.5 1.5"),
    (MET4, [6, 3, 10, 5]),
    (MET1, [0, 1, 16, 7]),
]


def draw(folder, shapes=SHAPES, cell="lna"):
    gds = folder / "cell.gds"
    done = subprocess.run([KLAYOUT_PYTHON, "-c", DRAW, str(gds), cell, json.dumps(shapes)],
                          capture_output=True, text=True)
    assert done.returncode == 0, f"{KLAYOUT_PYTHON} can't draw the test cell: {done.stderr}"
    return gds


def abstract(gds, folder):
    lef = folder / "cell.lef"
    done = subprocess.run([KLAYOUT_PYTHON, str(SCRIPT), str(gds), str(lef)], capture_output=True, text=True)
    return done, lef


def parse(text):
    macro = {}
    group = layer = None
    for line in text.splitlines():
        words = line.replace(";", "").split()
        if not words:
            continue
        if words[0] in ("ORIGIN", "SIZE"):
            macro[words[0]] = (float(words[1]), float(words[-1]))
        elif words[0] in ("PIN", "OBS"):
            group = words[-1]
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] in ("RECT", "POLYGON"):
            macro.setdefault(group, {}).setdefault(layer, []).append(tuple(float(word) for word in words[1:]))
    return macro


@pytest.fixture
def macro(tmp_path):
    done, lef = abstract(draw(tmp_path), tmp_path)
    assert done.returncode == 0, done.stderr
    return parse(lef.read_text())


# ABSTRACT
def test_size_and_origin(macro):
    assert macro["SIZE"] == (20, 10)
    assert macro["ORIGIN"] == (2, 1)


def test_pin_rectangle_and_layer(macro):
    assert macro["RFOUT"] == {"met4": [(17, 3, 18, 5)]}
    assert macro["BAND"] == {"li1": [(10, 1, 11, 2)]}
    assert macro["VSS"] == {"met2": [(-2, -1, 18, 0)]}


def test_pin_holds_its_net_on_the_label_layer(macro):
    area = sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in macro["RFIN"]["met4"])
    assert area == pytest.approx(2 + 2)


def test_other_metal_is_obstruction(macro):
    assert macro["OBS"]["met4"] == [(6, 3, 10, 5)]
    assert macro["OBS"]["met1"] == [(0, 1, 16, 7)]
    assert set(macro["OBS"]) == {"met1", "met4"}


# REFUSED INPUTS
def test_missing_label_fails(tmp_path):
    shapes = [shape for shape in SHAPES if shape[1] != "EN 3.5 8.5"]
    done, lef = abstract(draw(tmp_path, shapes), tmp_path)
    assert done.returncode != 0
    assert "EN has no label" in done.stderr
    assert not lef.exists()


def test_label_off_metal_fails(tmp_path):
    shapes = [shape if shape[1] != "EN 3.5 8.5" else ((70, 5), "EN 3.5 6") for shape in SHAPES]
    done, _ = abstract(draw(tmp_path, shapes), tmp_path)
    assert done.returncode != 0
    assert "EN label" in done.stderr and "no met3 shape" in done.stderr


def test_missing_gds_fails(tmp_path):
    done, lef = abstract(tmp_path / "absent.gds", tmp_path)
    assert done.returncode != 0
    assert "no GDS" in done.stderr
    assert not lef.exists()


def test_unreadable_gds_fails(tmp_path):
    gds = tmp_path / "cell.gds"
    gds.write_text("not a layout\n")
    done, _ = abstract(gds, tmp_path)
    assert done.returncode != 0
    assert "can't read" in done.stderr


def test_missing_top_cell_fails(tmp_path):
    done, _ = abstract(draw(tmp_path, cell="other"), tmp_path)
    assert done.returncode != 0
    assert "no cell lna" in done.stderr
