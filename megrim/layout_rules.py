import argparse
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

# GDS layer and datatype, from the kit's layer table
ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LU_B_LIMIT_UM = 20.0
WORST_RESOLUTION_UM = 0.01

# The disc is a 256-gon inscribed in the circle, so its reach falls short of the radius by
# 1.5 nm at most at 20 um and never exceeds it. No point beyond the limit can pass.
DISC_SIDES = 256


@dataclass
class WideRule:
    figure: str
    rule: str
    layer: tuple
    width_um: float
    run_um: float
    space_um: float
    exclude: tuple = None


# a line is wide when strictly wider than width_um, and the parallel run must be strictly longer than run_um
WIDE_RULES = [
    WideRule("metal1_wide", "M1.e", METAL1, 0.3, 1.0, 0.22),
    WideRule("metal1_wide_10um", "M1.f", METAL1, 10.0, 10.0, 0.6),
    WideRule("metal2_wide", "M2.e", METAL2, 0.39, 1.0, 0.24),
    WideRule("metal2_wide_10um", "M2.f", METAL2, 10.0, 10.0, 0.6),
    WideRule("metal3_wide", "M3.e", METAL3, 0.39, 1.0, 0.24),
    WideRule("metal3_wide_10um", "M3.f", METAL3, 10.0, 10.0, 0.6),
    WideRule("metal4_wide", "M4.e", METAL4, 0.39, 1.0, 0.24),
    WideRule("metal4_wide_10um", "M4.f", METAL4, 10.0, 10.0, 0.6),
    WideRule("metal5_wide", "M5.e", METAL5, 0.39, 1.0, 0.24),
    WideRule("metal5_wide_10um", "M5.f", METAL5, 10.0, 10.0, 0.6),
    # SG13G2 Layout Rules, section 5.25, leave inductors (IND) out of TM2.bR
    WideRule("topmetal2_wide", "TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0, exclude=IND),
]


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except (RuntimeError, OSError) as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: holds no cell")
    if cell_name is None:
        if len(tops) > 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    else:
        cell = next((top for top in tops if top.name == cell_name), None)
        if cell is None:
            raise LayoutError(f"{path}: no top cell {cell_name}")
    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cell.name} holds no shapes")
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, value_um):
    return int(round(value_um / layout.dbu))


def box_text(layout, box):
    dbu = layout.dbu
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


# LU.b

def substrate(layout, cell):
    def layer(spec):
        return flat_region(layout, cell, spec)

    # PWell and nSD as derived in SG13G2 Layout Rules, section 4.2
    universe = db.Region(cell.bbox())
    pwell = (universe - layer(NWELL) - layer(PWELL_BLOCK)) + layer(PWELL)
    nsd = (universe - layer(PSD) - layer(NSD_BLOCK)) + layer(NSD)
    activ = layer(ACTIV)
    n_active = activ & nsd & pwell

    # A p+ area counts as a tie only where it holds a contact under Metal1, because an
    # uncontacted p+ area ties nothing. This is stricter than the rule's own definition.
    p_active = activ & layer(PSD) & pwell
    ties = p_active.interacting(layer(CONT) & layer(METAL1))
    return n_active.merged(), ties.merged()


def disc(radius):
    points = []
    for k in range(DISC_SIDES):
        angle = 2 * math.pi * k / DISC_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def reach(ties, box, radius):
    """Every point within radius of a tie, as the ties, a band along each edge and a disc at each vertex."""
    nearby = ties & db.Region(box.enlarged(radius, radius))
    corner = disc(radius)
    parts = []
    for polygon in nearby.each():
        parts.append(polygon)
        for edge in polygon.each_edge():
            length = math.hypot(edge.dx(), edge.dy())
            shift = db.Vector(int(-edge.dy() / length * radius), int(edge.dx() / length * radius))
            parts.append(db.Polygon([edge.p1 - shift, edge.p2 - shift, edge.p2 + shift, edge.p1 + shift]))
            parts.append(corner.moved(edge.p1.x, edge.p1.y))
    return db.Region(parts).merged()


def covered(area, ties, radius):
    return (area - reach(ties, area.bbox(), radius)).is_empty()


