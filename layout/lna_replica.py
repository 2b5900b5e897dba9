import sys

import kit
from kit import abut, box, ring_sides, snap

WIDTH = 98.0
HEIGHT = 72.5
RAIL = 3.0

# DEVICES
FINGER_W = 3.75       # the core's M1 finger, at L = 0.15 um
REPLICA_FINGERS = 10  # MR
DIODE_FINGERS = 2     # MD
CASCODE_W = 3.5       # MRC, the core's MC finger
CASCODE_FINGERS = 2
PAIR_W = 6.0          # each of the four A B B A quarters of the OTA pair, L = 1 um
STAGE_FINGERS = 30    # MCS, 4 um at L = 0.18 um
FLIP = dict(rotation=180, mirror=True)  # mirrored left to right


def common_centroid(drawing, cell, device, x, pitch, y):
    """Four instances in a row as A B B A, the right half mirrored."""
    return [drawing.place(cell, device, x + step * pitch, y, **(FLIP if step > 1 else {}))
            for step in range(4)]


def strip_via(drawing, cell, strip, y, height=0.66):
    """A met1 to met2 via on a source or drain strip, widened to hold the cut."""
    # 5 nm over the minimum, so that rounding never leaves the area without a cut
    x = strip.center().x
    area = box(x - 0.165, y - height / 2, x + 0.165, y + height / 2)
    drawing.via(cell, "met1", "met2", area)
    return area


def bus(drawing, cell, strips, y, height=0.66, left=None, right=None):
    """Vias on the given strips and one met2 bar across them."""
    areas = [strip_via(drawing, cell, strip, y, height) for strip in strips]
    x1 = min(a.left for a in areas) if left is None else left
    x2 = max(a.right for a in areas) if right is None else right
    bar = box(x1, y - height / 2, x2, y + height / 2)
    drawing.rect(cell, "met2", bar)
    return bar


def gate_bar(drawing, cell, pads, left=None, right=None):
    """A met1 bar across a row of gate pads."""
    shapes = [shape for _, shape in pads]
    x1 = min(s.left for s in shapes) if left is None else left
    x2 = max(s.right for s in shapes) if right is None else right
    bar = box(x1, shapes[0].bottom, x2, shapes[0].top)
    drawing.rect(cell, "met1", bar)
    return bar


def ring_contact(drawing, cell, x, y):
    """An mcon onto a guard ring side, inside met1 drawn by the caller."""
    drawing.via(cell, "li", "met1", box(x - 0.15, y - 0.15, x + 0.15, y + 0.15))


def sd(device, parity):
    """Source (parity 0) or drain (parity 1) strips of a placed MOSFET."""
    return [shape for index, (_, shape) in enumerate(device["sd"]) if index % 2 == parity]


def tie_dummy(drawing, cell, device):
    """Gate pads merged with both strips, for a one-finger dummy."""
    strips = [shape for _, shape in device["sd"]]
    left = min(s.left for s in strips)
    right = max(s.right for s in strips)
    for _, pad in device["gate_top"]:
        drawing.rect(cell, "met1", box(left, strips[0].top, right, pad.top))
    for _, pad in device["gate_bottom"]:
        drawing.rect(cell, "met1", box(left, pad.bottom, right, strips[0].bottom))


