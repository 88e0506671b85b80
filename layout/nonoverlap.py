#!/usr/bin/env python3
"""Phase generator layout"""

import random
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

OUTPUT = Path(__file__).resolve().parents[1] / "build" / "gds" / "nonoverlap.gds"
WIDTH = 46.0
FIRST_DEVICE = 1.25
DELAY_LENGTH = 1.6
ATTEMPTS = 40

# Band geometry in um; u runs from the NMOS edge that faces the channel (u = 0) towards the PMOS row
TRACK_PITCH = 0.42
FIRST_TRACK = 0.32
GATE_REACH = 0.32
RAIL_CLEAR = {"VSS": 0.33, "VDD": 0.43}
BOTTOM_RAIL, TOP_RAIL, INNER_RAIL = 0.8, 0.9, 0.6
BOTTOM_TIE = 0.05
BOTTOM_CLEAR, TOP_CLEAR = 0.45, 0.85
RAIL_VIA = 0.365

# Wire and via sizes, and the spacings that routing keeps
M1_SPACE = 0.18
POLY_SPACE = 0.18
M2_SPACE = 0.23
VIA_SPACE = 0.41
STUB = 0.16
NECK = 0.45
LANDING = (0.21, 0.29)
PAD = (0.21, 0.44)
VIA_M2 = 0.145
MIN_M2 = 0.72
STRAP = 0.28

# Ports
PORT_STUB = 0.6
PORT_PITCH = 1.26
JOG_PITCH = 0.55


# Devices

@dataclass
class Mos:
    pcell: str
    width: float
    length: float
    stripes: list
    gates: list
    x: float = 0.0
    pad: float = None

    @property
    def pitch(self):
        return self.length + 0.38

    @property
    def right(self):
        return self.x + len(self.gates) * self.pitch + 0.3

    def stripe_x(self, index):
        return self.x + 0.15 + index * self.pitch

    def gate_span(self, index):
        left = self.x + 0.34 + index * self.pitch
        return left, left + self.length


@dataclass
class Group:
    """Devices placed together, each as (row, Mos, x offset)."""
    parts: list
    gap: float = 0.25

    @property
    def width(self):
        return max(mos.right - mos.x + offset for _, mos, offset in self.parts)


def nmos(width, length, stripes, gates):
    return Mos("nmosHV", width, length, stripes, gates)


def pmos(width, length, stripes, gates):
    return Mos("pmosHV", width, length, stripes, gates)


def column(lower, upper):
    """An NMOS under a PMOS with their gates lined up; the PMOS pitch is 50 nm shorter."""
    shift = 0.025 * len(lower.gates) if lower.length == 0.45 and upper.length == 0.4 else 0.0
    return Group([("n", lower, 0.0), ("p", upper, shift)])


def inverter(source, drain, nw, pw, nl=0.45, pl=0.4, fingers=1):
    if fingers == 1:
        return column(nmos(nw, nl, ["VSS", drain], [source]), pmos(pw, pl, ["VDD", drain], [source]))
    return column(nmos(nw / 2, nl, [drain, "VSS", drain], [source] * 2),
                  pmos(pw / 2, pl, [drain, "VDD", drain], [source] * 2))


def nand(first, second, drain, inner, nw, pw):
    """first is the input next to the output in the NMOS stack."""
    return column(nmos(nw, 0.45, [drain, inner, "VSS"], [first, second]),
                  pmos(pw, 0.4, [drain, "VDD", drain], [first, second]))


def folded_nand(first, second, drain, inner, nw, pw):
    """Two fingers of each NMOS of the stack, four parallel PMOS fingers."""
    order = [first, second, second, first]
    return column(nmos(nw, 0.45, [drain, inner, "VSS", inner, drain], order),
                  pmos(pw / 2, 0.4, ["VDD", drain, "VDD", drain, "VDD"], order))


def folded_nor(first, second, drain, inner, nw, pw):
    """first is the input next to VDD in the PMOS stack; two fingers of each PMOS, four NMOS fingers."""
    order = [second, first, first, second]
    return column(nmos(nw / 2, 0.45, [drain, "VSS", drain, "VSS", drain], order),
                  pmos(pw, 0.4, [drain, inner, "VDD", inner, drain], order))


def slow_fall():
    """Feedback inverter of phase 2, its drain on the right towards the NOR gates."""
    return Group([("n", nmos(0.5, 7.6, ["VSS", "fb2"], ["ph2b"]), 0.0),
                  ("p", pmos(2.0, 0.4, ["VDD", "fb2"], ["ph2b"]), 7.2)])


def slow_rise():
    """Feedback inverter of phase 1, its drain on the left towards the NAND gates."""
    return Group([("p", pmos(0.5, 4.2, ["fb1b", "VDD"], ["p1"]), 0.0),
                  ("n", nmos(1.0, 0.45, ["fb1b", "VSS"], ["p1"]), 0.0)])


