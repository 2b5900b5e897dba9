import sys

import kit
from kit import box, ring_sides

# DEVICES
FINGERS = 100                 # M1, between one dummy finger at each end
FINGER_W = 3.75
LENGTH = 0.15
CASCODE_FINGERS = 20          # MC
CASCODE_W = 3.5
FEEDBACK_SIDE = 38.7          # Cfb
SHUNT_SIDE = 21.4             # Cgs'
SWITCH_FINGERS = 16           # band switch
SWITCH_W = 8.75
SECOND_SWITCH_FINGERS = 8     # xswf
SECOND_SWITCH_W = 5.0

RAIL = 3.0
COLUMN = 1.1  # GATE column along the left edge
BAND = 8.2    # between the upper resistor row and the MIMs

# RESISTOR ROWS
# Two arrays of res_high_po units on one column grid: the lower row holds columns 9 to 14 and the upper
# row columns 2 to 14, each with a dummy unit at both ends. A string is listed from its RFOUT end, a
# bottom head, and its heads alternate from unit to unit. It passes from the lower row to the upper
# one from a top head to the bottom head above it. An Rf string ends on a top head under the FB bus.
# The second string stays in the upper row and ends on a bottom head, which climbs to xswf on met2.
LOWER_COLUMNS = (9, 14)
UPPER_COLUMNS = (2, 14)
FEEDBACK = [  # Rf, two strings from RFOUT to FB
    [(0, 13), (1, 13)],
    [(0, 12), (0, 11), (0, 10)],
]
SECOND = [(1, column) for column in range(6, 2, -1)]   # RFOUT to FBG4, then xswf to FB
LOAD = [(1, column) for column in range(7, 13)]        # Ro, from RFOUT to VDD
RFOUT_RISERS = [12, 13]       # from MC's drain band to the lower row
UPPER_RISERS = [12]           # from the lower row's RFOUT heads to the upper row's
VDD_DROPS = [8, 11]           # from Ro's top heads to the VDD line
FEEDBACK_FEEDS = [8, 9]       # from the FB bus into Cfb's bottom plate

# The model bench refuses a capacitance between GATE and the second string, so the string's heads keep
# this far from the GATE column, beyond Magic's 8 um coupling halo.
STRING_CLEARANCE = 10.0


def via_strip(drawing, cell, strip, y1, y2):
    """A met1 to met2 via on a source or drain strip, which is widened to 0.33 um to hold it."""
    x = strip.center().x
    drawing.via(cell, "met1", "met2", box(x - 0.165, y1, x + 0.165, y2))


def band_over(drawing, cell, shapes, y1, y2):
    """Vias on a set of strips and one met2 band across them."""
    for strip in shapes:
        via_strip(drawing, cell, strip, y1, y2)
    area = box(shapes[0].center().x - 0.165, y1, shapes[-1].center().x + 0.165, y2)
    drawing.rect(cell, "met2", area)
    return area


def string_heads(string, end="top"):
    """The side by which each unit of a string is entered, checked against the grid."""
    sides = []
    side = "bottom"
    for index, (row, column) in enumerate(string):
        sides.append(side)
        exit_side = "top" if side == "bottom" else "bottom"
        if index + 1 == len(string):
            assert exit_side == end, f"string {string} must end on a {end} head"
            break
        next_row, next_column = string[index + 1]
        if next_row == row:
            assert abs(next_column - column) == 1, f"units of {string} are not side by side"
            side = exit_side
        else:
            assert (next_row, next_column, exit_side) == (row + 1, column, "top"), f"{string} can't climb there"
            side = "bottom"
    return sides


