# ----------------------------------------------------------------------------
# lu_b.py   LU.b, N+ Activ within reach of a substrate tie
# ----------------------------------------------------------------------------
import math
from functools import lru_cache

import klayout.db as db
import numpy

from temsa.ihprules import RuleError, Violation, box_um, region

RULE    = "LU.b"
LAYERS  = ("Activ", "pSD", "NWell")
REACH   = 20.0      # um, greatest distance from N+ Activ to a substrate tie
MARGIN  = 3         # dbu, half width of the band decided point by point
CHUNK   = 1 << 20   # grid points per distance evaluation
SAMPLES = 1 << 18   # grid points per part for its reported distance

# The boundary is decided on the database grid with integer arithmetic. A grid
# point of N+ Activ passes when its squared Euclidean distance to the nearest
# tie is at most REACH squared, so a point at exactly 20.000 um passes and one
# 1 nm farther fails.
#
# Growing the ties by a polygon cannot follow the circle exactly, and a boolean
# of the grown ties rounds its crossing points to the grid. Two growths bracket
# the answer instead. The inner one (the hull of the grid points within
# REACH - MARGIN) holds only passing points, the outer one (REACH + MARGIN)
# holds every passing point, because the hull of the grid points of a disc of
# 20 um lies within 0.4 dbu of its circle and rounding a crossing point to the
# grid moves it by less than 1 dbu. N+ Activ outside the outer growth fails as drawn, and every grid
# point of N+ Activ between the two growths is measured exactly.
#
# The distance given in a violation is the largest of the part's corners, its
# band points and a grid over its inside at a pitch of at most
# sqrt(area / SAMPLES), so it can fall short of the farthest point by up to
# that pitch. The verdict does not depend on it.


# ---- Geometry --------------------------------------------------------------
@lru_cache(maxsize=8)
def _disc(radius):
    """Convex hull of the grid points within radius of the origin."""
    points = []
    for x in range(-radius, radius + 1):
        height = math.isqrt(radius * radius - x * x)
        points.append((x, -height))
        if height:
            points.append((x, height))
    points.sort()

    def turn(origin, first, second):
        return ((first[0] - origin[0]) * (second[1] - origin[1])
                - (first[1] - origin[1]) * (second[0] - origin[0]))

    lower, upper = [], []
    for point in points:
        while len(lower) >= 2 and turn(lower[-2], lower[-1], point) <= 0:
            lower.pop()
        lower.append(point)
    for point in reversed(points):
        while len(upper) >= 2 and turn(upper[-2], upper[-1], point) <= 0:
            upper.pop()
        upper.append(point)
    return db.Polygon([db.Point(x, y) for x, y in lower[:-1] + upper[:-1]])


def _rectangles(shapes, what):
    """(n, 4) array of left, bottom, right, top in dbu covering shapes."""
    boxes = []
    for polygon in shapes.each():
        if not polygon.is_rectilinear():
            raise RuleError(f"{what} has a non-Manhattan edge near {polygon.bbox()}, "
                            "which the exact distance of LU.b does not handle")
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
    return numpy.array(boxes, dtype=numpy.int64).reshape(-1, 4)


def _near(rectangles, box, distance):
    """Rectangles within distance (dbu, per axis) of box."""
    keep = ((rectangles[:, 0] <= box.right + distance) & (rectangles[:, 2] >= box.left - distance)
            & (rectangles[:, 1] <= box.top + distance) & (rectangles[:, 3] >= box.bottom - distance))
    return rectangles[keep]


def _squared_distance(xs, ys, ties):
    """Squared distance in dbu from each point to the nearest tie rectangle."""
    nearest = numpy.full(xs.shape, numpy.iinfo(numpy.int64).max, dtype=numpy.int64)
    for left, bottom, right, top in ties:
        dx = numpy.maximum(numpy.maximum(left - xs, xs - right), 0)
        dy = numpy.maximum(numpy.maximum(bottom - ys, ys - top), 0)
        numpy.minimum(nearest, dx * dx + dy * dy, out=nearest)
    return nearest


def _inside(xs, ys, rectangles):
    hit = numpy.zeros(xs.shape, dtype=bool)
    for left, bottom, right, top in rectangles:
        hit |= (xs >= left) & (xs <= right) & (ys >= bottom) & (ys <= top)
    return hit