def latch(data, stored, inverse, clock, clock_bar):
    """Pass gate, inverter and weak keeper of one retiming latch."""
    return [column(nmos(0.5, 0.45, [data, stored], [clock]), pmos(1.0, 0.4, [data, stored], [clock_bar])),
            inverter(stored, inverse, 0.5, 1.0),
            inverter(inverse, stored, 0.3, 0.3, nl=1.0, pl=1.0)]


# Bands from the bottom; the middle one is mirrored so that it shares both rails
def bands():
    return [
        {"name": "reset", "mirrored": False, "channel": 3.16, "groups": [
            *latch("TRK", "trks", "trklb", "e1", "e1b"),
            inverter("trklb", "TRKL", 1.0, 2.0),
            *latch("RST", "rstl", "rstlb", "ph2", "ph2b"),
            folded_nand("e1", "rstl", "PRB", "prbx", 2.0, 4.0),
            folded_nor("rstlb", "e1b", "PR", "prx", 1.0, 2.0),
            folded_nor("rstlb", "e1b", "PR", "prx", 1.0, 2.0),
            *latch("BIT", "bitl", "bitlb", "ph2", "ph2b"),
            nand("bitl", "rstlb", "gl", "glx", 1.0, 1.0),
            inverter("gl", "gh", 1.0, 2.0),
            inverter("ph2b", "ph2", 1.0, 2.0),
            column(nmos(1.0, 0.45, ["VSS", "P2", "VSS", "P2B", "VSS"], ["ph2b", "ph2b", "ph2", "ph2"]),
                   pmos(2.0, 0.4, ["VDD", "P2", "VDD", "P2B", "VDD"], ["ph2b", "ph2b", "ph2", "ph2"])),
        ]},
        # The delay line sits between the NOR and NAND pairs, each beside its own feedback inverter,
        # so that the weakly driven clkd, clkbd, fb2 and fb1b stay short.
        {"name": "core", "mirrored": True, "channel": 3.58, "groups": [
            inverter("e1", "e1b", 1.5, 3.0, fingers=2),
            slow_fall(),
            folded_nor("clkb", "fb2", "e1", "e1x", 1.0, 2.0),
            folded_nor("clkbd", "fb2", "p1", "p1x", 1.0, 2.0),
            inverter("CLK", "clkb", 1.0, 2.0),
            column(nmos(0.5, DELAY_LENGTH, ["clkd", "VSS", "clkbd"], ["clkb", "clkd"]),
                   pmos(1.0, DELAY_LENGTH, ["clkd", "VDD", "clkbd"], ["clkb", "clkd"])),
            folded_nand("clkbd", "fb1b", "ph2b", "ph2x", 1.5, 1.5),
            nand("clkb", "fb1b", "e2b", "e2x", 2.0, 1.5),
            slow_rise(),
            inverter("e2b", "e2", 0.5, 1.0),
            column(nmos(1.0, 0.45, ["P2E", "VSS", "P2EB"], ["e2b", "e2"]),
                   pmos(2.0, 0.4, ["P2E", "VDD", "P2EB"], ["e2b", "e2"])),
        ]},
        {"name": "phase one", "mirrored": False, "channel": 2.74, "groups": [
            inverter("p1", "p1b", 1.5, 3.0, fingers=2),
            column(nmos(1.0, 0.45, ["P1E", "VSS", "P1EB"], ["e1b", "e1"]),
                   pmos(2.0, 0.4, ["P1E", "VDD", "P1EB"], ["e1b", "e1"])),
            nand("p1", "gh", "P1HB", "p1hbx", 2.0, 2.0),
            folded_nor("gl", "p1b", "P1H", "p1hx", 1.0, 2.0),
            nand("p1", "gl", "P1LB", "p1lbx", 2.0, 2.0),
            folded_nor("gh", "p1b", "P1L", "p1lx", 1.0, 2.0),
        ]},
    ]


INPUTS = ["CLK", "BIT", "RST", "TRK"]
OUTPUTS = ["P1E", "P1EB", "P1H", "P1HB", "P1L", "P1LB", "P2E", "P2EB", "P2", "P2B", "PR", "PRB", "TRKL"]
SUPPLIES = ("VDD", "VSS")
# Nets driven by the weak delay and feedback devices keep the tracks beside them empty
QUIET = {"clkd", "clkbd", "fb1b", "fb2"}

# Nets that pass between bands, from the lower band to the upper one
CROSSINGS = [
    ("gl", "reset", "phase one"), ("gh", "reset", "phase one"),
    ("e1", "reset", "core"), ("e1b", "reset", "core"), ("ph2b", "reset", "core"),
    ("e1", "core", "phase one"), ("e1b", "core", "phase one"), ("p1", "core", "phase one"),
]
CROWDING = {"core": 1.5}
LANE_CLEAR = 0.37
LANE_PITCH = 0.55


class RouteError(Exception):
    """A band that this placement can't route."""


# Placement

def place(band):
    x = FIRST_DEVICE
    rows = {"n": [], "p": []}
    for group in band["groups"]:
        for row, mos, offset in group.parts:
            mos.x = round(x + offset, 3)
            rows[row].append(mos)
        x += group.width + group.gap
    band["rows"] = rows
    band["right"] = x - band["groups"][-1].gap


