# ----------------------------------------------------------------------------
# wide_spacing.py   spacing beside wide lines on SG13G2 metals
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass

import klayout.db as db

from temsa.ihprules import RuleError, Violation, box_um, region

RULE = "wide_spacing"
LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")


@dataclass(frozen=True)
class Tier:
    width: float        # um, the line must be wider
    run: float          # um, the run must be longer, None for no run
    space: float        # um, least spacing beside such a line


# ---- Rule table ------------------------------------------------------------
METAL_TIERS = (Tier(0.39, 1.0, 0.24), Tier(10.0, 10.0, 0.6))
TIERS = {
    "Metal1":    (Tier(0.30, None, 0.22),),
    "Metal2":    METAL_TIERS,
    "Metal3":    METAL_TIERS,
    "Metal4":    METAL_TIERS,
    "Metal5":    METAL_TIERS,
    "TopMetal2": (Tier(5.0, 50.0, 5.0),),
}


def _units(layout, value, name):
    count = round(value / layout.dbu)
    if abs(count * layout.dbu - value) > 1e-9 * max(1.0, value):
        raise RuleError(f"{name} {value} um is not a whole number of database units ({layout.dbu} um)")
    return count


def _wide(metal, width):
    """Parts of the merged metal wider than width (database units, even).

    The metal is sized in by half the width and out again. A line of exactly
    the width vanishes on the way in, so only a line wider than the limit
    counts, and the width is always that of the part beside the gap rather
    than of the whole shape.
    """
    half = width // 2
    return metal.sized(-half).sized(half)


def _depth(wide, edge, strip):
    """Reach of the wide part touching edge inside strip, from the edge's line."""
    pieces = (wide & db.Region(strip)).interacting(db.Edges([edge]))
    return max((abs(edge.distance(point)) for piece in pieces.each()
                for point in piece.each_point_hull()), default=0)


def _width(wide, edge):
    """Least width of the wide part on the inner side of an outer edge.

    The strip over the edge is cut at every corner of the wide part, so a
    wider stretch beside a narrower one does not hide it.
    """
    wide = wide.interacting(db.Edges([edge]))
    if not (edge.dy() == 0 or edge.dx() == 0):
        return _depth(wide, edge, wide.bbox())
    frame = wide.bbox()
    span = edge.bbox()
    horizontal = edge.dy() == 0
    low, high = (span.left, span.right) if horizontal else (span.bottom, span.top)
    cuts = {low, high}
    for polygon in wide.each():
        for point in polygon.each_point_hull():
            along = point.x if horizontal else point.y
            if low < along < high:
                cuts.add(along)
    cuts = sorted(cuts)
    depths = []
    for start, stop in zip(cuts, cuts[1:]):
        if horizontal:
            strip = db.Box(start, frame.bottom, stop, frame.top)
            part = db.Edge(start, edge.p1.y, stop, edge.p1.y)
        else:
            strip = db.Box(frame.left, start, frame.right, stop)
            part = db.Edge(edge.p1.x, start, edge.p1.x, stop)
        depths.append(_depth(wide, part, strip))
    return min(depths, default=0)


def _run(edges):
    """Length along the longest edge covered by the projections of all edges.

    The edges are the parts of the wide edges that face the other line closer
    than the spacing, so the run is the length over which the two lines face
    each other within the spacing. A jog in the other line splits its edge
    but not the run.
    """
    reference = max(edges, key=lambda edge: edge.length())
    if reference.length() == 0:
        return 0.0
    origin = reference.p1
    direction = reference.d()
    length = direction.length()
    spans = []
    for edge in edges:
        ends = [((point - origin).x * direction.x + (point - origin).y * direction.y) / length
                for point in (edge.p1, edge.p2)]
        spans.append((min(ends), max(ends)))
    spans.sort()
    total, reach = 0.0, None
    for start, stop in spans:
        if reach is None or start > reach:
            total += stop - start
            reach = stop
        elif stop > reach:
            total += stop - reach
            reach = stop
    return total


