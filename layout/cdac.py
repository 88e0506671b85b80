#!/usr/bin/env python3
"""Core placement and wiring"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
OUTPUT = GDS / "cdac.gds"

# Routing: Metal3 runs vertically and Metal4 horizontally, over cells drawn in Metal1 and Metal2
WIRE = 0.3
TRACK_PITCH = 0.8
TRUNK_PITCH = 0.8
SPACE = 0.25
# Pads of 0.145 um2 at least, long along the layer's routing direction
PAD = {"Metal2": (0.25, 0.145), "Metal3": (0.145, 0.25), "Metal4": (0.25, 0.145)}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# Switch pin access points of the tgate cell, from its own origin
SWITCH_PINS = {"A": ("Metal2", -0.6, 2.95), "B": ("Metal2", 5.2, 2.95),
               "EN": ("Metal1", 1.2, 3.0), "ENB": ("Metal1", 3.3, 2.45)}
# The switch cell's EN line reaches its left edge beside its neighbour's ENB, so the cells keep a gap
SWITCH_WIDTH = 6.4
SWITCH_PITCH = 6.8
SWITCH_LEFT, SWITCH_BOTTOM, SWITCH_TOP = -0.9, -1.3, 8.04

# Rows above the array: the lower channel holds the array's nets, the upper channel the controls
ARRAY_ORIGIN = (44.0, 4.2)
# X and plate B run short, at the top of the channel, behind a grounded track
LOWER_TRACKS = ["m0", "c1a", "t0", "t1", "out", "t2", "t3", "shield", "c1b", "x"]
LOWER_FIRST = 70.0
LOWER_PITCH = 1.2
ROW_ORIGINS = [(41.9, 83.4), (49.6, 94.0)]
ROWS = [
    ["XSO", "XST0O", "XSM", "XST0C", "XST1O", "XST1C", "XSC", "XSX", "XSR", "XST2O", "XST2C", "XST3O", "XST3C"],
    ["XSH", "XSL"],
]
# Ratio-trim inverters in row 2, each in a 3.2 um slot; pin access points from the NMOS origin
INVERTER_PITCH = 3.2
INVERTER_IN = (-0.3, 2.4)
INVERTER_OUT = (0.955, 4.2)
INVERTER_RIGHT = 2.3

# Logic band, top edge and supplies
CELL_GAP = 2.6
JOG = 1.0
LOGIC_X = 44.0
RATIO_PIN_X = 112.0
VCM_INP_Y = 63.0
TOP_MARGIN = 3.6
OST_BRIDGE = 3.0
CORE_RIGHT = 132.0
TRUNKS = {"VDD": 127.42, "VSS": 130.72}
TRUNK_WIDTH = 1.64
STRAP = 0.6
ARRAY_SHIELD_Y = 30.0

# Switches of cdac: A, B, EN, ENB
SWITCHES = {
    "XSH": ("c1a", "VREFH", "p1h", "p1hb"), "XSL": ("c1a", "VREFL", "p1l", "p1lb"),
    "XSO": ("c1a", "out", "p2", "p2b"), "XSC": ("c1b", "VCM", "p1e", "p1eb"),
    "XSX": ("c1b", "x", "p2e", "p2eb"), "XSR": ("x", "out", "pr", "prb"), "XSM": ("m0", "VCM", "pr", "prb"),
    "XST0O": ("t0", "out", "RAT0", "rat0b"), "XST0C": ("t0", "VCM", "rat0b", "RAT0"),
    "XST1O": ("t1", "out", "RAT1", "rat1b"), "XST1C": ("t1", "VCM", "rat1b", "RAT1"),
    "XST2O": ("t2", "out", "RAT2", "rat2b"), "XST2C": ("t2", "VCM", "rat2b", "RAT2"),
    "XST3O": ("t3", "out", "rat3b", "RAT3"), "XST3C": ("t3", "VCM", "RAT3", "rat3b"),
}


class Core:
    def __init__(self):
        self.drawing = kit.Drawing("cdac")
        self.layout = self.drawing.layout
        self.cells = {}
        self.verticals = []
        self.horizontals = []
        self.line_tops = {}

    # Cells
    def load(self, name):
        """Read a drawn leaf cell into the core's layout once."""
        if name not in self.cells:
            options = kit.pya.LoadLayoutOptions()
            options.cell_conflict_resolution = kit.pya.LoadLayoutOptions.CellConflictResolution.RenameCell
            before = {cell.cell_index() for cell in self.layout.each_cell()}
            self.layout.read(str(GDS / f"{name}.gds"), options)
            tops = [cell for cell in self.layout.top_cells()
                    if cell.cell_index() not in before and cell.name.startswith(name)]
            if len(tops) != 1:
                raise SystemExit(f"error: {name}.gds holds no single top cell {name}")
            self.cells[name] = tops[0]
        return self.cells[name]

    def place(self, name, x, y, mirror=False):
        """Place a leaf cell; mirror flips it left to right about its own origin."""
        cell = self.load(name)
        transform = kit.pya.DCplxTrans(1, 180, True, x, y) if mirror else kit.pya.DCplxTrans(1, 0, False, x, y)
        self.drawing.top.insert(kit.pya.DCellInstArray(cell.cell_index(), transform))
        return transform

    def labels(self, name, transform):
        """{port: (layer, point)} of a placed leaf cell, from its labels."""
        cell = self.load(name)
        found = {}
        for layer_name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
            index = self.drawing.layer(layer_name)
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    origin = shape.text.trans.disp.to_dtype(self.layout.dbu)
                    point = transform * kit.pya.DPoint(origin.x, origin.y)
                    found[shape.text.string] = (layer_name, point)
                    for line in cell.shapes(index).each_overlapping(kit.pya.DBox(origin, origin)):
                        if not line.is_text():
                            box = line.dbbox().transformed(transform)
                            self.line_tops[(name, shape.text.string)] = box.top
        return found

    # Wires
    @staticmethod
    def clash(entries, position, low, high, layer, width, exempt, margin=0.0):
        """The first wire of entries on layer within reach of one at position from low to high, unless exempt."""
        for entry in entries:
            other, at, other_low, other_high, other_layer = entry
            if other_layer == layer and abs(at - position) < width + SPACE + margin and other_low < high + SPACE \
                    and low < other_high + SPACE and not exempt(other, at):
                return entry
        return None

    def vertical(self, net, x, y1, y2, layer="Metal3", width=WIRE):
        low, high = sorted((y1, y2))
        found = self.clash(self.verticals, x, low, high, layer, width,
                           lambda other, at: other == net or (other == "pad" and abs(at - x) < 0.01))
        if found:
            raise SystemExit(f"error: {net} at x {x:.2f} runs into {found[0]} at x {found[1]:.2f}")
        self.verticals.append((net, x, low, high, layer))
        self.drawing.rect(layer, x - width / 2, low - width / 2, x + width / 2, high + width / 2)

    def horizontal(self, net, y, x1, x2, layer="Metal4", width=WIRE):
        low, high = sorted((x1, x2))
        found = self.clash(self.horizontals, y, low, high, layer, width, lambda other, at: other == net)
        if found:
            raise SystemExit(f"error: {net} at y {y:.2f} runs into {found[0]} at y {found[1]:.2f}")
        self.horizontals.append((net, y, low, high, layer))
        self.drawing.rect(layer, low - width / 2, y - width / 2, high + width / 2, y + width / 2)

    def riser(self, net, x, y1, y2):
        """A Metal3 vertical from y1 to y2 with a via to Metal4 at each end."""
        self.via("Metal3", "Metal4", x, y1)
        self.vertical(net, x, y1, y2)
        self.via("Metal3", "Metal4", x, y2)

    def free_vertical(self, x, y1, y2, step, layer="Metal3", width=WIRE, tries=200, both=False, net=None,
                      reach=None, reserved=()):
        """The nearest x from x, in steps, where a vertical from y1 to y2 meets no other net's vertical, nor one
        of the reserved verticals."""
        low, high = sorted((y1, y2))
        offsets = [step * (index // 2 + 1) * (1 if index % 2 else -1) for index in range(tries)] if both else \
            [step * index for index in range(1, tries)]
        if reach is not None:
            offsets = [offset for offset in offsets if abs(offset) <= reach]
        else:
            offsets = [offset for offset in offsets if abs(offset) >= 0.7]
        entries = self.verticals + list(reserved)
        for candidate in [x] + [x + offset for offset in offsets]:
            if not self.clash(entries, candidate, low, high, layer, width,
                              lambda other, at: other in ("pad", net) and abs(at - x) < 0.01, margin=0.05):
                return candidate
        raise SystemExit(f"error: no free place for a vertical from y {y1:.2f} to {y2:.2f}")

    def via(self, bottom, top, x, y):
        self.drawing.via(bottom, top, x, y)

    def drop(self, top, bottom, x, y, net="pad"):
        """Vias from one metal down to another, one level at a time so that each pad stays small."""
        stack = STACK[STACK.index(bottom):STACK.index(top) + 1]
        for lower, upper in zip(stack, stack[1:]):
            self.drawing.via(lower, upper, x, y)
        # widen the pads of the thin metals passed through to their minimum area
        for layer in stack[1:-1]:
            if layer in PAD:
                half_x, half_y = PAD[layer]
                self.drawing.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)
        if "Metal3" in stack[1:-1]:
            self.verticals.append((net, x, y, y, "Metal3"))

    def label(self, layer, net, x, y):
        self.drawing.label(layer, net, x, y)


def inverter(core, x, y):
    """One ratio-trim inverter with its NMOS origin at (x, y), on the rails of a switch row."""
    drawing = core.drawing
    drawing.device("nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}, x, y)
    drawing.device("pmosHV", {"w": "2u", "l": "0.4u", "ng": 1}, x, y + 3.9)

    # join the gates and contact them on the left
    drawing.rect("GatPoly", x + 0.34, y + 1.1, x + 0.74, y + 3.8)
    drawing.rect("GatPoly", x - 0.6, y + 2.2, x + 0.74, y + 2.6)
    drawing.rect("Cont", x - 0.38, y + 2.32, x - 0.22, y + 2.48)
    drawing.rect("Metal1", x - 0.45, y + 2.25, x - 0.15, y + 2.55)

    # join the drains, and the sources to the rails
    drawing.rect("Metal1", x + 0.85, y + 0.1, x + 1.06, y + 5.8)
    drawing.rect("Metal1", x + 0.07, y - 0.8, x + 0.23, y + 0.5)
    drawing.rect("Metal1", x + 0.07, y + 5.5, x + 0.23, y + 7.3)

    # tie the substrate and the well
    drawing.device("ptap1", {"w": "2u", "l": "0.4u"}, x - 0.6, y - 1.0)
    drawing.device("ntap1", {"w": "2u", "l": "1u"}, x - 0.6, y + 6.8)


def free_x(core, start, y, step=0.4, reach=30.0):
    """The first x from start, going right, where a stack of vias to Metal5 meets no routed wire."""
    x = start
    while x < start + reach:
        blocked = any(abs(x - ox) < 0.75 and low - 0.5 < y < high + 0.5
                      for _, ox, low, high, layer in core.verticals if layer == "Metal3")
        blocked |= any(abs(y - oy) < 0.75 and low - 0.5 < x < high + 0.5
                       for _, oy, low, high, layer in core.horizontals if layer == "Metal4")
        if not blocked:
            return x
        x += step
    raise SystemExit(f"error: no free place for a supply tap at y {y:.2f} from x {start:.2f}")


def power(core, rails, top, ota_pins):
    """Metal5 straps from every rail and from the amplifier's supply lines into TopMetal1 trunks."""
    rect = core.drawing.rect
    lowest = {"VDD": top, "VSS": top}
    joined = {"VDD": [], "VSS": []}
    for net, y, start in rails:
        x = free_x(core, start + 0.6, y)
        core.drop("Metal5", "Metal1", x, y)
        rect("Metal5", x - STRAP / 2, y - STRAP / 2, TRUNKS[net] + TRUNK_WIDTH / 2, y + STRAP / 2)
        if all(abs(y - other) > 2.0 for other in joined[net]):
            core.drop("TopMetal1", "Metal5", TRUNKS[net], y)
            joined[net].append(y)
        lowest[net] = min(lowest[net], y)

    # join the amplifier's supply lines along the top
    for net, y in (("VSS", top - 1.0), ("VDD", top - 2.4)):
        line = ota_pins[net][1]
        core.vertical(net, line.x, line_top(core, "ota", net), y)
        core.drop("Metal5", "Metal3", line.x, y)
        rect("Metal5", line.x - STRAP / 2, y - 0.4, TRUNKS[net] + TRUNK_WIDTH / 2, y + 0.4)
        core.drop("TopMetal1", "Metal5", TRUNKS[net], y)

    # tie the array's Metal5 shield to VSS
    core.drop("TopMetal1", "Metal5", TRUNKS["VSS"], ARRAY_SHIELD_Y)
    lowest["VSS"] = ARRAY_SHIELD_Y
    for net, x in TRUNKS.items():
        rect("TopMetal1", x - TRUNK_WIDTH / 2, lowest[net] - 0.82, x + TRUNK_WIDTH / 2, top)
        core.label("TopMetal1", net, x, top - 0.5)


def line_top(core, name, port):
    """Top end, in the core, of the vertical line that carries a placed cell's port."""
    return core.line_tops[(name, port)]


def switch_pin(origin, pin):
    layer, dx, dy = SWITCH_PINS[pin]
    return layer, origin[0] + dx, origin[1] + dy


def draw():
    core = Core()
    rect = core.drawing.rect

    # Place the amplifier, flipped so that its pin lines face the array
    ota = core.place("ota", 39.01, 0.22, mirror=True)
    ota_pins = core.labels("ota", ota)
    core.place("caparray", *ARRAY_ORIGIN)
    ax, ay = ARRAY_ORIGIN

    # Join X to the amplifier's inverting input in TopMetal2, along the array's X bus
    inn = ota_pins["INN"][1]
    x_bus = ay + 54.4
    rect("TopMetal2", inn.x - 1.0, x_bus - 1.0, ax + 8.455 + 1.0, x_bus + 1.0)
    core.drop("TopMetal2", "Metal3", inn.x, x_bus)

    # Bring OUT from the array's lower bus round to the amplifier's output line
    out_line = ota_pins["OUT"][1]
    out_track = LOWER_FIRST + LOWER_TRACKS.index("out") * LOWER_PITCH
    gap_x = 39.75
    core.horizontal("out", ay - 3.8, ax + 10.2, gap_x, width=0.6)
    core.vertical("out", gap_x, ay - 3.8, out_track, layer="Metal4", width=0.6)
    core.horizontal("out", out_track, out_line.x, gap_x)
    core.via("Metal3", "Metal4", out_line.x, out_track)

    # Raise the array's top-edge nets to their tracks in the lower channel
    track = {net: LOWER_FIRST + index * LOWER_PITCH for index, net in enumerate(LOWER_TRACKS)}
    taps = {}
    # C1A: the replica line on Metal4
    taps["c1a"] = ax - 2.65
    core.vertical("c1a", taps["c1a"], ay + 60.0, track["c1a"], layer="Metal4", width=0.7)
    # C1B: a TopMetal1 riser from the plate B bus, under the X bus, beside its two switches
    taps["c1b"] = ax + 42.0
    rect("TopMetal1", ax + 41.05, ay + 50.0, ax + 42.95, track["c1b"] + 0.8)
    core.drop("TopMetal1", "Metal4", taps["c1b"], track["c1b"])
    # M0: the series pair's TopMetal1
    taps["m0"] = ax + 11.7
    rect("TopMetal1", ax + 10.8, ay + 63.0, ax + 12.7, track["m0"] + 0.8)
    core.drop("TopMetal1", "Metal4", taps["m0"], track["m0"])
    # T0 to T3: the trim units' Metal5 plates
    for net, (left, right, top) in {"t0": (7.815, 8.315, 61.485), "t1": (18.13, 20.47, 61.175),
                                    "t2": (22.885, 25.715, 61.415), "t3": (27.535, 31.065, 61.765)}.items():
        taps[net] = ax + (left + right) / 2
        rect("Metal5", ax + left, ay + top - 0.5, ax + right, track[net] + 0.3)
        core.via("Metal4", "Metal5", taps[net], track[net])
    # X: a TopMetal2 riser from the X bus, between the X-side and reset switches
    taps["x"] = ax + 51.2
    rect("TopMetal2", ax + 50.2, ay + 53.4, ax + 52.2, track["x"] + 1.0)
    core.drop("TopMetal2", "Metal4", taps["x"], track["x"])

    # Place the switch rows
    switch_origins = {}
    for (x0, y0), row in zip(ROW_ORIGINS, ROWS):
        for index, name in enumerate(row):
            origin = (x0 + index * SWITCH_PITCH, y0)
            core.place("tgate", *origin)
            switch_origins[name] = origin
        # merge the wells and the thick oxide along the row
        right = x0 + (len(row) - 1) * SWITCH_PITCH + SWITCH_WIDTH
        rect("NWell", x0 - 0.62, y0 + 3.28, right - 1.01, y0 + 8.04)
        rect("ThickGateOx", x0 + SWITCH_LEFT, y0 - 1.3, right + SWITCH_LEFT, y0 + 6.52)
        rect("nBuLay", x0 - 0.24, y0 + 6.56, right - 1.36, y0 + 8.04)
        rect("Metal1", x0 + SWITCH_LEFT, y0 - 0.95, right + SWITCH_LEFT, y0 - 0.65)
        rect("Metal1", x0 + SWITCH_LEFT, y0 + 6.9, right + SWITCH_LEFT, y0 + 7.7)

    # Drop each array-side switch pin to its lower track
    lower_pins = {net: [] for net in LOWER_TRACKS if net != "shield"}
    upper_pins = {}
    for name, nets in SWITCHES.items():
        if name not in switch_origins:
            continue
        for pin, net in zip(("A", "B", "EN", "ENB"), nets):
            layer, x, y = switch_pin(switch_origins[name], pin)
            core.drop("Metal3", layer, x, y, net)
            if net in track:
                core.vertical(net, x, y, track[net])
                core.via("Metal3", "Metal4", x, track[net])
                lower_pins[net].append(x)
            else:
                upper_pins.setdefault(net, []).append((x, y))

    # Draw the lower tracks from each tap to its farthest pin
    for net, xs in lower_pins.items():
        start = out_line.x if net == "out" else taps[net]
        ends = xs + [start]
        core.horizontal(net, track[net], min(ends), max(ends))
        core.label("Metal4", net, start, track[net])

    # Ground the track between the trim lines and plate B, over the span of plate B and X
    span = lower_pins["c1b"] + lower_pins["x"] + [taps["c1b"], taps["x"]]
    shield_end = max(span) + 1.5
    core.horizontal("VSS", track["shield"], min(span) - 1.5, shield_end)
    core.vertical("VSS", shield_end, track["shield"], ROW_ORIGINS[0][1] - 0.8, layer="Metal4")
    core.drop("Metal4", "Metal1", shield_end, ROW_ORIGINS[0][1] - 0.8, "VSS")
    # Invert the ratio-trim bits beside the reference switches
    x0, y0 = ROW_ORIGINS[1]
    inverter_x = x0 + len(ROWS[1]) * SWITCH_PITCH
    for bit in range(4):
        x = inverter_x + bit * INVERTER_PITCH
        inverter(core, x, y0)
        for net, (dx, dy) in ((f"RAT{bit}", INVERTER_IN), (f"rat{bit}b", INVERTER_OUT)):
            upper_pins.setdefault(net, []).append(("jog", x + dx, y0 + dy))
    right = inverter_x + 3 * INVERTER_PITCH + INVERTER_RIGHT
    rect("NWell", x0 - 0.62, y0 + 3.28, right, y0 + 8.04)
    rect("ThickGateOx", x0 + SWITCH_LEFT, y0 - 1.3, right, y0 + 6.52)
    rect("nBuLay", x0 - 0.24, y0 + 6.56, right - 0.66, y0 + 8.04)
    rect("Metal1", x0 + SWITCH_LEFT, y0 - 0.95, right, y0 - 0.65)
    rect("Metal1", x0 + SWITCH_LEFT, y0 + 6.9, right, y0 + 7.7)
    rails = [("VSS", ROW_ORIGINS[0][1] - 0.8, ROW_ORIGINS[0][0] + SWITCH_LEFT),
             ("VDD", ROW_ORIGINS[0][1] + 7.3, ROW_ORIGINS[0][0] + SWITCH_LEFT),
             ("VSS", y0 - 0.8, x0 + SWITCH_LEFT), ("VDD", y0 + 7.3, x0 + SWITCH_LEFT)]

    # Place the track-and-hold beside them, OUT down to its track and the controls up
    hold_x = right + CELL_GAP
    hold_y = y0 + SWITCH_BOTTOM
    hold = core.place("trackhold", hold_x, hold_y)
    hold_pins = core.labels("trackhold", hold)
    hold_box = core.load("trackhold").dbbox()
    point = hold_pins["OUT"][1]
    core.drop("Metal4", "Metal2", point.x, point.y)
    # keep clear of the rising pins, whose verticals are drawn once the upper tracks are known
    reserved = [(net, pin[-2], pin[-1], 1e3, "Metal3") for net, pins in upper_pins.items() for pin in pins]
    x = core.free_vertical(point.x - 0.6, point.y, track["out"], step=-0.2, reserved=reserved)
    core.horizontal("out", point.y, x, point.x)
    core.riser("out", x, point.y, track["out"])
    core.horizontal("out", track["out"], x, max(lower_pins["out"]))
    above = {}
    for name in ("P2", "P2B", "TRKL"):
        point = hold_pins[name][1]
        core.drop("Metal4", "Metal2", point.x, point.y)
        above.setdefault(name.lower(), []).append((point.x, point.y, hold_x + hold_box.right + JOG))
    rails += [("VSS", hold_y + 0.4, hold_x), ("VDD", hold_y + hold_box.top - 0.4, hold_x)]

    # Assign the upper tracks
    jogs = [(net, pin[1], pin[2]) for net, pins in upper_pins.items() for pin in pins if pin[0] == "jog"]
    upper_nets = ["p1e", "p1eb", "p1h", "p1hb", "p1l", "p1lb", "p2e", "p2eb", "p2", "p2b", "pr", "prb", "trkl",
                  "VCM", "VREFH", "VREFL", "RAT0", "rat0b", "RAT1", "rat1b", "RAT2", "rat2b", "RAT3", "rat3b"]
    upper_first = max(y0 + SWITCH_TOP, hold_y + hold_box.top) + 1.5
    upper = {net: upper_first + index * TRACK_PITCH for index, net in enumerate(upper_nets)}
    logic_y = upper_first + len(upper_nets) * TRACK_PITCH + 1.5

    # Place the phase generator above the channel, its outputs down to their tracks
    phase = core.place("nonoverlap", LOGIC_X, logic_y)
    phase_pins = core.labels("nonoverlap", phase)
    phase_box = core.load("nonoverlap").dbbox()
    trunk_x = LOGIC_X + phase_box.right + JOG
    outputs = ["P1E", "P1EB", "P1H", "P1HB", "P1L", "P1LB", "P2E", "P2EB", "P2", "P2B", "PR", "PRB", "TRKL"]
    for name in outputs:
        point = phase_pins[name][1]
        core.drop("Metal4", "Metal2", point.x, point.y)
        above.setdefault(name.lower(), []).append((point.x, point.y, trunk_x))
    rails += [("VSS", logic_y + 0.4, LOGIC_X), ("VDD", logic_y + phase_box.top - 0.4, LOGIC_X)]

    # Place the level shifters in a row above it; each output runs round the left of the phase generator
    shifter_box = core.load("levelshift").dbbox()
    phase_top = logic_y + phase_box.top
    shifter_y = phase_top + 1.0 + 4 * TRACK_PITCH + 1.0
    top_pins = {}
    dvdd_y = None
    for index, (name, net) in enumerate((("CLK", "clkh"), ("BIT", "bith"), ("RST", "rsth"), ("TRK", "trkh"))):
        x = LOGIC_X + index * (shifter_box.right + CELL_GAP)
        shifter = core.place("levelshift", x, shifter_y)
        pins = core.labels("levelshift", shifter)
        point = pins["IN"][1]
        core.drop("Metal4", "Metal2", point.x, point.y)
        feed = point.x - 1.2
        core.horizontal(name, point.y, feed, point.x)
        core.via("Metal3", "Metal4", feed, point.y)
        top_pins[name] = (feed, point.y)
        point = pins["DVDD"][1]
        core.drop("Metal4", "Metal2", point.x, point.y)
        dvdd_y = point.y
        point = pins["OUT"][1]
        core.drop("Metal4", "Metal2", point.x, point.y)
        x_out = point.x + 1.2
        middle = phase_top + 1.0 + index * TRACK_PITCH
        x_left = LOGIC_X - 0.6 - index * TRUNK_PITCH
        target = phase_pins[name][1]
        core.horizontal(net, point.y, point.x, x_out)
        core.riser(net, x_out, point.y, middle)
        core.horizontal(net, middle, x_left, x_out)
        core.riser(net, x_left, middle, target.y)
        core.drop("Metal4", "Metal2", target.x, target.y)
        core.horizontal(net, target.y, x_left, target.x)
        core.label("Metal4", net, x_left, target.y)
        rails += [("VSS", shifter_y + 0.4, x), ("VDD", shifter_y + shifter_box.top - 0.5, x)]
    shifters_right = LOGIC_X + 4 * shifter_box.right + 3 * CELL_GAP
    core.horizontal("DVDD", dvdd_y, LOGIC_X, shifters_right)
    top_pins["DVDD"] = (shifters_right + 1.0, dvdd_y)
    core.horizontal("DVDD", dvdd_y, shifters_right, shifters_right + 1.0)
    core.via("Metal3", "Metal4", shifters_right + 1.0, dvdd_y)

    # Run each upper track between its pins, rising from below and falling from above
    top = max(shifter_y + shifter_box.top, 149.76) + TOP_MARGIN
    for net, y in upper.items():
        pins = []
        for pin in upper_pins.get(net, []):
            if pin[0] != "jog":
                core.vertical(net, pin[0], pin[1], y)
                core.via("Metal3", "Metal4", pin[0], y)
                pins.append(pin)
        upper_pins[net] = pins
    for net, y in upper.items():
        for _, pin_x, pin_y in [pin for pin in jogs if pin[0] == net]:
            # jog in Metal2 within the inverter's own slot, clear of the switch row's rising pins
            x = core.free_vertical(pin_x, pin_y, y, step=0.1, both=True, net=net, reach=INVERTER_PITCH / 2 - 0.35)
            core.drop("Metal2", "Metal1", pin_x, pin_y)
            rect("Metal2", min(x, pin_x) - 0.25, pin_y - 0.15, max(x, pin_x) + 0.25, pin_y + 0.15)
            core.drop("Metal3", "Metal2", x, pin_y, net)
            core.vertical(net, x, pin_y, y)
            core.via("Metal3", "Metal4", x, y)
            upper_pins[net].append((x, pin_y))
    for index, net in enumerate(("VREFH", "VREFL", "RAT0", "RAT1", "RAT2", "RAT3")):
        x = core.free_vertical(RATIO_PIN_X + index * TRUNK_PITCH, top, upper[net], step=0.2)
        core.vertical(net, x, top, upper[net])
        core.via("Metal3", "Metal4", x, upper[net])
        upper_pins[net].append((x, top))
        top_pins[net] = (x, None)
    for net, pins in above.items():
        for pin_x, pin_y, start in pins:
            x = core.free_vertical(start, pin_y, upper[net], step=0.2)
            core.horizontal(net, pin_y, pin_x, x)
            core.riser(net, x, pin_y, upper[net])
            upper_pins[net].append((x, pin_y))
    for net, y in upper.items():
        xs = [x for x, _ in upper_pins.get(net, [])]
        if net == "VCM":
            xs.append(ota_pins["INP"][1].x)
        core.horizontal(net, y, min(xs), max(xs))
        core.label("Metal4", net, max(xs), y)

    # Feed VCM to the amplifier's non-inverting input in TopMetal1 over the amplifier
    inp = ota_pins["INP"][1]
    core.drop("TopMetal1", "Metal4", inp.x, upper["VCM"])
    rect("TopMetal1", inp.x - 0.82, VCM_INP_Y - 0.82, inp.x + 0.82, top)
    core.drop("TopMetal1", "Metal3", inp.x, VCM_INP_Y)
    core.label("TopMetal1", "VCM", inp.x, top - 0.5)

    # Run the level shifters' inputs up to the top edge
    for net, (x, pin_y) in top_pins.items():
        if pin_y is not None:
            core.vertical(net, x, pin_y, top)
        core.label("Metal3", net, x, top - 0.2)

    # Extend the amplifier's bias and trim lines to the top edge
    for name in ("IBIAS", "OST0", "OST1", "OST2", "OST3", "OST4", "OST5"):
        x = ota_pins[name][1].x
        core.vertical(name, x, line_top(core, "ota", name), top)
        if name != "OST5":
            core.label("Metal3", name, x, top - 0.2)
    for name in ("OST4", "OST5"):
        core.via("Metal3", "Metal4", ota_pins[name][1].x, top - OST_BRIDGE)
    core.horizontal("OST4", top - OST_BRIDGE, ota_pins["OST5"][1].x, ota_pins["OST4"][1].x)

    # Take VOUT to the right edge
    point = hold_pins["VOUT"][1]
    core.drop("Metal4", "Metal2", point.x, point.y)
    core.horizontal("VOUT", point.y, point.x, CORE_RIGHT - WIRE / 2)
    core.label("Metal4", "VOUT", CORE_RIGHT - 0.2, point.y)

    # Supplies: Metal5 straps along the rails into TopMetal1 trunks at the right edge
    power(core, rails, top, ota_pins)

    core.drawing.write(OUTPUT)
    return core


if __name__ == "__main__":
    draw()