def frame(band, bottom, top):
    """Rail edges, rail vias and tracks of a band in its own coordinates."""
    rows = band["rows"]
    n_width = max(mos.width for mos in rows["n"])
    p_width = max(mos.width for mos in rows["p"])
    n_clear = BOTTOM_CLEAR if bottom else RAIL_CLEAR["VSS"]
    p_clear = TOP_CLEAR if top else RAIL_CLEAR["VDD"]
    band["n_rail"] = round(-n_width - n_clear, 3)
    band["p_rail"] = round(band["channel"] + p_width + p_clear, 3)
    band["n_via"] = band["n_rail"] + RAIL_VIA
    band["p_via"] = band["p_rail"] - RAIL_VIA
    low, high = band["n_via"] + 0.46, band["p_via"] - 0.46
    first = FIRST_TRACK - TRACK_PITCH * int((FIRST_TRACK - low) / TRACK_PITCH)
    band["tracks"] = [round(first + k * TRACK_PITCH, 3) for k in range(int((high - first) / TRACK_PITCH) + 1)]


def stack(bands):
    """Place the bands from the bottom; returns the rails as (net, bottom, top) and the cell height."""
    rails = [("VSS", 0.0, BOTTOM_RAIL)]
    edge = BOTTOM_RAIL
    for index, band in enumerate(bands):
        if band["mirrored"]:
            band["sign"] = -1
            band["origin"] = edge + band["p_rail"]
            edge = band["origin"] - band["n_rail"]
            net = "VSS"
        else:
            band["sign"] = 1
            band["origin"] = edge - band["n_rail"]
            edge = band["origin"] + band["p_rail"]
            net = "VDD"
        height = TOP_RAIL if index == len(bands) - 1 else INNER_RAIL
        rails.append((net, edge, edge + height))
        edge += height
    return rails, edge


def absolute(band, u):
    return band["origin"] + band["sign"] * u


# Pins in band coordinates (x, u)

@dataclass
class Pin:
    net: str
    kind: str
    x: float
    low: float
    high: float
    channel: float
    neck: tuple = None
    fixed: list = field(default_factory=list)
    upper_x: float = None

    def at(self, track):
        """Where the via sits; a pair of facing stripes jogs in the middle of the channel."""
        if self.upper_x is not None and track > self.channel / 2:
            return self.upper_x
        return self.x

    def reach(self, track):
        if self.kind == "n":
            return self.low + LANDING[1] / 2 <= track <= self.channel - GATE_REACH
        if self.kind == "p":
            return GATE_REACH <= track <= self.high - LANDING[1] / 2
        if self.kind == "np":
            return self.low + LANDING[1] / 2 <= track <= self.high - LANDING[1] / 2
        if self.kind in ("gate", "ngate", "pgate"):
            return GATE_REACH <= track <= self.channel - GATE_REACH
        if self.kind == "from p side":
            return track <= self.high - 0.46
        if self.kind == "from n side":
            return track >= self.low + 0.46
        return False

    def shapes(self, track):
        """Rectangles (layer, x1, u1, x2, u2) of the pin, joined to a track at u = track when given."""
        shapes = list(self.fixed)
        if track is None:
            return shapes
        x = self.at(track)
        landing = ("Metal1", x - LANDING[0] / 2, track - LANDING[1] / 2, x + LANDING[0] / 2, track + LANDING[1] / 2)
        if self.kind == "np":
            shapes.append(landing)
        elif self.kind in ("from p side", "from n side"):
            end = self.high if self.kind == "from p side" else self.low
            low, high = min(end, track) - LANDING[1] / 2, max(end, track) + LANDING[1] / 2
            # as wide as the landings, so that two close landings leave no notch
            shapes.append(("Metal1", x - LANDING[0] / 2, low, x + LANDING[0] / 2, high))
        elif self.kind in ("n", "p"):
            low, high = min(self.low, track - LANDING[1] / 2), max(self.high, track + LANDING[1] / 2)
            shapes += [("Metal1", x - STUB / 2, low, x + STUB / 2, high), landing]
        else:
            left, right = self.neck
            if self.kind == "ngate":
                shapes.append(("GatPoly", left, 0.1, right, track + 0.15))
            elif self.kind == "pgate":
                shapes.append(("GatPoly", left, track - 0.15, right, self.channel - 0.1))
            shapes += [("GatPoly", x - 0.15, track - 0.15, x + 0.15, track + 0.15),
                       ("Metal1", x - PAD[0] / 2, track - PAD[1] / 2, x + PAD[0] / 2, track + PAD[1] / 2)]
        return shapes


