import sys

import kit
from kit import abut, box, ring_sides

IREF_FINGERS = 8       # MI, 12 um each at L = 1 um
CASCODE_UNITS = 2      # xpcas, units of ten 10 um fingers at L = 2 um beside SS in the top two rows
DIODE_W = 1.05         # xmcb, L = 0.15 um
DROP_L = 30            # xrcas, res_high_po of w = 0.69 um
DECOUPLING_SIDE = 50   # xccas
CLAMP_W = 1.0          # xecas, L = 0.15 um


def strips(device, parity=None):
    shapes = [shape for _, shape in device["sd"]]
    return shapes if parity is None else shapes[parity::2]


def tap_strips(drawing, cell, shapes, y1, y2):
    """A via from each source or drain strip up to a met2 track between y1 and y2."""
    for shape in shapes:
        x = shape.center().x
        drawing.via(cell, "met1", "met2", box(x - 0.16, y1, x + 0.16, y2))


def tap_rings(drawing, cell, devices, y1, y2):
    """The upright sides of each guard ring up to a met2 track between y1 and y2."""
    for device in devices:
        for side in ring_sides(device):
            x = side.center().x
            drawing.via(cell, "li", "met2", box(x - 0.16, y1, x + 0.16, y2))


def track(drawing, cell, metal, shapes, y1, y2, left=None, right=None):
    """A horizontal bar over a set of strips, optionally stretched to left or right."""
    x1 = min(shape.left for shape in shapes) - 0.16 if shapes else left
    x2 = max(shape.right for shape in shapes) + 0.16 if shapes else right
    if left is not None:
        x1 = min(x1, left)
    if right is not None:
        x2 = max(x2, right)
    area = box(x1, y1, x2, y2)
    drawing.rect(cell, metal, area)
    return area


def gate_bar(drawing, cell, devices, side, reach):
    """Met1 across the gate pads of devices on one side, grown outward by reach."""
    pads = [shape for device in devices for _, shape in device["gate_" + side]]
    low = min(pad.bottom for pad in pads)
    high = max(pad.top for pad in pads)
    if side == "top":
        high = low + reach
    else:
        low = high - reach
    area = box(min(pad.left for pad in pads), low, max(pad.right for pad in pads), high)
    drawing.rect(cell, "met1", area)
    return area


def riser(drawing, cell, x, stops, width=0.5):
    """A met3 column at x with a via2 onto the met2 at each (y1, y2) stop."""
    low = min(y1 for y1, _ in stops)
    high = max(y2 for _, y2 in stops)
    drawing.rect(cell, "met3", box(x - width / 2, low, x + width / 2, high))
    for y1, y2 in stops:
        drawing.via(cell, "met2", "met3", box(x - width / 2, y1, x + width / 2, y2))


def exit_strip(drawing, cell, device, index, reach=0.5, tie=False):
    """Met1 from a source or drain strip out across the guard ring; returns the outer upright edge.

    With tie set, an mcon at the crossing joins the ring to the strip.
    """
    strip = strips(device)[index]
    side = ring_sides(device)[index]
    if index == 0:
        area = box(side.left - reach, strip.bottom, strip.right, strip.top)
        edge = (side.left - reach, side.left - reach + 0.4)
    else:
        area = box(strip.left, strip.bottom, side.right + reach, strip.top)
        edge = (side.right + reach - 0.4, side.right + reach)
    drawing.rect(cell, "met1", area)
    if tie:
        x = side.center().x
        drawing.via(cell, "li", "met1", box(x - 0.16, strip.bottom, x + 0.16, strip.top))
    return edge, strip


def column(drawing, cell, edge, y_low, y_high, stops=()):
    """A met1 upright between two heights, with a via1 onto the met2 at each stop."""
    drawing.rect(cell, "met1", box(edge[0], y_low, edge[1], y_high))
    middle = (edge[0] + edge[1]) / 2
    half = max(edge[1] - edge[0], 0.32) / 2
    for y1, y2 in stops:
        drawing.via(cell, "met1", "met2", box(middle - half, y1, middle + half, y2))


