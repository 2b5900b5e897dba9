import sys

import kit
from kit import box


def draw(drawing):
    cell = drawing.new_cell("lna_gate_bias")
    pins = {}

    # DC BLOCK
    # Turned half a turn so that the bottom-plate contact, RFIN, faces the pad on the left.
    cblock = drawing.device("mim", w=96, l=96)
    outline = cblock.cell.dbbox()
    cblock = drawing.place(cell, cblock, -outline.left + 2.0, -outline.bottom + 4.0, rotation=180)
    plate = cblock["top"][0][1]
    rfin = cblock["bottom"][0][1]
    pins["RFIN"] = ("met4", rfin)
    drawing.label(cell, "met4", "RFIN", rfin.center().x, rfin.center().y)

    # GATE FEED
    rbig = drawing.device("res0p69", l=40)
    ring = rbig.cell.dbbox()
    x = plate.right + 6.0
    rbig = drawing.place(cell, rbig, x, plate.top - ring.height() / 2 - 2.0)
    head = rbig["top"][0][1]
    foot = rbig["bottom"][0][1]

    # Rbig's top head climbs to met4 and joins the plate, which is GATE.
    drawing.via(cell, "met1", "met4", head)
    drawing.rect(cell, "met4", box(plate.right - 1.0, head.bottom, head.right, head.top))
    gate = box(head.right + 1.0, plate.top - 40.0, head.right + 4.0, plate.top)
    drawing.rect(cell, "met4", box(head.left, gate.top - 3.0, gate.right, gate.top))
    pins["GATE"] = ("met4", gate)
    drawing.pin(cell, "met4", "GATE", gate)

    # VBIAS at the foot, on met3 toward the bias blocks
    drawing.via(cell, "met1", "met3", foot)
    vbias = box(foot.left, foot.bottom - 6.0, foot.right, foot.top)
    pins["VBIAS"] = ("met3", vbias)
    drawing.pin(cell, "met3", "VBIAS", vbias)

    # SUBSTRATE TIE
    # The body ring of Rbig is VSS, carried down to a met2 rail along the bottom.
    tap = drawing.ring_tap(cell, rbig, "right", "met2", length=4.0)
    rail = box(0, 0, tap.right + 3.0, 2.0)
    drawing.rect(cell, "met2", box(tap.left, rail.top - 0.5, tap.right, tap.top))
    pins["VSS"] = ("met2", rail)
    drawing.pin(cell, "met2", "VSS", rail)
    return cell, pins


if __name__ == "__main__":
    drawing = kit.Drawing()
    cell, _ = draw(drawing)
    drawing.write(cell, sys.argv[1] if len(sys.argv) > 1 else kit.BUILD / "lna_gate_bias.gds")