def _direction(edge):
    """Orientation of an edge, the same for both senses."""
    dx, dy = edge.dx(), edge.dy()
    if dx < 0 or dx == 0 and dy < 0:
        dx, dy = -dx, -dy
    scale = math.gcd(dx, dy) or 1
    return dx // scale, dy // scale


def _gaps(pairs, by_direction):
    """Edge pairs grouped by gap, pairs whose areas overlap or touch.

    Where a run is measured only parallel pairs share a gap, so the two legs
    of a gap around a corner are separate runs.
    """
    groups = {}
    for pair in pairs:
        key = _direction(pair.first) if by_direction else None
        groups.setdefault(key, []).append(pair)
    gaps = []
    for members in groups.values():
        areas = db.Region([pair.polygon(0) for pair in members])
        areas.merge()
        shapes = list(areas.each())
        found = [[] for _ in shapes]
        for pair in members:
            # The midpoint between the two edge centres lies inside the pair's area.
            first, second = pair.first, pair.second
            centre = db.Point((first.p1.x + first.p2.x + second.p1.x + second.p2.x) // 4,
                              (first.p1.y + first.p2.y + second.p1.y + second.p2.y) // 4)
            index = next((index for index, shape in enumerate(shapes) if shape.inside(centre)), None)
            if index is None:
                index = next(index for index, shape in enumerate(shapes)
                             if shape.bbox().overlaps(pair.bbox()) or shape.bbox().touches(pair.bbox()))
            found[index].append(pair)
        gaps += [gap for gap in found if gap]
    return gaps


def _check_tier(layout, name, metal, tier):
    width = _units(layout, tier.width, f"{name} width limit")
    if width % 2:
        raise RuleError(f"{name} width limit {tier.width} um is an odd number of database units")
    space = _units(layout, tier.space, f"{name} spacing")
    run_limit = None if tier.run is None else _units(layout, tier.run, f"{name} run limit")
    wide = _wide(metal, width)
    if wide.is_empty():
        return []

    # The check reports distances under the spacing, so a gap of exactly the
    # spacing passes. The other edges are every outer edge of the metal, so
    # notches count, and no shielding is applied, so a line seen past a nearer
    # one is reported as well. Metal1 names no run, so its gaps are measured
    # in every direction, corner to corner included.
    wide_edges = wide.edges() & metal.edges()
    metric = db.Metrics.Euclidian if run_limit is None else db.Metrics.Projection
    pairs = list(wide_edges.separation_check(metal.edges(), space, False, metric).each())

    # One report per gap
    violations = []
    for gap in _gaps(pairs, run_limit is not None):
        run = _run([pair.first for pair in gap])
        if run_limit is not None and run <= run_limit:
            continue
        spacing = min(pair.distance() for pair in gap) * layout.dbu
        beside = min(_width(wide, pair.first) for pair in gap) * layout.dbu
        box = db.Box()
        for pair in gap:
            box += pair.bbox()
        text = (f"{name} spacing {spacing:.3f} um, required {tier.space:.3f} um "
                f"beside a line {beside:.3f} um wide (limit {tier.width:.2f} um)")
        if run_limit is not None:
            text += f" over a run of {run * layout.dbu:.3f} um (limit {tier.run:.2f} um)"
        violations.append((box, Violation(RULE, box_um(layout, box), text)))
    return violations


def check(layout, cell, layers):
    missing = [name for name in LAYERS if name not in layers]
    if missing:
        raise RuleError(f"no layer numbers for {', '.join(missing)}")

    # An empty cell on every metal points at a wrong layer map or cell.
    metals = {name: region(layout, cell, layers[name]) for name in LAYERS}
    if all(metal.is_empty() for metal in metals.values()):
        raise RuleError(f"cell {cell.name} has no shapes on {', '.join(LAYERS)}")

    # Tiers are taken widest spacing first. A gap under both spacings is
    # reported once, by the wider one, unless the narrower tier's gap reaches
    # past it.
    violations = []
    for name in LAYERS:
        reported = []
        for tier in sorted(TIERS[name], key=lambda tier: -tier.space):
            for box, violation in _check_tier(layout, name, metals[name], tier):
                if not any(box.inside(earlier) for earlier in reported):
                    reported.append(box)
                    violations.append(violation)
    return violations