def stripe_pins(band):
    """Drain and source stripes as pins; supply stripes become fixed shapes that reach their rail."""
    channel = band["channel"]
    pins, fixed = [], []
    stripes = {"n": [], "p": []}
    for row in ("n", "p"):
        for mos in band["rows"][row]:
            low, high = (-mos.width, 0.0) if row == "n" else (channel, channel + mos.width)
            for index, net in enumerate(mos.stripes):
                x = mos.stripe_x(index)
                if net in SUPPLIES:
                    span = (band["n_rail"], high) if row == "n" else (low, band["p_rail"])
                    fixed.append((net, ("Metal1", x - STUB / 2, span[0], x + STUB / 2, span[1])))
                else:
                    stripes[row].append((x, net, low, high))
    # one pin where an NMOS and a PMOS stripe of a net face each other across the channel
    matched = set()
    for xn, net, low, high in stripes["n"]:
        partner = [stripe for stripe in stripes["p"] if stripe[1] == net and abs(stripe[0] - xn) <= 0.11]
        if partner:
            xp, _, _, top = partner[0]
            matched.add(partner[0])
            middle = channel / 2
            pin = Pin(net, "np", xn, low, top, channel, upper_x=xp)
            pin.fixed = [("Metal1", xn - STUB / 2, low, xn + STUB / 2, middle + STUB / 2),
                         ("Metal1", xp - STUB / 2, middle - STUB / 2, xp + STUB / 2, top),
                         ("Metal1", min(xn, xp) - STUB / 2, middle - STUB / 2,
                          max(xn, xp) + STUB / 2, middle + STUB / 2)]
        else:
            pin = Pin(net, "n", xn, low, high, channel, fixed=[("Metal1", xn - STUB / 2, low, xn + STUB / 2, high)])
        pins.append(pin)
    for stripe in stripes["p"]:
        if stripe not in matched:
            xp, net, low, high = stripe
            pins.append(Pin(net, "p", xp, low, high, channel,
                            fixed=[("Metal1", xp - STUB / 2, low, xp + STUB / 2, high)]))
    return pins, fixed


def gate_pins(band):
    """Gates as pins, shared across the channel where both rows carry the same net."""
    channel = band["channel"]
    gates = {"n": [], "p": []}
    for row in ("n", "p"):
        for mos in band["rows"][row]:
            low, high = (-mos.width, 0.0) if row == "n" else (channel, channel + mos.width)
            for index, net in enumerate(mos.gates):
                left, right = mos.gate_span(index)
                poly = ("GatPoly", left, low - 0.18, right, high + 0.18)
                pad = None if mos.pad is None else mos.x + mos.pad
                gates[row].append((left, right, net, poly, pad))
    pins, used = [], set()
    for left, right, net, poly, pad in gates["n"]:
        partner = [gate for gate in gates["p"] if gate[2] == net and min(right, gate[1]) - max(left, gate[0]) >= 0.3]
        if partner:
            p_left, p_right, _, p_poly, p_pad = partner[0]
            used.add(partner[0])
            a, b = max(left, p_left), min(right, p_right)
            # A long gate crosses the channel in a strip no wider than a short one, to keep its load down
            if b - a > NECK:
                a, b = (a + b) / 2 - NECK / 2, (a + b) / 2 + NECK / 2
            if pad is None and p_pad is None:
                pin = Pin(net, "gate", (a + b) / 2, 0.0, channel, channel, neck=(a, b))
            else:
                kind, x = ("ngate", pad) if pad is not None else ("pgate", p_pad)
                pin = Pin(net, kind, x, 0.0, channel, channel, neck=(x - NECK / 2, x + NECK / 2))
            pin.fixed = [poly, p_poly, ("GatPoly", a, 0.1, b, channel - 0.1)]
        else:
            centre = (left + right) / 2 if pad is None else pad
            half = min(right - left, NECK) / 2
            pin = Pin(net, "ngate", centre, 0.0, channel, channel, neck=(centre - half, centre + half), fixed=[poly])
        pins.append(pin)
    for gate in gates["p"]:
        if gate not in used:
            left, right, net, poly, pad = gate
            centre = (left + right) / 2 if pad is None else pad
            half = min(right - left, NECK) / 2
            pins.append(Pin(net, "pgate", centre, 0.0, channel, channel,
                            neck=(centre - half, centre + half), fixed=[poly]))
    return pins


# Track assignment

def spacing(a, b):
    dx = max(a[1] - b[3], b[1] - a[3], 0.0)
    du = max(a[2] - b[4], b[2] - a[4], 0.0)
    return (dx * dx + du * du) ** 0.5


def clash(shapes_a, shapes_b):
    for a in shapes_a:
        for b in shapes_b:
            if a[0] != b[0] or a[0] not in ("Metal1", "GatPoly"):
                continue
            limit = M1_SPACE if a[0] == "Metal1" else POLY_SPACE
            if spacing(a, b) < limit - 1e-6:
                return True
    return False


def m2_span(pins, sides):
    xs = [pin.x for pin in pins]
    left, right = min(xs) - VIA_M2, max(xs) + VIA_M2
    if "left" in sides:
        left = 0.0
    if "right" in sides:
        right = WIDTH
    if right - left < MIN_M2:
        middle = (left + right) / 2
        left, right = middle - MIN_M2 / 2, middle + MIN_M2 / 2
    return left, right


