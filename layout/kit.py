import os
import subprocess
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
DEVICES = BUILD / "devices"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

# LAYERS
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "boundary": (235, 4),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# CUTS BETWEEN METALS
# cut layer, size, spacing, enclosure by the lower and by the upper metal (the larger of each
# rule's two enclosures on every side, so one array suits any direction)
CUT = {
    ("li", "met1"): ("mcon", 0.17, 0.19, 0.0, 0.06),
    ("met1", "met2"): ("via1", 0.15, 0.17, 0.085, 0.085),
    ("met2", "met3"): ("via2", 0.20, 0.20, 0.085, 0.065),
    ("met3", "met4"): ("via3", 0.20, 0.20, 0.09, 0.065),
    ("met4", "met5"): ("via4", 0.80, 0.80, 0.19, 0.31),
}


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


def box(x1, y1, x2, y2):
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


class Drawing:
    """One layout with its layer indexes and a registry of generated device cells."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.devices = {}
        self.cells = {}

    def layer(self, name):
        number, datatype = LAYER[name] if name in LAYER else name
        return self.layout.layer(number, datatype)

    def rect(self, cell, name, shape):
        cell.shapes(self.layer(name)).insert(shape)

    def label(self, cell, metal, text, x, y):
        number, datatype = LABEL[metal]
        cell.shapes(self.layout.layer(number, datatype)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def pin(self, cell, metal, text, shape):
        """Metal with a label at its centre, as the port of a cell."""
        self.rect(cell, metal, shape)
        self.label(cell, metal, text, shape.center().x, shape.center().y)

    # WIRES AND VIAS
    def wire(self, cell, metal, points, width):
        """A path of straight segments with square ends that cover each corner."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.rect(cell, metal, box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))

    def cut_array(self, cell, lower, upper, area):
        """Cuts between two adjacent metals filling area, with both metals enclosing them."""
        name, size, space, enc_low, enc_up = CUT[(lower, upper)]
        enclosure = max(enc_low, enc_up)
        inner_w = area.width() - 2 * enclosure
        inner_h = area.height() - 2 * enclosure
        if inner_w < size - 1e-9 or inner_h < size - 1e-9:
            raise ValueError(f"{lower}-{upper} cut does not fit in {area}")
        pitch = size + space
        nx = int((inner_w - size) / pitch + 1e-9) + 1
        ny = int((inner_h - size) / pitch + 1e-9) + 1
        x0 = snap(area.center().x - ((nx - 1) * pitch + size) / 2)
        y0 = snap(area.center().y - ((ny - 1) * pitch + size) / 2)
        for i in range(nx):
            for j in range(ny):
                x = snap(x0 + i * pitch)
                y = snap(y0 + j * pitch)
                self.rect(cell, name, db.DBox(x, y, snap(x + size), snap(y + size)))
        self.rect(cell, lower, area)
        self.rect(cell, upper, area)

    def via(self, cell, lower, upper, area):
        """A stack of cut arrays from one metal up to another, each filling area."""
        low = METALS.index(lower)
        high = METALS.index(upper)
        for step in range(low, high):
            self.cut_array(cell, METALS[step], METALS[step + 1], area)

    def via_at(self, cell, lower, upper, x, y, width=0.5, height=0.5):
        area = box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        self.via(cell, lower, upper, area)
        return area

    def ring_tap(self, cell, device, side, upper="met1", length=2.0, width=0.6):
        """A via stack from the middle of one side of a device's guard ring up to upper."""
        if side in ("top", "bottom") and device.pins.get("gate_" + side):
            # the stack would come within li and met1 spacing of the gate pads
            raise ValueError(f"tie a MOSFET's ring on its left or right side, not the {side}")
        ring = [shape for _, shape in device["ring"]]
        outer = ring[0]
        for shape in ring[1:]:
            outer = outer + shape
        if side in ("left", "right"):
            sides = [b for b in ring if b.height() > b.width()]
            edge = min(sides, key=lambda b: b.left) if side == "left" else max(sides, key=lambda b: b.right)
            x = edge.center().x
            area = box(x - width / 2, outer.center().y - length / 2, x + width / 2, outer.center().y + length / 2)
        else:
            sides = [b for b in ring if b.width() > b.height()]
            edge = min(sides, key=lambda b: b.bottom) if side == "bottom" else max(sides, key=lambda b: b.top)
            y = edge.center().y
            area = box(outer.center().x - length / 2, y - width / 2, outer.center().x + length / 2, y + width / 2)
        self.via(cell, "li", upper, area)
        return area

    # PLACEMENT
    def place(self, parent, device, x, y, rotation=0, mirror=False):
        """An instance of a device or cell; returns its terminals moved to the parent's frame."""
        trans = db.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))
        parent.insert(db.DCellInstArray(device.cell.cell_index(), trans))
        return device.moved(trans)

    def new_cell(self, name):
        cell = self.layout.create_cell(name)
        self.cells[name] = cell
        return cell

    def write(self, cell, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        self.layout.write(str(path), options)

    # DEVICES
    def device(self, kind, **params):
        """A device drawn by the kit's generator in Magic, read once per layout."""
        name = device_name(kind, params)
        if name not in self.devices:
            gds = DEVICES / f"{name}.gds"
            if not gds.exists():
                generate(kind, name, params)
            source = db.Layout()
            source.read(str(gds))
            top = source.top_cell()
            cell = self.layout.create_cell(name)
            cell.copy_tree(top)
            self.devices[name] = Device(kind, cell, terminals(self, kind, cell))
        return self.devices[name]

    def trimmed(self, device, name, keep):
        """A copy of a MOSFET whose listed source/drain strips keep their met1, and the mcons under it,
        only between two heights of the device's frame (strip index to (y1, y2))."""
        cell = self.layout.create_cell(name)
        cell.copy_tree(device.cell)
        met1 = cell.shapes(self.layer("met1"))
        mcon = cell.shapes(self.layer("mcon"))
        for index, (y1, y2) in keep.items():
            strip = device["sd"][index][1]
            for shape in [shape for shape in met1.each_overlapping(strip) if shape.dbox == strip]:
                met1.erase(shape)
            met1.insert(box(strip.left, y1, strip.right, y2))
            # met1 must pass each kept mcon's ends by 0.06 um
            cuts = list(mcon.each_overlapping(strip))
            outside = [shape for shape in cuts
                       if shape.dbox.bottom < y1 + 0.06 - 1e-6 or shape.dbox.top > y2 - 0.06 + 1e-6]
            if len(outside) == len(cuts):
                raise ValueError(f"strip {index} of {device.cell.name} keeps no mcon between {y1} and {y2}")
            for shape in outside:
                mcon.erase(shape)
        return Device(device.kind, cell, terminals(self, device.kind, cell))


def write_block(draw, path=None):
    """Draws one block alone and writes its GDS, by default build/layout/CELL.gds."""
    drawing = Drawing()
    cell, _ = draw(drawing)
    drawing.write(cell, path or BUILD / f"{cell.name}.gds")


class Device:
    """A device cell and its terminal shapes (name to list of (metal, DBox))."""

    def __init__(self, kind, cell, pins, trans=None):
        self.kind = kind
        self.cell = cell
        self.pins = pins
        self.trans = trans

    def moved(self, trans):
        pins = {name: [(metal, shape.transformed(trans)) for metal, shape in shapes] for name, shapes in self.pins.items()}
        return Device(self.kind, self.cell, pins, trans)

    def __getitem__(self, name):
        return self.pins[name]

    def bbox(self):
        shape = self.cell.dbbox()
        return shape.transformed(self.trans) if self.trans else shape


def ring_sides(device):
    """Left and right guard ring sides of a placed device."""
    upright = [shape for _, shape in device["ring"] if shape.height() > shape.width()]
    return min(upright, key=lambda b: b.left), max(upright, key=lambda b: b.right)


def abut(drawing, cell, devices, left, y):
    """Devices in a row from left, each sharing its ring side with the one before."""
    placed = []
    for device in devices:
        if placed:
            x = ring_sides(placed[-1])[1].left - ring_sides(device)[0].left
        else:
            x = left - device.cell.dbbox().left
        placed.append(drawing.place(cell, device, x, y))
    return placed


def device_name(kind, params):
    def text(value):
        return str(value).replace(".", "p").replace("-", "m")

    return kind + "".join(f"_{key}{text(params[key])}" for key in sorted(params))


GENERATOR = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "res2p85": "sky130_fd_pr__res_high_po_2p85",
    "res0p69": "sky130_fd_pr__res_high_po_0p69",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}


