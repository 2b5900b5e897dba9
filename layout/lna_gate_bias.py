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
    cblock = drawing.place(cell, cblock, outline.right + 0.5, -outline.bottom + 4.0, rotation=180)
    plate = cblock["top"][0][1]
    rfin = cblock["bottom"][0][1]
    pins["RFIN"] = ("met4", rfin)
    drawing.label(cell, "met4", "RFIN", rfin.center().x, rfin.center().y)
    right = plate.right + 8.0
    top = cblock.bbox().top + 4.0

    # GATE FEED
    # Rbig stands in the upper right corner, its foot on GATE and its head on VBIAS.
    rbig = drawing.device("res0p69", l=40)
    ring = rbig.cell.dbbox()
    rbig = drawing.place(cell, rbig, plate.right + 4.0, top - 3.0 - ring.top)
    head = rbig["top"][0][1]
    foot = rbig["bottom"][0][1]

    drawing.via(cell, "met1", "met4", box(foot.left, foot.bottom, foot.right, foot.top))
    gate = box(right - 2.0, plate.bottom + 10.0, right, foot.top)
    drawing.rect(cell, "met4", box(plate.right - 2.0, gate.bottom, right, gate.bottom + 6.0))
    drawing.rect(cell, "met4", box(foot.left, gate.bottom, foot.right, foot.top))
    pins["GATE"] = ("met4", gate)
    drawing.pin(cell, "met4", "GATE", gate)

    drawing.via(cell, "met1", "met3", head)
    vbias = box(head.left, head.bottom, head.right, top)
    pins["VBIAS"] = ("met3", vbias)
    drawing.pin(cell, "met3", "VBIAS", vbias)

    # SUBSTRATE TIE
    # The body ring of Rbig is VSS, carried down to a met2 rail along the bottom.
    tap = drawing.ring_tap(cell, rbig, "right", "met2", length=4.0)
    rail = box(0, 0, right, 3.0)
    drawing.rect(cell, "met2", box(tap.left, rail.top - 0.5, tap.right, tap.top))
    pins["VSS"] = ("met2", rail)
    drawing.pin(cell, "met2", "VSS", rail)
    return cell, pins


if __name__ == "__main__":
    kit.write_block(draw, sys.argv[1] if len(sys.argv) > 1 else None)
