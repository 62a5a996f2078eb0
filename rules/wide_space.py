import bisect
import math
import sys

import klayout.db as db

from kit import Undecided, kit_path, read_cell, rule_values

# The kit spells a rule M1_e in its values file and M1.e in its deck and reports. Metal2 to
# Metal5 share the Mn values and are reported per layer, M2.e to M5.e, as the deck does.
CHECKS = [
    ("Metal1", "M1.e", "M1_e"),
    ("Metal1", "M1.f", "M1_f"),
    ("Metal2", "M2.e", "Mn_e"),
    ("Metal2", "M2.f", "Mn_f"),
    ("Metal3", "M3.e", "Mn_e"),
    ("Metal3", "M3.f", "Mn_f"),
    ("Metal4", "M4.e", "Mn_e"),
    ("Metal4", "M4.f", "Mn_f"),
    ("Metal5", "M5.e", "Mn_e"),
    ("Metal5", "M5.f", "Mn_f"),
    ("TopMetal2", "TM2.bR", "TM2_bR"),
]

DIAGONAL = ("p", "n")

# Sizing snaps each corner to the grid. At 1 nm it loses a 45-degree line up to 1.3 nm wider than
# the threshold, and so does the kit's deck. We size polygons with 45-degree edges on a grid FINE
# times finer, and SLACK fine units cover the snapping that remains there.
FINE = 1000
SLACK = 4


# KIT FILES
def drawing_layers(path):
    layers = {}
    with open(path) as stream:
        for line in stream:
            fields = line.split()
            if len(fields) != 4 or fields[0].startswith("#"):
                continue
            name, purposes, number, datatype = fields
            if "NET" in purposes.split(",") and name not in layers:
                layers[name] = (int(number), int(datatype))
    return layers


# EDGES
# A merged polygon's edges run with the metal on their right, so the direction of an edge
# tells which side is space. Each edge becomes (axis, facing, position, low, high), where
# facing is +1 when the space lies towards larger positions. Edges on the axes lie on axis x or
# y. A 45-degree edge lies on axis p when it rises to the right and on axis n when it falls, at
# position x - y or x + y, running along x + y or x - y. Both of these are sqrt(2) times the
# distance they measure, so positions and runs on the diagonal axes stay whole numbers.
def across(axis, x, y):
    return {"x": x, "y": y, "p": x - y, "n": x + y}[axis]


def along(axis, x, y):
    return {"x": y, "y": x, "p": x + y, "n": x - y}[axis]


def facing_edge(edge):
    dx, dy = edge.dx(), edge.dy()
    if dx == 0:
        axis, facing = "x", -1 if dy > 0 else 1
    elif dy == 0:
        axis, facing = "y", 1 if dx > 0 else -1
    elif dx == dy:
        axis, facing = "p", -1 if dx > 0 else 1
    elif dx == -dy:
        axis, facing = "n", 1 if dx > 0 else -1
    else:
        return None
    low, high = sorted((along(axis, edge.x1, edge.y1), along(axis, edge.x2, edge.y2)))
    return axis, facing, across(axis, edge.x1, edge.y1), low, high


def facing_edges(region):
    edges = []
    for polygon in region.each():
        for edge in polygon.each_edge():
            if edge.is_degenerate():
                continue
            facing = facing_edge(edge)
            if facing is None:
                return None
            edges.append(facing)
    return edges


def has_diagonal(polygon):
    return any(edge.dx() != 0 and edge.dy() != 0 for edge in polygon.each_edge())


# On the diagonal axes a distance d spans d * sqrt(2) units, never a whole number. A position
# nearer than reach is closer than the space, and a run above run_limit is longer than the run.
def reach(axis, space):
    return math.isqrt(2 * space * space - 1) + 1 if axis in DIAGONAL else space


def run_limit(axis, run):
    return math.isqrt(2 * run * run) if axis in DIAGONAL else run


def distance(axis, units):
    return units / math.sqrt(2) if axis in DIAGONAL else units


def overlap(low, high, other_low, other_high):
    return max(low, other_low), min(high, other_high)


# The wide part's boundary runs partly along the metal's own edge, where it faces space, and
# partly across the metal, where the wide part gives way to a narrow one. Only the first faces
# a space, so each wide edge is cut down to where it lies on a metal edge facing the same way.
def outer_parts(wide_edges, metal_edges):
    lines = {}
    for axis, facing, position, low, high in metal_edges:
        lines.setdefault((axis, facing, position), []).append((low, high))
    parts = []
    for axis, facing, position, low, high in wide_edges:
        for metal_low, metal_high in lines.get((axis, facing, position), []):
            part_low, part_high = overlap(low, high, metal_low, metal_high)
            if part_high > part_low:
                parts.append((axis, facing, position, part_low, part_high))
    return parts


# MEASUREMENT
def wide_part(metal, width):
    half = width // 2
    return (metal.sized(-half, -half, 2).sized(half, half, 2) & metal).merged()


def scaled(edge, grid):
    axis, facing, position, low, high = edge
    return axis, facing, position * grid, low * grid, high * grid


