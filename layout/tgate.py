#!/usr/bin/env python3
"""Transmission gate layout"""

import kit
from kit import GATE_OFFSET, POLY_OVERHANG, STRIP_CENTRE, STRIP_PITCH

NMOS_L = 0.45
PMOS_L = 0.4
FINGER_W = 2.0
# Device origins along x, shared by both rows: A-side dummy, main device, B-side dummy
COLUMNS = [0.0, 1.43, 3.69]
NMOS_Y = 0.0
PMOS_Y = 3.9
# Gate lines between the rows, from the NMOS up: ENB of the NMOS dummies, EN, ENB of the PMOS main device
GATE_LINES = {"ENB_N": 2.45, "EN": 3.0, "ENB_P": 3.55}
LINE_HALF = 0.13
CONTACT_HALF = 0.08
POLY_OVER_CONTACT = 0.07
LEFT, RIGHT = -0.9, 5.5

drawing = kit.Drawing("tgate")


def gate_to_line(x, length, poly_end, line):
    """Run one gate finger in poly to a gate line and contact it there."""
    y = GATE_LINES[line]
    if poly_end < y:
        drawing.rect("GatPoly", x, poly_end, x + length, y + CONTACT_HALF + POLY_OVER_CONTACT)
    else:
        drawing.rect("GatPoly", x, y - CONTACT_HALF - POLY_OVER_CONTACT, x + length, poly_end)
    centre = x + length / 2
    drawing.rect("Cont", centre - CONTACT_HALF, y - CONTACT_HALF, centre + CONTACT_HALF, y + CONTACT_HALF)


def row(pcell, length, y, gates):
    """Place dummy, main device and dummy; return the strip x centres as (A strips, B strips)."""
    pitch = STRIP_PITCH[pcell]
    poly_end = y + FINGER_W + POLY_OVERHANG if pcell == "nmosHV" else y - POLY_OVERHANG
    strips = []
    for column, fingers, line in zip(COLUMNS, [1, 2, 1], gates):
        params = {"w": f"{fingers * FINGER_W:g}u", "l": f"{length:g}u", "ng": fingers}
        drawing.device(pcell, params, column, y)
        strips.append([column + STRIP_CENTRE + index * pitch for index in range(fingers + 1)])
        for index in range(fingers):
            gate_to_line(column + GATE_OFFSET + index * pitch, length, poly_end, line)
    dummy_a, main, dummy_b = strips
    # The main device's middle strip is A, its outer strips are B
    return dummy_a + [main[1]], [main[0], main[2]] + dummy_b


def strap(strips, bus_y, x_from, x_to):
    """Join strips to a Metal2 bus through single vias."""
    for x in strips:
        drawing.via("Metal1", "Metal2", x, bus_y)
    drawing.rect("Metal2", x_from, bus_y - 0.15, x_to, bus_y + 0.15)


# place the transistor rows
nmos_a, nmos_b = row("nmosHV", NMOS_L, NMOS_Y, ["ENB_N", "EN", "ENB_N"])
pmos_a, pmos_b = row("pmosHV", PMOS_L, PMOS_Y, ["EN", "ENB_P", "EN"])

# merge the implants and the thick oxide of the rows
# The ntap1 stays outside the thick oxide, where its well enclosure is 0.24 um instead of 0.62 um (NW.e1).
drawing.rect("pSD", -0.18, PMOS_Y - 0.4, 4.95, PMOS_Y + 2.4)
drawing.rect("ThickGateOx", LEFT, -1.3, RIGHT, PMOS_Y + 2.62)

# draw the gate lines
drawing.rect("Metal1", LEFT, GATE_LINES["EN"] - LINE_HALF, 4.6, GATE_LINES["EN"] + LINE_HALF)
for line in ("ENB_N", "ENB_P"):
    drawing.rect("Metal1", 0.2, GATE_LINES[line] - LINE_HALF, RIGHT, GATE_LINES[line] + LINE_HALF)
drawing.rect("Metal1", RIGHT - 0.3, GATE_LINES["ENB_N"] - LINE_HALF, RIGHT, GATE_LINES["ENB_P"] + LINE_HALF)

# strap A to the left and B to the right
a_x = -0.6
b_x = 5.2
strap(nmos_a, NMOS_Y + 1.5, a_x - 0.15, max(nmos_a) + 0.15)
strap(nmos_b, NMOS_Y + 0.5, min(nmos_b) - 0.15, b_x + 0.15)
strap(pmos_a, PMOS_Y + 0.5, a_x - 0.15, max(pmos_a) + 0.15)
strap(pmos_b, PMOS_Y + 1.5, min(pmos_b) - 0.15, b_x + 0.15)
drawing.rect("Metal2", a_x - 0.15, NMOS_Y + 1.35, a_x + 0.15, PMOS_Y + 0.65)
drawing.rect("Metal2", b_x - 0.15, NMOS_Y + 0.35, b_x + 0.15, PMOS_Y + 1.65)

# tie the substrate and the well
drawing.rect("NWell", -0.62, PMOS_Y - 0.62, 5.39, 8.04)
drawing.device("ptap1", {"w": "4.8u", "l": "0.4u"}, 0.0, -1.0)
drawing.rect("Metal1", LEFT, -0.95, RIGHT, -0.65)
drawing.device("ntap1", {"w": "4.8u", "l": "1u"}, 0.0, 6.8)
drawing.rect("Metal1", LEFT, 6.9, RIGHT, 7.7)

# label the ports
drawing.label("Metal2", "A", a_x, 2.9)
drawing.label("Metal2", "B", b_x, 2.9)
drawing.label("Metal1", "EN", LEFT + 0.2, GATE_LINES["EN"])
drawing.label("Metal1", "ENB", RIGHT - 0.15, GATE_LINES["ENB_N"])
drawing.label("Metal1", "VSS", LEFT + 0.2, -0.8)
drawing.label("Metal1", "VDD", LEFT + 0.2, 7.3)

drawing.write("build/gds/tgate.gds")
