import sys
from pathlib import Path

import klayout.db as db

import kit

CELL = "lna"
PORTS = {  # direction, use
    "RFIN": ("INPUT", "SIGNAL"),
    "RFOUT": ("OUTPUT", "SIGNAL"),
    "EN": ("INPUT", "SIGNAL"),
    "BAND": ("INPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}
LEF_NAME = {"li": "li1"}


def fail(message):
    raise SystemExit(f"lef: {message}")


def read(gds):
    if not Path(gds).is_file():
        fail(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        fail(f"can't read {gds}: {error}")
    cell = layout.cell(CELL)
    if cell is None:
        fail(f"{gds} has no cell {CELL}")
    return layout, cell


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def shapes(region, dbu):
    lines = []
    pieces = region.decompose_convex_to_region(db.Polygon.PO_any).each()
    for polygon in sorted(pieces, key=lambda piece: (piece.bbox().bottom, piece.bbox().left)):
        if polygon.is_box():
            box = polygon.bbox()
            points = [box.left, box.bottom, box.right, box.top]
            lines.append("RECT " + " ".join(number(value * dbu) for value in points) + " ;")
        else:
            points = [coordinate * dbu for point in polygon.each_point_hull() for coordinate in (point.x, point.y)]
            lines.append("POLYGON " + " ".join(number(value) for value in points) + " ;")
    return lines


def abstract(layout, cell):
    # METAL AND LABELS
    metal = {}
    labels = {}
    for name, label_layer in kit.LABEL.items():
        drawn = layout.find_layer(*kit.LAYER[name])
        if drawn is not None:
            region = db.Region(cell.begin_shapes_rec(drawn)).merged()
            if not region.is_empty():
                metal[name] = region
        text_layer = layout.find_layer(*label_layer)
        if text_layer is None:
            continue
        for shape in cell.shapes(text_layer).each():
            if shape.is_text() and shape.text_string in PORTS:
                labels.setdefault(shape.text_string, []).append((name, shape.text.position()))

    # PINS
    # A pin is its net's whole metal on the label's layer, found as the merged shapes under the label.
    pins = {}
    for port in PORTS:
        if port not in labels:
            fail(f"port {port} has no label in {CELL}")
        for name, point in labels[port]:
            under = [polygon for polygon in metal.get(name, db.Region()).each() if polygon.inside(point)]
            if not under:
                fail(f"the {port} label at ({number(point.x * layout.dbu)}, {number(point.y * layout.dbu)}) "
                     f"sits on no {name} shape")
            pins.setdefault(port, {}).setdefault(name, db.Region()).insert(under)

    # OBSTRUCTIONS
    obstructions = {}
    for name, region in metal.items():
        for nets in pins.values():
            region = region - nets.get(name, db.Region())
        if not region.is_empty():
            obstructions[name] = region
    return pins, obstructions


def write(layout, cell, pins, obstructions, path):
    dbu = layout.dbu
    outline = cell.bbox()
    lines = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', '',
             f"MACRO {CELL}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {CELL} ;",
             f"  ORIGIN {number(-outline.left * dbu)} {number(-outline.bottom * dbu)} ;",
             f"  SIZE {number(outline.width() * dbu)} BY {number(outline.height() * dbu)} ;"]
    for port, (direction, use) in PORTS.items():
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for name, region in pins[port].items():
            lines.append(f"      LAYER {LEF_NAME.get(name, name)} ;")
            lines += [f"        {shape}" for shape in shapes(region.merged(), dbu)]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for name, region in obstructions.items():
        lines.append(f"    LAYER {LEF_NAME.get(name, name)} ;")
        lines += [f"      {shape}" for shape in shapes(region, dbu)]
    lines += ["  END", f"END {CELL}", "", "END LIBRARY"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else kit.BUILD / f"{CELL}.gds"
    lef = sys.argv[2] if len(sys.argv) > 2 else kit.BUILD / f"{CELL}.lef"
    layout, cell = read(gds)
    write(layout, cell, *abstract(layout, cell), lef)