def draw(drawing):
    cell = drawing.new_cell("lna_replica")
    pins = {}

    # RAILS
    vss = box(0, 0, WIDTH, RAIL)
    vdd = box(0, HEIGHT - RAIL, WIDTH, HEIGHT)
    drawing.pin(cell, "met2", "VSS", vss)
    drawing.pin(cell, "met2", "VDD", vdd)
    pins["VSS"] = ("met2", vss)
    pins["VDD"] = ("met2", vdd)

    # REPLICA ROW
    # Dummy, MR, dummy, MD, dummy with shared guard rings, in the orientation of the core's M1 row.
    # The row sits 0.3 um over the rail, as the core's does, so that lining the two rows up keeps
    # the blocks on one VSS line.
    finger = drawing.device("nfet", w=FINGER_W, l=0.15, nf=1)
    mr = drawing.device("nfet", w=FINGER_W, l=0.15, nf=REPLICA_FINGERS)
    md = drawing.device("nfet", w=FINGER_W, l=0.15, nf=DIODE_FINGERS)
    row_y = RAIL + 0.3 - finger.cell.dbbox().bottom
    row = abut(drawing, cell, [finger, mr, finger, md, finger], 0.3, row_y)
    dummies = row[0::2]
    mr, md = row[1], row[3]
    pins["ROW"] = (None, kit.shapes_on(drawing, mr.cell, "diff")[0].transformed(mr.trans))

    for dummy in dummies:
        tie_dummy(drawing, cell, dummy)
    dummy_x = [dummy.bbox().center().x for dummy in dummies]
    row_vss = bus(drawing, cell, sd(mr, 0) + sd(md, 0), row_y - 0.7, left=dummy_x[0] - 0.38, right=dummy_x[-1] + 0.38)

    # Each via's met1 reaches down to the dummy's tie, since the gap between them would be a met1
    # hole under the m1.7 area.
    for dummy, x in zip(dummies, dummy_x):
        drawing.via(cell, "met1", "met2", box(x - 0.38, row_vss.bottom, x + 0.38, row_vss.top))
        drawing.rect(cell, "met1", box(x - 0.38, dummy["sd"][0][1].bottom, x + 0.38, row_vss.top))
    for x in (dummy_x[0], dummy_x[-1]):
        drawing.rect(cell, "met2", box(x - 0.3, 0, x + 0.3, row_vss.top))

    # substrate tie on the ring between the first dummy and MR
    ring_x = ring_sides(mr)[0].center().x
    drawing.rect(cell, "met1", box(dummies[0]["sd"][1][1].left, row_y - 0.5, sd(mr, 0)[0].right, row_y + 0.5))
    ring_contact(drawing, cell, ring_x, row_y)

    # MR gate, joined top to bottom inside its ring on the right. RGATE rises over MR's left half,
    # beside MRC.
    last = mr["sd"][-1][1]
    pads = [shape for _, shape in mr["gate_top"] + mr["gate_bottom"]]
    joint = box(last.right + 0.195, min(p.bottom for p in pads), last.right + 0.335, max(p.top for p in pads))
    drawing.rect(cell, "met1", joint)
    rgate_x = mr["sd"][1][1].center().x
    rgate_top = gate_bar(drawing, cell, mr["gate_top"], left=rgate_x - 0.3, right=joint.right)
    gate_bar(drawing, cell, mr["gate_bottom"], right=joint.right)
    drawing.rect(cell, "met1", box(rgate_x - 0.3, rgate_top.bottom, rgate_x + 0.3, 18.6))
    drawing.via(cell, "met1", "met3", box(rgate_x - 0.3, 18.0, rgate_x + 0.3, 18.6))
    rgate = box(rgate_x - 0.3, 18.0, rgate_x + 0.3, HEIGHT)
    drawing.rect(cell, "met3", rgate)

    # MRC
    # The cascode stands over MR's right half, 0.4 um above the row as MC stands above M1, so that
    # VCAS meets both at one height. Its even strips are XR and its odd strips DRAIN.
    cascode = drawing.device("nfet", w=CASCODE_W, l=0.15, nf=CASCODE_FINGERS)
    outline = cascode.cell.dbbox()
    cascode_x = mr["sd"][-2][1].center().x
    mrc = drawing.place(cell, cascode, cascode_x, mr.bbox().top + 0.4 - outline.bottom)
    mrc_middle = mrc.bbox().center().y
    xr_strips = sd(mrc, 0)
    drain_strips = sd(mrc, 1)

    # XR from MR's drains up to MRC's even strips
    xr_bar = bus(drawing, cell, sd(mr, 1), row_y + 0.7)
    xr_top = bus(drawing, cell, xr_strips, mrc_middle - 0.8)
    for strip in xr_strips:
        x = strip.center().x
        drawing.rect(cell, "met2", box(x - 0.165, xr_bar.bottom, x + 0.165, xr_top.top))

    # DRAIN from MRC's odd strips down to the line that runs under the row
    drain_y = (4.6, 5.2)
    drain_bar = bus(drawing, cell, drain_strips, mrc_middle + 0.8)
    x = drain_strips[0].center().x
    drawing.via(cell, "met2", "met3", box(x - 0.3, drain_bar.bottom, x + 0.3, drain_bar.top))
    drawing.rect(cell, "met3", box(x - 0.3, drain_y[0], x + 0.3, drain_bar.top))
    drain_x = x

    # VCAS on both gate pads, joined right of the ring, and out on met4 to the left edge
    top_pad = mrc["gate_top"][0][1]
    bottom_pad = mrc["gate_bottom"][0][1]
    ring_right = ring_sides(mrc)[1]
    vcas_link = box(ring_right.right + 0.2, bottom_pad.bottom - 0.3, ring_right.right + 0.8, top_pad.top + 0.3)
    drawing.rect(cell, "met1", vcas_link)
    drawing.rect(cell, "met1", box(top_pad.left, top_pad.bottom, vcas_link.right, top_pad.top + 0.3))
    drawing.rect(cell, "met1", box(bottom_pad.left, bottom_pad.bottom - 0.3, vcas_link.right, bottom_pad.top))
    stack = box(vcas_link.left, mrc_middle - 0.3, vcas_link.right, mrc_middle + 0.3)
    drawing.via(cell, "met1", "met4", stack)
    vcas = box(0, mrc_middle - 0.4, 1.0, mrc_middle + 0.4)
    drawing.rect(cell, "met4", box(0, vcas.bottom, stack.right, vcas.top))
    drawing.pin(cell, "met4", "VCAS", vcas)
    pins["VCAS"] = ("met4", vcas)

    # MD, diode connected through its middle strip
    middle = md["sd"][1][1]
    top_pad = md["gate_top"][0][1]
    bottom_pad = md["gate_bottom"][0][1]
    drawing.rect(cell, "met1", box(middle.left, bottom_pad.bottom, middle.right, top_pad.top))
    drawing.rect(cell, "met1", bottom_pad)
    vbias_x = snap((middle.left + top_pad.right) / 2)
    drawing.rect(cell, "met1", box(middle.left, top_pad.bottom, top_pad.right, 18.6))
    drawing.via(cell, "met1", "met3", box(vbias_x - 0.3, 18.0, vbias_x + 0.3, 18.6))
    vbias = box(vbias_x - 0.3, 18.0, vbias_x + 0.3, HEIGHT)
    drawing.rect(cell, "met3", vbias)

    # ERROR AMPLIFIER PAIR
    # MA and MB as A B B A, the right half mirrored, one finger each.
    pair = drawing.device("nfet", w=PAIR_W, l=1, nf=1)
    pair_left, pair_right = ring_sides(pair)
    ota_y = 9.0
    quad = common_centroid(drawing, cell, pair, 15.5, pair_right.left - pair_left.left, ota_y)
    ma_left, mb_left, mb_right, ma_right = quad
    quad_right = ma_right.bbox().right

    tail = bus(drawing, cell, [s for d in quad for s in sd(d, 0)], ota_y - 2.5, right=quad_right + 1.0)
    mirror_x = 14.7
    mirror_bus = bus(drawing, cell, sd(ma_left, 1) + sd(ma_right, 1), ota_y, left=mirror_x - 0.3)
    out_bus = bus(drawing, cell, sd(mb_left, 1) + sd(mb_right, 1), ota_y + 2.5)

    # ITAIL out to the right edge
    itail_y = (7.0, 7.6)
    itail_x = (quad_right + 0.4, quad_right + 1.0)
    drawing.via(cell, "met2", "met3", box(itail_x[0], tail.bottom, itail_x[1], tail.top))
    drawing.rect(cell, "met3", box(itail_x[0], tail.bottom, itail_x[1], itail_y[1]))
    itail = box(itail_x[0], itail_y[0], WIDTH, itail_y[1])
    drawing.rect(cell, "met3", itail)

    # Pads left out of the wiring still get a bar, because a bare pad fails the met1 minimum area.
    for device in quad:
        gate_bar(drawing, cell, device["gate_top"] if device in (ma_left, ma_right) else device["gate_bottom"])

    # MB gates from DRAIN, on the top pads
    mb_gate = gate_bar(drawing, cell, mb_left["gate_top"] + mb_right["gate_top"])
    sense_x = mb_gate.right - 0.3
    drawing.rect(cell, "met1", box(sense_x - 0.3, mb_gate.bottom, sense_x + 0.3, 14.6))
    drawing.via(cell, "met1", "met3", box(sense_x - 0.3, 14.0, sense_x + 0.3, 14.6))
    drawing.rect(cell, "met3", box(sense_x - 0.3, drain_y[0], sense_x + 0.3, 14.6))

    # MA gates from IREF, on the bottom pads
    iref_y = (3.6, 4.2)
    for device in (ma_left, ma_right):
        bar = gate_bar(drawing, cell, device["gate_bottom"])
        x = bar.center().x
        drawing.rect(cell, "met1", box(x - 0.3, iref_y[0], x + 0.3, bar.top))
        drawing.via(cell, "met1", "met3", box(x - 0.3, iref_y[0], x + 0.3, iref_y[1]))
    iref_left = ma_left["gate_bottom"][0][1].center().x - 0.3

    # Substrate tie under the shared ring of the two MB halves
    tie_x = ring_sides(mb_left)[1].center().x
    ring_bottom = min(shape.center().y for _, shape in mb_left["ring"])
    drawing.rect(cell, "met1", box(tie_x - 0.3, 2.3, tie_x + 0.3, ring_bottom + 0.145))
    ring_contact(drawing, cell, tie_x, ring_bottom)
    drawing.via(cell, "met1", "met2", box(tie_x - 0.3, 2.3, tie_x + 0.3, 2.9))

    # MIRROR LOAD AND BIAS OUTPUT
    # MPA and MPB as A B B A, then MCS, xoff and xinp, all rings abutted in one nwell.
    load = drawing.device("pfet", w=4, l=0.18, nf=2)
    stage = drawing.device("pfet", w=4, l=0.18, nf=STAGE_FINGERS)
    small = drawing.device("pfet", w=1, l=0.15, nf=1)
    pfet_y = 19.5
    loads = common_centroid(drawing, cell, load, 14.5, 2.1, pfet_y)
    mpa_left, mpb_left, mpb_right, mpa_right = loads
    chain = [loads[-1]]
    for device in (stage, small, small):
        x = ring_sides(chain[-1])[1].left - ring_sides(device)[0].left
        chain.append(drawing.place(cell, device, x, pfet_y))
    mcs, xoff, xinp = chain[1:]

    # Everything right of MCS is placed from xoff's centre.
    x0 = xoff.bbox().center().x

    # Mirror gates, with the MPA drains carried up and down to both gate bars
    mirror_top = gate_bar(drawing, cell, [p for d in loads for p in d["gate_top"]])
    mirror_bottom = gate_bar(drawing, cell, [p for d in loads for p in d["gate_bottom"]], left=mirror_x - 0.3)
    for device in (mpa_left, mpa_right):
        drain = sd(device, 1)[0]
        drawing.rect(cell, "met1", box(drain.left, mirror_bottom.bottom, drain.right, mirror_top.top))
    drawing.via(cell, "met1", "met2", box(mirror_x - 0.3, mirror_bottom.center().y - 0.18,
                                         mirror_x + 0.3, mirror_bottom.center().y + 0.18))
    drawing.rect(cell, "met2", box(mirror_x - 0.3, mirror_bus.bottom, mirror_x + 0.3, mirror_bottom.center().y + 0.18))

    # MCS gates, joined over the ring it shares with xoff
    joint_ring = ring_sides(mcs)[1]
    out_joint = box(joint_ring.left - 0.075, pfet_y - 2.435, joint_ring.right + 0.075, pfet_y + 2.435)
    drawing.rect(cell, "met1", out_joint)
    gate_bar(drawing, cell, mcs["gate_top"], right=out_joint.right)
    gate_bar(drawing, cell, mcs["gate_bottom"], right=out_joint.right)
    xoff_out = xoff["sd"][0][1]
    drawing.rect(cell, "met1", box(out_joint.right, xoff_out.bottom, xoff_out.right, xoff_out.top))

    # pfet buses
    supply = bus(drawing, cell, [s for d in loads + [mcs] for s in sd(d, 0)], pfet_y - 1.3, right=x0 + 1.42)
    out = bus(drawing, cell, sd(mpb_left, 1) + sd(mpb_right, 1), pfet_y, right=out_joint.right)
    strip_via(drawing, cell, out_joint, pfet_y)
    bias = bus(drawing, cell, sd(mcs, 1), pfet_y + 1.3, left=vbias_x - 0.3)
    drawing.via(cell, "met2", "met3", box(vbias_x - 0.3, bias.bottom, vbias_x + 0.3, bias.top))

    # xoff and xinp sources, with the nwell tie on their shared ring
    source = box(xoff["sd"][1][1].left, pfet_y - 0.5, xinp["sd"][0][1].right, pfet_y + 0.5)
    drawing.rect(cell, "met1", source)
    ring_contact(drawing, cell, ring_sides(xoff)[1].center().x, pfet_y)
    drawing.via(cell, "met1", "met2", source)
    drawing.rect(cell, "met2", box(source.left, supply.bottom, supply.right, source.top))

    # EN to xoff and xinp
    en_x = x0 + 0.22
    en_top = gate_bar(drawing, cell, xoff["gate_top"] + xinp["gate_top"])
    gate_bar(drawing, cell, xoff["gate_bottom"] + xinp["gate_bottom"])
    drawing.rect(cell, "met1", box(en_x - 0.3, en_top.bottom, en_x + 0.3, 21.9))
    drawing.via(cell, "met1", "met3", box(en_x - 0.3, 21.3, en_x + 0.3, 21.9))
    en = box(en_x - 0.3, 21.3, en_x + 0.3, HEIGHT)
    drawing.rect(cell, "met3", en)

    # OUT from the pair up to the load
    out_x = sd(mb_left, 1)[0].center().x
    drawing.via(cell, "met2", "met3", box(out_x - 0.3, out_bus.bottom, out_x + 0.3, out_bus.top))
    drawing.via(cell, "met2", "met3", box(out_x - 0.3, out.bottom, out_x + 0.3, out.top))
    drawing.rect(cell, "met3", box(out_x - 0.3, out_bus.bottom, out_x + 0.3, out.top))

    # ENB from xinp
    enb_x = x0 + 2.92
    enb_strip = xinp["sd"][1][1]
    drawing.rect(cell, "met1", box(enb_strip.left, enb_strip.bottom, enb_x + 0.3, enb_strip.top))
    drawing.via(cell, "met1", "met2", box(enb_x - 0.3, enb_strip.bottom, enb_x + 0.3, enb_strip.top))

    # ENABLE
    inverter = drawing.device("nfet", w=0.5, l=0.15, nf=1)
    clamp = drawing.device("nfet", w=1, l=0.15, nf=1)
    enable_y = 27.5
    xclamp = drawing.place(cell, clamp, x0 - 1.36, enable_y)
    xinn = drawing.place(cell, inverter, x0 + 0.22, enable_y)

    # shared VSS strip and substrate tie, down to the rail
    ground = box(xclamp["sd"][1][1].left, enable_y - 0.25, xinn["sd"][0][1].right, enable_y + 0.25)
    drawing.rect(cell, "met1", ground)
    ring_contact(drawing, cell, ring_sides(xinn)[0].center().x, enable_y)
    drawing.via(cell, "met1", "met2", box(x0 - 0.88, ground.bottom, x0 - 0.28, ground.top))
    drawing.rect(cell, "met2", box(x0 - 0.88, ground.bottom, x0 - 0.28, 29.9))
    drawing.rect(cell, "met2", box(x0 - 0.88, 29.3, x0 + 6.22, 29.9))
    drawing.rect(cell, "met2", box(x0 + 5.62, 0, x0 + 6.22, 29.9))

    # xinn gate from the EN line
    pad = xinn["gate_top"][0][1]
    drawing.rect(cell, "met1", box(en_x - 0.3, pad.bottom, en_x + 0.3, 29.0))
    drawing.via(cell, "met1", "met3", box(en_x - 0.3, 28.4, en_x + 0.3, 29.0))
    pad = xinn["gate_bottom"][0][1]
    drawing.rect(cell, "met1", box(pad.left, pad.top - 0.32, pad.right, pad.top))

    # ENB to the xinn drain and the clamp gate
    drain = xinn["sd"][1][1]
    drawing.rect(cell, "met1", box(drain.left, drain.bottom, x0 + 2.02, drain.top))
    drawing.via(cell, "met1", "met2", box(x0 + 1.42, enable_y - 0.3, x0 + 2.02, enable_y + 0.3))
    drawing.rect(cell, "met2", box(x0 + 1.42, enable_y - 0.3, enb_x + 0.3, enable_y + 0.3))
    drawing.rect(cell, "met2", box(enb_x - 0.3, enb_strip.bottom, enb_x + 0.3, enable_y + 0.3))
    pad = xclamp["gate_bottom"][0][1]
    clamp_x = pad.center().x
    drawing.rect(cell, "met2", box(clamp_x - 0.3, 25.5, enb_x + 0.3, 26.1))
    drawing.rect(cell, "met1", box(clamp_x - 0.3, 25.5, clamp_x + 0.3, pad.top))
    drawing.via(cell, "met1", "met2", box(clamp_x - 0.3, 25.5, clamp_x + 0.3, 26.1))
    pad = xclamp["gate_top"][0][1]
    drawing.rect(cell, "met1", box(pad.left, pad.bottom, pad.right, pad.bottom + 0.32))

    # clamp drain to VBIAS
    drain = xclamp["sd"][0][1]
    drawing.rect(cell, "met1", box(x0 - 3.08, drain.bottom, drain.right, drain.top))
    drawing.via(cell, "met1", "met2", box(x0 - 3.08, enable_y - 0.3, x0 - 2.48, enable_y + 0.3))
    drawing.rect(cell, "met2", box(x0 - 3.08, bias.bottom, x0 - 2.48, enable_y + 0.3))

    # COMPENSATION
    cc = drawing.device("mim", w=50, l=50)
    outline = cc.cell.dbbox()
    cc = drawing.place(cell, cc, WIDTH - 0.5 - outline.right, HEIGHT - 3.5 - outline.top)
    plate = cc["top"][0][1]
    bottom = cc.bbox()

    # OUT to the top plate on met4
    drawing.via(cell, "met2", "met4", box(22.6, out.bottom, 23.2, out.top))
    drawing.rect(cell, "met4", box(22.6, out.bottom, plate.left + 0.5, out.top))

    # Bottom plate to the VDD rail, with the cuts kept clear of capm
    for x in (bottom.left + 4.4, bottom.center().x, bottom.right - 5.5):
        strap = box(x - 2.0, bottom.top - 0.5, x + 2.0, HEIGHT - 0.3)
        drawing.rect(cell, "met3", strap)
        drawing.via(cell, "met2", "met3", box(x - 2.0, HEIGHT - RAIL + 0.3, x + 2.0, HEIGHT - 0.3))

    # pfet supply into the bottom plate
    drawing.via(cell, "met2", "met3", box(x0 + 0.82, supply.bottom, x0 + 1.42, supply.top))
    drawing.rect(cell, "met3", box(x0 + 0.82, supply.bottom, bottom.left + 1.0, supply.top))
    drawing.rect(cell, "met3", box(bottom.left - 1.0, supply.bottom, bottom.left + 1.0, bottom.bottom + 1.0))

    # LOAD AND REFERENCE STRINGS
    # Eight units in one row: a dummy, the load of two, the reference of four and a dummy. Both strings
    # have an even count, so both ends of each land on the bottom heads, and VDD climbs over its end
    # unit on met2.
    units = drawing.device("res2p85", l=8, nx=8)
    outline = units.cell.dbbox()
    units = drawing.place(cell, units, WIDTH - 0.5 - outline.right, 3.5 - outline.bottom)
    top = [shape for _, shape in units["top"]]
    foot = [shape for _, shape in units["bottom"]]

    def link(heads, a, b):
        drawing.rect(cell, "met1", box(heads[a].left, heads[a].bottom, heads[b].right, heads[b].top))

    link(foot, 4, 5)
    for a, b in ((1, 2), (3, 4), (5, 6)):
        link(top, a, b)

    # dummy units, both heads on VSS, and the ring tie beside the first
    for index in (0, 7):
        x = top[index].center().x
        for head in (top[index], foot[index]):
            drawing.via(cell, "met1", "met2", box(x - 0.7, head.bottom + 0.25, x + 0.7, head.top - 0.25))
        drawing.rect(cell, "met2", box(x - 0.5, 0, x + 0.5, top[index].top - 0.25))
    tap = drawing.ring_tap(cell, units, "left", "met2")
    drawing.rect(cell, "met2", box(tap.left, tap.bottom, top[0].center().x, tap.top))

    # VDD ends up into the bottom plate
    for index in (1, 6):
        x = foot[index].center().x
        drawing.via(cell, "met1", "met2", box(x - 0.7, foot[index].bottom + 0.25, x + 0.7, foot[index].top - 0.25))
        drawing.rect(cell, "met2", box(x - 0.7, foot[index].bottom + 0.25, x + 0.7, top[index].top - 0.25))
        drawing.via(cell, "met2", "met3", box(x - 1.0, top[index].bottom + 0.25, x + 1.0, top[index].top - 0.25))
        drawing.rect(cell, "met3", box(x - 1.0, top[index].bottom + 0.25, x + 1.0, bottom.bottom + 1.0))

    # DRAIN and IREF ends
    x = foot[2].center().x
    drawing.via(cell, "met1", "met3", box(x - 1.0, drain_y[0], x + 1.0, drain_y[1]))
    drawing.rect(cell, "met3", box(drain_x - 0.3, drain_y[0], x + 1.0, drain_y[1]))
    x = foot[3].center().x
    drawing.via(cell, "met1", "met3", box(x - 1.0, drain_y[0], x + 1.0, drain_y[1]))
    drawing.rect(cell, "met3", box(x - 1.0, iref_y[0], x + 1.0, drain_y[1]))
    drawing.rect(cell, "met3", box(iref_left, iref_y[0], WIDTH, iref_y[1]))

    # PINS
    for name, shape in (("RGATE", rgate), ("VBIAS", vbias), ("EN", en)):
        pin = box(shape.left, HEIGHT - 2.0, shape.right, HEIGHT)
        drawing.pin(cell, "met3", name, pin)
        pins[name] = ("met3", pin)
    for name, y in (("IREF", iref_y), ("ITAIL", itail_y)):
        pin = box(WIDTH - 2.0, y[0], WIDTH, y[1])
        drawing.pin(cell, "met3", name, pin)
        pins[name] = ("met3", pin)
    return cell, pins


if __name__ == "__main__":
    kit.write_block(draw, sys.argv[1] if len(sys.argv) > 1 else None)
