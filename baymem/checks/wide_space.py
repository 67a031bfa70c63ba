"""Wide-line metal space check"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from baymem.checks.structure import region, um
from baymem.layout.connectivity import read
from baymem.tech import WIDE_SPACES


class Failure(Exception):
    """An input that the check can't use."""


def read_layout(gds):
    """The layout of one GDS file with a single top cell, drawn in nm."""
    gds = Path(gds)
    if not gds.is_file():
        raise Failure(f"layout {gds} is missing")
    try:
        layout = read(gds)
    except ValueError as error:
        raise Failure(str(error)) from error
    if layout.dbu != 0.001:
        raise Failure(f"layout {gds} has a database unit of {layout.dbu} um, not 0.001 um")
    return layout


def projection(segment, edge):
    """Length in nm of the part of the segment that projects onto the edge."""
    direction = db.DVector(edge.p2 - edge.p1)
    length = direction.length()
    unit = direction * (1.0 / length)
    start = db.DVector(segment.p1 - edge.p1).sprod(unit)
    end = db.DVector(segment.p2 - edge.p1).sprod(unit)
    return min(max(start, end), length) - max(min(start, end), 0.0)


def violations(metal, rule):
    """Edge pairs closer than the rule's space where one side is a wide line over more than the run."""
    if metal.is_empty():
        return []

    # Keep only the parts of the metal wider than the rule's width
    half = rule.width // 2
    wide_edges = metal.sized(-half).sized(half).edges()

    # Find every pair of facing edges under the space, notches of one shape included
    pairs = metal.space_check(rule.space, False, db.Region.Euclidian, None, rule.run, None)

    # Keep the pairs where a wide part of one edge faces the other over more than the run
    found = []
    for pair in pairs.each():
        for own, other in ((pair.first, pair.second), (pair.second, pair.first)):
            wide = db.Edges([own]) & wide_edges
            if any(projection(segment, other) > rule.run for segment in wide.each()):
                found.append(pair)
                break
    return found


def check(gds):
    """Run every wide-line space rule on one layout and return the problems found."""
    print(f"wide space: reading {gds}")
    layout = read_layout(gds)
    print(f"wide space: top cell {layout.top_cell().name}")

    # Refuse a layout with no metal at all, which has nothing to judge
    layers = dict.fromkeys(rule.layer for rule in WIDE_SPACES.values())
    regions = {layer: region(layout, layer) for layer in layers}
    if all(shapes.is_empty() for shapes in regions.values()):
        raise Failure(f"layout {gds} holds no shape on {', '.join(regions)}")

    # Run each rule and name every place it is broken
    problems = []
    for name, rule in WIDE_SPACES.items():
        found = violations(regions[rule.layer], rule)
        print(f"wide space: {name} on {rule.layer}, space {um(rule.space)} um beside a line wider than "
              f"{um(rule.width)} um over more than {um(rule.run)} um: {len(found)} place(s)")
        if not found:
            continue
        places = sorted(found, key=lambda pair: (pair.bbox().center().x, pair.bbox().center().y))
        least = min(pair.distance() for pair in found)
        where = ", ".join(f"({um(pair.bbox().center().x)}, {um(pair.bbox().center().y)})" for pair in places)
        problems.append(f"{name}: {len(found)} place(s) where {rule.layer} stands under {um(rule.space)} um "
                        f"beside a line wider than {um(rule.width)} um over more than {um(rule.run)} um, "
                        f"least {um(least)} um, at {where} um")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m baymem.checks.wide_space",
                                     description="Check the kit's spaces beside wide metal lines (M1.e, M1.f, "
                                                 "Mn.e, Mn.f) on drawn layouts.")
    parser.add_argument("layouts", nargs="+", help="GDS files")
    arguments = parser.parse_args(argv)

    # Check each layout in turn
    failed = 0
    for gds in arguments.layouts:
        try:
            problems = check(gds)
        except Failure as error:
            problems = [str(error)]
        for problem in problems:
            print(f"wide space: FAIL {gds}: {problem}")
        if problems:
            failed += 1
        else:
            print(f"wide space: PASS {gds}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