class Router:
    """Gives every net of a band one Metal2 track, so that no two nets' Metal1, poly or Metal2 come too close."""

    def __init__(self, band):
        self.band, self.tracks = band, band["tracks"]
        self.nets = {}
        for pin in band["pins"]:
            self.nets.setdefault(pin.net, []).append(pin)
        self.sides = port_sides(band)
        self.routed = [net for net, pins in self.nets.items() if len(pins) > 1 or net in self.sides]
        fixed = band["fixed"] + [(pin.net, shape) for pin in band["through"] for shape in pin.fixed]
        static = {net: [shape for pin in pins for shape in pin.shapes(None)]
                  for net, pins in self.nets.items() if net not in self.routed}
        self.span = {net: m2_span(self.nets[net], self.sides.get(net, ())) for net in self.routed}
        self.domains = {}
        for net in self.routed:
            options = []
            for index, track in enumerate(self.tracks):
                if not all(pin.reach(track) for pin in self.nets[net]):
                    continue
                shapes = [shape for pin in self.nets[net] for shape in pin.shapes(track)]
                obstacles = [shape for other, shape in fixed if other != net]
                obstacles += [shape for other, group in static.items() if other != net for shape in group]
                if not clash(shapes, obstacles):
                    options.append(index)
            if not options:
                raise RouteError(f"{band['name']}: no track reaches {net}")
            self.domains[net] = options
        self.conflicts = {}

    def conflict(self, a, ta, b, tb):
        key = (a, ta, b, tb) if a < b else (b, tb, a, ta)
        if key not in self.conflicts:
            self.conflicts[key] = self._conflict(a, ta, b, tb)
        return self.conflicts[key]

    def _conflict(self, a, ta, b, tb):
        (la, ra), (lb, rb) = self.span[a], self.span[b]
        overlap = la < rb + M2_SPACE and lb < ra + M2_SPACE
        if overlap and (ta == tb or (abs(ta - tb) == 1 and (a in QUIET or b in QUIET))):
            return True
        for pa in self.nets[a]:
            shapes = pa.shapes(self.tracks[ta])
            for pb in self.nets[b]:
                if abs(pa.x - pb.x) < 1.5 and clash(shapes, pb.shapes(self.tracks[tb])):
                    return True
        return False

    def near(self, a, b):
        (la, ra), (lb, rb) = self.span[a], self.span[b]
        return la < rb + 1.5 and lb < ra + 1.5

    def stub_length(self, net, track):
        u = self.tracks[track]
        return sum(max(u - pin.high, pin.low - u, 0.0) for pin in self.nets[net])

    def solve(self, apart, above, budget=200000):
        """Backtracking over the nets, the most constrained first. apart holds nets whose tracks stay a
        port pitch apart, and above holds pairs whose first net stays a port pitch over the second."""
        rules = {frozenset(pair) for pair in above}
        neighbours = {net: [other for other in self.routed if other != net and (
            self.near(net, other) or {net, other} <= apart or frozenset((net, other)) in rules)]
            for net in self.routed}
        assignment = {}
        steps = [0]

        def allowed(net, track, other, other_track):
            if self.conflict(net, track, other, other_track):
                return False
            rise = self.tracks[track] - self.tracks[other_track]
            if {net, other} <= apart and abs(rise) < PORT_PITCH - 1e-6:
                return False
            if (net, other) in above and rise < PORT_PITCH - 1e-6:
                return False
            if (other, net) in above and -rise < PORT_PITCH - 1e-6:
                return False
            return True

        def search(domains):
            steps[0] += 1
            if steps[0] > budget:
                raise RouteError(f"{self.band['name']}: track search gave up after {budget} steps")
            pending = [net for net in self.routed if net not in assignment]
            if not pending:
                return True
            net = min(pending, key=lambda item: (len(domains[item]), -len(neighbours[item])))
            for track in sorted(domains[net], key=lambda option: self.stub_length(net, option)):
                assignment[net] = track
                reduced = dict(domains)
                for other in neighbours[net]:
                    if other not in assignment:
                        reduced[other] = [option for option in domains[other] if allowed(net, track, other, option)]
                        if not reduced[other]:
                            break
                else:
                    if search(reduced):
                        return True
                del assignment[net]
            return False

        if not search(dict(self.domains)):
            raise RouteError(f"{self.band['name']}: no track assignment")
        return {net: self.tracks[track] for net, track in assignment.items()}


# Lanes between bands

def blocked(band, rows, gates):
    """x intervals that a lane through the given rows of a band must keep clear of."""
    spans = []
    for row in rows:
        for mos in band["rows"][row]:
            spans += [(mos.stripe_x(j) - LANE_CLEAR, mos.stripe_x(j) + LANE_CLEAR) for j in range(len(mos.stripes))]
    spans += [(pin.x - LANE_CLEAR, pin.x + LANE_CLEAR) for pin in band["pins"] if pin.kind in gates]
    return spans


