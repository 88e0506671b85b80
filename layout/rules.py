#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
TIE_DISTANCE = 20.0
# A 64-gon inside the circle keeps the tie distance exact along the axes and errs short elsewhere
CIRCLE_SIDES = 64
# Search range of the farthest N+ point, and the steps of its bisection
FARTHEST_SEARCH = 200.0
BISECTIONS = 16


@dataclass(frozen=True)
class SpaceRule:
    name: str
    layer: str
    wider_than: float
    run_above: float
    space: float


SPACE_RULES = [
    SpaceRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    *[SpaceRule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[SpaceRule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)],
    SpaceRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    """A layout that can't be read or measured."""


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable layout ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


# Latch-up tie distance

def grown(ties, distance, dbu):
    """Every point within distance of a tie."""
    if distance <= 0:
        return ties.dup()
    radius = distance / dbu
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES))) for k in range(CIRCLE_SIDES)]
    return ties.minkowski_sum(db.Polygon(points)).merged() + ties


def tie_distance(layout, top):
    """N+ outside an n-well beyond 20 um of a p+ substrate tie, and the farthest N+ point in um."""
    active, select, well = (region(layout, top, name) for name in ("Activ", "pSD", "NWell"))
    nplus = active - select - well
    ties = (active & select) - well
    if nplus.is_empty():
        return db.Region(), None
    if ties.is_empty():
        return nplus, math.inf
    beyond = nplus - grown(ties, TIE_DISTANCE, layout.dbu)
    if (nplus - grown(ties, FARTHEST_SEARCH, layout.dbu)).count():
        return beyond, math.inf
    low, high = 0.0, FARTHEST_SEARCH
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if (nplus - grown(ties, middle, layout.dbu)).is_empty():
            high = middle
        else:
            low = middle
    return beyond, high


# Wide-metal spacing

def wide_space(layout, top, rule):
    """Violating edge pairs beside lines wider than the rule's width, and the smallest such space seen."""
    metal = region(layout, top, rule.layer)
    half = um(layout, rule.wider_than) // 2 + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return db.EdgePairs(), None
    wide_boundary = wide.edges() & metal.edges()
    reach = um(layout, 2 * rule.space)
    pairs = metal.space_check(reach, False, db.Metrics.Euclidian, None, um(layout, rule.run_above) + 1)
    beside = [pair for pair in pairs.each()
              if not (db.Edges([pair.first, pair.second]) & wide_boundary).is_empty()]
    smallest = min((pair.distance() * layout.dbu for pair in beside), default=None)
    limit = um(layout, rule.space)
    violations = db.EdgePairs([pair for pair in beside if pair.distance() < limit])
    return violations, smallest


# Report

def check(path):
    """Print the figures of one layout and return its number of violations."""
    layout, top = load(path)
    name = top.name
    print(f"{path}: cell {name}")
    beyond, farthest = tie_distance(layout, top)
    if farthest is None:
        print(f"  LU.b  no N+ outside an n-well")
    else:
        shown = "no tie" if math.isinf(farthest) else f"{farthest:.3f} um"
        print(f"  LU.b  farthest N+ from a substrate tie: {shown} (at most {TIE_DISTANCE:g} um)")
    failures = beyond.count()
    for box in [polygon.bbox() for polygon in beyond.each()][:5]:
        print(f"  LU.b  violation: N+ beyond {TIE_DISTANCE:g} um of a tie at {box.to_dtype(layout.dbu)}")
    for rule in SPACE_RULES:
        violations, smallest = wide_space(layout, top, rule)
        seen = "no wide line with a neighbour in reach" if smallest is None else f"smallest space {smallest:.3f} um"
        print(f"  {rule.name}  {rule.layer} wider than {rule.wider_than:g} um over a run above {rule.run_above:g} um: "
              f"{seen} (at least {rule.space:g} um)")
        for pair in list(violations.each())[:5]:
            print(f"  {rule.name}  violation: {pair.distance() * layout.dbu:.3f} um at {pair.bbox().to_dtype(layout.dbu)}")
        failures += violations.count()
    print(f"  {name}: {failures} violations")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on GDS files")
    parser.add_argument("layouts", nargs="+", help="GDS files, one top cell each")
    args = parser.parse_args(argv)
    total = 0
    try:
        for path in args.layouts:
            total += check(path)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"rule_violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