def _trapezoid_points(piece, pitch):
    """Grid points at pitch (dbu) inside one trapezoid with level top and bottom."""
    box = piece.bbox()
    ys, xs = numpy.mgrid[box.bottom:box.top + 1:pitch, box.left:box.right + 1:pitch]
    xs, ys = xs.ravel().astype(numpy.int64), ys.ravel().astype(numpy.int64)
    points = [(point.x, point.y) for point in piece.each_point()]
    keep = numpy.ones(xs.shape, dtype=bool)
    for index, (x0, y0) in enumerate(points):
        x1, y1 = points[(index + 1) % len(points)]
        if y0 == y1:
            continue
        # keep points on the inner side of every slanted or upright edge
        side = (x1 - x0) * (ys - y0) - (y1 - y0) * (xs - x0)
        keep &= side <= 0 if _clockwise(points) else side >= 0
    return xs[keep], ys[keep]


def _clockwise(points):
    twice_area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    return twice_area < 0


# ---- Band points -----------------------------------------------------------
def _beyond(band, nplus, ties, reach):
    """Grid points of N+ Activ in the band farther than reach, with squared distances."""
    limit = reach * reach
    found_x, found_y, found_distance = [], [], []
    for polygon in band.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox().enlarged(1, 1)
            local_ties = _near(ties, box, reach + 4 * MARGIN)
            local_nplus = _near(nplus, box, 0)
            width = box.width() + 1
            rows = max(1, CHUNK // width)
            for bottom in range(box.bottom, box.top + 1, rows):
                top = min(box.top, bottom + rows - 1)
                ys, xs = numpy.mgrid[bottom:top + 1, box.left:box.right + 1]
                xs, ys = xs.ravel().astype(numpy.int64), ys.ravel().astype(numpy.int64)
                keep = _inside(xs, ys, local_nplus)
                xs, ys = xs[keep], ys[keep]
                squared = _squared_distance(xs, ys, local_ties)
                keep = squared > limit
                found_x.append(xs[keep])
                found_y.append(ys[keep])
                found_distance.append(squared[keep])
    if not found_x:
        empty = numpy.zeros(0, dtype=numpy.int64)
        return empty, empty, empty
    return numpy.concatenate(found_x), numpy.concatenate(found_y), numpy.concatenate(found_distance)


# ---- Check -----------------------------------------------------------------
def check(layout, cell, layers):
    activ, implant, well = (region(layout, cell, layers[name]) for name in LAYERS)
    nplus = activ - implant - well
    ties = (activ & implant) - well
    if nplus.is_empty():
        return []

    # reach on the grid
    reach = round(REACH / layout.dbu)
    if not math.isclose(reach * layout.dbu, REACH, rel_tol=0, abs_tol=1e-9):
        raise RuleError(f"database unit {layout.dbu} um does not divide {REACH} um")

    # no tie at all
    if ties.is_empty():
        return sorted((Violation(RULE, box_um(layout, polygon.bbox()),
                                 "N+ Activ with no substrate tie in the cell")
                       for polygon in nplus.each()), key=lambda violation: violation.box)

    nplus_boxes = _rectangles(nplus, "N+ Activ")
    tie_boxes = _rectangles(ties, "substrate tie")

    # bracketing growths
    inner = ties.minkowski_sum(_disc(reach - MARGIN))
    outer = ties.minkowski_sum(_disc(reach + MARGIN))
    far = nplus - outer
    band = (nplus & outer) - inner

    # violating parts
    xs, ys, squared = _beyond(band, nplus_boxes, tie_boxes, reach)
    parts = far.dup()
    for x, y in zip(xs.tolist(), ys.tolist()):
        parts.insert(db.Box(x - 1, y - 1, x + 1, y + 1))
    parts.merge()
    parts &= nplus

    # one violation per part, at its farthest measured point
    violations = []
    for polygon in parts.each():
        box = polygon.bbox()
        corners = numpy.array([(point.x, point.y) for point in polygon.each_point_hull()],
                              dtype=numpy.int64)
        corner_distance = _squared_distance(corners[:, 0], corners[:, 1], tie_boxes)
        inside = (xs >= box.left) & (xs <= box.right) & (ys >= box.bottom) & (ys <= box.top)
        farthest = max(int(corner_distance.max()), int(squared[inside].max(initial=0)))
        pitch = max(1, math.ceil(math.sqrt(polygon.area() / SAMPLES)))
        for piece in polygon.decompose_trapezoids():
            inside_x, inside_y = _trapezoid_points(piece, pitch)
            if inside_x.size:
                farthest = max(farthest, int(_squared_distance(inside_x, inside_y, tie_boxes).max()))
        distance = math.sqrt(farthest) * layout.dbu
        violations.append(Violation(RULE, box_um(layout, box),
                                    f"N+ Activ {distance:.3f} um from the nearest substrate tie"))
    return sorted(violations, key=lambda violation: violation.box)