def generate(kind, name, params):
    DEVICES.mkdir(parents=True, exist_ok=True)
    generator = GENERATOR[kind]
    lines = [f"load {name}", f"set p [sky130::{generator}_defaults]"]
    lines += [f"dict set p {key} {value}" for key, value in params.items()]
    if kind == "mim":
        # the generator's 30 um default ceiling, raised for the DC block
        lines += ["dict set p wmax 200", "dict set p lmax 200"]
    lines += [f"sky130::{generator}_draw $p", f"gds write {name}.gds", "quit -noprompt"]
    script = DEVICES / f"{name}.tcl"
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name],
        cwd=DEVICES, capture_output=True, text=True, timeout=300,
    )
    if result.returncode != 0 or not (DEVICES / f"{name}.gds").exists():
        raise RuntimeError(f"magic could not draw {name}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")


def shapes_on(drawing, cell, name):
    return [shape.dbox for shape in cell.shapes(drawing.layer(name)).each() if shape.is_box()]


def terminals(drawing, kind, cell):
    """Terminal shapes of a generated device, found from its metal.

    MOSFET: "sd" is every source/drain strip on met1 from left to right (even index source,
    odd drain), "gate_top" and "gate_bottom" the gate pads on met1 (at the 0.48 um pitch of
    short fingers the generator contacts alternate gates at each end), "ring" the guard ring's
    four li sides. Resistor: "top" and "bottom" heads on met1, one per unit from left to right.
    MIM: "top" plate and "bottom" plate contact, both on met4.
    """
    pins = {}
    if kind in ("nfet", "pfet"):
        diff = shapes_on(drawing, cell, "diff")
        low = min(b.bottom for b in diff)
        high = max(b.top for b in diff)
        met1 = shapes_on(drawing, cell, "met1")
        pins["sd"] = sorted([("met1", b) for b in met1 if b.bottom >= low - 0.05 and b.top <= high + 0.05],
                            key=lambda item: item[1].center().x)
        pins["gate_top"] = sorted([("met1", b) for b in met1 if b.bottom > high], key=lambda item: item[1].center().x)
        pins["gate_bottom"] = sorted([("met1", b) for b in met1 if b.top < low], key=lambda item: item[1].center().x)
        pins["ring"] = guard_ring(drawing, cell)
    elif kind.startswith("res"):
        met1 = shapes_on(drawing, cell, "met1")
        middle = cell.dbbox().center().y
        pins["top"] = sorted([("met1", b) for b in met1 if b.center().y > middle], key=lambda item: item[1].center().x)
        pins["bottom"] = sorted([("met1", b) for b in met1 if b.center().y < middle], key=lambda item: item[1].center().x)
        pins["ring"] = guard_ring(drawing, cell)
    elif kind == "mim":
        met4 = sorted(shapes_on(drawing, cell, "met4"), key=lambda b: b.area(), reverse=True)
        pins["top"] = [("met4", met4[0])]
        pins["bottom"] = [("met4", b) for b in met4[1:]]
    return pins


def guard_ring(drawing, cell):
    """The li over the generator's tap ring."""
    taps = shapes_on(drawing, cell, "tap")
    return [("li", b) for b in shapes_on(drawing, cell, "li") if any(b.overlaps(tap) for tap in taps)]
