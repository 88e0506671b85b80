#!/usr/bin/env python3
"""Capacitor array layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "gds" / "caparray.gds"

# Grid of unit caps; TM1 plates 1.9 um apart and Metal5 plates 0.39 um apart at this pitch
PITCH = 8.2
SIDE = 6.61
UNIT = {"w": "6.61u", "l": "6.61u"}
ROWS, COLUMNS = 6, 10
TOP = (ROWS - 1) * PITCH + SIDE

# Lines over each column, as offsets from the unit's corner; left serves C2, right C1
TOP_LINES = {"left": (0.255, 2.255), "right": (4.355, 6.355)}
# Bottom lines are narrow and far apart, because OUT and C1A pass under each other's plates
BOTTOM_LINES = {"left": (1.525, 1.885), "right": (4.725, 5.085)}

# Buses above and below the array
C1B_BUS = (49.3, 51.3)
X_BUS = (53.4, 55.4)
C1A_BUS = (-2.4, -1.6)
OUT_BUS = (-4.2, -3.4)

# Ratio trim and replica, centred on one row above the X bus
TRIM_Y = 60.0
TRIM = [
    ("XCR", 3.3, 3.3, 3.3),
    ("XCT0B", 1.77, 1.77, 9.3),
    ("XCT0A", 1.77, 1.77, 14.3),
    ("XCT1", 1.14, 1.15, 19.3),
    ("XCT2", 1.63, 1.63, 24.3),
    ("XCT3", 2.33, 2.33, 29.3),
]
ON_X = ("XCT0A", "XCT1", "XCT2", "XCT3")
REPLICA_LINE = (-3.0, -2.3)


def middle(span):
    return (span[0] + span[1]) / 2


def inner(row, column):
    return 0 < row < ROWS - 1 and 0 < column < COLUMNS - 1


def unit_net(row, column):
    """C1 and C2 as a checkerboard in the inner 4 by 8, so both share one centroid."""
    if not inner(row, column):
        return "dummy"
    return "C2" if (row + column) % 2 == 0 else "C1"


def draw():
    drawing = kit.Drawing("caparray")
    rect, via = drawing.rect, drawing.via

    # Place the units
    for row in range(ROWS):
        for column in range(COLUMNS):
            drawing.device("cmim", UNIT, column * PITCH, row * PITCH)

    # Tap each unit to the lines of its own net; the dummy rows pass under C1 and C2 lines untapped
    for row in range(ROWS):
        for column in range(COLUMNS):
            x, y = column * PITCH, row * PITCH + SIDE / 2
            if inner(1, column):
                sides = {"C2": ["left"], "C1": ["right"], "dummy": []}[unit_net(row, column)]
            else:
                sides = ["left", "right"]
            for side in sides:
                via("TopMetal1", "TopMetal2", x + middle(TOP_LINES[side]), y)
                via("Metal4", "Metal5", x + middle(BOTTOM_LINES[side]), y, 1, 4)

    # Run the lines over every column
    for column in range(COLUMNS):
        x = column * PITCH
        ends = {"left": (X_BUS[1], OUT_BUS[0]), "right": (C1B_BUS[1], C1A_BUS[0])}
        for side in ("left", "right"):
            top_end, bottom_end = ends[side] if inner(1, column) else (TOP, 0.0)
            rect("TopMetal2", x + TOP_LINES[side][0], 0.0, x + TOP_LINES[side][1], top_end)
            rect("Metal4", x + BOTTOM_LINES[side][0], bottom_end, x + BOTTOM_LINES[side][1], TOP)

    # Join the lines into buses
    first, last = PITCH, (COLUMNS - 2) * PITCH
    for column in range(1, COLUMNS - 1):
        x = column * PITCH
        via("TopMetal1", "TopMetal2", x + middle(TOP_LINES["right"]), middle(C1B_BUS))
        via("Metal3", "Metal4", x + middle(BOTTOM_LINES["right"]), middle(C1A_BUS), 1, 2)
    rect("TopMetal1", TRIM[0][3] - 0.95, C1B_BUS[0], last + TOP_LINES["right"][1], C1B_BUS[1])
    rect("TopMetal2", first + TOP_LINES["left"][0], X_BUS[0], last + TOP_LINES["left"][1], X_BUS[1])
    rect("Metal3", REPLICA_LINE[0], C1A_BUS[0], last + BOTTOM_LINES["right"][1], C1A_BUS[1])
    rect("Metal4", first + BOTTOM_LINES["left"][0], OUT_BUS[0], last + BOTTOM_LINES["left"][1], OUT_BUS[1])

    # Tie the dummy ring together, plate by plate
    ring = [(0, column) for column in range(COLUMNS)] + [(ROWS - 1, column) for column in range(COLUMNS)]
    for row, column in ring[:-1]:
        if (row, column + 1) in ring:
            x, y = column * PITCH, row * PITCH + SIDE / 2
            rect("TopMetal1", x + SIDE - 0.155, y - 1.0, x + PITCH + 0.155, y + 1.0)
            rect("Metal5", x + SIDE + 0.6, y - 1.0, x + PITCH - 0.6, y + 1.0)
    for column in (0, COLUMNS - 1):
        for row in range(ROWS - 1):
            x, y = column * PITCH + SIDE / 2, row * PITCH
            rect("TopMetal1", x - 1.0, y + SIDE - 0.155, x + 1.0, y + PITCH + 0.155)
            rect("Metal5", x - 1.0, y + SIDE + 0.6, x + 1.0, y + PITCH - 0.6)

    # Tie the ring to the substrate beside the array
    right = (COLUMNS - 1) * PITCH
    tie_y = 2 * PITCH + SIDE / 2
    rect("TopMetal1", right + SIDE - 0.155, tie_y - 1.0, right + 14.2, tie_y + 1.0)
    rect("Metal5", right + SIDE + 0.6, tie_y - 1.0, right + 14.2, tie_y + 1.0)
    via("Metal5", "TopMetal1", right + 13.1, tie_y)
    drawing.device("ptap1", {"w": "2u", "l": "2u"}, right + 12.1, tie_y - 6.7)
    via("Metal1", "Metal5", right + 13.1, tie_y - 5.7, 2, 2)
    rect("Metal5", right + 12.6, tie_y - 6.0, right + 13.6, tie_y - 1.0)
    drawing.label("Metal5", "VSS", right + 13.1, tie_y)

    # Place the ratio trim and the replica
    for name, width, length, x in TRIM:
        drawing.device("cmim", {"w": f"{width}u", "l": f"{length}u"}, x - width / 2, TRIM_Y - length / 2)
        if name in ON_X:
            via("TopMetal1", "TopMetal2", x, TRIM_Y)
            rect("TopMetal2", x - 1.0, X_BUS[1], x + 1.0, TRIM_Y + 1.0)
        else:
            # TM1 over the plate, wide enough for TM1.a
            rect("TopMetal1", x - 0.95, TRIM_Y - 0.95, x + 0.95, TRIM_Y + 0.95)

    # Wire the replica to C1B and C1A
    replica = TRIM[0][3]
    rect("TopMetal1", replica - 0.95, C1B_BUS[0], replica + 0.95, TRIM_Y)
    via("Metal4", "Metal5", replica - 1.3, TRIM_Y, 1, 4)
    rect("Metal4", REPLICA_LINE[0], TRIM_Y - 0.35, replica - 0.95, TRIM_Y + 0.35)
    rect("Metal4", REPLICA_LINE[0], C1A_BUS[0], REPLICA_LINE[1], TRIM_Y + 0.35)
    via("Metal3", "Metal4", middle(REPLICA_LINE), middle(C1A_BUS), 2, 2)

    # Join the series pair at M0
    pair_top, pair_bottom = TRIM[1][3], TRIM[2][3]
    rect("Metal5", pair_bottom - 0.5, TRIM_Y + 1.0, pair_bottom + 0.5, TRIM_Y + 4.0)
    via("Metal5", "TopMetal1", pair_bottom, TRIM_Y + 3.5)
    rect("TopMetal1", pair_top - 0.95, TRIM_Y + 2.68, pair_bottom + 0.82, TRIM_Y + 4.32)
    rect("TopMetal1", pair_top - 0.95, TRIM_Y, pair_top + 0.95, TRIM_Y + 4.32)

    # Label the ports
    centre = middle((first, last + PITCH))
    drawing.label("TopMetal2", "X", centre, middle(X_BUS))
    drawing.label("TopMetal1", "C1B", centre, middle(C1B_BUS))
    drawing.label("Metal4", "OUT", centre, middle(OUT_BUS))
    drawing.label("Metal3", "C1A", centre, middle(C1A_BUS))
    drawing.label("TopMetal1", "M0", pair_top, TRIM_Y + 3.5)
    for port, (name, width, length, x) in zip(("T0", "T1", "T2", "T3"), TRIM[1:2] + TRIM[3:]):
        drawing.label("Metal5", port, x, TRIM_Y - length / 2 - 0.3)
    return drawing


if __name__ == "__main__":
    draw().write(OUTPUT)