# A polygon with 45-degree edges is sized on the fine grid around its own centre, which keeps
# its coordinates in range. Its wide part, grown by SLACK, reaches over the polygon's edges
# wherever they face a space from the wide part, and those parts are its outer parts.
def diagonal_outer_parts(polygon, width):
    box = polygon.bbox()
    if max(box.width(), box.height()) >= 2**31 // FINE:
        raise Undecided("a polygon with 45-degree edges is too large for the fine grid")
    centre = box.center()
    fine = db.ICplxTrans(FINE, 0, False, 0, 0) * db.ICplxTrans(1, 0, False, -centre.x, -centre.y)
    half = width * FINE // 2
    wide = db.Region(polygon.transformed(fine)).sized(-half, -half, 2).sized(half + SLACK, half + SLACK, 2)
    parts = []
    for edge in polygon.each_edge():
        if edge.is_degenerate():
            continue
        axis, facing, position, low, high = facing_edge(edge)
        offset = along(axis, centre.x, centre.y) * FINE
        for piece in (db.Edges([edge.transformed(fine)]) & wide).each():
            ends = sorted((along(axis, piece.x1, piece.y1), along(axis, piece.x2, piece.y2)))
            part_low = max(low * FINE, ends[0] + offset)
            part_high = min(high * FINE, ends[1] + offset)
            if part_high > part_low:
                parts.append((axis, facing, position * FINE, part_low, part_high))
    return parts


# The nearest widths that a 45-degree line with corners on the grid can have are n / sqrt(2)
# for a whole n on either side of the threshold. The fine grid has to tell both from it.
def resolved(width):
    below = math.isqrt(2 * width * width)
    margin = min(width - below / math.sqrt(2), (below + 1) / math.sqrt(2) - width)
    return margin * FINE > SLACK


def violations(metal, metal_edges, width, space, run, grid):
    diagonal = [polygon for polygon in metal.each() if has_diagonal(polygon)]
    manhattan = db.Region([polygon for polygon in metal.each() if not has_diagonal(polygon)])
    wide_edges = facing_edges(wide_part(manhattan, width))
    parts = [scaled(part, grid) for part in outer_parts(wide_edges, facing_edges(manhattan))]
    for polygon in diagonal:
        parts += diagonal_outer_parts(polygon, width)
    if not parts:
        return []
    space, run = space * grid, run * grid
    by_side = {}
    for edge in metal_edges:
        axis, facing, position, low, high = scaled(edge, grid)
        by_side.setdefault((axis, facing), []).append((position, low, high))
    for side in by_side.values():
        side.sort()
    found = set()
    for axis, facing, position, low, high in parts:
        side = by_side.get((axis, -facing), [])
        positions = [entry[0] for entry in side]
        limit = reach(axis, space)
        if facing > 0:
            first = bisect.bisect_right(positions, position)
            last = bisect.bisect_left(positions, position + limit)
        else:
            first = bisect.bisect_right(positions, position - limit)
            last = bisect.bisect_left(positions, position)
        for other, other_low, other_high in side[first:last]:
            run_low, run_high = overlap(low, high, other_low, other_high)
            if run_high - run_low > run_limit(axis, run):
                near, far = sorted((position, other))
                found.add((axis, near, far, run_low, run_high))
    return sorted(found)


def location(axis, near, far, run_low, run_high, unit):
    middle = (near + far) / 2
    centre = (run_low + run_high) / 2
    x, y = {"x": (middle, centre), "y": (centre, middle),
            "p": ((middle + centre) / 2, (centre - middle) / 2), "n": ((middle + centre) / 2, (middle - centre) / 2)}[axis]
    return x * unit, y * unit


# ARGUMENTS
def in_units(values, key, unit):
    if key not in values:
        raise Undecided(f"no value {key} in the kit's rule values")
    return int(round(float(values[key]) / unit))


# CHECKS
def judge(gds, cell_name):
    layers = drawing_layers(kit_path("sg13g2.map"))
    values = rule_values()
    layout, cell = read_cell(gds, cell_name)
    unit = layout.dbu
    count = 0
    checked = 0
    for layer_name, rule, key in CHECKS:
        if layer_name not in layers:
            raise Undecided(f"no drawing layer {layer_name} in the kit's layer map")
        space, width, run = (in_units(values, name, unit) for name in (key, key + "_w", key + "_cr"))
        if width % 2:
            raise Undecided(f"{rule} width {width} database units cannot be halved on the grid")
        index = layout.find_layer(*layers[layer_name])
        if index is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(index)).merged()
        if metal.is_empty():
            continue
        checked += 1
        metal_edges = facing_edges(metal)
        if metal_edges is None:
            raise Undecided(f"{layer_name} of {cell_name} has an edge neither on the axes nor at 45 degrees to them, "
                            f"we measure those only")
        grid = FINE if any(edge[0] in DIAGONAL for edge in metal_edges) else 1
        if grid > 1 and not resolved(width):
            raise Undecided(f"{rule} width {width * unit:.3f} um lies too close to the width of a 45-degree line on the grid")
        for axis, near, far, run_low, run_high in violations(metal, metal_edges, width, space, run, grid):
            x, y = location(axis, near, far, run_low, run_high, unit / grid)
            gap = distance(axis, far - near) * unit / grid
            length = distance(axis, run_high - run_low) * unit / grid
            digits = 4 if axis in DIAGONAL else 3
            print(f"{rule} {layer_name} at ({x:.3f}, {y:.3f}) um: space {gap:.{digits}f} um, "
                  f"run {length:.{digits}f} um, limit {space * unit:.3f} um "
                  f"beside a line wider than {width * unit:.3f} um over a run above {run * unit:.3f} um")
            count += 1

    if checked == 0:
        raise Undecided(f"{cell_name} has no shape on Metal1 to Metal5 or TopMetal2")
    print(f"wide_space: {cell_name}, {count} violation{'' if count == 1 else 's'}")
    return 1 if count else 0


def main(arguments):
    if len(arguments) != 2:
        print("usage: wide_space.py LAYOUT.gds CELL")
        return 2
    try:
        return judge(*arguments)
    except Undecided as problem:
        print(f"wide_space: cannot judge, {problem}")
        return 2
    except Exception as problem:
        print(f"wide_space: cannot judge, the check failed with {type(problem).__name__}: {problem}")
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
