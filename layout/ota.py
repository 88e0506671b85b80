"""OTA layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

TRACK_PITCH = 0.56
TRACK_WIDTH = 0.3
CHANNEL_MARGIN = 0.45
GATE_CONTACT = 0.45
GATE_ZONE = 0.75
BAND_GAP = 3.0
STUB_WIDTH = 0.16
COLUMN_PITCH = 0.6
DEVICE_X = 4.6


class Mos:
    """One PCell of shared diffusion, with a net for every stripe and every gate."""

    def __init__(self, pcell, finger_width, length, stripes, gates, x):
        assert len(stripes) == len(gates) + 1
        self.pcell, self.finger_width, self.length = pcell, finger_width, length
        self.stripes, self.gates, self.x = stripes, gates, x
        self.pitch = length + 0.38
        self.height = finger_width

    def right(self):
        return self.x + len(self.gates) * self.pitch + 0.3


class Resistor:
    """The rppd laid on its side, nets given from left to right."""

    def __init__(self, nets, x):
        self.nets, self.x = nets, x
        self.height = 1.4

    def right(self):
        return self.x + 11.22


def interdigitated(order, drain, gate, source, pcell, finger_width, length, gap, x):
    """Fingers in the given order between two dummies on the supply.

    The dummies get diffusion of their own, because a dummy that shares the outer drain
    loads stage1 or mirror with its gate and junction."""
    supply = "VDD" if pcell == "pmosHV" else "VSS"
    stripes = [drain[order[0]]]
    for index, device in enumerate(order):
        stripes.append(source if index % 2 == 0 else drain[device])
    pitch = length + 0.38
    dummy = pitch + 0.3 + gap
    main = Mos(pcell, finger_width, length, stripes, [gate[device] for device in order], x + dummy)
    return [Mos(pcell, finger_width, length, [supply, supply], [supply], x), main,
            Mos(pcell, finger_width, length, [supply, supply], [supply], main.right() + gap)]


def mirror_fingers(order, x):
    return interdigitated(order, {"A": "mirror", "B": "stage1"}, {"A": "mirror", "B": "mirror"},
                          "VSS", "nmosHV", 5.0, 2.0, 0.3, x)


def pair_fingers(order, x):
    return interdigitated(order, {"A": "stage1", "B": "mirror"}, {"A": "INP", "B": "INN"},
                          "tail", "pmosHV", 10.0, 1.0, 1.08, x)


def sources(fingers, drain, x):
    stripes = ["VDD" if index % 2 == 0 else drain for index in range(fingers + 1)]
    return Mos("pmosHV", 8.0, 1.0, stripes, ["IBIAS"] * fingers, x)


def trim_units(stripes, x):
    """Unit trim sources, one 0.54 um finger for every gate between two stripes."""
    return Mos("pmosHV", 0.54, 4.6, stripes, ["IBIAS"] * (len(stripes) - 1), x)


def pairs(drains):
    """Stripes for two units on each drain, the drains between stripes on VDD."""
    stripes = ["VDD"]
    for drain in drains:
        stripes += [drain, "VDD"]
    return stripes


def trim_switch(bit, x):
    gates = [f"OST{bit}_B", f"OST{bit}"] if bit < 5 else ["OST5", "OST5_B"]
    return Mos("pmosHV", 0.6, 0.4, ["mirror", f"unit{bit}", "stage1"], gates, x)


def inverters(pcell, bits, x):
    """Inverter halves of one or two bits around a shared supply stripe."""
    supply = "VDD" if pcell == "pmosHV" else "VSS"
    width, length = (1.0, 0.4) if pcell == "pmosHV" else (0.5, 0.45)
    stripes = [f"OST{bits[0]}_B", supply] + [f"OST{bit}_B" for bit in bits[1:]]
    return Mos(pcell, width, length, stripes, [f"OST{bit}" for bit in bits], x)


# Rows from the bottom: an 'up' row has its gates below and its diffusion wires above
X0 = DEVICE_X
NMOS_ROWS = [
    ("up", [*mirror_fingers("ABBA", X0),
            Mos("nmosHV", 5.25, 0.5, ["OUT", "VSS"] * 3 + ["OUT"], ["stage1"] * 6, X0 + 16.0),
            inverters("nmosHV", [0, 1], X0 + 22.2), inverters("nmosHV", [2, 3], X0 + 24.6),
            inverters("nmosHV", [4, 5], X0 + 27.0)]),
    ("down", [*mirror_fingers("BAAB", X0 + 1.19), Resistor(["OUT", "comp"], X0 + 17.58)]),
]

# Trim sources, six units a row. The large weights are spread over the rows, so that a
# gradient along the column moves every weight alike. unit0 and the odd unit of unitf end
# their row, so that no other finger shares their drains.
TRIM_STRIPES = [
    *[pairs(drains) for drains in (["unit5", "unit4", "unit5"], ["unit5", "unit3", "unit5"],
                                   ["unit4", "unit5", "unit4"], ["unit5", "unit2", "unit5"],
                                   ["unit4", "unit5", "unit3"])],
    ["unit0", "VDD", "unitf", "VDD", "unitf", "VDD", "unitf"],
    pairs(["unitf", "unitf", "unit1"]),
    *[pairs(drains) for drains in (["unit3", "unit5", "unit4"], ["unit5", "unit2", "unit5"],
                                   ["unit4", "unit5", "unit4"], ["unit5", "unit3", "unit5"],
                                   ["unit5", "unit4", "unit5"])],
]
TRIM_ROWS = [("up" if index % 2 == 0 else "down", [trim_units(stripes, X0)])
             for index, stripes in enumerate(TRIM_STRIPES)]

PMOS_ROWS = [
    ("up", [*pair_fingers("ABBA", X0), sources(4, "tail", X0 + 12.6),
            inverters("pmosHV", [0, 1], X0 + 19.0), inverters("pmosHV", [2, 3], X0 + 21.5),
            inverters("pmosHV", [4, 5], X0 + 24.0)]),
    ("down", [*pair_fingers("BAAB", X0 + 0.69), sources(4, "tail", X0 + 12.6)]),
    ("up", [sources(14, "OUT", X0)]),
    ("down", [sources(14, "OUT", X0), Mos("pmosHV", 8.0, 1.0, ["IBIAS", "VDD"], ["IBIAS"], X0 + 20.3)]),
    *TRIM_ROWS,
    ("up", [trim_switch(0, X0 + 0.7), trim_switch(1, X0 + 6.1), trim_switch(2, X0 + 11.5),
            Mos("pmosHV", 0.6, 0.4, ["stage1", "unitf"], ["VSS"], X0 + 17.6),
            trim_switch(3, X0 + 21.6), trim_switch(4, X0 + 23.8), trim_switch(5, X0 + 26.0)]),
]

# Vertical Metal3 wires over the devices, left to right
COLUMN_NETS = ["INP", "INN", "IBIAS", "unit0", "unit1", "unit2", "unit3", "unit4", "unit5", "unitf",
               "mirror", "stage1", "OUT", "OST0", "OST0_B", "OST1", "OST1_B", "OST2", "OST2_B", "OST3", "OST3_B",
               "OST4", "OST4_B", "OST5", "OST5_B", "comp"]
SUPPLIES = {"VSS": "ptap1", "VDD": "ntap1"}
PORTS = ["INP", "INN", "OUT", "IBIAS", "OST5", "OST4", "OST3", "OST2", "OST1", "OST0", "VDD", "VSS"]

# Compensation capacitor over the NMOS rows
CAP_X = DEVICE_X + 1.0
CAP_Y = 3.4


def row_pins(orientation, segments):
    """Pins in row coordinates: (x, y, net, side), the active edge on the gate side at y = 0."""
    sign = 1 if orientation == "up" else -1
    pins = []
    for segment in segments:
        if isinstance(segment, Resistor):
            for x, net in zip((segment.x + 0.33, segment.x + 10.89), segment.nets):
                pins.append((x, sign * (segment.height - 0.7), net, "down" if sign < 0 else "up"))
            continue
        for index, net in enumerate(segment.stripes):
            x = segment.x + 0.15 + index * segment.pitch
            pins.append((x, sign * (segment.height - 0.1), net, orientation))
        for index, net in enumerate(segment.gates):
            x = segment.x + 0.34 + index * segment.pitch + segment.length / 2
            pins.append((x, -sign * GATE_CONTACT, net, "down" if sign > 0 else "up"))
    return pins


def row_span(orientation, segments):
    height = max(segment.height for segment in segments)
    return (-GATE_ZONE, height) if orientation == "up" else (-height, GATE_ZONE)


def channel_tracks(below, above):
    """Track order in a channel: nets of the row below, shared nets, nets of the row above."""
    below_nets = {pin[2] for pin in below}
    above_nets = {pin[2] for pin in above}
    shared = sorted(below_nets & above_nets)
    return sorted(below_nets - above_nets) + shared + sorted(above_nets - below_nets)


class Cell:
    def __init__(self):
        self.drawing = kit.Drawing("ota")
        self.channels = []  # (tracks {net: y}, stubs [(x, y_from, net)])
        self.columns = {}
        self.points = {}  # net: [(x, y)] where a column must reach
        self.rows = []

    def stack(self):
        """Place rows and channels from the bottom, with a gap between the NMOS and PMOS bands."""
        y = 0.0
        self.bands = []
        for rows in (NMOS_ROWS, PMOS_ROWS):
            band_bottom = y
            previous = []
            for orientation, segments in rows + [(None, None)]:
                pins = row_pins(orientation, segments) if segments else []
                below = [pin for pin in previous if pin[3] == "up"]
                above = [pin for pin in pins if pin[3] == "down"]
                nets = channel_tracks(below, above)
                height = 2 * CHANNEL_MARGIN + len(nets) * TRACK_PITCH
                tracks = {net: y + CHANNEL_MARGIN + (index + 0.5) * TRACK_PITCH for index, net in enumerate(nets)}
                channel_top = y + height
                if segments:
                    low, high = row_span(orientation, segments)
                    anchor = channel_top - low
                    placed = [(x, anchor + py, net, side) for x, py, net, side in pins]
                    self.rows.append((orientation, segments, anchor))
                    y = anchor + high
                else:
                    placed = []
                    y = channel_top
                stubs = [pin[:3] for pin in below] + [pin[:3] for pin in placed if pin[3] == "down"]
                self.channels.append((tracks, stubs, [pin[:3] for pin in below]))
                previous = placed
            self.bands.append((band_bottom, y))
            y += BAND_GAP

    def check_channels(self):
        """Refuse a channel where wires from above and below would cross."""
        for tracks, stubs, from_below in self.channels:
            below = set(from_below)
            lower = [stub for stub in stubs if stub in below]
            upper = [stub for stub in stubs if stub not in below]
            for xb, _, net_b in lower:
                for xa, _, net_a in upper:
                    if net_a != net_b and abs(xa - xb) < 0.45 and tracks[net_a] < tracks[net_b] + 0.5:
                        raise SystemExit(f"wires of {net_b} and {net_a} cross at x = {xb:.2f} and {xa:.2f}")

    def draw_rows(self):
        d = self.drawing
        for orientation, segments, anchor in self.rows:
            sign = 1 if orientation == "up" else -1
            for segment in segments:
                if isinstance(segment, Resistor):
                    top = anchor if sign < 0 else anchor + segment.height
                    d.device("rppd", {"w": "1u", "l": "10u"}, segment.x + 10.61, top - 1.2, 90)
                    continue
                fingers = len(segment.gates)
                params = {"w": f"{segment.finger_width * fingers:.4g}u", "l": f"{segment.length:.4g}u", "ng": fingers}
                d.device(segment.pcell, params, segment.x, anchor, 0, sign < 0)
                for index in range(fingers):
                    left = segment.x + 0.34 + index * segment.pitch
                    d.rect("GatPoly", left, anchor - sign * 0.1, left + segment.length, anchor - sign * 0.6)
                    d.via("GatPoly", "Metal1", left + segment.length / 2, anchor - sign * GATE_CONTACT)
            self.fill_implants(segments, anchor, sign)

    def fill_implants(self, segments, anchor, sign):
        """Close the gaps between PCells of a row in the implant and thick-oxide layers."""
        mos = [segment for segment in segments if isinstance(segment, Mos)]
        left = min(segment.x for segment in mos)
        right = max(segment.right() for segment in mos)
        height = max(segment.height for segment in mos)
        y1, y2 = sorted((anchor - sign * 0.9, anchor + sign * (height + 0.6)))
        self.drawing.rect("ThickGateOx", left - 0.62, y1, right + 0.62, y2)
        if mos[0].pcell == "pmosHV":
            y1, y2 = sorted((anchor - sign * 0.8, anchor + sign * (height + 0.4)))
            self.drawing.rect("pSD", left - 0.18, y1, right + 0.18, y2)

    def draw_channels(self):
        d = self.drawing
        for tracks, stubs, _ in self.channels:
            reach = {net: [] for net in tracks}
            for x, y_from, net in sorted(stubs):
                y = tracks[net]
                d.rect("Metal1", x - STUB_WIDTH / 2, y_from, x + STUB_WIDTH / 2, y)
                # Share the via of a wire of the same net close by, since two would merge into one bad cut
                near = [other for other in reach[net] if abs(other - x) < 0.45]
                if near:
                    d.rect("Metal1", min(near[0], x) - 0.145, y - 0.15, max(near[0], x) + 0.145, y + 0.15)
                else:
                    d.via("Metal1", "Metal2", x, y)
                reach[net].append(x)
            for net, y in tracks.items():
                for x in self.columns.get(net, []):
                    reach[net].append(x)
                    self.points.setdefault(net, []).append((x, y))
                    d.via("Metal2", "Metal3", x, y)
                xs = reach[net]
                d.rect("Metal2", min(xs) - 0.2, y - TRACK_WIDTH / 2, max(xs) + 0.2, y + TRACK_WIDTH / 2)

    def assign_columns(self, width):
        spans = {}
        for index, (tracks, _, _) in enumerate(self.channels):
            for net in tracks:
                spans.setdefault(net, set()).add(index)
        for index, net in enumerate(COLUMN_NETS):
            self.columns[net] = [DEVICE_X + 0.3 + index * COLUMN_PITCH]
        self.columns["VSS"] = [0.5, width - 0.5]
        self.columns["VDD"] = [2.3, width - 2.3]
        missing = [net for net, used in spans.items() if len(used) > 1 and net not in self.columns]
        if missing:
            raise SystemExit(f"nets in several channels without a column: {missing}")

    def draw_taps(self, width):
        d = self.drawing
        for (bottom, top), (net, pcell) in zip(self.bands, SUPPLIES.items()):
            for x in self.columns[net]:
                d.device(pcell, {"w": "1u", "l": f"{top - bottom:.3f}u"}, x - 0.5, bottom)
                for _, segments, anchor in self.rows:
                    if not bottom < anchor < top:
                        continue
                    d.rect("Metal2", x - 0.15, anchor - 0.55, x + 0.15, anchor + 0.55)
                    for y in (anchor - 0.3, anchor + 0.3):
                        d.via("Metal1", "Metal3", x, y)
                        self.points.setdefault(net, []).append((x, y))
        bottom, top = self.bands[1]
        d.rect("NWell", 1.1, bottom - 0.7, width - 1.1, top + 0.7)
        d.rect("ThickGateOx", 1.1, bottom - 0.7, width - 1.1, top + 0.7)

    def draw_capacitor(self):
        """Bottom plate on stage1 from a Metal5 tab, top plate on comp through TopMetal1."""
        d = self.drawing
        d.device("cmim", {"w": "20u", "l": "20u"}, CAP_X, CAP_Y)
        stage1 = self.columns["stage1"][0]
        d.rect("Metal5", stage1 - 0.5, CAP_Y - 2.0, stage1 + 0.5, CAP_Y - 0.5)
        d.via("Metal3", "Metal5", stage1, CAP_Y - 1.6)
        d.rect("Metal4", stage1 - 0.15, CAP_Y - 1.85, stage1 + 0.15, CAP_Y - 1.35)
        self.points["stage1"].append((stage1, CAP_Y - 1.6))
        comp = self.columns["comp"][0]
        pad = CAP_Y - 2.8
        d.rect("TopMetal1", comp - 1.0, pad - 0.82, comp + 1.0, CAP_Y + 1.5)
        d.via("Metal5", "TopMetal1", comp, pad)
        d.via("Metal3", "Metal5", comp, pad)
        d.rect("Metal4", comp - 0.15, pad - 0.25, comp + 0.15, pad + 0.25)
        self.points["comp"].append((comp, pad))

    def draw_columns(self):
        d = self.drawing
        for net, xs in self.columns.items():
            for x in xs:
                ys = [y for px, y in self.points.get(net, []) if abs(px - x) < 1e-6]
                if len(ys) < 2:
                    continue
                d.rect("Metal3", x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)
                if net in PORTS and x == xs[0]:
                    d.label("Metal3", net, x, (min(ys) + max(ys)) / 2)


def main():
    cell = Cell()
    cell.stack()
    cell.check_channels()
    right = max(segment.right() for _, segments, _ in cell.rows for segment in segments)
    width = right + 4.2
    cell.assign_columns(width)
    cell.draw_rows()
    cell.draw_channels()
    cell.draw_taps(width)
    cell.draw_capacitor()
    cell.draw_columns()
    cell.drawing.write(Path(__file__).resolve().parent.parent / "build" / "gds" / "ota.gds")


if __name__ == "__main__":
    main()
