import shutil
import sys
from pathlib import Path

import klayout.db as db

import kit
from kit import box

# COPIES FOR EACH METAL
# GDS layer numbers left out of the copy that ends at the via above each metal: met1 and via1 are 68,
# met2 and via2 69, met3 and via3 70, met4 and via4 71, met5 72, capm 89 and cap2m 97.
DROPPED = {
    "locali": {68, 69, 70, 71, 72, 89, 97},
    "metal1": {69, 70, 71, 72, 89, 97},
    "metal2": {70, 71, 72, 89, 97},
    "metal3": {71, 72, 97},
    "metal4": {72},
}

WIRE = 100.0   # probe's met4 wire, um


def draw_probe(drawing):
    """Two lone nfets joined on met5, the first also carrying 100 um of met4 below the jumper.

    Magic's run on the whole probe judges the net from the second gate and does not see the wire.
    Only the copy that ends at via4 shows it.
    """
    cell = drawing.new_cell("antenna_probe")
    nfet = drawing.device("nfet", w=1, l=0.15, nf=1)
    ends = []
    for x in (0.0, 12.0):
        pad = drawing.place(cell, nfet, x, 0)["gate_top"][0][1]
        centre = pad.center().x
        y = pad.top + 2.0
        drawing.rect(cell, "met1", box(pad.left, pad.bottom, pad.right, y))
        drawing.via_at(cell, "met1", "met4", centre, y, 0.6, 0.6)
        drawing.rect(cell, "met4", box(centre - 0.72, y - 0.3, centre + 0.72, y + 3.0))
        drawing.via_at(cell, "met4", "met5", centre, y + 2.28, 1.44, 1.44)
        ends.append((centre, y))
    (x1, y1), (x2, _) = ends
    drawing.rect(cell, "met5", box(x1 - 0.8, y1 + 1.48, x2 + 0.8, y1 + 3.08))
    drawing.rect(cell, "met4", box(x1 - WIRE, y1 - 0.25, x1 + 0.25, y1 + 0.25))
    drawing.label(cell, "met5", "PROBE", (x1 + x2) / 2, y1 + 2.28)
    return cell


def cut_copies(source, folder):
    """One copy of a GDS for each metal, without the layers above that metal's upper via."""
    name = Path(source).stem
    for level, dropped in DROPPED.items():
        layout = db.Layout()
        layout.read(str(source))
        for index in layout.layer_indexes():
            if layout.get_info(index).layer in dropped:
                layout.delete_layer(index)
        layout.write(str(Path(folder) / f"{name}.{level}.gds"))


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    drawing = kit.Drawing()
    drawing.write(draw_probe(drawing), folder / "antenna_probe.gds")
    for path in sys.argv[2:]:
        shutil.copyfile(path, folder / Path(path).name)
    for name in ["antenna_probe.gds"] + [Path(path).name for path in sys.argv[2:]]:
        cut_copies(folder / name, folder)