def draw_logic(drawing, cell, y_n, vss, vdd, hat, x_vdd, x_vp, x_s, x_en):
    nfet = lambda w, l, x, y: drawing.place(cell, drawing.device("nfet", w=w, l=l), x, y)
    pfet = lambda w, l, x, y: drawing.place(cell, drawing.device("pfet", w=w, l=l), x, y)
    y_p = 40.5
    y_chain = 20.6
    k_bus, s_bus, enb_bus, vp_bus = (28.8, 29.3), (29.7, 30.2), (30.6, 31.1), (31.5, 32.0)
    en_bus = (37.9, 38.4)
    stack_y = (33.6, 34.4)
    to_vdd = (vdd.bottom, vdd.bottom + 1.0)
    result = {"vc": []}

    def gate(device, side):
        pad = device["gate_" + side][0][1]
        return (pad.left, pad.right), pad

    def down_to_vss(device, index):
        edge, strip = exit_strip(drawing, cell, device, index, tie=True)
        column(drawing, cell, edge, vss[0], strip.top, [vss])

    # SINK CHAIN
    # XSD1 to XSD4 are the four fingers of one device. Its inner strips stay open, so the
    # fingers extract in series.
    chain = drawing.device("nfet", w=0.42, l=8, nf=4)
    chain = drawing.place(cell, chain, 76.2 - chain.cell.dbbox().left, y_chain)
    down_to_vss(chain, 0)
    bar = gate_bar(drawing, cell, [chain], "top", 0.4)
    pad = box(x_vdd - 0.25, bar.bottom, x_vdd + 0.25, bar.top)
    drawing.via(cell, "met1", "met2", pad)
    result["vdd"] = (pad.bottom, pad.top)
    edge, strip = exit_strip(drawing, cell, chain, -1, reach=1.3)
    tail = box(edge[0], strip.bottom, x_s + 0.25, strip.top)
    drawing.via(cell, "met1", "met2", box(edge[0], strip.bottom, edge[1], strip.top))
    drawing.rect(cell, "met2", tail)
    result["s"] = [(tail.bottom, tail.top), s_bus]

    # DIODE MD
    md = nfet(1, 4, 80.0, y_n)
    down_to_vss(md, 0)
    edge, strip = exit_strip(drawing, cell, md, 1)
    _, pad = gate(md, "top")
    column(drawing, cell, edge, strip.bottom, pad.top + 1.1)
    stem = (pad.center().x - 0.2, pad.center().x + 0.2)
    drawing.rect(cell, "met1", box(stem[0], pad.top + 0.7, edge[1], pad.top + 1.1))
    column(drawing, cell, stem, pad.bottom, stack_y[1])
    result["vc"].append(box(stem[0] - 0.2, stack_y[0], stem[1] + 0.2, stack_y[1]))

    # ENABLE SWITCHES EC AND XEN
    ec = nfet(0.42, 0.15, 88.0, y_n)
    xen = nfet(1, 0.15, 92.0, y_n)
    for device in (ec, xen):
        down_to_vss(device, 0)
        span, pad = gate(device, "top")
        column(drawing, cell, span, pad.bottom, enb_bus[1], [enb_bus])
    edge, strip = exit_strip(drawing, cell, ec, 1)
    column(drawing, cell, edge, strip.bottom, stack_y[1])
    result["vc"].append(box(edge[0] - 0.2, stack_y[0], edge[1] + 0.2, stack_y[1]))
    edge, strip = exit_strip(drawing, cell, xen, 1)
    column(drawing, cell, edge, strip.bottom, hat.top, [(hat.bottom, hat.top)])

    # INVERTER
    inp = pfet(1, 0.15, 99.8, y_p)
    inn = nfet(0.5, 0.15, 99.8, y_n)
    edge, strip = exit_strip(drawing, cell, inp, 0, tie=True)
    column(drawing, cell, edge, strip.bottom, to_vdd[1], [to_vdd])
    down_to_vss(inn, 0)
    edge, top = exit_strip(drawing, cell, inp, 1)
    exit_strip(drawing, cell, inn, 1)
    column(drawing, cell, edge, strips(inn)[1].bottom, top.top, [enb_bus])
    span, low = gate(inn, "top")
    _, high = gate(inp, "bottom")
    column(drawing, cell, span, low.bottom, high.top, [en_bus])

    # START-UP KICK
    kp2 = pfet(1, 0.15, 104.3, y_p)
    kn2 = nfet(0.42, 0.15, 104.3, y_n)
    kp1 = pfet(1, 0.15, 108.8, y_p)
    kn1 = nfet(0.42, 0.15, 108.8, y_n)
    k_edge, top = exit_strip(drawing, cell, kp2, 0)
    exit_strip(drawing, cell, kn2, 0)
    column(drawing, cell, k_edge, strips(kn2)[0].bottom, top.top, [k_bus])
    down_to_vss(kn2, 1)
    span, low = gate(kn2, "top")
    _, high = gate(kp2, "bottom")
    column(drawing, cell, span, low.bottom, high.top, [enb_bus])
    # KP2 has KM at its source, so its ring is tied to VDD from the top side.
    ring_top = max((shape for _, shape in kp2["ring"]), key=lambda b: b.top)
    x = ring_top.center().x
    tie = box(x - 0.2, ring_top.bottom - 0.075, x + 0.2, ring_top.top + 0.075)
    drawing.via(cell, "li", "met1", tie)
    column(drawing, cell, (tie.left, tie.right), tie.bottom, to_vdd[1], [to_vdd])
    km = strips(kp2)[1]
    drawing.rect(cell, "met1", box(km.left, km.bottom, strips(kp1)[0].right, km.top))
    edge, strip = exit_strip(drawing, cell, kp1, 1, tie=True)
    column(drawing, cell, edge, strip.bottom, to_vdd[1], [to_vdd])
    edge, strip = exit_strip(drawing, cell, kn1, 0)
    column(drawing, cell, edge, strip.bottom, k_bus[1], [k_bus])
    down_to_vss(kn1, 1)
    span, low = gate(kn1, "top")
    _, high = gate(kp1, "bottom")
    column(drawing, cell, span, low.bottom, high.top, [s_bus])

    # VP PULL-DOWN AND PULL-UP
    ep = pfet(1, 0.15, 113.3, y_p)
    sk = nfet(1, 0.5, 113.3, y_n)
    vp_edge, top = exit_strip(drawing, cell, ep, 0)
    exit_strip(drawing, cell, sk, 0)
    column(drawing, cell, vp_edge, strips(sk)[0].bottom, top.top, [vp_bus])
    edge, strip = exit_strip(drawing, cell, ep, 1, tie=True)
    column(drawing, cell, edge, strip.bottom, to_vdd[1], [to_vdd])
    down_to_vss(sk, 1)
    span, pad = gate(ep, "bottom")
    column(drawing, cell, span, en_bus[0], pad.top, [en_bus])
    span, pad = gate(sk, "top")
    column(drawing, cell, span, pad.bottom, k_bus[1], [k_bus])

    # BUSES
    drawing.rect(cell, "met2", box(k_edge[0], k_bus[0], sk["gate_top"][0][1].right, k_bus[1]))
    drawing.rect(cell, "met2", box(kn1["gate_top"][0][1].left, s_bus[0], x_s + 0.25, s_bus[1]))
    drawing.rect(cell, "met2", box(ec["gate_top"][0][1].left - 0.02, enb_bus[0], kn2["gate_top"][0][1].right + 0.02, enb_bus[1]))
    drawing.rect(cell, "met2", box(x_vp - 0.25, vp_bus[0], vp_edge[1], vp_bus[1]))
    drawing.rect(cell, "met2", box(inn["gate_top"][0][1].left - 0.02, en_bus[0], x_en + 0.25, en_bus[1]))
    for stack in result["vc"]:
        drawing.via(cell, "met1", "met4", stack)

    # Unused gate pads are widened to meet the met1 minimum area.
    for device in (inp, inn, kp2, kn2, kp1, kn1, ep, sk, ec, xen, md):
        for side in ("top", "bottom"):
            pad = device["gate_" + side][0][1]
            if pad.width() < 0.5:
                drawing.rect(cell, "met1", box(pad.center().x - 0.25, pad.bottom, pad.center().x + 0.25, pad.top))
    result["vp"] = vp_bus
    result["en"] = en_bus
    result["enb"] = box(kn2["gate_top"][0][1].right, enb_bus[0], kn2["gate_top"][0][1].right + 0.02, enb_bus[1])
    return result


