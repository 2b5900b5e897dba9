import sys

import kit
from kit import box, ring_sides

FINGERS = 100  # M1, between one dummy finger at each end
RAIL = 3.0
COLUMN = 1.1  # GATE column along the left edge

# RESISTOR ROW
# Units 0 and 18 are dummies. An Rf string of four units starts and ends on the bottom heads, with
# FB under its first unit and RFOUT under its fourth; Ro is units 13-17, so every RFOUT head faces
# M1 below. FB climbs to Cfb over the first unit of each string.
STRINGS = [1, 5, 9]
RO_UNITS = [13, 14, 15, 16, 17]
DUMMY_UNITS = [0, 18]
RISERS = [4, 8, 13, 16]  # RFOUT heads joined straight down to the drain band


def via_strip(drawing, cell, strip, y1, y2):
    """A met1 to met2 via on a source or drain strip, which is widened to 0.33 um to hold it."""
    x = strip.center().x
    drawing.via(cell, "met1", "met2", box(x - 0.165, y1, x + 0.165, y2))


def draw(drawing):
    cell = drawing.new_cell("lna_core")
    pins = {}

    row = drawing.device("nfet", w=2.6, l=0.2, nf=FINGERS + 2)
    resistors = drawing.device("res2p85", l=8, nx=DUMMY_UNITS[-1] + 1)
    feedback = drawing.device("mim", w=38.7, l=38.7)
    shunt = drawing.device("mim", w=21, l=21)
    switch = drawing.device("nfet", w=7.5, l=0.15, nf=16)
    inverter_n = drawing.device("nfet", w=0.5, l=0.15)
    inverter_p = drawing.device("pfet", w=1, l=0.15)

    # FLOORPLAN
    # M1 lies along the VSS rail at the right edge, where the replica continues its row, and the
    # resistor row stands just above it. Cfb sits on the left of the resistor row, and Cgs' on the
    # right over the band switch and its inverter. GATE comes down the left edge over the end of the
    # resistor row and runs under M1 to both of its ends.
    # Both MIMs are turned so that their bottom-plate contacts clear the met4 that joins their top
    # plates: Cfb's faces the rail, Cgs' the switch. They stand 2.8 um apart, which leaves room for a
    # shield line 1.2 um from each bottom plate.
    feedback_outline = feedback.cell.dbbox().transformed(kit.db.DCplxTrans(1.0, 90, False, 0, 0))
    shunt_outline = shunt.cell.dbbox().transformed(kit.db.DCplxTrans(1.0, 270, False, 0, 0))
    switch_outline = switch.cell.dbbox()
    row_outline = row.cell.dbbox()
    resistor_outline = resistors.cell.dbbox()
    resistor_x = 0.3 - resistor_outline.left
    feedback_x = 0.3 - feedback_outline.left
    shunt_left = feedback_x + feedback_outline.right + 2.8
    width = max(resistor_x + resistor_outline.right, shunt_left + shunt_outline.width() + 2.0) + 0.3
    row_x = width - row_outline.right - 0.94
    row_y = RAIL - row_outline.bottom + 0.3
    resistor_y = row_y + row_outline.top + 0.4 - resistor_outline.bottom
    mim_bottom = resistor_y + resistor_outline.top + 0.4
    height = mim_bottom + feedback_outline.height() + 0.3 + RAIL

    # M1 ROW
    row = drawing.place(cell, row, row_x, row_y)
    strips = [shape for _, shape in row["sd"]]
    gates_top = [shape for _, shape in row["gate_top"]]
    gates_bottom = [shape for _, shape in row["gate_bottom"]]
    ring_left, ring_right = ring_sides(row)
    diffusion = kit.shapes_on(drawing, row.cell, "diff")[0].transformed(row.trans)
    pins["ROW"] = (None, diffusion)
    middle = diffusion.center().y

    # Odd strips are sources, even strips drains, and strips 0, 1, 101 and 102 belong to the dummies.
    # Each strip is widened to 0.33 um only where its via1 column lands. The drain band keeps to the
    # top half and the source band to the bottom, 1.2 um apart, to hold down RFOUT's capacitance.
    drains = strips[2:FINGERS + 1:2]
    sources = [strips[0]] + strips[1:FINGERS + 2:2] + [strips[-1]]
    for strip in drains:
        via_strip(drawing, cell, strip, middle + 0.6, middle + 1.25)
    for strip in sources:
        via_strip(drawing, cell, strip, middle - 1.25, middle - 0.6)
    drain_band = box(drains[0].center().x - 0.165, middle + 0.6, drains[-1].center().x + 0.165, middle + 1.25)
    drawing.rect(cell, "met2", drain_band)

    # Dummy gates
    dummy_left = gates_bottom[0]
    drawing.rect(cell, "met1", box(strips[0].left, dummy_left.bottom, strips[1].right, strips[0].bottom + 0.05))
    dummy_right = gates_top[-1]
    drawing.rect(cell, "met1", box(strips[-2].left, strips[-1].top - 0.05, strips[-1].right, dummy_right.top))

    # Gate straps
    # A bar joins the pads along each side, and a link outside the ring joins the two bars at each
    # end. Each bar narrows past the dummy pad at its end to clear it by 0.17 um.
    link_left = box(ring_left.left - 0.96, middle - 2.2, ring_left.left - 0.36, middle + 2.2)
    link_right = box(ring_right.right + 0.36, middle - 2.2, ring_right.right + 0.96, middle + 2.2)
    drawing.rect(cell, "met1", link_left)
    drawing.rect(cell, "met1", link_right)
    top_bar = box(link_left.left, gates_top[0].bottom, gates_top[-2].right, gates_top[0].bottom + 0.5)
    drawing.rect(cell, "met1", top_bar)
    drawing.rect(cell, "met1", box(top_bar.right - 0.3, dummy_right.top + 0.17, link_right.right, link_right.top))
    bottom_bar = box(gates_bottom[1].left, gates_bottom[1].top - 0.5, link_right.right, gates_bottom[1].top)
    drawing.rect(cell, "met1", bottom_bar)
    drawing.rect(cell, "met1", box(link_left.left, link_left.bottom, bottom_bar.left + 0.3, dummy_left.bottom - 0.17))

    # Source band and body ties
    left_tap = box(ring_left.center().x - 0.3, middle - 1.25, ring_left.center().x + 0.3, middle - 0.6)
    right_tap = box(ring_right.center().x - 0.3, middle - 1.25, ring_right.center().x + 0.3, middle + 1.2)
    drawing.via(cell, "li", "met2", left_tap)
    drawing.via(cell, "li", "met2", right_tap)
    drawing.via(cell, "met2", "met3", box(right_tap.left, middle - 0.2, right_tap.right, right_tap.top))
    drawing.rect(cell, "met2", box(left_tap.left, middle - 1.25, right_tap.right, middle - 0.6))

    # A tap alone would sit 0.11 um from the widened outer strip, so the gap is filled in met1.
    drawing.rect(cell, "met1", box(left_tap.right - 0.1, left_tap.bottom, strips[0].center().x, left_tap.top))
    drawing.rect(cell, "met1", box(strips[-1].center().x, right_tap.bottom, right_tap.left + 0.1, right_tap.top))

    # VSS straps down to the rail
    for step in (-3, -2, -1, 1, 2, 3):
        x = sources[26 + 8 * step].center().x
        drawing.rect(cell, "met2", box(x - 0.5, RAIL - 0.5, x + 0.5, middle - 0.6))
    drawing.rect(cell, "met2", box(right_tap.left, RAIL - 0.5, right_tap.right, right_tap.bottom))

    # RESISTOR ROW
    resistors = drawing.place(cell, resistors, resistor_x, resistor_y)
    tops = [shape for _, shape in resistors["top"]]
    bottoms = [shape for _, shape in resistors["bottom"]]
    ring_ends = ring_sides(resistors)

    def link(heads, first, last):
        drawing.rect(cell, "met1", box(heads[first].left, heads[first].bottom, heads[last].right, heads[first].top))

    for first in STRINGS:
        link(tops, first, first + 1)
        link(bottoms, first + 1, first + 2)
        link(tops, first + 2, first + 3)
    link(tops, RO_UNITS[0], RO_UNITS[-1])
    link(bottoms, STRINGS[-1] + 3, RO_UNITS[-1])

    # Dummy units tie both heads to the ring in li.
    for unit, side in zip(DUMMY_UNITS, ring_ends):
        for head in (tops[unit], bottoms[unit]):
            drawing.rect(cell, "li", box(side.center().x, head.bottom + 0.3, head.center().x, head.top - 0.3))

    # RFOUT
    # Risers from the drain band
    head_y = bottoms[0].center().y
    for unit in RISERS:
        x = bottoms[unit].center().x
        drawing.via(cell, "met1", "met3", box(x - 0.5, head_y - 0.55, x + 0.5, head_y + 0.55))
        drawing.via(cell, "met2", "met3", box(x - 0.5, drain_band.bottom, x + 0.5, drain_band.top))
        drawing.rect(cell, "met3", box(x - 0.5, drain_band.bottom, x + 0.5, head_y + 0.55))

    # The output leaves on met3, under the GATE run, and turns to met4 over the rail.
    exit_x = row_x + 0.24
    drawing.via(cell, "met2", "met3", box(exit_x - 0.3, drain_band.bottom, exit_x + 0.3, drain_band.top))
    drawing.rect(cell, "met3", box(exit_x - 0.3, 0.2, exit_x + 0.3, drain_band.top))
    rfout = box(exit_x - 0.3, 0, exit_x + 0.3, 1.4)
    drawing.via(cell, "met3", "met4", box(rfout.left, 0.2, rfout.right, rfout.top))
    pins["RFOUT"] = ("met4", rfout)
    drawing.pin(cell, "met4", "RFOUT", rfout)

    # MIMS
    feedback = drawing.place(cell, feedback, feedback_x, mim_bottom - feedback_outline.bottom, rotation=90)
    feedback_plate = feedback["top"][0][1]
    feedback_bottom = kit.shapes_on(drawing, feedback.cell, "met3")[0].transformed(feedback.trans)

    # FB from the bottom heads up into Cfb's bottom plate
    for first in STRINGS:
        x = bottoms[first].center().x
        drawing.via(cell, "met1", "met3", box(x - 0.5, head_y - 0.55, x + 0.5, head_y + 0.55))
        drawing.rect(cell, "met3", box(x - 0.5, head_y - 0.55, x + 0.5, feedback_bottom.bottom + 0.5))

    # GATE
    # The column on the left edge is the port, and it runs into the corner of Cfb's top plate. The run
    # to the right link keeps halfway between the rail and the source band, where it adds least to
    # GATE's capacitance.
    approach = box(0, middle - 0.35, link_left.right, middle + 0.45)
    gate = box(0, approach.bottom, COLUMN, feedback_plate.bottom + 2.0)
    drawing.rect(cell, "met4", box(0, feedback_plate.bottom, feedback_plate.left + 2.0, gate.top))
    drawing.rect(cell, "met4", approach)
    run = box(link_left.left, link_left.bottom, link_right.right, link_left.bottom + 0.6)
    drawing.rect(cell, "met4", run)
    drawing.via(cell, "met1", "met4", box(link_left.left, link_left.bottom, link_left.right, approach.top))
    drawing.via(cell, "met1", "met4", box(link_right.left, link_right.bottom, link_right.right, bottom_bar.top))
    pins["GATE"] = ("met4", gate)
    drawing.pin(cell, "met4", "GATE", gate)

    # BAND SWITCH
    # The switch stands under Cgs', its inverter beside it.
    switch = drawing.place(cell, switch, shunt_left - switch_outline.left, mim_bottom - switch_outline.bottom)
    switch_strips = [shape for _, shape in switch["sd"]]
    switch_left, switch_right = ring_sides(switch)
    switch_middle = switch.bbox().center().y
    switch_drains = switch_strips[1::2]
    switch_sources = switch_strips[0::2]

    # Drain and source bands
    for strip in switch_drains:
        via_strip(drawing, cell, strip, switch_middle + 1.0, switch_middle + 3.2)
    for strip in switch_sources:
        via_strip(drawing, cell, strip, switch_middle - 3.2, switch_middle - 1.0)
    csw = box(switch_drains[0].center().x - 0.165, switch_middle + 1.0,
              switch_drains[-1].center().x + 0.165, switch_middle + 3.2)
    drawing.rect(cell, "met2", csw)
    sink_tap = box(switch_left.center().x - 0.3, switch_middle - 3.2,
                   switch_left.center().x + 0.3, switch_middle - 1.0)
    drawing.via(cell, "li", "met2", sink_tap)
    drawing.rect(cell, "met1", box(sink_tap.right - 0.1, sink_tap.bottom, switch_sources[0].center().x, sink_tap.top))
    sink = box(sink_tap.left, switch_middle - 3.2, switch_sources[-1].center().x + 0.165, switch_middle - 1.0)
    drawing.rect(cell, "met2", sink)

    # Cgs', its top plate joined to Cfb's
    shunt = drawing.place(cell, shunt, shunt_left - shunt_outline.left,
                          switch.bbox().top + 1.5 - shunt_outline.bottom, rotation=270)
    shunt_plate = shunt["top"][0][1]
    shunt_bottom = kit.shapes_on(drawing, shunt.cell, "met3")[0].transformed(shunt.trans)
    drawing.rect(cell, "met4", box(feedback_plate.right - 0.5, shunt_plate.center().y - 5.0,
                                   shunt_plate.left + 0.5, shunt_plate.center().y + 5.0))

    # CSW up into the bottom plate of Cgs'
    drawing.via(cell, "met2", "met3", csw)
    drawing.rect(cell, "met3", box(csw.left, csw.bottom, csw.right, shunt_bottom.bottom + 1.0))

    # A VDD line on met2 and met3 between the bottom plates keeps FB from coupling to CSW.
    shield = box(shunt_left - 1.6, mim_bottom, shunt_left - 1.2, height - 0.3)
    drawing.rect(cell, "met2", shield)
    drawing.rect(cell, "met3", shield)
    drawing.via(cell, "met2", "met3", box(shield.left, height - RAIL + 0.3, shield.right, height - 0.3))

    # Switch gate, both bars joined on the right
    pads_top = [shape for _, shape in switch["gate_top"]]
    pads_bottom = [shape for _, shape in switch["gate_bottom"]]
    gate_link = box(switch_right.right + 0.1, pads_bottom[0].bottom - 0.36,
                    switch_right.right + 0.6, pads_top[0].top + 0.36)
    drawing.rect(cell, "met1", gate_link)
    drawing.rect(cell, "met1", box(pads_top[0].left, pads_top[0].bottom, gate_link.right, gate_link.top))
    drawing.rect(cell, "met1", box(pads_bottom[0].left, gate_link.bottom, gate_link.right, pads_bottom[0].top))

    # VSS
    # The switch reaches the rail through a met3 spine over the right dummy unit, down to M1's right
    # ring tap. The spine also ties the resistor ring, through the dummy's bottom head.
    dummy = bottoms[DUMMY_UNITS[-1]]
    spine = box(dummy.left + 0.2, right_tap.bottom + 1.05, width - 0.25, sink.top)
    drawing.rect(cell, "met3", spine)
    drawing.via(cell, "met1", "met3", box(spine.left, dummy.bottom + 0.3, dummy.right, dummy.top - 0.3))
    drawing.via(cell, "met2", "met3", box(sink.right - 0.8, sink.bottom, sink.right, sink.top))
    drawing.rect(cell, "met3", box(sink.right - 0.8, sink.bottom, spine.right, sink.top))

    # VDD
    # Ro's top heads join a strap that climbs the right edge past Cgs' to the rail.
    vdd_strap = box(width - 1.3, tops[0].bottom + 0.3, width - 0.3, height - RAIL + 0.5)
    feed = box(tops[RO_UNITS[-2]].left, vdd_strap.bottom, vdd_strap.right, tops[0].top - 0.3)
    for unit in RO_UNITS[-2:]:
        drawing.via(cell, "met1", "met2", box(tops[unit].left, feed.bottom, tops[unit].right, feed.top))
    drawing.rect(cell, "met2", feed)
    drawing.rect(cell, "met2", vdd_strap)

    # BAND INVERTER
    inverter_y = sink.top + 3.0
    inverter_n = drawing.place(cell, inverter_n, gate_link.right + 2.2, inverter_y)
    inverter_p = drawing.place(cell, inverter_p, gate_link.right + 5.6, inverter_y)
    n_source, n_drain = [shape for _, shape in inverter_n["sd"]]
    p_drain, p_source = [shape for _, shape in inverter_p["sd"]]
    n_ring = ring_sides(inverter_n)
    p_ring = ring_sides(inverter_p)

    # BAND on both gates
    gap_x = (n_ring[1].right + p_ring[0].left) / 2
    pads = [inverter_n["gate_top"][0][1], inverter_p["gate_top"][0][1]]
    band_y = max(pad.top for pad in pads) + 0.9
    for pad in pads:
        drawing.rect(cell, "met1", box(pad.left, pad.bottom, pad.right, band_y + 0.3))
    drawing.rect(cell, "met1", box(pads[0].left, band_y, pads[1].right, band_y + 0.3))
    for _, pad in inverter_n["gate_bottom"] + inverter_p["gate_bottom"]:
        drawing.rect(cell, "met1", box(pad.left, pad.bottom - 0.3, pad.right, pad.top))
    band_stack = box(gap_x - 0.3, band_y - 0.3, gap_x + 0.3, band_y + 0.3)
    drawing.via(cell, "met1", "met4", band_stack)

    # BAND leaves past Cgs' over the VDD strap.
    band_x = vdd_strap.center().x
    drawing.rect(cell, "met4", box(band_stack.left, band_stack.bottom, band_x + 0.3, band_stack.top))
    band = box(band_x - 0.3, band_stack.bottom, band_x + 0.3, height)
    pins["BAND"] = ("met4", band)
    drawing.pin(cell, "met4", "BAND", band)

    # BANDB to the switch gate
    drawing.rect(cell, "met1", box(n_drain.left, inverter_y - 0.2, p_drain.right, inverter_y + 0.2))
    drawing.via(cell, "met1", "met2", box(gap_x - 0.3, inverter_y - 0.2, gap_x + 0.3, inverter_y + 0.2))
    bandb_y = inverter_y - 2.5
    drawing.rect(cell, "met2", box(gap_x - 0.3, bandb_y - 0.3, gap_x + 0.3, inverter_y + 0.2))
    drawing.rect(cell, "met2", box(gate_link.left, bandb_y - 0.3, gap_x + 0.3, bandb_y + 0.3))
    drawing.via(cell, "met1", "met2", box(gate_link.left, bandb_y - 0.3, gate_link.right, bandb_y + 0.3))

    # Sources and ring ties
    n_exit = box(n_ring[0].left - 0.6, n_source.bottom, n_source.right, n_source.top)
    drawing.rect(cell, "met1", n_exit)
    tie_x = n_ring[0].center().x
    drawing.via(cell, "li", "met1", box(tie_x - 0.16, n_source.bottom, tie_x + 0.16, n_source.top))
    n_stack = box(n_exit.left - 0.2, inverter_y - 0.3, n_exit.left + 0.4, inverter_y + 0.3)
    drawing.via(cell, "met1", "met3", n_stack)
    drawing.rect(cell, "met3", box(n_stack.left, sink.bottom, n_stack.right, n_stack.top))

    p_exit = box(p_source.left, p_source.bottom, p_ring[1].right + 0.9, p_source.top)
    drawing.rect(cell, "met1", p_exit)
    tie_x = p_ring[1].center().x
    drawing.via(cell, "li", "met1", box(tie_x - 0.16, p_source.bottom, tie_x + 0.16, p_source.top))
    p_stack = box(p_exit.right - 0.5, p_source.bottom, p_exit.right, p_source.top)
    drawing.via(cell, "met1", "met2", p_stack)

    # Inverter feed
    drawing.rect(cell, "met2", box(p_stack.left, p_stack.bottom, vdd_strap.left + 0.5, p_stack.top))

    # RAILS
    vss = box(0, 0, width, RAIL)
    vdd = box(0, height - RAIL, width, height)
    pins["VSS"] = ("met2", vss)
    drawing.pin(cell, "met2", "VSS", vss)
    pins["VDD"] = ("met2", vdd)
    drawing.pin(cell, "met2", "VDD", vdd)
    return cell, pins


if __name__ == "__main__":
    kit.write_block(draw, sys.argv[1] if len(sys.argv) > 1 else None)
