#!/usr/bin/env python3
"""Track-and-hold layout"""

import kit
from kit import GATE_OFFSET, POLY_OVERHANG, STRIP_CENTRE, STRIP_PITCH

NMOS_L = 0.45
PMOS_L = 0.4
STRIP_HALF = 0.08
GRID = 0.005
# A gate contact's Metal1 is widened to this on the side away from its device's nearest strip (M1.d)
PAD_WIDTH = 0.32
PAD_HALF_HEIGHT = 0.15

# Cell outline, rails and ties
WIDTH = 14.6
HEIGHT = 13.84
RAIL = 0.8
TIE_X = 0.3
PTAP_Y = 0.3
NTAP_Y = 12.6
THICK_OXIDE_TOP = 12.3

# NMOS actives end at NMOS_TOP and PMOS actives start at PMOS_Y, so that every gate reaches the channel
NMOS_TOP = 3.0
PMOS_Y = 7.5
# PMOS origins sit this far right of the NMOS below, which centres both gates on one line
PMOS_SHIFT = 0.025

# Metal2 lines in the channel, from the NMOS up
LINES = {"enb_n": 3.6, "en": 4.15, "enb": 4.7, "P2": 5.25, "P2B": 5.8, "TRKL": 6.35, "trklb": 6.9}

# Switch columns: NMOS origins of the A-side dummy, the switch and the B-side dummy
SWITCH_X = [1.3, 2.9, 4.5]
# OUT and VOUT bars below the NMOS and above the PMOS, and their vertical joins
BAR_N = (1.05, 1.31)
BAR_P = (11.7, 11.96)
OUT_X = 0.6
VOUT_X = 6.1
JOIN_HALF = 0.15
# Gate columns: NAND, NOR and the TRKL inverter
NAND_X = 6.9
NOR_X = 9.5
INVERTER_X = 12.1

# Pins on the right edge, 1.2 um apart, and the x of the jogs that fan the lines out to them
PINS_RIGHT = {"P2": 4.6, "P2B": 5.8, "TRKL": 7.0, "VOUT": 8.2}
PIN_OUT_Y = 5.8
PIN_LENGTH = 0.8
PIN_HALF = 0.3
FAN_X = 13.3
LINE_HALF = 0.1

drawing = kit.Drawing("trackhold")


def on_grid(value):
    return round(value / GRID) * GRID