def draw_cascode_bias(drawing, cell, left, width, pcas, drains, enb):
    """The VCAS branch in a column right of the logic: xrcas along the rail, xmcb and xecas above it,
    xccas over them and xpcas at the end of the top two pfet rows. Returns the VCAS pin."""
    nfet = lambda w: drawing.device("nfet", w=w, l=0.15)

    # DROP RESISTOR
    # Turned a quarter, so that its head at the left (SCAS) faces xmcb and the one at the right VSS.
    drop = drawing.device("res0p69", l=DROP_L)
    outline = drop.cell.dbbox().transformed(kit.db.DCplxTrans(1.0, 90, False, 0, 0))
    drop = drawing.place(cell, drop, left - outline.left, 3.5 - outline.bottom, rotation=90)
    scas = drop["top"][0][1]
    ground = drop["bottom"][0][1]
    drawing.via(cell, "met1", "met2", ground)
    drawing.rect(cell, "met2", box(ground.left, 0, ground.right, ground.top))
    tie = drawing.ring_tap(cell, drop, "bottom", "met2", length=1.0, width=0.4)
    drawing.rect(cell, "met2", box(tie.left, 0, tie.right, tie.top))

    # DIODE AND CLAMP
    y = drop.bbox().top + 2.5
    diode = drawing.place(cell, nfet(DIODE_W), scas.center().x + 1.2, y)
    clamp = drawing.place(cell, nfet(CLAMP_W), scas.center().x + 4.6, y)
    diode_source, diode_drain = strips(diode)
    clamp_drain, clamp_source = strips(clamp)

    # SCAS out past the diode's ring and down to the resistor head
    edge, strip = exit_strip(drawing, cell, diode, 0, reach=0.4)
    column(drawing, cell, edge, scas.bottom, strip.top)
    drawing.rect(cell, "met1", box(scas.left, scas.bottom, edge[1], scas.top))

    # xmcb diode connected: drain out past the ring and over to its top pad
    edge, strip = exit_strip(drawing, cell, diode, 1, reach=0.4)
    pad = diode["gate_top"][0][1]
    column(drawing, cell, edge, strip.bottom, pad.top + 0.8)
    drawing.rect(cell, "met1", box(pad.left, pad.bottom, edge[1], pad.top + 0.8))
    pad = diode["gate_bottom"][0][1]
    drawing.rect(cell, "met1", box(pad.center().x - 0.25, pad.bottom, pad.center().x + 0.25, pad.top))

    # xecas to VSS on its right, with the ring tie, and its drain to the diode's
    edge, strip = exit_strip(drawing, cell, clamp, 1, tie=True)
    column(drawing, cell, edge, 2.3, strip.top, [(2.3, 2.9)])
    drawing.rect(cell, "met2", box(edge[0], 0, edge[1], 2.9))
    drawing.rect(cell, "met1", box(diode_drain.left, clamp_drain.bottom, clamp_drain.right, clamp_drain.top))

    # ENB from the logic along its bus, down the column's left side and over the diode on met2 to the
    # clamp's top pad
    pad = clamp["gate_top"][0][1]
    enb_y = (pad.top + 1.3, pad.top + 1.9)
    drawing.rect(cell, "met2", box(enb.left, enb.bottom, left - 0.2, enb.top))
    drawing.via(cell, "met2", "met3", box(left - 0.8, enb.bottom - 0.1, left - 0.2, enb.top + 0.1))
    drawing.rect(cell, "met3", box(left - 0.8, enb_y[0], left - 0.2, enb.top + 0.1))
    drawing.via(cell, "met2", "met3", box(left - 0.8, enb_y[0], left - 0.2, enb_y[1]))
    drawing.rect(cell, "met2", box(left - 0.8, enb_y[0], pad.center().x + 0.25, enb_y[1]))
    drawing.via(cell, "met1", "met2", box(pad.center().x - 0.25, enb_y[0], pad.center().x + 0.25, enb_y[1]))
    drawing.rect(cell, "met1", box(pad.center().x - 0.25, pad.bottom, pad.center().x + 0.25, enb_y[1]))
    pad = clamp["gate_bottom"][0][1]
    drawing.rect(cell, "met1", box(pad.center().x - 0.25, pad.bottom, pad.center().x + 0.25, pad.top))

    # DECOUPLING
    # xccas over the diode and clamp, its bottom plate strapped to VSS at the right
    mim = drawing.device("mim", w=DECOUPLING_SIDE, l=DECOUPLING_SIDE)
    outline = mim.cell.dbbox()
    mim = drawing.place(cell, mim, width - 0.3 - outline.right, max(diode.bbox().top, clamp.bbox().top) + 1.5 - outline.bottom)
    plate = mim["top"][0][1]
    bottom = mim.bbox()
    strap = box(bottom.right - 4.0, 0.3, bottom.right - 1.0, bottom.bottom + 1.0)
    drawing.rect(cell, "met3", strap)
    drawing.via(cell, "met2", "met3", box(strap.left, 0.3, strap.right, 2.7))

    # VCAS
    # xpcas drains down a met3 riser onto the top plate, and the plate down on met4 to the diode and
    # clamp drains and to the pin, which runs along the rail to the left edge.
    x = sum(device.bbox().center().x for device in pcas) / len(pcas)
    low = bottom.top + 2.0
    drawing.rect(cell, "met3", box(x - 0.4, low - 0.4, x + 0.4, max(track.top for track in drains)))
    for track in drains:
        drawing.via(cell, "met2", "met3", box(x - 0.4, track.bottom, x + 0.4, track.top))
    drawing.via(cell, "met3", "met4", box(x - 0.4, low - 0.4, x + 0.4, low + 0.4))
    drawing.rect(cell, "met4", box(x - 0.4, plate.top - 1.0, x + 0.4, low + 0.4))
    stack = box(diode_drain.left, clamp_drain.bottom, clamp_drain.right, clamp_drain.top)
    drawing.via(cell, "met1", "met4", box(stack.left, stack.bottom, stack.left + 1.2, stack.top))
    drop_x = (stack.left, stack.left + 1.2)
    drawing.rect(cell, "met4", box(drop_x[0], 0.8, drop_x[1], plate.bottom + 1.0))
    drawing.rect(cell, "met4", box(drop_x[0], plate.bottom, plate.left + 1.0, plate.bottom + 1.0))
    drawing.rect(cell, "met4", box(0, 0.8, drop_x[1], 2.2))
    pin = box(0, 0.8, 1.0, 2.2)
    drawing.pin(cell, "met4", "VCAS", pin)
    return ("met4", pin)


