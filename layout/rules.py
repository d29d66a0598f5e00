#!/usr/bin/env python3
"""LU.b and wide-metal spacing of IHP SG13G2, measured on drawn GDS apart from the kit's DRC deck."""

import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

# GDS layer and datatype, from the kit's layer table
ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_LIMIT = 20.0

# Widths and runs are exclusive bounds, as the rule text says "wider than" and "more than"
SpacingRule = namedtuple("SpacingRule", "name metal width run space")
SPACING_RULES = [
    SpacingRule("M1.e", "Metal1", 0.30, 1.0, 0.22),
    SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.60),
    *[SpacingRule(f"M{n}.{tier}", f"Metal{n}", width, run, space)
      for n in range(2, 6)
      for tier, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.60))],
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# The least space is looked for out to this many times the required space, and is inf beyond
SEARCH = 3

# Sides of the polygon that stands in for a circle when the ties are grown
CIRCLE_SIDES = 256

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    def __init__(self, message, detail=""):
        super().__init__(message)
        self.detail = detail


# Reading

def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError("missing")
    if path.stat().st_size == 0:
        raise LayoutError("empty file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError("not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError("unreadable", str(error)) from error

    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{len(tops)} top cells where one is expected")
    if tops[0].bbox().empty():
        raise LayoutError(f"top cell {tops[0].name} holds no shapes")
    return layout, tops[0]


def grid_scale(dbu):
    # Half widths such as 0.195 um must fall on the grid, so a coarse database unit is subdivided
    lengths = [LU_B_LIMIT]
    for rule in SPACING_RULES:
        lengths += [rule.width / 2, rule.run, rule.space, rule.space * SEARCH]
    for scale in range(1, 1001):
        if all(abs(length / dbu * scale - round(length / dbu * scale)) < 1e-6 for length in lengths):
            return scale
    raise LayoutError(f"database unit {dbu} um does not resolve the rule values")


class Flat:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.scale = grid_scale(layout.dbu)
        self.grid = layout.dbu / self.scale

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        if self.scale != 1:
            region = region.transformed(db.ICplxTrans(self.scale))
        return region.merged()

    def units(self, length_um):
        return round(length_um / self.grid)

    def um(self, units):
        return units * self.grid


# LU.b

def circle(radius):
    points = []
    for k in range(CIRCLE_SIDES):
        angle = 2 * math.pi * k / CIRCLE_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def grown(region, distance):
    # The polygon's corners lie on the circle, so the growth is at most 0.01 % short (2 nm at 20 um)
    if distance <= 0:
        return region.dup()
    return region.minkowski_sum(circle(distance)).merged()


def latchup(flat):
    not_pwell = flat.region(NWELL) + flat.region(PWELL_BLOCK)
    activ = flat.region(ACTIV)
    psd = flat.region(PSD)
    nplus = activ - psd - flat.region(NSD_BLOCK) - not_pwell - flat.region(GATPOLY)
    ties = (activ & psd) - not_pwell

    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return math.inf, nplus.count()

    def covered(distance):
        return (nplus - grown(ties, distance)).is_empty()

    limit = flat.units(LU_B_LIMIT)
    violations = (nplus - grown(ties, limit)).count()

    # bisection on the growth, between an uncovered low and a covered high
    if violations:
        box = nplus.bbox() + ties.bbox()
        low, high = limit, max(limit + 1, math.ceil(math.hypot(box.width(), box.height())))
        while not covered(high):
            low, high = high, 2 * high
    else:
        low, high = 0, limit
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return flat.um(high), violations


# Wide-metal spacing

def wide_spacing(flat, rule, metal, ind):
    half = flat.units(rule.width / 2)
    candidates = metal - ind if rule.metal == "TopMetal2" else metal
    wide = candidates.sized(-half).sized(half) & metal
    if wide.is_empty():
        return math.inf, 0

    # Shielding is turned off because with it the space between two wide lines, or across a notch of one,
    # is shielded by the wide line's own edge and never reported (the kit's deck passes both cases)
    def pairs(distance):
        return metal.separation_check(
            wide, distance, False, db.Metrics.Projection, None, flat.units(rule.run) + 1, None, False)

    found = pairs(flat.units(rule.space * SEARCH))
    least = min((pair.distance() for pair in found.each()), default=None)
    close = pairs(flat.units(rule.space))
    violations = close.polygons(1).merged().count()
    return (math.inf if least is None else flat.um(least)), violations


# Report

def number(value):
    if isinstance(value, int):
        return str(value)
    return "inf" if math.isinf(value) else f"{value:.6g}"


def measure(path):
    layout, top = load(path)
    flat = Flat(layout, top)
    figures = []
    failures = []

    worst, violations = latchup(flat)
    figures += [("lub_worst_um", worst), ("lub_limit_um", LU_B_LIMIT), ("lub_violations", violations)]
    if violations:
        failures.append(f"LU.b {violations}")

    metals = {name: flat.region(layer) for name, layer in METALS.items()}
    ind = flat.region(IND)
    total = 0
    for rule in SPACING_RULES:
        least, violations = wide_spacing(flat, rule, metals[rule.metal], ind)
        key = rule.name.lower().replace(".", "_")
        figures += [(f"{key}_space_um", least), (f"{key}_required_um", rule.space),
                    (f"{key}_violations", violations)]
        total += violations
        if violations:
            failures.append(f"{rule.name} {violations}")
    figures.append(("wide_violations", total))
    return figures, failures


def main(arguments):
    if not arguments:
        print("usage: rules.py CELL.gds ...", file=sys.stderr)
        print("rules: FAIL no layout given")
        return 2

    failures = []
    for argument in arguments:
        cell = Path(argument).stem
        try:
            figures, found = measure(argument)
        except LayoutError as error:
            print(f"rules: {argument}: {error} {error.detail}".rstrip(), file=sys.stderr)
            failures.append(f"{argument} {error}")
            continue
        for name, value in figures:
            print(f"rules.{cell}.{name} = {number(value)}")
        failures += [f"{cell} {text}" for text in found]

    if failures:
        print("rules: FAIL " + ", ".join(failures))
        return 1
    print("rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