def lanes(bands, reserved, rng):
    """Pick an x for every crossing, close to the pins it joins, and add the lane pins to the bands.

    The first attempt takes the cheapest place for each lane; later ones draw from the cheap places."""
    by_name = {band["name"]: band for band in bands}
    order = [band["name"] for band in bands]
    taken = list(reserved)
    for net, lower, upper in CROSSINGS:
        low_index, high_index = order.index(lower), order.index(upper)
        spans, soft = [], []
        for index in range(low_index, high_index + 1):
            band = by_name[order[index]]
            if low_index < index < high_index:
                spans += blocked(band, ["n", "p"], ("gate", "ngate", "pgate"))
                continue
            facing = []
            if index < high_index:
                facing.append("n" if band["mirrored"] else "p")
            if index > low_index:
                facing.append("p" if band["mirrored"] else "n")
            spans += blocked(band, facing, ("ngate", "pgate"))
            soft += blocked(band, [], ("gate",))
        spans += [(x - LANE_PITCH, x + LANE_PITCH) for x in taken]
        reach = {}
        for name in (lower, upper):
            xs = [pin.x for pin in by_name[name]["pins"] if pin.net == net]
            reach[name] = (min(xs), max(xs))
        centre = sum(sum(span) / 2 for span in reach.values()) / len(reach)

        def cost(x):
            total = sum(CROWDING.get(name, 1.0) * (max(left - x, 0.0) + max(x - right, 0.0))
                        for name, (left, right) in reach.items())
            return total + 5 * any(a < x < b for a, b in soft) + 0.01 * abs(x - centre)

        candidates = [round(1.0 + 0.01 * k, 2) for k in range(int((WIDTH - 2.0) / 0.01))]
        free = sorted((x for x in candidates if all(not (a < x < b) for a, b in spans)), key=cost)
        if not free:
            raise RouteError(f"no lane for {net} from {lower} to {upper}")
        x = free[0] if rng is None else rng.choice([x for x in free if cost(x) <= cost(free[0]) + 4.0])
        taken.append(x)
        for index in range(low_index, high_index + 1):
            band = by_name[order[index]]
            up, down = index < high_index, index > low_index
            if up and down:
                pin = Pin(net, "through", x, band["n_via"], band["p_via"], band["channel"])
                pin.fixed = [("Metal1", x - STUB / 2, band["n_via"] - LANDING[1] / 2,
                              x + STUB / 2, band["p_via"] + LANDING[1] / 2)]
                band["through"].append(pin)
            else:
                # a lane that leaves upwards goes through the P row, unless the band is mirrored
                kind = "from p side" if up != band["mirrored"] else "from n side"
                band["pins"].append(Pin(net, kind, x, band["n_via"], band["p_via"], band["channel"]))


# Ports

def port_sides(band):
    nets = {pin.net for pin in band["pins"]}
    sides = {net: ("left",) for net in INPUTS if net in nets}
    sides.update({net: ("right",) for net in OUTPUTS if net in nets})
    return sides


def port_order(band):
    """Consecutive output ports of a band as (higher, lower) in band coordinates."""
    present = [net for net in OUTPUTS if any(pin.net == net for pin in band["pins"])]
    pairs = list(zip(present, present[1:]))
    return [(lower, upper) if band["mirrored"] else (upper, lower) for upper, lower in pairs]


def fan_out(band, slots):
    """Bring the output ports of a band into their order on the right edge, with a Metal1 jog where needed.

    Returns {net: (jog x or None, port u)}."""
    tracks = band["tracks_of"]
    ports = [net for net in OUTPUTS if net in tracks]
    sign = -1 if band["mirrored"] else 1
    grid = [round(FIRST_TRACK + k * TRACK_PITCH, 3) for k in range(-12, 24)]
    heights = [u for u in grid if band["n_via"] + 0.2 <= u <= band["p_via"] - 0.2]
    best = None

    def jogs(choice):
        """Jog x of every moved port, or None where a port would end on a track that another still uses."""
        moved = [net for net in ports if choice[net] != tracks[net]]
        before = {net: set() for net in moved}
        for net in moved:
            for other in ports:
                if other != net and abs(tracks[other] - choice[net]) < 1e-6:
                    if other not in moved:
                        return None
                    before[net].add(other)
        order = []
        while len(order) < len(moved):
            ready = [net for net in moved if net not in order and before[net] <= set(order)]
            if not ready or len(order) >= len(slots):
                return None
            order.append(ready[0])
        return {net: slots[index] for index, net in enumerate(order)}

    def search(index, choice, moved):
        nonlocal best
        if best is not None and moved >= best[0]:
            return
        if index == len(ports):
            found = jogs(choice)
            if found is not None:
                best = (moved, dict(choice), found)
            return
        net = ports[index]
        options = heights
        if index:
            previous = choice[ports[index - 1]]
            options = [u for u in heights if sign * (previous - u) >= PORT_PITCH - 1e-6]
        for u in sorted(options, key=lambda value: abs(value - tracks[net])):
            choice[net] = u
            search(index + 1, choice, moved + (abs(u - tracks[net]) > 1e-6))
            del choice[net]

    search(0, {}, 0)
    if best is None:
        raise RouteError(f"{band['name']}: the output ports don't fit in order")
    _, choice, found = best
    return {net: (found.get(net), choice[net]) for net in ports}


