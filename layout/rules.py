# Latch-up and wide-metal rule measurements
import argparse
import heapq
import sys

import klayout.db as db
import numpy

# SG13G2 layers (layer map and DRC deck of the PDK)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_LIMIT = 20.0
LU_B_TOLERANCE = 0.005

# rule, layers, minimum space, line wider than, parallel run above (um)
SPACING_RULES = [
    ("M1.e", ["Metal1"], 0.22, 0.3, 1.0),
    ("M1.f", ["Metal1"], 0.6, 10.0, 10.0),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.24, 0.39, 1.0),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.6, 10.0, 10.0),
    ("TM2.bR", ["TopMetal2"], 5.0, 5.0, 50.0),
]


class Unrunnable(Exception):
    pass


class Ties:
    """Distances to the substrate ties, in database units."""

    def __init__(self, region):
        begins, ends, starts = [], [], []
        for piece in region.decompose_convex_to_region().each():
            points = numpy.array([(p.x, p.y) for p in piece.each_point_hull()], float)
            starts.append(sum(len(b) for b in begins))
            begins.append(points)
            ends.append(numpy.roll(points, -1, axis=0))
        self.count = len(starts)
        if self.count:
            self.begin = numpy.concatenate(begins)
            self.direction = numpy.concatenate(ends) - self.begin
            self.length2 = (self.direction ** 2).sum(axis=1)
            self.starts = numpy.array(starts)

    def piece_distances(self, points):
        # Distance to the boundary of each convex piece. It equals the distance to the
        # tie for every point outside the ties, and overstates it only inside one.
        relative = points[:, None, :] - self.begin[None, :, :]
        along = (relative * self.direction).sum(axis=2) / self.length2
        foot = numpy.clip(along, 0.0, 1.0)[:, :, None] * self.direction
        segment = numpy.hypot(*(relative - foot).transpose(2, 0, 1))
        return numpy.minimum.reduceat(segment, self.starts, axis=1)

    def nearest(self, points):
        return self.piece_distances(points).min(axis=1)

    def upper_bound(self, box):
        # Bound the farthest point of a box: the distance to one convex piece is a
        # convex function, so its maximum over the box sits on a corner.
        corners = numpy.array([(box.left, box.bottom), (box.left, box.top),
                               (box.right, box.bottom), (box.right, box.top)], float)
        return self.piece_distances(corners).max(axis=0).min()


def polygon_points(region):
    points = [(p.x, p.y) for polygon in region.each()
              for contour in [polygon.each_point_hull()] + [polygon.each_point_hole(h) for h in range(polygon.holes())]
              for p in contour]
    return numpy.array(points, float)


def halves(box):
    if box.width() >= box.height():
        middle = (box.left + box.right) // 2
        return [db.Box(box.left, box.bottom, middle, box.top), db.Box(middle, box.bottom, box.right, box.top)]
    middle = (box.bottom + box.top) // 2
    return [db.Box(box.left, box.bottom, box.right, middle), db.Box(box.left, middle, box.right, box.top)]


def farthest_distance(area, ties, tolerance):
    """Largest distance from any point of one N+ polygon to its nearest tie (branch and bound)."""
    region = db.Region(area)
    lower = ties.nearest(polygon_points(region)).max()
    queue = [(-ties.upper_bound(area.bbox()), area.bbox())]
    while queue:
        upper, box = heapq.heappop(queue)
        if -upper <= lower + tolerance or (box.width() < 2 and box.height() < 2):
            break
        for half in halves(box):
            piece = region & db.Region(half)
            if piece.is_empty():
                continue
            lower = max(lower, ties.nearest(polygon_points(piece)).max())
            bound = ties.upper_bound(piece.bbox())
            if bound > lower + tolerance:
                heapq.heappush(queue, (-bound, piece.bbox()))
    return lower


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Unrunnable(f"cannot read {path}: {error}")
    if top_name:
        if not layout.has_cell(top_name):
            raise Unrunnable(f"no cell {top_name} in {path}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unrunnable(f"{path} has {len(tops)} top cells, name one")
    return layout, tops[0]


def measure_latchup(layout, layer):
    # Keep the gate area in N+, as the PDK's own LU.b does
    wells = layer(NWELL) + layer(PWELL_BLOCK)
    activ = layer(ACTIV)
    nplus = activ - layer(PSD) - layer(NSD_BLOCK) - wells
    ties = (activ & layer(PSD)) - wells
    if nplus.is_empty():
        raise Unrunnable("no N+ active outside NWell to judge for LU.b")
    print(f"LU.b: {nplus.count()} N+ areas, {ties.count()} substrate ties")

    # Measure each N+ area from every point. The PDK's deck flags only areas with no
    # tie near any part of them, so it passes an area whose far end is out of reach.
    tie_set = Ties(ties)
    if not tie_set.count:
        print(f"LU.b worst inf um (no substrate tie), {nplus.count()} violations")
        return nplus.count()
    tolerance = LU_B_TOLERANCE / layout.dbu
    distances = [farthest_distance(area, tie_set, tolerance) * layout.dbu for area in nplus.each()]
    violations = sum(distance > LU_B_LIMIT for distance in distances)
    print(f"LU.b worst {max(distances):.2f} um (max {LU_B_LIMIT:.2f}), {violations} violations")
    return violations


def measure_spacing(layout, layer):
    dbu = layout.dbu
    total = 0
    for rule, names, space, width, run in SPACING_RULES:
        for name in names:
            metal = layer(METALS[name])
            line = metal - layer(IND) if rule == "TM2.bR" else metal
            half = round(width / 2 / dbu)
            wide = line.sized(-half).sized(half)

            # Search beyond the rule so the smallest space is printed even when it passes
            search = 2 * space
            pairs = metal.separation_check(wide, round(search / dbu), False, db.Region.Projection,
                                           None, round(run / dbu) + 1, None)
            spaces = [pair.distance() * dbu for pair in pairs.each()]
            below = pairs.with_distance(0, round(space / dbu), False)
            violations = below.polygons().merged().count()
            total += violations
            if spaces:
                figure = f"worst {min(spaces):.3f} um"
            else:
                figure = f"no space under {search:.3f} um beside a wide line"
            print(f"{rule} {name} {figure} (min {space:.3f}), {violations} violations")
    return total


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", help="top cell (default: the only top cell)")
    options = parser.parse_args(arguments)

    try:
        layout, cell = load(options.gds, options.top)
        print(f"rules: {options.gds}, top cell {cell.name}")

        def layer(number):
            index = layout.find_layer(*number)
            if index is None:
                return db.Region()
            return db.Region(cell.begin_shapes_rec(index))

        violations = measure_latchup(layout, layer) + measure_spacing(layout, layer)
    except Unrunnable as error:
        print(f"rules: FAIL, {error}")
        return 2
    print(f"rules: {'FAIL' if violations else 'PASS'}, {violations} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
