import math

import klayout.db as db

from rules.common import CheckError, Finding, centre, region

LIMIT = 20.0
RULE = "LU.b"

# The geometry is grown at ten times the database resolution, so the disc corners
# rounded to the grid are off by less than 0.1 nm. The corners of the 512-gon sit
# just outside the circle and its edges just inside, both by 0.19 nm at 20 um.
SCALE = 10
SIDES = 512
SPREAD = 2 / (1 + math.cos(math.pi / SIDES))

# coordinates are 32-bit integers in KLayout and must not wrap once scaled
LARGEST = 2**31 - 1


def n_plus_areas(layout, cell):
    return (region(layout, cell, "Activ") - region(layout, cell, "pSD") - region(layout, cell, "NWell")).merged()


def substrate_ties(layout, cell):
    ties = (region(layout, cell, "Activ") & region(layout, cell, "pSD")) - region(layout, cell, "NWell")
    return ties.merged().overlapping(region(layout, cell, "Cont"))


def extent(box):
    return max(abs(box.left), abs(box.bottom), abs(box.right), abs(box.top))


def disc(radius):
    radius *= SPREAD
    points = []
    for i in range(SIDES):
        angle = 2 * math.pi * i / SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def covered(area, ties, radius):
    # Region.minkowski_sum takes close to a second to grow one ring tie by the 512-gon,
    # so the ties are grown as themselves plus the disc swept along each of their edges
    # (holes included), which is the same area in a few milliseconds.
    shape = disc(radius)
    grown = ties.dup()
    for edge in ties.edges().each():
        grown.insert(shape.minkowski_sum(edge, False))
    return (area - grown).is_empty()


def reach(area, ties):
    """Upper bound of the distance of any point of the area to the ties."""
    box = area.bbox()
    corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]
    bound = math.inf
    for tie in ties.each():
        anchor = next(tie.each_point_hull())
        bound = min(bound, max(corner.distance(anchor) for corner in corners))
    return bound


def farthest(polygon, ties):
    """Greatest distance of any point of the polygon to the nearest tie, in scaled units."""
    area = db.Region(polygon)

    # bracket the distance
    bound = reach(area, ties)
    high = math.ceil(bound / math.cos(math.pi / SIDES)) + 2
    near = ties.interacting(db.Region(area.bbox().enlarged(high, high)))
    if extent(near.bbox()) + 2 * high > LARGEST:
        raise CheckError(f"{RULE}: layout too large to measure at {SCALE} steps per database unit")
    if not covered(area, near, high):
        raise CheckError(f"{RULE}: N+ area at {polygon.bbox()} not covered by its ties grown by the upper bound")

    # bisect on the disc radius
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if covered(area, near, middle):
            high = middle
        else:
            low = middle
    return high


def distances(layout, cell):
    """Box centre in um and distance to the nearest substrate tie in um of every N+ area outside a well."""
    if cell is None:
        raise CheckError(f"{RULE}: no cell to check")
    areas = n_plus_areas(layout, cell)
    if areas.is_empty():
        return []
    if extent(cell.bbox()) * SCALE > LARGEST:
        raise CheckError(f"{RULE}: cell {cell.name} too large to measure at {SCALE} steps per database unit")

    scale = db.ICplxTrans(SCALE)
    ties = substrate_ties(layout, cell).transformed(scale)
    found = []
    for polygon in areas.each():
        x, y = centre(layout, polygon.bbox())
        if ties.is_empty():
            found.append((x, y, math.inf))
            continue
        units = farthest(polygon.transformed(scale), ties)
        found.append((x, y, round(units * layout.dbu * 1000 / SCALE) / 1000))
    return sorted(found)


def check(layout, cell):
    return findings(cell.name, distances(layout, cell))


def findings(name, measured):
    """Findings of the areas in measured, as distances() gives them, that lie beyond the limit."""
    found = []
    for x, y, distance in measured:
        if distance == math.inf:
            message = f"N+ area outside a well with no substrate tie in the cell (limit {LIMIT:.3f} um)"
        elif distance > LIMIT:
            message = f"N+ area {distance:.3f} um from the nearest substrate tie, limit {LIMIT:.3f} um"
        else:
            continue
        found.append(Finding(name, RULE, message, x, y, distance - LIMIT))
    return found