# Drawing

class Painter:
    """Draws band coordinates into the cell."""

    def __init__(self):
        self.drawing = kit.Drawing("nonoverlap")

    def rect(self, band, layer, x1, u1, x2, u2):
        y1, y2 = absolute(band, u1), absolute(band, u2)
        self.drawing.rect(layer, x1, min(y1, y2), x2, max(y1, y2))

    def via(self, x, y, vertical=False):
        d = self.drawing
        d.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        d.rect("Metal1", x - LANDING[0] / 2, y - LANDING[1] / 2, x + LANDING[0] / 2, y + LANDING[1] / 2)
        if vertical:
            d.rect("Metal2", x - 0.1, y - VIA_M2, x + 0.1, y + VIA_M2)
        else:
            d.rect("Metal2", x - VIA_M2, y - 0.1, x + VIA_M2, y + 0.1)


def draw_devices(painter, band):
    channel = band["channel"]
    for row in ("n", "p"):
        for mos in band["rows"][row]:
            low, high = (-mos.width, 0.0) if row == "n" else (channel, channel + mos.width)
            bottom = min(absolute(band, low), absolute(band, high))
            fingers = len(mos.gates)
            params = {"w": f"{mos.width * fingers:.4g}u", "l": f"{mos.length:.4g}u", "ng": fingers}
            painter.drawing.device(mos.pcell, params, mos.x, bottom)


def draw_routes(painter, band, ports):
    tracks = band["tracks_of"]
    nets = {}
    for pin in band["pins"]:
        nets.setdefault(pin.net, []).append(pin)
    for _, shape in band["fixed"]:
        painter.rect(band, *shape)
    for pin in band["through"]:
        for shape in pin.fixed:
            painter.rect(band, *shape)
        for u in (pin.low, pin.high):
            painter.via(pin.x, absolute(band, u), vertical=True)
    for net, pins in nets.items():
        track = tracks.get(net)
        placed = []
        for pin in sorted(pins, key=lambda item: item.x if track is None else item.at(track)):
            for shape in pin.shapes(track):
                painter.rect(band, *shape)
            if track is None:
                continue
            x, y = pin.at(track), absolute(band, track)
            # Two vias of a net closer than the via spacing become one, with their landings joined
            if placed and x - placed[-1] < VIA_SPACE:
                painter.rect(band, "Metal1", placed[-1], track - LANDING[1] / 2, x, track + LANDING[1] / 2)
            else:
                painter.via(x, y)
                placed.append(x)
            if pin.kind in ("gate", "ngate", "pgate"):
                painter.drawing.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            if pin.kind in ("from p side", "from n side"):
                end = pin.high if pin.kind == "from p side" else pin.low
                painter.via(x, absolute(band, end), vertical=True)
        if track is None:
            continue
        left, right = m2_span(pins, ())
        jog, port_u = ports.get(net, (None, track))
        if net in INPUTS:
            left = 0.0
        if net in OUTPUTS:
            right = WIDTH if jog is None else jog + VIA_M2
        painter.rect(band, "Metal2", left, track - 0.1, right, track + 0.1)
        if jog is not None:
            painter.via(jog, absolute(band, track))
            painter.via(jog, absolute(band, port_u))
            low, high = min(track, port_u), max(track, port_u)
            painter.rect(band, "Metal1", jog - LANDING[0] / 2, low, jog + LANDING[0] / 2, high)
            painter.rect(band, "Metal2", jog - VIA_M2, port_u - 0.1, WIDTH, port_u + 0.1)
        if net in INPUTS or net in OUTPUTS:
            x = 0.0 if net in INPUTS else WIDTH - PORT_STUB
            painter.rect(band, "Metal2", x, port_u - PORT_STUB / 2, x + PORT_STUB, port_u + PORT_STUB / 2)
            painter.drawing.label("Metal2", net, x + PORT_STUB / 2, absolute(band, port_u))


def draw_crossings(painter, bands):
    """Metal2 over each rail, between the lane vias on either side of it."""
    for index in range(len(bands) - 1):
        below, above = bands[index], bands[index + 1]
        y_below = absolute(below, below["n_via"] if below["mirrored"] else below["p_via"])
        y_above = absolute(above, above["p_via"] if above["mirrored"] else above["n_via"])
        upward = "from n side" if below["mirrored"] else "from p side"
        downward = "from p side" if above["mirrored"] else "from n side"
        lows = {(pin.net, pin.x) for pin in below["pins"] if pin.kind == upward}
        lows |= {(pin.net, pin.x) for pin in below["through"]}
        highs = {(pin.net, pin.x) for pin in above["pins"] if pin.kind == downward}
        highs |= {(pin.net, pin.x) for pin in above["through"]}
        for _, x in lows & highs:
            painter.drawing.rect("Metal2", x - 0.1, y_below - VIA_M2, x + 0.1, y_above + VIA_M2)


