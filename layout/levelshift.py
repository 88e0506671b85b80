#!/usr/bin/env python3
"""Level shifter layout"""

import kit

# Rows, in um from the bottom edge
NMOS_Y = 1.1
PMOS_Y = 6.9
GATE_REACH = 0.6
GATE_CONTACT = 0.45
# Where a stub from below passes close to a stub of another net from above, the lower stub's
# track must be the lower one, which fixes this order.
TRACKS = {"IN": 4.0, "inb": 4.5, "nreset": 5.0, "nset": 5.5, "OUT": 6.0}
TRACK_HALF = 0.13
STRIP_HALF = 0.08
WELL_MARGIN = 0.62

# Device origins along x
INVERTER_N_X = 3.9
PULLDOWN_X = 5.84
WELL_TAP_X = 0.62
INVERTER_P_X = 1.9
LATCH_X = 6.8
# The output PMOS's drain lies straight above the output NMOS's, and so do their gates.
BUFFER_P_X = 9.21


def span(length, fingers):
    """Width of a PCell's active area."""
    return fingers * (length + 0.38) + 0.3


WIDTH = BUFFER_P_X + span(0.4, 2) + WELL_MARGIN
HEIGHT = 10.09
VSS_TOP = 0.8
VDD_BOTTOM = 9.06
DVDD_STRAP = (8.58, 8.82)
VDD_TAP_Y = 8.85
STUB = 0.6

drawing = kit.Drawing("levelshift")
stubs = []


def mos(pcell, finger_width, length, stripes, gates, x, y, up):
    """One PCell of shared diffusion, its drains and gates taken into the channel; returns the strip centres.

    up is True for the row below the channel."""
    fingers = len(gates)
    params = {"w": f"{finger_width * fingers:g}u", "l": f"{length:g}u", "ng": fingers}
    drawing.device(pcell, params, x, y)
    pitch = length + 0.38
    edge = y + finger_width if up else y
    sign = 1 if up else -1
    for index, net in enumerate(stripes):
        if net in TRACKS:
            stubs.append((x + 0.15 + index * pitch, edge, net))
    for index, net in enumerate(gates):
        left = x + 0.34 + index * pitch
        drawing.rect("GatPoly", left, edge - sign * 0.1, left + length, edge + sign * GATE_REACH)
        drawing.via("GatPoly", "Metal1", left + length / 2, edge + sign * GATE_CONTACT)
        stubs.append((left + length / 2, edge + sign * GATE_CONTACT, net))
    return [x + 0.15 + index * pitch for index, net in enumerate(stripes)]


