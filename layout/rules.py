#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rules.py  substrate tie reach and wide-metal space on a GDS
# ----------------------------------------------------------------------------
"""usage: python3 layout/rules.py GDS TOPCELL

Exit status 0 when both rules hold, 1 on a violation, 2 when the file
can't be measured.
"""

import math
import pathlib
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
# GDS layer and datatype as in the kit's DRC deck
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# SG13G2 Layout Rules, section 7.2 Latch-up, rule LU.b
LU_B_REACH = 20.0

# SG13G2 Layout Rules, sections 5.16 Metal1 (M1.e, M1.f), 5.17 Metal(n)
# (Mn.e, Mn.f) and 5.25 TopMetal2 (TM2.bR). Line width and parallel run must
# both be exceeded, the space is the least allowed, all in um.
WIDE_RULES = (
    # rule      layer         width    run   space
    ("M1.e",   "Metal1",      0.30,   1.0,   0.22),
    ("M1.f",   "Metal1",     10.0,   10.0,   0.60),
    ("M2.e",   "Metal2",      0.39,   1.0,   0.24),
    ("M2.f",   "Metal2",     10.0,   10.0,   0.60),
    ("M3.e",   "Metal3",      0.39,   1.0,   0.24),
    ("M3.f",   "Metal3",     10.0,   10.0,   0.60),
    ("M4.e",   "Metal4",      0.39,   1.0,   0.24),
    ("M4.f",   "Metal4",     10.0,   10.0,   0.60),
    ("M5.e",   "Metal5",      0.39,   1.0,   0.24),
    ("M5.f",   "Metal5",     10.0,   10.0,   0.60),
    ("TM2.bR", "TopMetal2",   5.0,   50.0,   5.00),
)

# Vertices of the polygon that stands in for a circle of reach. It is
# inscribed, so a reach is never overstated by more than 0.01 %.
CIRCLE_POINTS = 256


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------
GDS_HEADER = b"\x00\x06\x00\x02"


