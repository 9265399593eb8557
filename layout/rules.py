#!/usr/bin/env python3
"""Latch-up and wide-metal spacing rules."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

try:
    import klayout.db as db
except ImportError:
    db = None

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_LIMIT_UM = 20.0

# Grow ties by a polygon inscribed in the circle, so that a distance can come out high by well under
# 1 nm but never low.
CIRCLE_POINTS = 512


@dataclass
class WideRule:
    name: str
    layer: str
    width: float
    run: float
    space: float
    excluded: str = ""


WIDE_RULES = [WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22), WideRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
WIDE_RULES += [WideRule("Mn.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
WIDE_RULES += [WideRule("Mn.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)]
WIDE_RULES += [WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, excluded="IND")]


class InputError(Exception):
    pass


@dataclass
class Result:
    rule: str
    layer: str
    passed: bool
    text: str
    figure: float = None
    place: tuple = None
    violations: int = 0

    def line(self):
        verdict = "PASS" if self.passed else "FAIL"
        return f"{self.rule:<7} {self.layer:<10} {verdict}  {self.text}"


def log(text):
    print(text, flush=True)


def um(value, dbu):
    return round(value * dbu, 4)


def place_text(place):
    return f"({place[0]:.3f}, {place[1]:.3f})"


# Layout access

def load(path, top=None):
    if not os.path.isfile(path):
        raise InputError(f"no such file: {path}")
    if os.path.getsize(path) == 0:
        raise InputError(f"empty file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None

    tops = sorted(cell.name for cell in layout.top_cells())
    if top:
        cell = layout.cell(top)
        if cell is None:
            raise InputError(f"no cell {top} in {path} (top cells: {', '.join(tops) or 'none'})")
    elif len(tops) == 1:
        cell = layout.cell(tops[0])
    elif not tops:
        raise InputError(f"{path} holds no cell")
    else:
        raise InputError(f"{path} has several top cells ({', '.join(tops)}), choose one with --top")

    if cell.is_empty() or cell.bbox().empty():
        raise InputError(f"cell {cell.name} in {path} holds no shapes")
    return layout, cell


def read_layers(layout, cell):
    layers = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        layers[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        layers[name].merge()
    return layers


def dbu_count(value_um, dbu):
    count = value_um / dbu
    if abs(count - round(count)) > 1e-6:
        raise InputError(f"{value_um} um is not a whole number of database units ({dbu} um)")
    return int(round(count))


# LU.b, substrate tie distance

def circle(radius):
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def farthest_from(targets, ties):
    """Largest distance in dbu from a point of targets to the nearest tie, and a place where it occurs."""
    remaining = targets - ties
    if remaining.is_empty():
        return 0, targets.bbox().center()

    # Bisect on the radius, keeping only what is still uncovered at the lower bound
    span = (targets + ties).bbox()
    low, high = 0, int(math.ceil(math.hypot(span.width(), span.height()))) + 1
    while high - low > 1:
        middle = (low + high) // 2
        near = ties.interacting(remaining.sized(middle))
        left = remaining - near.minkowski_sum(circle(middle))
        if left.is_empty():
            high = middle
        else:
            low, remaining = middle, left

    centres = sorted((polygon.bbox().center().x, polygon.bbox().center().y) for polygon in remaining.each())
    return high, db.Point(*centres[0])


def measure_ties(layers, extent, dbu):
    activ = layers["Activ"]
    psd = layers["pSD"]

    # Derive the implant and well layers as the rule manual defines them
    nplus = (activ - (psd + layers["nSD.block"])) + (activ & layers["nSD"])
    universe = db.Region(extent.enlarged(1000, 1000))
    pwell = (universe - (layers["NWell"] + layers["PWell.block"])) + layers["PWell"]
    nplus = nplus & pwell
    ties = (activ & psd).inside(pwell)
    log(f"  LU.b: {nplus.count()} N+Activ areas in PWell, {ties.count()} substrate ties")

    if nplus.is_empty():
        return Result("LU.b", "Activ", True, "no N+Activ outside NWell, nothing measured")
    if ties.is_empty():
        reason = "no pSD drawn" if psd.is_empty() else "none of the P+Activ lies in PWell"
        return Result("LU.b", "Activ", False, f"N+Activ outside NWell but no substrate tie ({reason})")

    distance, point = farthest_from(nplus, ties)
    worst = um(distance, dbu)
    place = (um(point.x, dbu), um(point.y, dbu))
    passed = worst <= TIE_LIMIT_UM
    text = (f"N+Activ to substrate tie, farthest {worst:.3f} um at {place_text(place)}, "
            f"limit {TIE_LIMIT_UM:.2f} um")
    untied = ties.not_interacting(layers["Cont"]).count()
    if untied:
        text += f", {untied} ties without Cont"
    return Result("LU.b", "Activ", passed, text, worst, place, 0 if passed else 1)


# Wide-metal spacing

def clear_run(pair, metal):
    """Longest stretch along the pair's first edge over which no metal stands between the two edges.

    metal is a Shapes container, which answers area queries from its box tree.
    """
    first, second = pair.first, pair.second
    length = first.length()
    ux = (first.p2.x - first.p1.x) / length
    uy = (first.p2.y - first.p1.y) / length

    def along(point):
        return point.x * ux + point.y * uy

    start = max(min(along(first.p1), along(first.p2)), min(along(second.p1), along(second.p2)))
    end = min(max(along(first.p1), along(first.p2)), max(along(second.p1), along(second.p2)))

    gap = db.Region(pair.polygon(0))
    nearby = db.Region([shape.polygon for shape in metal.each_overlapping(gap.bbox())])
    shadows = []
    for polygon in (gap & nearby).each():
        if polygon.area() == 0:
            continue
        positions = [along(point) for point in polygon.each_point_hull()]
        shadows.append((min(positions), max(positions)))

    longest, cursor = 0.0, start
    for low, high in sorted(shadows):
        if low > cursor:
            longest = max(longest, min(low, end) - cursor)
        cursor = max(cursor, high)
    return max(longest, end - cursor)


def measure_wide(layers, rule, dbu):
    label = f"{rule.layer} space beside width > {rule.width:g} um over run > {rule.run:g} um"
    metal = layers[rule.layer]
    if metal.is_empty():
        return Result(rule.name, rule.layer, True, f"no {rule.layer} drawn, nothing measured")

    width = dbu_count(rule.width, dbu)
    if width % 2:
        raise InputError(f"{rule.width} um is an odd number of database units ({dbu} um)")
    run = dbu_count(rule.run, dbu)
    limit = dbu_count(rule.space, dbu)
    window = 2 * limit

    # Keep the edges of the parts wider than the rule's width
    wide = metal.sized(-width // 2).sized(width // 2)
    wide_edges = metal.edges() & wide.edges()
    metal_edges = metal.edges()
    if rule.excluded:
        excluded = layers[rule.excluded]
        wide_edges = wide_edges.outside_part(excluded)
        metal_edges = metal_edges.outside_part(excluded)
    if wide_edges.is_empty():
        return Result(rule.name, rule.layer, True, f"no {rule.layer} line wider than {rule.width:g} um, "
                      "nothing measured")

    # Find facing edges within twice the limit, then drop runs that other metal shields
    pairs = wide_edges.separation_check(metal_edges, window, False, db.Metrics.Projection, None, run + 1,
                                        None)
    shapes = db.Shapes()
    shapes.insert(metal)
    found = {}
    for pair in pairs.each():
        if clear_run(pair, shapes) <= run:
            continue
        key = tuple(sorted(tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))
                           for edge in (pair.first, pair.second)))
        centre = pair.bbox().center()
        found[key] = (pair.distance(), centre.x, centre.y)

    log(f"  {rule.name} {rule.layer}: {wide.count()} wide parts, {len(found)} spaces under "
        f"{um(window, dbu):g} um")
    if not found:
        return Result(rule.name, rule.layer, True, f"{label}, none under {um(window, dbu):g} um")

    distance, x, y = min(found.values())
    least = um(distance, dbu)
    place = (um(x, dbu), um(y, dbu))
    violations = sum(1 for value in found.values() if value[0] < limit)
    text = f"{label}, least {least:.3f} um at {place_text(place)}, limit {rule.space:g} um"
    if violations:
        text += f", {violations} violations"
    return Result(rule.name, rule.layer, violations == 0, text, least, place, violations)


# Command line

def check(path, top=None):
    layout, cell = load(path, top)
    log(f"rules: {path}, top cell {cell.name}, dbu {layout.dbu:g} um")
    layers = read_layers(layout, cell)
    if all(shapes.is_empty() for name, shapes in layers.items() if name != "IND"):
        raise InputError(f"cell {cell.name} has no shape on any layer these rules read")

    results = [measure_ties(layers, cell.bbox(), layout.dbu)]
    log(results[0].line())
    for rule in WIDE_RULES:
        results.append(measure_wide(layers, rule, layout.dbu))
        log(results[-1].line())
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the file has more than one")
    args = parser.parse_args(argv)

    if db is None:
        log(f"rules: ERROR klayout.db cannot be imported by {sys.executable}, run with $PYTHON_EXE")
        return 2
    try:
        results = check(args.gds, args.top)
    except InputError as error:
        log(f"rules: ERROR {error}")
        return 2

    failed = [result for result in results if not result.passed]
    log(f"rules: {len(results) - len(failed)} passed, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
