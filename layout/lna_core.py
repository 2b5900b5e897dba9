import sys

import kit
from kit import box

FINGERS = 100  # M1, between one dummy finger at each end
RAIL = 3.0
CHANNEL = 4.0  # between the two MIMs, for the RFOUT trunk

# RESISTOR ROW
# Unit 0 and 17 are dummies. Strings a, b and c of Rf run from FB to RFOUT over units 1-4, 8-5
# and 9-12, so every FB and RFOUT head sits on the bottom side; Ro is units 13-16.
FB_HEADS = [1, 8, 9]
RFOUT_HEADS = [4, 5, 12, 13, 14, 15, 16]
VDD_HEADS = [13, 14, 15, 16]
DUMMY_UNITS = [0, 17]
TOP_LINKS = [(1, 2), (3, 4), (5, 6), (7, 8), (9, 10), (11, 12)]
BOTTOM_LINKS = [(2, 3), (4, 5), (6, 7), (8, 9), (10, 11)]


def draw(drawing):
    cell = drawing.new_cell("lna_core")
    pins = {}

    row = drawing.device("nfet", w=6.4, l=0.15, nf=FINGERS + 2)
    resistors = drawing.device("res2p85", l=8, nx=18)
    feedback = drawing.device("mim", w=38.7, l=38.7)
    shunt = drawing.device("mim", w=12, l=12)

    # FLOORPLAN
    # Cfb is turned a quarter turn so that its bottom-plate contact faces the Rf heads above it.
    feedback_outline = feedback.cell.dbbox().transformed(kit.db.DCplxTrans(1.0, 90, False, 0, 0))
    shunt_outline = shunt.cell.dbbox()
    row_outline = row.cell.dbbox()
    resistor_outline = resistors.cell.dbbox()
    width = 0.5 + feedback_outline.width() + CHANNEL + shunt_outline.width() + 0.64
    row_x = width - row_outline.right - 0.24  # the replica continues the row past the right edge
    row_y = RAIL - row_outline.bottom + 0.3
    mim_bottom = row_y + 4.6 + 1.0
    resistor_x = width / 2
    resistor_y = mim_bottom + feedback_outline.height() + 1.0 - resistor_outline.bottom
    height = resistor_y + resistor_outline.top + 0.3 + RAIL

    # M1 ROW
    row = drawing.place(cell, row, row_x, row_y)
    strips = [shape for _, shape in row["sd"]]
    gates_top = [shape for _, shape in row["gate_top"]]
    gates_bottom = [shape for _, shape in row["gate_bottom"]]
    ring_sides = sorted([shape for _, shape in row["ring"] if shape.height() > shape.width()], key=lambda b: b.left)
    diffusion = kit.shapes_on(drawing, row.cell, "diff")[0].transformed(row.trans)
    pins["ROW"] = (None, diffusion)
    middle = diffusion.center().y

    # Odd strips are sources, even strips drains, and strips 0, 1, 101 and 102 belong to the dummies.
    # Each strip is widened to 0.33 um only where its via1 column lands.
    drains = strips[2:FINGERS + 1:2]
    sources = [strips[0]] + strips[1:FINGERS + 2:2] + [strips[-1]]
    for strip in drains:
        drawing.via(cell, "met1", "met2", box(strip.center().x - 0.165, middle + 0.4, strip.center().x + 0.165, middle + 2.4))
    for strip in sources:
        drawing.via(cell, "met1", "met2", box(strip.center().x - 0.165, middle - 2.4, strip.center().x + 0.165, middle - 0.4))
    drain_band = box(drains[0].center().x - 0.165, middle + 0.4, drains[-1].center().x + 0.165, middle + 2.4)
    drawing.rect(cell, "met2", drain_band)

    # Dummy gates
    dummy_left = gates_bottom[0]
    drawing.rect(cell, "met1", box(strips[0].left, dummy_left.bottom, strips[1].right, middle - 2.9))
    dummy_right = gates_top[-1]
    drawing.rect(cell, "met1", box(strips[-2].left, strips[-1].top - 0.1, strips[-1].right, dummy_right.top))

    # Gate straps
    # The bottom bar narrows under the left dummy's gate pad to clear it by 0.17 um.
    link = box(ring_sides[0].left - 2.4, middle - 4.6, ring_sides[0].left - 1.2, middle + 4.6)
    drawing.rect(cell, "met1", link)
    drawing.rect(cell, "met1", box(link.left, gates_top[0].bottom, gates_top[-2].right, middle + 4.6))
    drawing.rect(cell, "met1", box(gates_bottom[1].left, middle - 4.6, gates_bottom[-1].right, gates_bottom[1].top))
    drawing.rect(cell, "met1", box(link.left, middle - 4.6, gates_bottom[1].left, dummy_left.bottom - 0.17))
    gate_stack = box(link.left, middle - 2.0, link.right, middle + 2.0)
    drawing.via(cell, "met1", "met4", gate_stack)

    # Source band and body ties
    left_tap = box(ring_sides[0].center().x - 0.3, middle - 2.6, ring_sides[0].center().x + 0.3, middle - 0.6)
    right_tap = box(ring_sides[1].center().x - 0.3, middle - 2.6, ring_sides[1].center().x + 0.3, middle - 0.6)
    drawing.via(cell, "li", "met2", left_tap)
    drawing.via(cell, "li", "met3", right_tap)

    # A tap alone would sit 0.11 um from the widened outer strip, so the gap is filled in met1.
    drawing.rect(cell, "met1", box(left_tap.right - 0.1, left_tap.bottom, strips[0].center().x, left_tap.top))
    drawing.rect(cell, "met1", box(strips[-1].center().x, right_tap.bottom, right_tap.left + 0.1, right_tap.top))
    drawing.rect(cell, "met2", box(left_tap.left, middle - 2.6, right_tap.right, middle - 0.4))

    # MIMS
    feedback = drawing.place(cell, feedback, 0.5 - feedback_outline.left, mim_bottom - feedback_outline.bottom, rotation=90)
    feedback_plate = feedback["top"][0][1]
    feedback_bottom = kit.shapes_on(drawing, feedback.cell, "met3")[0].transformed(feedback.trans)
    shunt_x = feedback_bottom.right + CHANNEL - shunt_outline.left
    shunt = drawing.place(cell, shunt, shunt_x, mim_bottom - shunt_outline.bottom)
    shunt_plate = shunt["top"][0][1]
    shunt_bottom = kit.shapes_on(drawing, shunt.cell, "met3")[0].transformed(shunt.trans)

    # GATE bridge over the RFOUT trunk
    drawing.rect(cell, "met4", box(feedback_plate.right - 0.5, mim_bottom + 1.0, shunt_plate.left + 0.5, mim_bottom + 3.0))
    drawing.rect(cell, "met3", box(shunt_bottom.right - 1.0, right_tap.bottom, right_tap.right, mim_bottom + 1.0))

    # RESISTOR ROW
    resistors = drawing.place(cell, resistors, resistor_x, resistor_y)
    tops = [shape for _, shape in resistors["top"]]
    bottoms = [shape for _, shape in resistors["bottom"]]
    ring = [shape for _, shape in resistors["ring"]]
    ring_left, ring_right = sorted([b for b in ring if b.height() > b.width()], key=lambda b: b.left)
    ring_bottom = min(ring, key=lambda b: b.bottom)

    for first, second in TOP_LINKS:
        drawing.rect(cell, "met1", box(tops[first].left, tops[first].bottom, tops[second].right, tops[first].top))
    for first, second in BOTTOM_LINKS:
        drawing.rect(cell, "met1", box(bottoms[first].left, bottoms[first].bottom, bottoms[second].right, bottoms[first].top))

    # Dummy units tie both heads to the ring in li.
    for unit in DUMMY_UNITS:
        side = ring_left if unit == 0 else ring_right
        for head in (tops[unit], bottoms[unit]):
            drawing.rect(cell, "li", box(side.center().x, head.bottom + 0.3, head.center().x, head.top - 0.3))

    # RFOUT lands on the inner half of the bottom heads and FB on the outer half, 0.3 um apart on met2.
    head_bottom = bottoms[0].bottom
    rfout_low = head_bottom + 0.92
    for unit in RFOUT_HEADS:
        drawing.via(cell, "met1", "met2", box(bottoms[unit].left, rfout_low, bottoms[unit].right, bottoms[unit].top - 0.025))
    drawing.rect(cell, "met2", box(bottoms[RFOUT_HEADS[0]].left, rfout_low, bottoms[RFOUT_HEADS[-1]].right, bottoms[0].top - 0.025))
    for unit in FB_HEADS:
        stack = box(bottoms[unit].left, head_bottom, bottoms[unit].right, head_bottom + 0.62)
        drawing.via(cell, "met1", "met3", stack)
        drawing.rect(cell, "met3", box(stack.left, feedback_bottom.top - 0.6, stack.right, stack.top))

    # Ro to the VDD rail
    for unit in VDD_HEADS:
        drawing.via(cell, "met1", "met2", box(tops[unit].left, tops[unit].top - 1.2, tops[unit].right, tops[unit].top))
        drawing.rect(cell, "met2", box(tops[unit].left, tops[unit].top - 1.2, tops[unit].right, height - RAIL + 0.5))

    # The ring reaches VSS through the bottom plate of Cgs'.
    ring_tap = box(shunt_bottom.right - 4.0, ring_bottom.center().y - 0.3, shunt_bottom.right - 2.0, ring_bottom.center().y + 0.3)
    drawing.via(cell, "li", "met3", ring_tap)
    drawing.rect(cell, "met3", box(ring_tap.left, shunt_bottom.top - 1.0, ring_tap.right, ring_tap.top))

    # RFOUT
    trunk_x = (feedback_bottom.right + shunt_bottom.left) / 2
    drawing.rect(cell, "met2", box(trunk_x - 0.5, drain_band.bottom, trunk_x + 0.5, rfout_low + 0.5))
    drawing.via(cell, "met2", "met4", box(trunk_x - 0.75, drain_band.bottom, trunk_x + 0.75, drain_band.top))
    rfout = box(trunk_x - 0.75, 0, trunk_x + 0.75, drain_band.top)
    pins["RFOUT"] = ("met4", rfout)
    drawing.pin(cell, "met4", "RFOUT", rfout)

    # GATE
    gate = box(0, middle - 1.0, 2.0, mim_bottom + 10.0)
    drawing.rect(cell, "met4", box(0, middle - 1.0, gate_stack.right, middle + 1.0))
    pins["GATE"] = ("met4", gate)
    drawing.pin(cell, "met4", "GATE", gate)

    # RAILS
    for x in [row_x + 8.0 * step for step in range(-3, 4)]:
        if abs(x - trunk_x) > 2.5:
            drawing.rect(cell, "met2", box(x - 1.0, RAIL - 0.5, x + 1.0, middle - 0.4))
    vss = box(0, 0, width, RAIL)
    vdd = box(0, height - RAIL, width, height)
    pins["VSS"] = ("met2", vss)
    drawing.pin(cell, "met2", "VSS", vss)
    pins["VDD"] = ("met2", vdd)
    drawing.pin(cell, "met2", "VDD", vdd)
    return cell, pins


if __name__ == "__main__":
    kit.write_block(draw, sys.argv[1] if len(sys.argv) > 1 else None)