def farthest(area, ties, low, high, resolution):
    """Smallest radius (dbu, within resolution) at which the ties reach every point of area."""
    if ties.is_empty():
        return math.inf
    span = area.bbox() + ties.bbox()
    ceiling = int(1.01 * math.hypot(span.width(), span.height())) + 1
    while high < ceiling and not covered(area, ties, high):
        low, high = high, min(2 * high, ceiling)
    while high - low > resolution:
        middle = (low + high) // 2
        if covered(area, ties, middle):
            high = middle
        else:
            low = middle
    return high


def latchup(layout, cell):
    lines = []
    n_active, ties = substrate(layout, cell)
    areas = list(n_active.each())
    lines.append(f"lu_b_n_active_areas = {len(areas)}")
    lines.append(f"lu_b_ties = {ties.count()}")

    # A layout with no n+ active outside NWell has nothing that LU.b judges, so it passes with this note.
    if not areas:
        lines.append("LU.b: no N+ active outside NWell, nothing to measure")
        lines.append("lu_b_violations = 0")
        return lines, 0

    limit = to_dbu(layout, LU_B_LIMIT_UM)
    resolution = max(1, to_dbu(layout, WORST_RESOLUTION_UM))
    within = reach(ties, n_active.bbox(), limit) if not ties.is_empty() else db.Region()
    found = []
    for polygon in areas:
        area = db.Region(polygon)
        outside = area - within
        if outside.is_empty():
            continue
        distance = farthest(area, ties, limit, 2 * limit, resolution)
        found.append((outside.bbox(), distance))

    if found:
        worst = max(distance for _, distance in found)
    else:
        worst = farthest(n_active, ties, 0, limit, resolution)

    lines.append(f"lu_b_worst_um = {format_um(layout, worst)}")
    for box, distance in found:
        if math.isinf(distance):
            where = "has no substrate tie in the layout"
        else:
            where = f"lies up to {format_um(layout, distance)} um from the nearest substrate tie"
        lines.append(f"LU.b violation: N+ active at {box_text(layout, box)} {where}, limit {LU_B_LIMIT_UM:g} um")
    lines.append(f"lu_b_violations = {len(found)}")
    return lines, len(found)


def format_um(layout, value):
    return "inf" if math.isinf(value) else f"{value * layout.dbu:.2f}"


# wide-metal spacing

def wide_spacing(layout, cell, rule):
    metal = flat_region(layout, cell, rule.layer).merged()
    source = metal - flat_region(layout, cell, rule.exclude) if rule.exclude else metal
    half = to_dbu(layout, rule.width_um / 2)
    wide = source.sized(-half).sized(half) & source
    space = to_dbu(layout, rule.space_um)
    run = to_dbu(layout, rule.run_um) + 1

    # Shielding is off because the wide part lies on the metal's own edges, and a shielded
    # check then misses the gap between two wide lines.
    pairs = metal.separation_check(wide, space, metrics=db.Region.Projection, min_projection=run, shielded=False)

    # each gap is found from both sides, so pairs are grouped by the marker they draw
    markers = [marker.bbox() for marker in pairs.polygons(1).merged().each()]
    groups = {}
    for pair in pairs.each():
        box = pair.bbox()
        key = next((index for index, marker in enumerate(markers) if marker.contains(box.p1)
                    and marker.contains(box.p2)), None)
        if key is None:
            key = len(markers)
            markers.append(box)
        found = groups.setdefault(key, [box, pair.distance()])
        found[0] += box
        found[1] = min(found[1], pair.distance())
    groups = list(groups.values())

    lines = [f"{rule.figure}_lines = {wide.count()}"]
    for box, distance in groups:
        lines.append(f"{rule.rule} violation: space {distance * layout.dbu:.3f} um at {box_text(layout, box)}, "
                     f"limit {rule.space_um:g} um beside a line wider than {rule.width_um:g} um "
                     f"over a run above {rule.run_um:g} um")
    lines.append(f"{rule.figure}_space_violations = {len(groups)}")
    return lines, len(groups)


def measure(layout, cell):
    lines, violations = latchup(layout, cell)
    for rule in WIDE_RULES:
        rule_lines, count = wide_spacing(layout, cell, rule)
        lines += rule_lines
        violations += count
    return lines, violations


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m megrim.layout_rules",
                                     description="LU.b and wide-metal spacing measured on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only one)")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"cell {cell.name} of {args.gds}")
    lines, violations = measure(layout, cell)
    print("\n".join(lines))
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