def rotated_via(bottom, x, y):
    """A single via stack from bottom to Metal2, turned so that its long side runs up and down."""
    x, y = on_grid(x), on_grid(y)
    params = {"b_layer": bottom, "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 1}
    cell = drawing.layout.create_cell("via_stack", "SG13_dev", params)
    centre = cell.dbbox().center()
    transform = kit.pya.DCplxTrans(1, 90, False, x, y) * kit.pya.DCplxTrans(1, 0, False, -centre.x, -centre.y)
    drawing.top.insert(kit.pya.DCellInstArray(cell.cell_index(), transform))


def device(pcell, width, x, y):
    """Place a transistor; return its two strip x centres and its gate's x span."""
    length = NMOS_L if pcell == "nmosHV" else PMOS_L
    drawing.device(pcell, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": 1}, x, y)
    strips = [x + STRIP_CENTRE, x + STRIP_CENTRE + STRIP_PITCH[pcell]]
    return strips, [(x + GATE_OFFSET, x + GATE_OFFSET + length)]


def nmos(width, x, fingers=1):
    """NMOS with its active ending at NMOS_TOP; two fingers are two PCells sharing their middle strip."""
    strips, gates = device("nmosHV", width, x, NMOS_TOP - width)
    if fingers == 2:
        more, second = device("nmosHV", width, x + STRIP_PITCH["nmosHV"], NMOS_TOP - width)
        strips, gates = strips + more[1:], gates + second
    return strips, gates


def pmos(width, x, fingers=1):
    strips, gates = device("pmosHV", width, x, PMOS_Y)
    if fingers == 2:
        more, second = device("pmosHV", width, x + STRIP_PITCH["pmosHV"], PMOS_Y)
        strips, gates = strips + more[1:], gates + second
    return strips, gates


def strip(x, y1, y2):
    drawing.rect("Metal1", x - STRIP_HALF, y1, x + STRIP_HALF, y2)


def contact(centre, y, side=1):
    """Contact a gate's poly up to Metal2, with the Metal1 widened towards side."""
    centre = on_grid(centre)
    rotated_via("GatPoly", centre, y)
    inner = centre - side * 0.105
    drawing.rect("Metal1", inner, y - PAD_HALF_HEIGHT, inner + side * PAD_WIDTH, y + PAD_HALF_HEIGHT)
    return centre


def gate_pad(span, line, start):
    """Run a gate's poly from start to a channel line and contact it there."""
    y = LINES[line]
    reach = 0.15 if start < y else -0.15
    drawing.rect("GatPoly", span[0], start, span[1], y + reach)
    return contact((span[0] + span[1]) / 2, y)


def line(name, x1, x2):
    y = LINES[name]
    drawing.rect("Metal2", min(x1, x2) - LINE_HALF, y - LINE_HALF, max(x1, x2) + LINE_HALF, y + LINE_HALF)


def channel_via(x, name):
    rotated_via("Metal1", x, LINES[name])


NMOS_POLY_TOP = NMOS_TOP + POLY_OVERHANG
PMOS_POLY_BOTTOM = PMOS_Y - POLY_OVERHANG

# place the switch and its dummies, NMOS below and PMOS above
dummy_n_a, gate_dna = nmos(0.6, SWITCH_X[0])
switch_n, gate_mn = nmos(1.2, SWITCH_X[1])
dummy_n_b, gate_dnb = nmos(0.6, SWITCH_X[2])
dummy_p_a, gate_dpa = pmos(2, SWITCH_X[0] + PMOS_SHIFT)
switch_p, gate_mp = pmos(4, SWITCH_X[1] + PMOS_SHIFT)
dummy_p_b, gate_dpb = pmos(2, SWITCH_X[2] + PMOS_SHIFT)

# take each switch gate to its line: ENB of the NMOS dummies lowest, EN, then ENB of the PMOS switch
pad_x = {
    "dna": gate_pad(gate_dna[0], "enb_n", NMOS_POLY_TOP),
    "mn": gate_pad(gate_mn[0], "en", NMOS_POLY_TOP),
    "dnb": gate_pad(gate_dnb[0], "enb_n", NMOS_POLY_TOP),
    "dpa": gate_pad(gate_dpa[0], "en", PMOS_POLY_BOTTOM),
    "mp": gate_pad(gate_mp[0], "enb", PMOS_POLY_BOTTOM),
    "dpb": gate_pad(gate_dpb[0], "en", PMOS_POLY_BOTTOM),
}

# join OUT and VOUT strips with bars outside the rows
out_n = dummy_n_a + switch_n[:1]
vout_n = switch_n[1:] + dummy_n_b
out_p = dummy_p_a + switch_p[:1]
vout_p = switch_p[1:] + dummy_p_b
for x in out_n + vout_n:
    strip(x, BAR_N[0], NMOS_TOP - 0.3)
for x in out_p + vout_p:
    strip(x, PMOS_Y + 1.0, BAR_P[1])
drawing.rect("Metal1", OUT_X - JOIN_HALF, BAR_N[0], max(out_n) + STRIP_HALF, BAR_N[1])
drawing.rect("Metal1", min(vout_n) - STRIP_HALF, BAR_N[0], VOUT_X + JOIN_HALF, BAR_N[1])
drawing.rect("Metal1", OUT_X - JOIN_HALF, BAR_P[0], max(out_p) + STRIP_HALF, BAR_P[1])
drawing.rect("Metal1", min(vout_p) - STRIP_HALF, BAR_P[0], VOUT_X + JOIN_HALF, BAR_P[1])
drawing.rect("Metal1", OUT_X - JOIN_HALF, BAR_N[0], OUT_X + JOIN_HALF, BAR_P[1])
drawing.rect("Metal1", VOUT_X - JOIN_HALF, BAR_N[0], VOUT_X + JOIN_HALF, BAR_P[1])

# place the NAND (ENB), the NOR (EN) and the TRKL inverter
# Each stack or pair shares its middle strip, and its NMOS and PMOS take the same gate net in each
# finger, so one poly bridge crosses the channel for each finger.
nand_n, nand_n_gates = nmos(1.5, NAND_X, fingers=2)    # ENB | P2 | enx | TRKL | VSS
nand_p, nand_p_gates = pmos(1.5, NAND_X + PMOS_SHIFT, fingers=2)    # ENB | P2 | VDD | TRKL | ENB
nor_n, nor_n_gates = nmos(1, NOR_X, fingers=2)    # EN | P2B | VSS | trklb | EN
nor_p, nor_p_gates = pmos(3, NOR_X + PMOS_SHIFT, fingers=2)    # EN | P2B | enp | trklb | VDD
inverter_n, inverter_n_gates = nmos(0.5, INVERTER_X)    # trklb | TRKL | VSS
inverter_p, inverter_p_gates = pmos(1, INVERTER_X + PMOS_SHIFT)    # trklb | TRKL | VDD


def bridge(lower, upper, name, side=1):
    """Join an NMOS and a PMOS gate across the channel and contact the poly at a line."""
    span = (max(lower[0], upper[0]), min(lower[1], upper[1]))
    drawing.rect("GatPoly", span[0], NMOS_POLY_TOP - 0.1, span[1], PMOS_POLY_BOTTOM + 0.1)
    return contact((span[0] + span[1]) / 2, LINES[name], side)


pad_x["nand_p2"] = bridge(nand_n_gates[0], nand_p_gates[0], "P2")
pad_x["nand_trkl"] = bridge(nand_n_gates[1], nand_p_gates[1], "TRKL", side=-1)
pad_x["nor_p2b"] = bridge(nor_n_gates[0], nor_p_gates[0], "P2B")
pad_x["nor_trklb"] = bridge(nor_n_gates[1], nor_p_gates[1], "trklb", side=-1)
pad_x["inverter"] = bridge(inverter_n_gates[0], inverter_p_gates[0], "TRKL")

# tie sources to the rails
for x in (nand_n[2], nor_n[1], inverter_n[1]):
    strip(x, RAIL / 2, NMOS_TOP - 0.3)
for x in (nand_p[1], nor_p[2], inverter_p[1]):
    strip(x, PMOS_Y + 0.3, HEIGHT - RAIL / 2)


def crossing(lower, upper):
    """One Metal1 run across the channel from an NMOS strip to the PMOS strip above it; returns its centre."""
    drawing.rect("Metal1", min(lower, upper) - STRIP_HALF, NMOS_TOP - 0.3, max(lower, upper) + STRIP_HALF, PMOS_Y + 0.3)
    return on_grid((lower + upper) / 2)


# take the gate outputs across the channel to their lines
enb_x = crossing(nand_n[0], nand_p[0])
channel_via(enb_x, "enb_n")
channel_via(enb_x, "enb")
strip(nand_p[2], LINES["enb"], PMOS_Y + 0.3)
channel_via(nand_p[2], "enb")
en_x = crossing(nor_n[0], nor_p[0])
channel_via(en_x, "en")
strip(nor_n[2], NMOS_TOP - 0.3, LINES["en"])
channel_via(nor_n[2], "en")
trklb_x = crossing(inverter_n[0], inverter_p[0])
channel_via(trklb_x, "trklb")

# draw the channel lines
line("enb_n", pad_x["dna"], enb_x)
line("en", pad_x["dpa"], nor_n[2])
line("enb", pad_x["mp"], nand_p[2])
line("trklb", pad_x["nor_trklb"], trklb_x)
line("P2", pad_x["nand_p2"], FAN_X)
line("P2B", pad_x["nor_p2b"], WIDTH - PIN_LENGTH)
line("TRKL", pad_x["nand_trkl"], FAN_X)

# fan P2 and TRKL out to pins 1.2 um apart, and run VOUT over the PMOS row
for name, y in (("P2", LINES["P2"]), ("TRKL", LINES["TRKL"])):
    pin_y = PINS_RIGHT[name]
    drawing.rect("Metal2", FAN_X - LINE_HALF, min(y, pin_y) - LINE_HALF, FAN_X + LINE_HALF, max(y, pin_y) + LINE_HALF)
    drawing.rect("Metal2", FAN_X - LINE_HALF, pin_y - LINE_HALF, WIDTH - PIN_LENGTH, pin_y + LINE_HALF)
rotated_via("Metal1", VOUT_X, PINS_RIGHT["VOUT"])
drawing.rect("Metal2", VOUT_X - LINE_HALF, PINS_RIGHT["VOUT"] - LINE_HALF, WIDTH - PIN_LENGTH, PINS_RIGHT["VOUT"] + LINE_HALF)
rotated_via("Metal1", OUT_X, PIN_OUT_Y)

# merge the PMOS implants and cover the devices with thick oxide
drawing.rect("pSD", SWITCH_X[0] + PMOS_SHIFT - 0.18, PMOS_Y - 0.4, SWITCH_X[2] + PMOS_SHIFT + 1.26, PMOS_Y + 4.4)
drawing.rect("pSD", NAND_X + PMOS_SHIFT - 0.18, PMOS_Y - 0.4, INVERTER_X + PMOS_SHIFT + 1.26, PMOS_Y + 3.4)
drawing.rect("ThickGateOx", 0, 0, WIDTH, THICK_OXIDE_TOP)

# tie the substrate and the well under the rails
# The ntap1 stays outside the thick oxide, where its well enclosure is 0.24 um instead of 0.62 um (NW.e1).
drawing.rect("NWell", 0.1, PMOS_Y - 0.62, WIDTH - 0.1, HEIGHT)
drawing.device("ptap1", {"w": f"{WIDTH - 2 * TIE_X:g}u", "l": "0.4u"}, TIE_X, PTAP_Y)
drawing.device("ntap1", {"w": f"{WIDTH - 2 * TIE_X:g}u", "l": "1u"}, TIE_X, NTAP_Y)
drawing.rect("Metal1", 0, 0, WIDTH, RAIL)
drawing.rect("Metal1", 0, HEIGHT - RAIL, WIDTH, HEIGHT)

# draw the pins and label them
drawing.rect("Metal2", 0, PIN_OUT_Y - PIN_HALF, PIN_LENGTH, PIN_OUT_Y + PIN_HALF)
drawing.label("Metal2", "OUT", PIN_LENGTH / 2, PIN_OUT_Y)
for name, y in PINS_RIGHT.items():
    drawing.rect("Metal2", WIDTH - PIN_LENGTH, y - PIN_HALF, WIDTH, y + PIN_HALF)
    drawing.label("Metal2", name, WIDTH - PIN_LENGTH / 2, y)
drawing.label("Metal1", "VSS", 0.4, RAIL / 2)
drawing.label("Metal1", "VDD", 0.4, HEIGHT - RAIL / 2)

drawing.write("build/gds/trackhold.gds")