def via1(x, y):
    """A Via1 with its Metal1 pad drawn upright, so that it fits between a strip and a gate stub."""
    drawing.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    drawing.rect("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def supply(xs, y_from, y_to):
    for x in xs:
        drawing.rect("Metal1", x - STRIP_HALF, y_from, x + STRIP_HALF, y_to)


# place the NMOS row, sources down to VSS
strips = mos("nmosHV", 1.0, 0.45, ["inb", "VSS"], ["IN"], INVERTER_N_X, NMOS_Y + 1.0, True)
supply(strips[1:], VSS_TOP - 0.1, NMOS_Y + 1.5)
strips = mos("nmosHV", 2.0, 0.45, ["VSS", "nset", "VSS", "nreset", "VSS", "OUT", "VSS"],
             ["IN", "IN", "inb", "inb", "nset", "nset"], PULLDOWN_X, NMOS_Y, True)
supply(strips[0::2], VSS_TOP - 0.1, NMOS_Y + 0.5)

# place the PMOS row, sources up to DVDD and VDD
strips = mos("pmosHV", 1.5, 0.4, ["DVDD", "inb", "DVDD"], ["IN", "IN"], INVERTER_P_X, PMOS_Y, False)
supply(strips[0::2], PMOS_Y + 1.0, DVDD_STRAP[1])
strips = mos("pmosHV", 0.5, 0.5, ["nset", "VDD", "nreset"], ["nreset", "nset"], LATCH_X, PMOS_Y, False)
supply(strips[1:2], PMOS_Y + 0.2, VDD_TAP_Y + 0.5)
strips = mos("pmosHV", 1.0, 0.4, ["VDD", "OUT", "VDD"], ["nset", "nset"], BUFFER_P_X, PMOS_Y, False)
supply(strips[0::2], PMOS_Y + 0.5, VDD_TAP_Y + 0.5)

# wire the channel: one via per net where stubs of that net meet
for net, y in TRACKS.items():
    vias = []
    for x, y_from, _ in sorted(stub for stub in stubs if stub[2] == net):
        drawing.rect("Metal1", x - STRIP_HALF, min(y_from, y), x + STRIP_HALF, max(y_from, y))
        near = [other for other in vias if abs(other - x) < 0.45]
        if near:
            drawing.rect("Metal1", min(near[0], x) - STRIP_HALF, y - 0.145, max(near[0], x) + STRIP_HALF, y + 0.145)
        else:
            via1(x, y)
            vias.append(x)
    left = 0.0 if net == "IN" else min(vias) - 0.15
    right = WIDTH if net == "OUT" else max(vias) + 0.15
    drawing.rect("Metal2", left, y - TRACK_HALF, right, y + TRACK_HALF)

# take IN to the left edge and OUT to the right edge
in_y, out_y = TRACKS["IN"], TRACKS["OUT"]
drawing.rect("Metal2", 0.0, in_y - STUB / 2, STUB, in_y + STUB / 2)
drawing.rect("Metal2", WIDTH - STUB, out_y - STUB / 2, WIDTH, out_y + STUB / 2)

# tie the substrate under the VSS rail
drawing.device("ptap1", {"w": f"{WIDTH - 0.6:.2f}u", "l": "0.4u"}, 0.3, 0.27)
drawing.rect("Metal1", 0.0, 0.0, WIDTH, VSS_TOP)

# tie the DVDD well beside its PMOS and bring DVDD to the left edge
# The tap sits inside the thick oxide, where its well enclosure is 0.62 um (NW.e1).
drawing.device("ntap1", {"w": "1u", "l": "1.5u"}, WELL_TAP_X, PMOS_Y)
tap_x = WELL_TAP_X + 0.5
drawing.rect("Metal1", tap_x - 0.39, PMOS_Y + 1.0, tap_x + 0.39, DVDD_STRAP[1])
drawing.rect("Metal1", tap_x - 0.39, DVDD_STRAP[0], INVERTER_P_X + span(0.4, 2) - 0.07, DVDD_STRAP[1])
dvdd_y = PMOS_Y + 0.75
via1(tap_x, dvdd_y)
drawing.rect("Metal2", 0.0, dvdd_y - STUB / 2, STUB, dvdd_y + STUB / 2)
drawing.rect("Metal2", STUB, dvdd_y - TRACK_HALF, tap_x + 0.15, dvdd_y + TRACK_HALF)

# tie the VDD well under the VDD rail
# This tap stays outside the thick oxide, where its well enclosure is 0.24 um (NW.e). It starts
# 0.72 um into the well, because its buried layer must keep 2.2 um from the DVDD well (NBL.d).
vdd_well_x = INVERTER_P_X + span(0.4, 2) + WELL_MARGIN + 1.8
drawing.device("ntap1", {"w": f"{WIDTH - vdd_well_x - 1.14:.2f}u", "l": "1u"}, vdd_well_x + 0.72, VDD_TAP_Y)
drawing.rect("Metal1", 0.0, VDD_BOTTOM, WIDTH, HEIGHT)

# draw the wells, implant and thick oxide
# The wells are 1.8 um apart (NW.b1), since DVDD and VDD are different nets.
drawing.rect("NWell", 0.0, PMOS_Y - WELL_MARGIN, vdd_well_x - 1.8, PMOS_Y + 1.5 + WELL_MARGIN)
drawing.rect("NWell", vdd_well_x, PMOS_Y - WELL_MARGIN, WIDTH, HEIGHT)
drawing.rect("pSD", LATCH_X - 0.18, PMOS_Y - 0.4, BUFFER_P_X + span(0.4, 2) + 0.18, PMOS_Y + 1.4)
drawing.rect("ThickGateOx", 0.0, 0.0, WIDTH, PMOS_Y + 1.0 + WELL_MARGIN)
drawing.rect("ThickGateOx", 0.0, 0.0, vdd_well_x - 1.8, PMOS_Y + 1.5 + WELL_MARGIN)

# label the ports
drawing.label("Metal2", "IN", STUB / 2, in_y)
drawing.label("Metal2", "DVDD", STUB / 2, dvdd_y)
drawing.label("Metal2", "OUT", WIDTH - STUB / 2, out_y)
drawing.label("Metal1", "VSS", 0.5, VSS_TOP / 2)
drawing.label("Metal1", "VDD", 0.5, (VDD_BOTTOM + HEIGHT) / 2)

drawing.write("build/gds/levelshift.gds")