def draw_supplies(painter, bands, rails, top):
    d = painter.drawing
    for _, low, high in rails:
        d.rect("Metal1", 0.0, low, WIDTH, high)

    # tie the substrate and the wells under the rails
    d.device("ptap1", {"w": f"{WIDTH - 0.6:.3f}u", "l": "0.4u"}, 0.3, BOTTOM_TIE)
    for net, low, high in rails[1:-1]:
        if net == "VSS":
            d.device("ptap1", {"w": f"{WIDTH - 0.6:.3f}u", "l": "0.4u"}, 0.3, low + 0.1)
        else:
            d.device("ntap1", {"w": f"{WIDTH - 1.24:.3f}u", "l": f"{high - low:.3f}u"}, 0.62, low)
    # The top tie stays outside the thick oxide, where its well enclosure is 0.24 um instead of 0.62 um (NW.e).
    d.device("ntap1", {"w": f"{WIDTH - 0.48:.3f}u", "l": "0.6u"}, 0.24, top - 0.84)
    d.label("Metal1", "VSS", 0.4, BOTTOM_RAIL / 2)
    d.label("Metal1", "VDD", 0.4, top - TOP_RAIL / 2)

    # wells, PMOS implant and thick oxide
    edges = [absolute(band, band["channel"] - 0.62) for band in bands]
    d.rect("NWell", 0.0, edges[0], WIDTH, edges[1])
    d.rect("NWell", 0.0, edges[2], WIDTH, top)
    for band in bands:
        pmos_row = band["rows"]["p"]
        left = min(mos.x for mos in pmos_row) - 0.18
        right = max(mos.right for mos in pmos_row) + 0.18
        height = max(mos.width for mos in pmos_row)
        painter.rect(band, "pSD", left, band["channel"] - 0.4, right, band["channel"] + height + 0.4)
    d.rect("ThickGateOx", 0.0, BOTTOM_TIE + 0.4 + 0.27, WIDTH, top - 0.84 - 0.27)


def draw_straps(painter, rails, x_vss, x_vdd):
    """Join the inner rails to the outer ones: VSS up from the bottom rail, VDD down from the top rail.
    Each strap is Metal1 inside the bands and Metal2 over the rail of the other supply."""
    d = painter.drawing
    half = STRAP / 2
    for x, start, cross, end in ((x_vss, rails[0][2], rails[1], rails[2][1]),
                                 (x_vdd, rails[1][2], rails[2], rails[3][1])):
        below, above = cross[1] - RAIL_VIA, cross[2] + RAIL_VIA
        d.rect("Metal1", x - half, start - 0.1, x + half, below + LANDING[1] / 2)
        d.rect("Metal1", x - half, above - LANDING[1] / 2, x + half, end + 0.1)
        for y in (below, above):
            painter.via(x, y, vertical=True)
        d.rect("Metal2", x - 0.1, below - VIA_M2, x + 0.1, above + VIA_M2)


# Build

def build(rng):
    """Place, route and draw the cell; raises RouteError where this choice of lanes doesn't route."""
    stacked = bands()
    for index, band in enumerate(stacked):
        place(band)
        frame(band, index == 0, index == len(stacked) - 1)
        band["pins"], band["fixed"] = stripe_pins(band)
        band["pins"] += gate_pins(band)
        band["through"] = []
    rails, top = stack(stacked)
    # the straps run beyond the devices of the lower two bands, right of every jog of the reset band
    x_vss = max(stacked[0]["right"], stacked[1]["right"]) + 0.6
    x_vdd = x_vss + 0.6
    lanes(stacked, [x_vss, x_vdd], rng)

    painter = Painter()
    for band in stacked:
        router = Router(band)
        inputs = frozenset(net for net in router.routed if net in INPUTS)
        try:
            band["tracks_of"] = router.solve(inputs, port_order(band))
        except RouteError:
            band["tracks_of"] = router.solve(inputs, ())
        right = max([router.span[net][1] for net in router.routed if net not in OUTPUTS] + [band["right"]])
        slots = [round(right + 0.5 + JOG_PITCH * k, 3) for k in range(12)]
        slots = [x for x in slots if x < WIDTH - 1.0 and min(abs(x - x_vss), abs(x - x_vdd)) > JOG_PITCH]
        ports = fan_out(band, slots)
        draw_devices(painter, band)
        draw_routes(painter, band, ports)
        jogs = sum(jog is not None for jog, _ in ports.values())
        print(f"{band['name']}: {len(router.routed)} nets routed, {jogs} ports jogged")
    draw_crossings(painter, stacked)
    draw_supplies(painter, stacked, rails, top)
    draw_straps(painter, rails, x_vss, x_vdd)
    return painter


def main():
    for attempt in range(ATTEMPTS):
        try:
            painter = build(None if attempt == 0 else random.Random(attempt))
        except RouteError as error:
            print(f"attempt {attempt}: {error}")
            continue
        painter.drawing.write(OUTPUT)
        return 0
    print(f"error: no routing found in {ATTEMPTS} attempts", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
