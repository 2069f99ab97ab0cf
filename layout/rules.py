#!/usr/bin/env python3
"""Latch-up and wide-metal spacing rules"""
import argparse
import math
import sys
from dataclasses import dataclass, field

import klayout.db as db

# GDS layers of the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "IND": (27, 0),
}

TIE_REACH = 20.0
CIRCLE_POINTS = 256
PLACES_SHOWN = 20


@dataclass
class SpacingRule:
    name: str
    layer: str
    width: float
    run: float
    space: float
    exclude: str = ""


SPACING_RULES = [
    SpacingRule("M1.e", "Metal1", width=0.3, run=1.0, space=0.22),
    SpacingRule("M1.f", "Metal1", width=10.0, run=10.0, space=0.6),
    *[rule for n in range(2, 6) for rule in (
        SpacingRule(f"M{n}.e", f"Metal{n}", width=0.39, run=1.0, space=0.24),
        SpacingRule(f"M{n}.f", f"Metal{n}", width=10.0, run=10.0, space=0.6))],
    SpacingRule("TM2.bR", "TopMetal2", width=5.0, run=50.0, space=5.0, exclude="IND"),
]


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


class InputError(Exception):
    pass


@dataclass
class Outcome:
    rule: str
    summary: str
    places: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.places


class Drawing:
    """The top cell of one GDS file, flattened layer by layer."""

    def __init__(self, path):
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except Exception as error:
            raise InputError(f"cannot read {path}: {error}") from None
        tops = self.layout.top_cells()
        if not tops:
            raise InputError(f"{path} has no top cell")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise InputError(f"{path} has {len(tops)} top cells ({names}), expected one")
        self.top = tops[0]
        self.dbu = self.layout.dbu
        self.regions = {}

    def region(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*LAYERS[name])
            region = db.Region()
            if index is not None:
                region = db.Region(self.top.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        return self.regions[name]

    def units(self, microns):
        return int(round(microns / self.dbu))

    def microns(self, units):
        return units * self.dbu

    def place(self, point):
        return f"({self.microns(point.x):.3f}, {self.microns(point.y):.3f})"


def circle(radius):
    """Polygon inside a circle of the given radius, in database units."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def reach(ties, radius):
    return ties.minkowski_sum(circle(radius)).merged()


def farthest_from_ties(nplus, ties, resolution):
    """Greatest distance of any N+ point from a tie, found by bisection."""
    span = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(span.width(), span.height())) + resolution
    while high - low > resolution:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_latchup(drawing):
    """LU.b: every part of N+ active outside NWell lies within 20 um of a substrate tie."""
    activ = drawing.region("Activ")
    psd = drawing.region("pSD")
    outside_wells = drawing.region("NWell") + drawing.region("PWell.block")

    # Derive N+ areas and ties as the kit's deck does
    nplus = (activ - psd - drawing.region("nSD.block") - outside_wells).merged()
    ties = ((activ & psd) - outside_wells).merged()
    counts = f"{counted(nplus.count(), 'N+ area')} outside NWell, {counted(ties.count(), 'tie')}"
    if nplus.is_empty():
        return Outcome("LU.b", f"{counts}, nothing to check")
    if ties.is_empty():
        places = [f"N+ at {drawing.place(polygon.bbox().center())} has no tie"
                  for polygon in nplus.each()]
        return Outcome("LU.b", f"{counts}", places)

    # Measure the farthest N+ point, then the parts beyond reach
    farthest = farthest_from_ties(nplus, ties, drawing.units(0.01))
    summary = (f"{counts}, farthest N+ {drawing.microns(farthest):.2f} um from a tie"
               f" (at most {TIE_REACH:g} um)")
    beyond = (nplus - reach(ties, drawing.units(TIE_REACH))).merged()
    places = [f"N+ beyond reach at {drawing.place(polygon.bbox().center())},"
              f" {polygon.area() * drawing.dbu ** 2:.3f} um2" for polygon in beyond.each()]
    return Outcome("LU.b", summary, places)


def projected_run(pair):
    """Length over which the two edges of a pair face each other."""
    first, second = pair.first, pair.second
    direction = second.d()
    length = math.hypot(direction.x, direction.y)
    if length == 0:
        return 0.0
    along = []
    for point in (first.p1, first.p2):
        offset = point - second.p1
        along.append((offset.x * direction.x + offset.y * direction.y) / length)
    return max(0.0, min(max(along), length) - max(min(along), 0.0))


def facing(pair):
    """The same key for a pair of edges whichever edge comes first."""
    edges = [tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))
             for edge in (pair.first, pair.second)]
    return tuple(sorted(edges))


def spacing_place(drawing, pair):
    space = drawing.microns(pair.distance())
    run = drawing.microns(projected_run(pair))
    return f"{space:.3f} um over {run:.3f} um at {drawing.place(pair.bbox().center())}"


def check_spacing(drawing, rule):
    """Space beside every line wider than rule.width over a run above rule.run."""
    metal = drawing.region(rule.layer)
    describe = (f"{rule.layer} wider than {rule.width:g} um over a run above {rule.run:g} um,"
                f" at least {rule.space:g} um")
    if metal.is_empty():
        return Outcome(rule.name, f"{describe}: no shapes")

    # Keep the parts wider than rule.width, as the kit's deck does, less inductor windings
    half = drawing.units(rule.width / 2)
    candidates = metal - drawing.region(rule.exclude) if rule.exclude else metal
    wide = candidates.sized(-half).sized(half).merged()
    shapes = f"{counted(metal.count(), 'shape')}, {wide.count()} wide"
    if wide.is_empty():
        return Outcome(rule.name, f"{describe}: {shapes}, nothing to check")

    # Search twice the rule's space so the least space is found also when it passes.
    # Shielding stays off because a wide line's own edges would hide a wide neighbour from
    # it; the kit's deck keeps shielding on and so misses two wide lines face to face.
    search = drawing.units(2 * rule.space)
    pairs = metal.separation_check(wide, search, False, db.Metrics.Euclidian, None,
                                   drawing.units(rule.run) + 1, None, False)
    unique = {facing(pair): pair for pair in pairs.each()}
    found = sorted(unique.values(), key=lambda pair: pair.distance())
    if not found:
        return Outcome(rule.name, f"{describe}: {shapes}, none within {2 * rule.space:g} um")

    least = drawing.microns(found[0].distance())
    limit = drawing.units(rule.space)
    places = [spacing_place(drawing, pair) for pair in found if pair.distance() < limit]
    return Outcome(rule.name, f"{describe}: {shapes}, least space {least:.3f} um", places)


def check_file(path):
    """Check one GDS file and return its outcomes."""
    drawing = Drawing(path)
    if all(drawing.region(name).is_empty() for name in LAYERS):
        raise InputError(f"{path}: top cell {drawing.top.name} has no shape on any checked layer")
    print(f"{path}: top cell {drawing.top.name}, dbu {drawing.dbu:g} um")
    outcomes = [check_latchup(drawing)]
    outcomes += [check_spacing(drawing, rule) for rule in SPACING_RULES]
    return outcomes


def report(outcome):
    verdict = "pass" if outcome.passed else f"FAIL, {counted(len(outcome.places), 'violation')}"
    print(f"  {outcome.rule:<7} {outcome.summary}: {verdict}")
    for place in outcome.places[:PLACES_SHOWN]:
        print(f"          {place}")
    if len(outcome.places) > PLACES_SHOWN:
        print(f"          and {len(outcome.places) - PLACES_SHOWN} more")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules on drawn GDS files.")
    parser.add_argument("gds", nargs="+", help="GDS files, each checked from its top cell down")
    arguments = parser.parse_args(argv)

    violations = 0
    unread = 0
    for path in arguments.gds:
        try:
            outcomes = check_file(path)
        except InputError as error:
            print(f"{error}: FAIL")
            unread += 1
            continue
        for outcome in outcomes:
            report(outcome)
        violations += sum(len(outcome.places) for outcome in outcomes)

    # Print the verdict over every file
    files = len(arguments.gds)
    if unread:
        print(f"rules: FAIL, {unread} of {counted(files, 'file')} could not be checked,"
              f" {counted(violations, 'violation')}")
        return 2
    if violations:
        print(f"rules: FAIL, {counted(violations, 'violation')} in {counted(files, 'file')}")
        return 1
    print(f"rules: PASS, {counted(files, 'file')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