def draw(drawing):
    cell = drawing.new_cell("lna_core")
    pins = {}

    row = drawing.device("nfet", w=FINGER_W, l=LENGTH, nf=FINGERS + 2)
    cascode = drawing.device("nfet", w=CASCODE_W, l=LENGTH, nf=CASCODE_FINGERS)

    # X's strips keep met1 only around their via bands (M1's drains in the upper half, MC's sources at
    # the bottom), and MC's drains keep theirs at the top. Met1 along the whole finger gave X about
    # 30 fF more to VSS and 8 fF more to RFOUT. The li carries each finger's current to its band.
    half = FINGER_W / 2
    drain_y = (0.45, 1.05)
    row = drawing.trimmed(row, "lna_core_m1",
                          {index: (drain_y[0] - 0.1, drain_y[1] + 0.1) for index in range(2, FINGERS + 1, 2)})
    cascode_half = CASCODE_W / 2
    x_y = (-cascode_half + 0.3, -cascode_half + 0.75)
    rfout_y = (cascode_half - 0.75, cascode_half - 0.3)
    keep = {index: (-cascode_half, x_y[1] + 0.1) if index % 2 == 0 else (rfout_y[0] - 0.1, cascode_half)
            for index in range(CASCODE_FINGERS + 1)}
    cascode = drawing.trimmed(cascode, "lna_core_mc", keep)
    arrays = [drawing.device("res2p85", l=8, nx=last - first + 1) for first, last in (LOWER_COLUMNS, UPPER_COLUMNS)]
    feedback = drawing.device("mim", w=FEEDBACK_SIDE, l=FEEDBACK_SIDE)
    shunt = drawing.device("mim", w=SHUNT_SIDE, l=SHUNT_SIDE)
    switch = drawing.device("nfet", w=SWITCH_W, l=LENGTH, nf=SWITCH_FINGERS)
    second = drawing.device("pfet", w=SECOND_SWITCH_W, l=LENGTH, nf=SECOND_SWITCH_FINGERS)
    inverter_n = drawing.device("nfet", w=0.5, l=0.15)
    inverter_p = drawing.device("pfet", w=1, l=0.15)

    # FLOORPLAN
    # M1 lies along the VSS rail at the right edge, where the replica continues its row, and MC stands on
    # M1's upper ring side under the RFOUT heads of the lower resistor row. The upper row follows, then a
    # band that holds xswf, then Cfb and Cgs' side by side. Cgs' stands over the band switch and its
    # inverter. GATE comes down the left edge and runs under M1 to both of its ends.
    # The band keeps every FB shape at least 8 um (Magic's coupling halo) from the switch's drain,
    # because the model bench refuses a capacitance between FB and CSW.
    # Both MIMs are turned so that their bottom-plate contacts clear the met4 that joins their top
    # plates: Cfb's faces the VDD rail, Cgs' the switch. They stand 2.8 um apart, which leaves room for a
    # shield line 1.2 um from each bottom plate.
    feedback_outline = feedback.cell.dbbox().transformed(kit.db.DCplxTrans(1.0, 90, False, 0, 0))
    shunt_outline = shunt.cell.dbbox().transformed(kit.db.DCplxTrans(1.0, 270, False, 0, 0))
    row_outline = row.cell.dbbox()
    cascode_outline = cascode.cell.dbbox()
    switch_outline = switch.cell.dbbox()
    array_outline = [device.cell.dbbox() for device in arrays]
    first = [LOWER_COLUMNS[0], UPPER_COLUMNS[0]]
    heads = [device["top"][0][1].center().x for device in arrays]
    pitch = arrays[0]["top"][1][1].center().x - heads[0]
    head_half = arrays[1]["top"][0][1].width() / 2
    origin = max([0.3 - outline.left + head - pitch * column
                  for outline, head, column in zip(array_outline, heads, first)]
                 + [COLUMN + STRING_CLEARANCE + head_half - pitch * min(column for _, column in SECOND)])

    def grid_x(column):
        return origin + pitch * column

    array_x = [grid_x(column) - head for column, head in zip(first, heads)]
    feedback_x = 0.3 - feedback_outline.left
    shunt_left = feedback_x + feedback_outline.right + 2.8
    width = max(max(x + outline.right for x, outline in zip(array_x, array_outline)),
                shunt_left + shunt_outline.width() + 2.0) + 0.3
    row_x = width - row_outline.right - 0.94
    row_y = RAIL - row_outline.bottom + 0.3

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
    # The drain band (X) lies in the upper half and the source band at the foot of the fingers.
    drains = strips[2:FINGERS + 1:2]
    sources = [strips[0]] + strips[1:FINGERS + 2:2] + [strips[-1]]
    drain_band = band_over(drawing, cell, drains, middle + drain_y[0], middle + drain_y[1])
    source_y = (middle - half + 0.3, middle - half + 0.9)
    for strip in sources:
        via_strip(drawing, cell, strip, *source_y)

    # Dummy gates
    dummy_left = gates_bottom[0]
    drawing.rect(cell, "met1", box(strips[0].left, dummy_left.bottom, strips[1].right, strips[0].bottom + 0.05))
    dummy_right = gates_top[-1]
    drawing.rect(cell, "met1", box(strips[-2].left, strips[-1].top - 0.05, strips[-1].right, dummy_right.top))

    # Gate straps
    # A bar joins the pads along each side, and a link outside the ring joins the two bars at each
    # end. Each bar passes the dummy pad at its end 0.17 um beyond it.
    reach = gates_top[0].top + 0.75 - middle
    link_left = box(ring_left.left - 0.96, middle - reach, ring_left.left - 0.36, middle + reach)
    link_right = box(ring_right.right + 0.36, middle - reach, ring_right.right + 0.96, middle + reach)
    drawing.rect(cell, "met1", link_left)
    drawing.rect(cell, "met1", link_right)
    top_bar = box(link_left.left, gates_top[0].bottom, gates_top[-2].right, gates_top[0].bottom + 0.5)
    drawing.rect(cell, "met1", top_bar)
    drawing.rect(cell, "met1", box(top_bar.right - 0.3, dummy_right.top + 0.17, link_right.right, link_right.top))
    bottom_bar = box(gates_bottom[1].left, gates_bottom[1].top - 0.5, link_right.right, gates_bottom[1].top)
    drawing.rect(cell, "met1", bottom_bar)
    drawing.rect(cell, "met1", box(link_left.left, link_left.bottom, bottom_bar.left + 0.3, dummy_left.bottom - 0.17))

    # Source band and body ties
    left_tap = box(ring_left.center().x - 0.3, source_y[0], ring_left.center().x + 0.3, source_y[1])
    right_tap = box(ring_right.center().x - 0.3, source_y[0], ring_right.center().x + 0.3, drain_band.top)
    drawing.via(cell, "li", "met2", left_tap)
    drawing.via(cell, "li", "met2", right_tap)
    drawing.via(cell, "met2", "met3", box(right_tap.left, middle, right_tap.right, right_tap.top))
    source_band = box(left_tap.left, source_y[0], right_tap.right, source_y[1])
    drawing.rect(cell, "met2", source_band)

    # A tap alone would sit 0.11 um from the widened outer strip, so the gap is filled in met1.
    drawing.rect(cell, "met1", box(left_tap.right - 0.1, left_tap.bottom, strips[0].center().x, left_tap.top))
    drawing.rect(cell, "met1", box(strips[-1].center().x, right_tap.bottom, right_tap.left + 0.1, right_tap.top))

    # VSS straps down to the rail
    for step in (-3, -2, -1, 1, 2, 3):
        x = sources[26 + 8 * step].center().x
        drawing.rect(cell, "met2", box(x - 0.5, RAIL - 0.5, x + 0.5, source_band.top))
    drawing.rect(cell, "met2", box(right_tap.left, RAIL - 0.5, right_tap.right, right_tap.bottom))

    # CASCODE
    # MC stands over M1, centred under the lower row's RFOUT heads, with its implant 0.4 um from M1's.
    # A shared ring side would put the two rows' tap contacts too close. MC's even strips are X and
    # its 10 inner strips RFOUT, which keeps RFOUT's junction the smaller one.
    cascode_x = sum(grid_x(column) for column in RFOUT_RISERS) / len(RFOUT_RISERS)
    cascode = drawing.place(cell, cascode, cascode_x, row.bbox().top + 0.4 - cascode_outline.bottom)
    cascode_strips = [shape for _, shape in cascode["sd"]]
    cascode_middle = cascode.bbox().center().y
    x_sources = cascode_strips[0::2]
    cascode_drains = cascode_strips[1::2]
    x_top = band_over(drawing, cell, x_sources, cascode_middle + x_y[0], cascode_middle + x_y[1])
    rfout_band = band_over(drawing, cell, cascode_drains, cascode_middle + rfout_y[0], cascode_middle + rfout_y[1])

    # X from M1's drain band up to MC's sources, in one riser between the columns of the RFOUT risers
    middle_strips = x_sources[len(x_sources) // 2 - 1:len(x_sources) // 2 + 2]
    drawing.rect(cell, "met2", box(middle_strips[0].center().x - 0.165, drain_band.bottom,
                                   middle_strips[-1].center().x + 0.165, x_top.top))

    # VCAS on both gate bars, joined by a link outside each end of MC's ring
    pads_top = [shape for _, shape in cascode["gate_top"]]
    pads_bottom = [shape for _, shape in cascode["gate_bottom"]]
    cascode_left, cascode_right = ring_sides(cascode)
    vcas_low = pads_bottom[0].bottom - 0.3
    vcas_high = pads_top[0].top + 0.3
    vcas_links = [box(cascode_left.left - 0.96, vcas_low, cascode_left.left - 0.36, vcas_high),
                  box(cascode_right.right + 0.36, vcas_low, cascode_right.right + 0.96, vcas_high)]
    for link in vcas_links:
        drawing.rect(cell, "met1", link)
    drawing.rect(cell, "met1", box(vcas_links[0].left, pads_top[0].bottom, vcas_links[1].right, pads_top[0].bottom + 0.5))
    drawing.rect(cell, "met1", box(vcas_links[0].left, pads_bottom[0].top - 0.5, vcas_links[1].right, pads_bottom[0].top))

    # VCAS leaves on met4 from the right link, over the replica side of M1, to the right edge.
    vcas_y = cascode_middle
    stack = box(vcas_links[1].left, vcas_y - 0.3, vcas_links[1].right, vcas_y + 0.3)
    drawing.via(cell, "met1", "met4", stack)
    vcas = box(width - 1.0, vcas_y - 0.4, width, vcas_y + 0.4)
    drawing.rect(cell, "met4", box(stack.left, vcas.bottom, width, vcas.top))
    pins["VCAS"] = ("met4", vcas)
    drawing.pin(cell, "met4", "VCAS", vcas)

    # RESISTOR ROWS
    lower_y = cascode.bbox().top + 0.4 - array_outline[0].bottom
    upper_y = lower_y + array_outline[0].top + 0.4 - array_outline[1].bottom
    placed = [drawing.place(cell, arrays[0], array_x[0], lower_y), drawing.place(cell, arrays[1], array_x[1], upper_y)]

    def head(row_index, column, side):
        return placed[row_index][side][column - first[row_index]][1]

    def link(row_index, side, a, b):
        left, right = head(row_index, min(a, b), side), head(row_index, max(a, b), side)
        drawing.rect(cell, "met1", box(left.left, left.bottom, right.right, left.top))

    # Strings
    ends = {"rfout": [], "fb": [], "fbg4": []}
    for string, far in [(string, "fb") for string in FEEDBACK] + [(SECOND, "fbg4")]:
        sides = string_heads(string, "top" if far == "fb" else "bottom")
        ends["rfout"].append(string[0])
        ends[far].append(string[-1])
        for (row_index, column), side, (next_row, next_column) in zip(string, sides, string[1:]):
            exit_side = "top" if side == "bottom" else "bottom"
            if next_row == row_index:
                link(row_index, exit_side, column, next_column)
            else:
                below = head(row_index, column, "top")
                above = head(next_row, next_column, "bottom")
                drawing.rect(cell, "met1", box(below.left + 0.4, below.bottom, below.right - 0.4, above.top))
    ends["rfout"] += LOAD
    columns = {row_index: sorted(column for r, column in ends["rfout"] if r == row_index) for row_index in (0, 1)}
    for row_index, run in columns.items():
        for a, b in zip(run, run[1:]):
            if b == a + 1:
                link(row_index, "bottom", a, b)
    link(1, "top", LOAD[0][1], LOAD[-1][1])

    # Dummy units tie both heads to their ring in li.
    for row_index, device in enumerate(placed):
        outer = ring_sides(device)
        for column, side in zip((LOWER_COLUMNS, UPPER_COLUMNS)[row_index], outer):
            for name in ("top", "bottom"):
                shape = head(row_index, column, name)
                drawing.rect(cell, "li", box(side.center().x, shape.bottom + 0.3, shape.center().x, shape.top - 0.3))

    # RFOUT
    # MC's drain band up to the lower row, and on up to the upper row's Ro heads on met3
    for column in RFOUT_RISERS:
        shape = head(0, column, "bottom")
        x = shape.center().x
        drawing.rect(cell, "met2", box(x - 0.5, rfout_band.bottom, x + 0.5, shape.top - 0.3))
        drawing.via(cell, "met1", "met2", box(x - 0.5, shape.bottom + 0.3, x + 0.5, shape.top - 0.3))
    for column in UPPER_RISERS:
        low, high = head(0, column, "bottom"), head(1, column, "bottom")
        x = low.center().x
        drawing.via(cell, "met1", "met3", box(x - 0.5, low.bottom + 0.3, x + 0.5, low.top - 0.3))
        drawing.via(cell, "met1", "met3", box(x - 0.5, high.bottom + 0.3, x + 0.5, high.top - 0.3))
        drawing.rect(cell, "met3", box(x - 0.5, low.bottom + 0.3, x + 0.5, high.top - 0.3))

    # The output leaves MC's drain band past its first X strip, on met3 down over MC's left ring side and
    # through M1 between two of its strips, and turns to met4 over the rail. It crosses X's bands only.
    exit_x = row_x + 0.24 + 0.48 * round((x_top.left - 0.6 - row_x - 0.24) / 0.48)
    drawing.rect(cell, "met2", box(exit_x - 0.3, rfout_band.bottom, rfout_band.right, rfout_band.top))
    drawing.via(cell, "met2", "met3", box(exit_x - 0.3, rfout_band.bottom, exit_x + 0.3, rfout_band.top))
    drawing.rect(cell, "met3", box(exit_x - 0.3, 0.2, exit_x + 0.3, rfout_band.top))
    rfout = box(exit_x - 0.3, 0, exit_x + 0.3, 1.4)
    drawing.via(cell, "met3", "met4", box(rfout.left, 0.2, rfout.right, rfout.top))
    pins["RFOUT"] = ("met4", rfout)
    drawing.pin(cell, "met4", "RFOUT", rfout)

    # FB
    # A met3 bus over the upper row's top heads takes every FB end, the lower row's by a climb over the
    # upper row.
    fb_y = head(1, UPPER_COLUMNS[0], "top").center().y
    fb_columns = sorted([column for _, column in ends["fb"]] + FEEDBACK_FEEDS)
    fb_bus = box(grid_x(fb_columns[0]) - 0.5, fb_y - 0.5, grid_x(fb_columns[-1]) + 0.5, fb_y + 0.5)
    for row_index, column in ends["fb"]:
        shape = head(row_index, column, "top")
        x = shape.center().x
        drawing.via(cell, "met1", "met3", box(x - 0.5, shape.bottom + 0.3, x + 0.5, shape.top - 0.3))
        drawing.rect(cell, "met3", box(x - 0.5, shape.bottom + 0.3, x + 0.5, fb_bus.top))
    drawing.rect(cell, "met3", fb_bus)

    # Ring ties to VSS on the right side, out to the spine below
    lower_tie = drawing.ring_tap(cell, placed[0], "right", "met3")
    upper_tie = drawing.ring_tap(cell, placed[1], "right", "met3")

    # BAND
    # Lines along the band's foot: VDD on met1 and BANDB above it on met2
    band_bottom = placed[1].bbox().top + 0.4
    mim_bottom = band_bottom + BAND
    vdd_line = (band_bottom + 0.1, band_bottom + 0.5)
    bandb_line = (band_bottom + 1.0, band_bottom + 1.6)

    # xswf stands in the band over FBG4's head. Its even strips are FB, its odd strips FBG4.
    fbg4 = head(*ends["fbg4"][0], "bottom")
    second_outline = second.cell.dbbox()
    second_x = fbg4.center().x + 1.4
    second = drawing.place(cell, second, second_x, band_bottom - second_outline.bottom)
    second_strips = [shape for _, shape in second["sd"]]
    second_middle = second.bbox().center().y
    second_fb = band_over(drawing, cell, second_strips[0::2], second_middle + 0.4, second_middle + 2.2)
    second_fbg4 = band_over(drawing, cell, second_strips[1::2], second_middle - 2.2, second_middle - 0.4)
    drawing.via(cell, "met1", "met2", box(fbg4.center().x - 0.4, fbg4.bottom + 0.3, fbg4.center().x + 0.4, fbg4.top - 0.3))
    drawing.rect(cell, "met2", box(fbg4.center().x - 0.4, fbg4.bottom + 0.3, second_fbg4.left + 0.8, second_fbg4.top))

    # Gate from BANDB, through a link right of the ring
    second_left, second_right = ring_sides(second)
    pads_top = [shape for _, shape in second["gate_top"]]
    pads_bottom = [shape for _, shape in second["gate_bottom"]]
    gate_link = box(second_right.right + 0.1, pads_bottom[0].bottom, second_right.right + 0.6, pads_top[0].top + 0.36)
    drawing.rect(cell, "met1", gate_link)
    drawing.rect(cell, "met1", box(pads_top[0].left, pads_top[0].bottom, gate_link.right, gate_link.top))
    drawing.rect(cell, "met1", box(pads_bottom[0].left, pads_bottom[0].bottom, gate_link.right, pads_bottom[0].top))
    drawing.via(cell, "met1", "met2", box(gate_link.left, bandb_line[0], gate_link.right, bandb_line[1]))

    # Body on VDD, from its left ring side down to the VDD line
    body = drawing.ring_tap(cell, second, "left", "met1", width=0.4)
    drawing.rect(cell, "met1", box(body.left, vdd_line[0], body.right, body.top))

    # FB from xswf up into Cfb's bottom plate
    # The met3 covers all of xswf and FBG4's climb from the FB bus up, because the string otherwise
    # couples to Cfb's top plate, and the model bench refuses a capacitance between GATE and the string.
    feedback = drawing.place(cell, feedback, feedback_x, mim_bottom - feedback_outline.bottom, rotation=90)
    feedback_plate = feedback["top"][0][1]
    feedback_bottom = kit.shapes_on(drawing, feedback.cell, "met3")[0].transformed(feedback.trans)
    drawing.via(cell, "met2", "met3", box(second_fb.left, second_fb.bottom, second_fb.right, second_fb.top))
    cover_left = min(second_left.left, fbg4.center().x - 0.4)
    drawing.rect(cell, "met3", box(cover_left, fb_bus.bottom, second_right.right, feedback_bottom.bottom + 0.5))
    for column in FEEDBACK_FEEDS:
        x = grid_x(column)
        drawing.rect(cell, "met3", box(x - 0.5, fb_bus.bottom, x + 0.5, feedback_bottom.bottom + 0.5))

    # GATE
    # The column on the left edge is the port. It runs into the corner of Cfb's top plate and meets
    # M1's run, which lies over the source band, at the left link.
    run = box(link_left.left, middle - 2.0, link_right.right, middle - 1.4)
    drawing.rect(cell, "met4", run)
    for end in (link_left, link_right):
        drawing.via(cell, "met1", "met4", box(end.left, run.bottom, end.right, run.top))
    gate = box(0, run.bottom, COLUMN, feedback_plate.bottom + 2.0)
    drawing.rect(cell, "met4", box(0, run.bottom, link_left.left, run.top))
    drawing.rect(cell, "met4", box(0, feedback_plate.bottom, feedback_plate.left + 2.0, gate.top))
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
    csw = band_over(drawing, cell, switch_drains, switch_middle + 1.0, switch_middle + 3.2)
    for strip in switch_sources:
        via_strip(drawing, cell, strip, switch_middle - 3.2, switch_middle - 1.0)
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
    height = max(feedback.bbox().top, shunt.bbox().top) + 0.3 + RAIL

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
    switch_link = box(switch_right.right + 0.1, pads_bottom[0].bottom - 0.36, switch_right.right + 0.6, pads_top[0].top + 0.36)
    drawing.rect(cell, "met1", switch_link)
    drawing.rect(cell, "met1", box(pads_top[0].left, pads_top[0].bottom, switch_link.right, switch_link.top))
    drawing.rect(cell, "met1", box(pads_bottom[0].left, switch_link.bottom, switch_link.right, pads_bottom[0].top))

    # VSS
    # The switch reaches the rail through a met3 spine along the right edge, down to M1's right ring
    # tap. The spine also ties the rings of both resistor rows.
    spine = box(width - 1.6, middle, width - 0.25, sink.top)
    drawing.rect(cell, "met3", spine)
    for tie in (lower_tie, upper_tie):
        drawing.rect(cell, "met3", box(tie.left, tie.bottom, spine.right, tie.top))
    drawing.via(cell, "met2", "met3", box(sink.right - 0.8, sink.bottom, sink.right, sink.top))
    drawing.rect(cell, "met3", box(sink.right - 0.8, sink.bottom, spine.right, sink.top))

    # VDD
    # Ro's top heads reach the VDD line, which runs from xswf's body tie to a strap up the right edge.
    vdd_strap = box(width - 1.3, vdd_line[0], width - 0.3, height - RAIL + 0.5)
    drawing.rect(cell, "met2", vdd_strap)
    drawing.rect(cell, "met1", box(body.left, vdd_line[0], vdd_strap.right, vdd_line[1]))
    drawing.via(cell, "met1", "met2", box(vdd_strap.left, vdd_line[0], vdd_strap.right, vdd_line[1]))
    for column in VDD_DROPS:
        shape = head(1, column, "top")
        x = shape.center().x
        drawing.rect(cell, "met1", box(x - 0.5, shape.bottom + 0.3, x + 0.5, vdd_line[1]))

    # BAND INVERTER
    inverter_y = sink.top + 3.0
    inverter_n = drawing.place(cell, inverter_n, switch_link.right + 2.2, inverter_y)
    inverter_p = drawing.place(cell, inverter_p, switch_link.right + 5.6, inverter_y)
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
    drawing.rect(cell, "met2", box(switch_link.left, bandb_y - 0.3, gap_x + 0.3, bandb_y + 0.3))
    drawing.via(cell, "met1", "met2", box(switch_link.left, bandb_y - 0.3, switch_link.right, bandb_y + 0.3))

    # BANDB to xswf, from the p side of the inverter's drains down to the band
    x = p_drain.center().x - 0.2
    drawing.via(cell, "met1", "met2", box(x - 0.2, inverter_y - 0.2, x + 0.2, inverter_y + 0.2))
    drawing.rect(cell, "met2", box(x - 0.3, bandb_line[0], x + 0.3, inverter_y + 0.2))
    drawing.rect(cell, "met2", box(gate_link.left, bandb_line[0], x + 0.3, bandb_line[1]))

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
