# Latch-up, wide-metal and centroid rule measurements
import argparse
import heapq
import re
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

# Centroid labels, on a layer that neither the PDK's DRC nor Magic reads. Every listed cell
# carries "centroid CELL tolerance=T groups=N" (T in um), and every unit of group K of that cell
# carries "unit CELL/K MEMBER" at its gate centre. The summary must sit in the cell it names,
# because each placement of that cell is judged on its own.
CENTROID_TEXT = (63, 1)
CENTROID_SUMMARY = re.compile(r"centroid (\S+) tolerance=([0-9]+(?:\.[0-9]*)?) groups=([0-9]+)")
CENTROID_UNIT = re.compile(r"unit (\S+)/([0-9]+) (\S+)")
# Ignore float error far below one database unit, so a distance that prints as the tolerance passes
CENTROID_SLACK = 1e-9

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


def placement(layout, top, path, name):
    """Transformation of the placement of cell name that holds a label, or None outside it."""
    if top.name == name:
        return db.ICplxTrans()
    trans = db.ICplxTrans()
    for element in path:
        trans = trans * element.specific_cplx_trans()
        if layout.cell(element.cell_inst().cell_index).name == name:
            return trans
    return None


def read_centroid_labels(layout, top):
    summaries = {}         # (cell, placement) -> (tolerance, group count)
    units = {}             # (cell, placement) -> group -> member -> unit positions
    index = layout.find_layer(*CENTROID_TEXT)
    if index is None:
        return summaries, units
    shapes = top.begin_shapes_rec(index)
    shapes.shape_flags = db.Shapes.STexts
    while not shapes.at_end():
        text = shapes.trans() * shapes.shape().text
        holder = layout.cell(shapes.cell_index()).name
        summary = CENTROID_SUMMARY.fullmatch(text.string)
        unit = CENTROID_UNIT.fullmatch(text.string)

        if summary:
            name, tolerance, count = summary.group(1), float(summary.group(2)), int(summary.group(3))
            if tolerance <= 0:
                raise Unrunnable(f"centroid tolerance of {name} is {tolerance}, not positive")
            key = (name, placement(layout, top, shapes.path(), name))
            if key in summaries:
                raise Unrunnable(f"two centroid summary labels for {name} in one placement")
            summaries[key] = (tolerance, count)
        elif unit:
            name, group, member = unit.group(1), int(unit.group(2)), unit.group(3)
            key = (name, placement(layout, top, shapes.path(), name))
            members = units.setdefault(key, {}).setdefault(group, {})
            members.setdefault(member, []).append(text.position())
        else:
            raise Unrunnable(f"cannot parse label '{text.string}' on layer "
                             f"{CENTROID_TEXT[0]}/{CENTROID_TEXT[1]} in {holder}")
        shapes.next()
    return summaries, units


def member_distances(members, dbu):
    """Distance of each member's mean unit position from the mean of all units, in um."""
    points = {member: numpy.array([(p.x, p.y) for p in positions], float) for member, positions in members.items()}
    centre = numpy.concatenate(list(points.values())).mean(axis=0)
    return {member: float(numpy.hypot(*(unit.mean(axis=0) - centre))) * dbu for member, unit in points.items()}


def measure_centroid(layout, top):
    summaries, units = read_centroid_labels(layout, top)
    if not summaries:
        raise Unrunnable(f"no centroid summary label on layer {CENTROID_TEXT[0]}/{CENTROID_TEXT[1]}")

    # Check the labels against each summary
    for (name, trans), groups in units.items():
        if (name, trans) not in summaries:
            raise Unrunnable(f"unit labels for {name}/{min(groups)} but no centroid summary label in {name}")
    for (name, trans), (tolerance, count) in summaries.items():
        groups = units.get((name, trans), {})
        if sorted(groups) != list(range(1, count + 1)):
            found = ", ".join(str(group) for group in sorted(groups)) or "none"
            raise Unrunnable(f"{name} lists {count} matched groups, unit labels found for groups {found}")
        for group, members in groups.items():
            if len(members) < 2:
                raise Unrunnable(f"matched group {name}/{group} has only {len(members)} member")

    # Judge each group, naming the placement when a cell is placed more than once
    placed = {}
    for name, trans in summaries:
        placed[name] = placed.get(name, 0) + 1
    violations = 0
    worst = None
    for key in sorted(summaries, key=lambda key: (key[0], str(key[1]))):
        name, trans = key
        tolerance, count = summaries[key]
        where = ""
        if placed[name] > 1 and trans is not None:
            where = f" at ({trans.disp.x * layout.dbu:.3f}, {trans.disp.y * layout.dbu:.3f})"
        if count == 0:
            print(f"centroid {name}{where}: no matched group")
            continue
        for group in range(1, count + 1):
            distances = member_distances(units[key][group], layout.dbu)
            member = max(sorted(distances), key=distances.get)
            distance = distances[member]
            print(f"centroid {name}/{group}{where} worst {distance:.3f} um ({member}) (max {tolerance:.3f})")
            violations += distance > tolerance + CENTROID_SLACK
            if worst is None or distance / tolerance > worst[0] / worst[1]:
                worst = (distance, tolerance)

    if worst is None:
        print(f"centroid no matched group, {violations} violations")
    else:
        print(f"centroid worst {worst[0]:.3f} um (max {worst[1]:.3f}), {violations} violations")
    return violations


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b, the wide-metal spacing rules and the matched-group centroids on a GDS.")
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
        violations += measure_centroid(layout, cell)
    except Unrunnable as error:
        print(f"rules: FAIL, {error}")
        return 2
    print(f"rules: {'FAIL' if violations else 'PASS'}, {violations} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