def draw(drawing):
    cell = drawing.new_cell("lna_bias")
    pins = {}

    nfet = lambda w, l, nf=1: drawing.device("nfet", w=w, l=l, nf=nf)
    pfet = lambda w, l, nf=1: drawing.device("pfet", w=w, l=l, nf=nf)

    # MIRROR ROW
    # MB1 in the middle of eight MB2 units, with a shorted dummy at each end
    y1 = 10.4
    unit = nfet(12, 1, 5)
    dummy = nfet(12, 1)
    mirror = abut(drawing, cell, [dummy] + [unit] * 9 + [dummy], 0.5, y1)
    mb2 = mirror[1:5] + mirror[6:10]
    mb1 = mirror[5]
    dummies = [mirror[0], mirror[-1]]

    # CASCODE ROW
    # MI sits straight above MB1, MT beside it. MCI shares MI's ring side, which leaves room for the
    # start-up chain at the right end of the row.
    y2 = 26.6
    mi = drawing.place(cell, nfet(12, 1, IREF_FINGERS), mb1.trans.disp.x, y2)
    mt_device = nfet(14.4, 1)
    mt = drawing.place(cell, mt_device, mi.bbox().left - 1.0 - mt_device.cell.dbbox().right, y2)
    mci_device = nfet(10, 0.5, 16)
    shared = ring_sides(mi)[1].left - ring_sides(mci_device)[0].left + mci_device.cell.dbbox().left
    cascodes = abut(drawing, cell, [mci_device, nfet(10, 0.5, 10), nfet(10, 0.5, 10)], shared, y2)
    mci, mc1, mc2 = cascodes

    # PFET ROWS
    # MP1 and MP2 alternate in a checkerboard of ten-finger units
    unit = pfet(10, 2, 10)
    ss = pfet(10, 2, 8)
    mp3 = pfet(10, 2, 4)
    y_rows = [80.385, 67.555, 54.725, 41.895]
    tails = [[ss], [ss], [mp3], []]
    for tail in tails[:CASCODE_UNITS]:
        tail.append(unit)
    prows = [abut(drawing, cell, [unit] * 4 + tail, 0.5, y) for y, tail in zip(y_rows, tails)]
    pcas = [prow[5] for prow in prows[:CASCODE_UNITS]]
    mp1 = [prow[k] for r, prow in enumerate(prows) for k in range(4) if (k + r) % 2 == 0]
    mp2 = [prow[k] for r, prow in enumerate(prows) for k in range(4) if (k + r) % 2 == 1]

    # BIAS RESISTOR
    # RB is the middle unit, the two outer units are shorted dummies
    rb = drawing.device("res2p85", l=8, nx=3)
    rb = drawing.place(cell, rb, mirror[-1].bbox().right + 1.0 - rb.cell.dbbox().left, y1)

    # NWELL
    # A single well covers every pfet, because separate VDD wells would need 1.27 um between them.
    # xpcas reaches past the rows below it, so the well steps down around the VCAS column.
    wells = [device.bbox() for devices in prows for device in devices if device not in pcas]
    drawing.rect(cell, "nwell", box(min(b.left for b in wells), min(b.bottom for b in wells),
                                    max(b.right for b in wells), max(b.top for b in wells)))
    cascode_wells = [device.bbox() for device in pcas]
    drawing.rect(cell, "nwell", box(min(b.left for b in cascode_wells), min(b.bottom for b in cascode_wells),
                                    max(b.right for b in cascode_wells), max(b.top for b in cascode_wells)))
    column_left = max(b.right for b in wells) + 0.95

    # RISER COLUMNS
    x_d1, x_vn, x_d2, x_vp = 58.0, 59.5, 67.0, 69.8
    x_vss = [35.0, 40.0, 47.0]
    x_vdd = [3.5, 27.5, 51.5, 75.5, 93.5]
    x_vc, x_iref, x_mp3 = 45.0, 51.0, 101.0
    x_s, x_en = 112.0, 115.6
    x_hat = 93.4

    # MIRROR ROW WIRING
    # The column is 1 um wider than xccas, so that its plates clear the ENB riser at the column's left
    # edge by the capm.2b and capm.11 spacings.
    column_width = max(drawing.device("res0p69", l=DROP_L).cell.dbbox().height(),
                       drawing.device("mim", w=DECOUPLING_SIDE, l=DECOUPLING_SIDE).cell.dbbox().width() + 1.0)
    width = column_left + column_width + 0.6
    vss_rail = box(0, 0, width, 3.0)
    vdd_rail = box(0, 87.0, width, 90.0)
    vn_bar = gate_bar(drawing, cell, mb2 + [mb1], "top", 0.4)
    d2 = track(drawing, cell, "met2", [s for d in mb2 for s in strips(d, 1)], y1 + 4.3, y1 + 5.3)
    tap_strips(drawing, cell, [s for d in mb2 for s in strips(d, 1)], y1 + 4.3, y1 + 5.3)
    sb_head = rb["top"][1][1]
    sb = track(drawing, cell, "met2", [s for d in mb2 for s in strips(d, 0)], y1 + 2.1, y1 + 3.3, right=sb_head.right)
    tap_strips(drawing, cell, [s for d in mb2 for s in strips(d, 0)], y1 + 2.1, y1 + 3.3)
    d1 = track(drawing, cell, "met2", strips(mb1, 1), y1 + 0.1, y1 + 1.1, right=x_d1 + 0.25)
    tap_strips(drawing, cell, strips(mb1, 1), y1 + 0.1, y1 + 1.1)

    # The source track runs down into the rail.
    drawing.rect(cell, "met2", box(0, vss_rail.top - 0.5, ring_sides(rb)[1].right + 0.2, y1 - 2.9))
    vss_strips = strips(mb1, 0) + strips(dummies[0]) + strips(dummies[1])
    tap_strips(drawing, cell, vss_strips, y1 - 5.3, y1 - 2.9)
    tap_rings(drawing, cell, mirror + [rb], y1 - 5.3, y1 - 2.9)
    for device in dummies:
        shapes = strips(device)
        pad = device["gate_bottom"][0][1]
        drawing.rect(cell, "met1", box(shapes[0].left, pad.bottom, shapes[-1].right, shapes[0].bottom))

    # RB HEADS
    # The dummy units are strapped end to end on met1, so that LVS drops them.
    for k, (_, foot) in enumerate(rb["bottom"]):
        head = rb["top"][k][1]
        if k != 1:
            drawing.rect(cell, "met1", box(foot.center().x - 0.5, foot.bottom, foot.center().x + 0.5, head.top))
        drawing.via(cell, "met1", "met2", box(foot.left, foot.bottom, foot.right, foot.top))
    drawing.via(cell, "met1", "met2", sb_head)
    drawing.rect(cell, "met2", box(sb_head.left, sb.bottom, sb_head.right, sb_head.top))

    # CASCODE ROW WIRING
    top_bar = gate_bar(drawing, cell, cascodes, "top", 0.4)
    mi_bar = gate_bar(drawing, cell, [mi], "top", 0.4)
    mt_pad = mt["gate_top"][0][1]
    mt_pad = box(mt_pad.left, mt_pad.bottom, mt_pad.right, mt_pad.bottom + 0.4)
    drawing.via(cell, "met1", "met2", mt_pad)
    drawing.via(cell, "met1", "met2", mi_bar)
    hat = box(mt_pad.left, mi_bar.bottom, x_hat, mi_bar.top)
    drawing.rect(cell, "met2", hat)
    drawing.rect(cell, "met2", box(mt_pad.left, hat.bottom, mt_pad.right, mt_pad.top))

    level_a = (y2 + 3.3, y2 + 4.3)
    level_c = (y2 + 0.5, y2 + 1.5)
    level_d = (y2 - 4.3, y2 - 2.8)
    for device in cascodes:
        track(drawing, cell, "met2", strips(device, 1), *level_a)
        tap_strips(drawing, cell, strips(device, 1), *level_a)
        tap_strips(drawing, cell, strips(device, 0), *level_c)
    track(drawing, cell, "met2", strips(mi, 1) + strips(mci, 0), *level_c)
    track(drawing, cell, "met2", strips(mc1, 0), *level_c)
    track(drawing, cell, "met2", strips(mc2, 0), *level_c)
    tap_strips(drawing, cell, strips(mi, 1), *level_c)
    track(drawing, cell, "met2", strips(mt, 0) + strips(mi, 0), *level_d,
                    left=ring_sides(mt)[0].left - 0.2, right=width - 0.3)
    tap_strips(drawing, cell, strips(mt, 0) + strips(mi, 0), *level_d)
    tap_rings(drawing, cell, [mt, mi] + cascodes, *level_d)
    for x in x_vss:
        riser(drawing, cell, x, [(y1 - 4.3, y1 - 3.3), level_d])

    # IREF AND ITAIL
    # Both run on met4 to the left edge, where the replica block sits, to pass over the met3 risers.
    drain = strips(mt, 1)[0]
    tap_strips(drawing, cell, [drain], y2 - 1.5, y2 - 0.5)
    itail = box(drain.center().x - 0.4, y2 - 1.5, drain.center().x + 0.4, y2 - 0.5)
    drawing.via(cell, "met2", "met4", itail)
    drawing.via(cell, "met2", "met4", box(x_iref - 0.4, level_a[0], x_iref + 0.4, level_a[1]))
    for name, y_low, y_high, x_end in [("ITAIL", itail.bottom, itail.top, itail.right),
                                       ("IREF", level_a[0], level_a[1], x_iref + 0.4)]:
        drawing.rect(cell, "met4", box(0, y_low, x_end, y_high))
        port = box(0, y_low, 1.2, y_high)
        drawing.via(cell, "met3", "met4", port)
        pins[name] = ("met3", port)
        drawing.pin(cell, "met3", name, port)

    # CASCODE GATE PAD
    vc_pad = box(x_vc - 0.4, y2 + 4.65, x_vc + 0.4, top_bar.top)
    drawing.via(cell, "met1", "met2", box(vc_pad.left, top_bar.bottom, vc_pad.right, top_bar.top))
    drawing.via(cell, "met2", "met4", vc_pad)

    # MIRROR TO CASCODE RISERS
    riser(drawing, cell, x_d1, [(d1.bottom, d1.top), level_c])
    riser(drawing, cell, x_d2, [(d2.bottom, d2.top), level_c])

    # PFET ROW WIRING
    vn_tracks, vp_tracks, vdd_tracks, tail_tracks, cascode_tracks = [], [], [], [], []
    for prow, y in zip(prows, y_rows):
        array = prow[:4]
        bar = gate_bar(drawing, cell, prow, "bottom", 0.43)
        ones = [device for device in array if device in mp1]
        twos = [device for device in array if device in mp2]
        vp = track(drawing, cell, "met2", [s for d in array for s in strips(d, 1)], y - 4.6, y - 3.6)
        tap_strips(drawing, cell, [s for d in twos for s in strips(d, 1)], y - 4.6, y - 3.6)
        vn = track(drawing, cell, "met2", [s for d in array for s in strips(d, 1)], y - 2.4, y - 1.4)
        tap_strips(drawing, cell, [s for d in ones for s in strips(d, 1)], y - 2.4, y - 1.4)
        for device in array:
            x = device.bbox().center().x
            drawing.via(cell, "met1", "met2", box(x - 0.3, bar.bottom, x + 0.3, bar.top))
            drawing.rect(cell, "met2", box(x - 0.3, bar.bottom, x + 0.3, vp.top))
        vdd = track(drawing, cell, "met2", [s for d in prow for s in strips(d, 0)], y + 1.5, y + 4.5,
                    left=ring_sides(prow[0])[0].left, right=ring_sides(prow[-1])[1].right if len(prow) > 4 else column_left - 0.95)
        tap_strips(drawing, cell, [s for d in prow for s in strips(d, 0)], y + 1.5, y + 4.5)
        tap_rings(drawing, cell, prow, y + 1.5, y + 4.5)
        if len(prow) > 4:
            tail = prow[4]
            tail_tracks.append(track(drawing, cell, "met2", strips(tail, 1), y - 2.4, y - 1.4))
            tap_strips(drawing, cell, strips(tail, 1), y - 2.4, y - 1.4)
        if len(prow) > 5:
            cascode_tracks.append(track(drawing, cell, "met2", strips(prow[5], 1), y - 2.4, y - 1.4))
            tap_strips(drawing, cell, strips(prow[5], 1), y - 2.4, y - 1.4)
        vn_tracks.append(vn)
        vp_tracks.append(vp)
        vdd_tracks.append(vdd)

    # The top row's source track runs into the VDD rail.
    drawing.rect(cell, "met2", box(vdd_tracks[0].left, vdd_tracks[0].bottom, vdd_tracks[0].right, vdd_rail.bottom + 0.5))
    for x in x_vdd[:-1]:
        riser(drawing, cell, x, [(t.bottom, t.top) for t in vdd_tracks])

    # START-UP AND ENABLE
    # Each pfet sits over the nfet that shares its gate or drain, so that the column wires stay on met1.
    logic = draw_logic(drawing, cell, y2, level_d, vdd_tracks[-1], hat, x_vdd[-1], x_vp, x_s, x_en)
    riser(drawing, cell, x_vdd[-1], [logic["vdd"]] + [(t.bottom, t.top) for t in vdd_tracks])

    # SHARED NETS
    riser(drawing, cell, x_vn, [(vn_bar.bottom, vn_bar.top), (hat.bottom, hat.top), level_a]
          + [(t.bottom, t.top) for t in vn_tracks])
    drawing.via(cell, "met1", "met2", box(x_vn - 0.25, vn_bar.bottom, x_vn + 0.25, vn_bar.top))
    riser(drawing, cell, x_vp, [level_a, logic["vp"]] + [(t.bottom, t.top) for t in vp_tracks])
    riser(drawing, cell, x_s, logic["s"] + [(t.bottom, t.top) for t in tail_tracks[:2]])
    riser(drawing, cell, x_en, [logic["en"]])
    drawing.rect(cell, "met3", box(x_en - 0.25, logic["en"][0], x_en + 0.25, vdd_rail.top))
    en = box(x_en - 0.25, vdd_rail.bottom, x_en + 0.25, vdd_rail.top)
    pins["EN"] = ("met3", en)
    drawing.label(cell, "met3", "EN", en.center().x, en.center().y)

    # VC
    # From the cascode gates to MP3, MD and EC on met4, which nothing else uses there
    vc_line = box(vc_pad.left, vc_pad.bottom, x_mp3 + 0.4, vc_pad.top)
    drawing.rect(cell, "met4", vc_line)
    mp3_drain = tail_tracks[2]
    drawing.rect(cell, "met4", box(x_mp3 - 0.4, vc_line.bottom, x_mp3 + 0.4, mp3_drain.top))
    drawing.via(cell, "met2", "met4", box(x_mp3 - 0.4, mp3_drain.bottom, x_mp3 + 0.4, mp3_drain.top))
    for stack in logic["vc"]:
        drawing.rect(cell, "met4", box(stack.left, vc_line.bottom, stack.right, stack.top))

    # CASCODE GATE
    pins["VCAS"] = draw_cascode_bias(drawing, cell, column_left, width, pcas, cascode_tracks, logic["enb"])

    # RAILS
    drawing.pin(cell, "met2", "VSS", vss_rail)
    drawing.pin(cell, "met2", "VDD", vdd_rail)
    pins["VSS"] = ("met2", vss_rail)
    pins["VDD"] = ("met2", vdd_rail)
    return cell, pins


if __name__ == "__main__":
    kit.write_block(draw, sys.argv[1] if len(sys.argv) > 1 else None)