def load(path, top_name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise MeasureError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None

    cell = layout.cell(top_name)
    if cell is None:
        raise MeasureError(f"{path}: no cell named {top_name}")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


class Units:
    def __init__(self, layout):
        self.dbu = layout.dbu

    def to_dbu(self, microns):
        return int(round(microns / self.dbu))

    def um(self, value):
        return value * self.dbu

    def point(self, x, y):
        return f"({self.um(x):.3f}, {self.um(y):.3f})"

    def box(self, box):
        return (f"{self.point(box.left, box.bottom)} to "
                f"{self.point(box.right, box.top)}")


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def circle(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([
        db.Point(int(radius * math.cos(k * step)),
                 int(radius * math.sin(k * step)))
        for k in range(CIRCLE_POINTS)])


def beyond(n_plus, ties, reach):
    """Parts of n_plus farther than reach (dbu) from every tie."""
    if reach <= 0 or ties.is_empty():
        return n_plus - ties
    return n_plus - ties.minkowski_sum(circle(reach))


def latch_up(layout, cell, units, report):
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        raise MeasureError("LU.b: the file has no Activ shapes")

    # Derived as in the kit's deck. PWell is everywhere outside NWell and
    # PWell:block, cut along the rim of DigiSub.
    psd = shapes(layout, cell, PSD)
    digisub = shapes(layout, cell, DIGISUB)
    digisub_rim = digisub - digisub.sized(-units.to_dbu(0.001))
    pwell = (db.Region(cell.bbox())
             - shapes(layout, cell, PWELL_BLOCK)
             - shapes(layout, cell, NWELL)
             - digisub_rim)
    n_plus = ((activ - psd - shapes(layout, cell, NSD_BLOCK)) & pwell).merged()
    ties = ((activ & psd) & pwell).merged()
    if n_plus.is_empty():
        raise MeasureError("LU.b: no N+ Activ outside NWell to measure")

    report("lu_b_n_plus_areas", n_plus.count())
    report("lu_b_ties", ties.count())

    # Worst distance by bisection on the reach, to one database unit
    if ties.is_empty():
        worst = math.inf
        far = n_plus
    else:
        extent = n_plus.bbox() + ties.bbox()
        low = 0
        high = int(math.hypot(extent.width(), extent.height())
                   / math.cos(math.pi / CIRCLE_POINTS)) + 2
        while high - low > 1:
            middle = (low + high) // 2
            if beyond(n_plus, ties, middle).is_empty():
                high = middle
            else:
                low = middle
        worst = units.um(high)
        far = beyond(n_plus, ties, low)
    centre = far.bbox().center()
    report("lu_b_worst_um", worst)
    print(f"note: LU.b worst N+ point near {units.point(centre.x, centre.y)} um")

    # Every N+ area with any part out of reach
    limit = units.to_dbu(LU_B_REACH)
    out_of_reach = beyond(n_plus, ties, limit)
    areas = n_plus.interacting(out_of_reach)
    for area in areas.each():
        part = (out_of_reach & db.Region(area)).bbox()
        print(f"violation LU.b: N+ area {units.box(area.bbox())} um is more "
              f"than {LU_B_REACH:g} um from a substrate tie over "
              f"{units.box(part)} um")
    report("lu_b_violations", areas.count())
    return areas.count()


# ----------------------------------------------------------------------------
# Space beside a wide line
# ----------------------------------------------------------------------------
def edge_key(edge):
    ends = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
    return tuple(ends)


def unique_pairs(pairs):
    """Edge pairs with each unordered pair of edges kept once."""
    seen = {}
    for pair in pairs.each():
        key = frozenset([edge_key(pair.first), edge_key(pair.second)])
        seen.setdefault(key, pair)
    return list(seen.values())


def figure_name(rule):
    return rule.lower().replace(".", "_")


def wide_space(layout, cell, units, report):
    metals = {name: shapes(layout, cell, layer)
              for name, layer in METALS.items()}
    if all(region.is_empty() for region in metals.values()):
        raise MeasureError("wide metal: the file has no metal shapes")
    inductor = shapes(layout, cell, IND)

    total = 0
    for rule, layer, width, run, space in WIDE_RULES:
        metal = metals[layer]
        name = figure_name(rule)
        if metal.is_empty():
            print(f"note: {rule} not measured, the file has no {layer} shapes")
            continue

        # A line is wide where it survives an opening by half the width, as
        # in the kit's deck. TopMetal2 inside IND is left out.
        base = metal - inductor if layer == "TopMetal2" else metal
        half = units.to_dbu(width / 2)
        wide = base.sized(-half).sized(half)

        # Shielding is off because two wide lines shield each other's
        # coincident edges and would never be paired. The run is the
        # projection of one edge on the other and must exceed the limit.
        def check(distance):
            return unique_pairs(metal.separation_check(
                wide, units.to_dbu(distance), shielded=False,
                min_projection=units.to_dbu(run) + 1))

        errors = check(space)
        nearby = check(2 * space)
        report(f"{name}_wide_lines", wide.count())
        if nearby:
            report(f"{name}_min_space_um",
                   min(units.um(pair.distance()) for pair in nearby))
        else:
            print(f"note: {rule} no space under {2 * space:g} um beside "
                  f"a wide line")
        for pair in errors:
            print(f"violation {rule}: space {units.um(pair.distance()):.3f} um "
                  f"under {space:g} um between "
                  f"{units.box(pair.first.bbox())} and "
                  f"{units.box(pair.second.bbox())} um")
        report(f"{name}_violations", len(errors))
        total += len(errors)

    report("wide_metal_violations", total)
    return total


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def report(name, value):
    if isinstance(value, float):
        print(f"{name} = {value:.3f}")
    else:
        print(f"{name} = {value}")


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py GDS TOPCELL", file=sys.stderr)
        return 2
    try:
        layout, cell = load(*argv)
    except MeasureError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    units = Units(layout)

    violations = 0
    failed = False
    for measure in (latch_up, wide_space):
        try:
            violations += measure(layout, cell, units, report)
        except MeasureError as error:
            print(f"rules: {error}", file=sys.stderr)
            failed = True

    if failed:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
