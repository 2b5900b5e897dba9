import sys

import kit
import lna_bias
import lna_core
import lna_gate_bias
import lna_replica
from kit import box

GAP = 6.0   # beside the bias block, for the jogs of IREF and ITAIL


def block(drawing, module):
    cell, pins = module.draw(drawing)
    terminals = {name: [(metal, shape)] for name, (metal, shape) in pins.items()}
    return kit.Device("block", cell, terminals)


def pin_box(device, name):
    return device[name][0][1]


def draw(drawing):
    gate_bias = block(drawing, lna_gate_bias)
    core = block(drawing, lna_core)
    replica = block(drawing, lna_replica)
    bias = block(drawing, lna_bias)
    top = drawing.new_cell("lna")

    # FLOORPLAN
    # RFIN and Cblock on the left, the core in the middle with RFOUT leaving downward, then the replica
    # with MR and MD continuing M1's row, and the bias on the far right, away from the RF path.
    # Blocks stand on one VSS line; the replica sits lower by the offset of the two rows.
    gate_bias = drawing.place(top, gate_bias, 0, 0)
    gb_outline = gate_bias.bbox()
    core = drawing.place(top, core, gb_outline.right + 1.0 - core.cell.dbbox().left, 0)
    core_outline = core.bbox()
    row = pin_box(core, "ROW")
    replica = drawing.place(top, replica, core_outline.right + 1.0 - replica.cell.dbbox().left,
                            row.center().y - pin_box(replica, "ROW").center().y)
    replica_outline = replica.bbox()
    bias = drawing.place(top, bias, replica_outline.right + GAP - bias.cell.dbbox().left, 0)
    bias_outline = bias.bbox()
    blocks = [gate_bias, core, replica, bias]
    low = min(device.bbox().bottom for device in blocks)
    high = max(device.bbox().top for device in blocks)
    right = bias_outline.right

    # GATE
    gate_a = pin_box(gate_bias, "GATE")
    gate_b = pin_box(core, "GATE")
    gate_y = max(gate_a.bottom, gate_b.bottom)
    drawing.rect(top, "met4", box(gate_a.left, gate_y, gate_b.right, min(gate_y + 6.0, gate_a.top, gate_b.top)))

    # SUPPLIES
    # The VSS rails of the blocks overlap in height and are joined across the gaps. The VDD rails of
    # core and replica meet across the gap between them, over a riser at the end of the lower one,
    # and then the taller bias block's through the gap beside it.
    rails = [pin_box(device, "VSS") for device in blocks]
    vss = box(0, max(rail.bottom for rail in rails), right, min(rail.top for rail in rails))
    drawing.pin(top, "met2", "VSS", vss)
    core_vdd = pin_box(core, "VDD")
    replica_vdd = pin_box(replica, "VDD")
    bias_vdd = pin_box(bias, "VDD")
    core_low = core_vdd.top < replica_vdd.bottom
    replica_low = replica_vdd.top < core_vdd.bottom
    if core_low or replica_low:
        upper, lower = (replica_vdd, core_vdd) if core_low else (core_vdd, replica_vdd)
        x = core_vdd.right - 1.0 if core_low else replica_vdd.left
        drawing.rect(top, "met2", box(x, lower.bottom, x + 1.0, upper.top))
        span = (upper.bottom, upper.top)
    else:
        span = (max(core_vdd.bottom, replica_vdd.bottom), min(core_vdd.top, replica_vdd.top))
    drawing.rect(top, "met2", box(core_vdd.right - 1.0, span[0], replica_vdd.left + 1.0, span[1]))
    drawing.rect(top, "met2", box(replica_vdd.right - 1.0, replica_vdd.bottom, bias_vdd.left + 1.0, bias_vdd.top))
    drawing.pin(top, "met2", "VDD", bias_vdd)

    # IREF AND ITAIL
    # The two pins come in opposite orders on the two sides, so ITAIL climbs to met4 at once and
    # crosses IREF there. The bias block's pins carry met4 already.
    itail_start = pin_box(replica, "ITAIL")
    itail_end = pin_box(bias, "ITAIL")
    x = replica_outline.right + 1.0
    y = itail_start.center().y
    drawing.wire(top, "met3", [(itail_start.right, y), (x, y)], 0.5)
    drawing.via_at(top, "met3", "met4", x, y, 0.8, 0.8)
    drawing.wire(top, "met4", [(x, y), (x, itail_end.center().y), (itail_end.center().x, itail_end.center().y)], 0.8)
    drawing.label(top, "met3", "ITAIL", itail_start.right, y)

    iref_start = pin_box(replica, "IREF")
    iref_end = pin_box(bias, "IREF")
    x = replica_outline.right + 3.5
    drawing.wire(top, "met3", [(iref_start.right, iref_start.center().y), (x, iref_start.center().y),
                               (x, iref_end.center().y), (iref_end.left, iref_end.center().y)], 0.5)
    drawing.label(top, "met3", "IREF", x, iref_start.center().y)

    # VCAS
    # From the core's right edge straight into the replica, whose MRC stands at the height of MC, then
    # on met4 over the replica, down to the rail before the gap and along it into the bias block. The
    # wire stays below ITAIL's met4 in the gap and far from RFOUT and GATE.
    start = pin_box(core, "VCAS")
    end = pin_box(bias, "VCAS")
    x = replica_outline.right - 1.5
    drawing.wire(top, "met4", [(start.left, start.center().y), (x, start.center().y), (x, end.center().y),
                               (end.right, end.center().y)], 0.8)

    # VBIAS, RGATE AND EN
    # Each climbs on met3 from its top-edge pin to a met4 run above the core and replica.
    vbias = pin_box(gate_bias, "VBIAS")
    channel = vbias.top - 3.0
    points = []
    for device, name in ((replica, "VBIAS"), (replica, "RGATE"), (gate_bias, "VBIAS")):
        shape = pin_box(device, name)
        x = shape.center().x
        drawing.rect(top, "met3", box(x - 0.3, shape.bottom, x + 0.3, channel + 0.5))
        drawing.via_at(top, "met3", "met4", x, channel, 0.8, 0.8)
        points.append(x)
    drawing.rect(top, "met4", box(min(points) - 0.4, channel - 0.4, max(points) + 0.4, channel + 0.4))
    drawing.label(top, "met4", "VBIAS", points[0], channel)

    # The EN run is long against its six small gates, so each riser stops on a met4 pad below the run
    # and reaches it through a met5 jumper. The run then meets the gates only when met5 is etched.
    # Via3 sits beside via4 on the pad, because Magic counts a stacked pair as more via area than
    # three gates of EN may carry.
    channel = channel - 6.0
    pad_y = channel - 2.6
    points = []
    for device in (replica, bias):
        shape = pin_box(device, "EN")
        x = shape.center().x
        drawing.rect(top, "met3", box(x - 0.3, shape.bottom, x + 0.3, pad_y - 1.0))
        drawing.via_at(top, "met3", "met4", x, pad_y - 1.4, 0.8, 0.8)
        drawing.rect(top, "met4", box(x - 0.72, pad_y - 1.8, x + 0.72, pad_y))
        drawing.via_at(top, "met4", "met5", x, pad_y, 1.44, 1.44)
        drawing.via_at(top, "met4", "met5", x, channel, 1.44, 1.44)
        drawing.rect(top, "met5", box(x - 0.8, pad_y - 0.8, x + 0.8, channel + 0.8))
        points.append(x)
    drawing.rect(top, "met4", box(min(points) - 0.72, channel - 0.4, right, channel + 0.4))
    drawing.pin(top, "met4", "EN", box(right - 2.0, channel - 0.4, right, channel + 0.4))

    # BAND
    # Up from the core's top edge to the top of the cell, on met3 under the met4 VBIAS run.
    band = pin_box(core, "BAND")
    drawing.via(top, "met3", "met4", box(band.left, band.top - 0.6, band.right, band.top))
    drawing.rect(top, "met3", box(band.left, band.top - 0.6, band.right, high))
    drawing.pin(top, "met3", "BAND", box(band.left, high - 2.0, band.right, high))

    # PINS
    drawing.pin(top, "met4", "RFIN", pin_box(gate_bias, "RFIN"))
    rfout = pin_box(core, "RFOUT")
    drawing.pin(top, "met4", "RFOUT", box(rfout.left, low, rfout.right, rfout.top))
    return top


if __name__ == "__main__":
    drawing = kit.Drawing()
    top = draw(drawing)
    folder = kit.BUILD if len(sys.argv) < 2 else sys.argv[1]
    for name, cell in drawing.cells.items():
        drawing.write(cell, f"{folder}/{name}.gds")
