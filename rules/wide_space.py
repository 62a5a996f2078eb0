import bisect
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
# facing is +1 when the space lies towards larger coordinates.
def facing_edges(region):
    edges = []
    for polygon in region.each():
        for edge in polygon.each_edge():
            if edge.dx() == 0 and edge.dy() != 0:
                facing = -1 if edge.dy() > 0 else 1
                edges.append(("x", facing, edge.x1, min(edge.y1, edge.y2), max(edge.y1, edge.y2)))
            elif edge.dy() == 0 and edge.dx() != 0:
                facing = 1 if edge.dx() > 0 else -1
                edges.append(("y", facing, edge.y1, min(edge.x1, edge.x2), max(edge.x1, edge.x2)))
            elif edge.dx() != 0:
                return None
    return edges


def overlap(low, high, other_low, other_high):
    return max(low, other_low), min(high, other_high)


# The wide part's boundary runs partly along the metal's own edge, where it faces space, and
# partly across the metal, where the wide part gives way to a narrow one. Only the first faces
# a space, so each wide edge is cut down to where it lies on a metal edge facing the same way.
def outer_parts(wide_edges, metal_edges):
    along = {}
    for axis, facing, position, low, high in metal_edges:
        along.setdefault((axis, facing, position), []).append((low, high))
    parts = []
    for axis, facing, position, low, high in wide_edges:
        for metal_low, metal_high in along.get((axis, facing, position), []):
            part_low, part_high = overlap(low, high, metal_low, metal_high)
            if part_high > part_low:
                parts.append((axis, facing, position, part_low, part_high))
    return parts


# MEASUREMENT
def wide_part(metal, width):
    half = width // 2
    return (metal.sized(-half, -half, 2).sized(half, half, 2) & metal).merged()


def violations(metal, metal_edges, width, space, run):
    wide = wide_part(metal, width)
    if wide.is_empty():
        return []
    wide_edges = facing_edges(wide)
    by_side = {}
    for axis, facing, position, low, high in metal_edges:
        by_side.setdefault((axis, facing), []).append((position, low, high))
    for side in by_side.values():
        side.sort()
    found = set()
    for axis, facing, position, low, high in outer_parts(wide_edges, metal_edges):
        side = by_side.get((axis, -facing), [])
        positions = [entry[0] for entry in side]
        if facing > 0:
            first = bisect.bisect_right(positions, position)
            last = bisect.bisect_left(positions, position + space)
        else:
            first = bisect.bisect_right(positions, position - space)
            last = bisect.bisect_left(positions, position)
        for other, other_low, other_high in side[first:last]:
            run_low, run_high = overlap(low, high, other_low, other_high)
            if run_high - run_low > run:
                near, far = sorted((position, other))
                found.add((axis, near, far, run_low, run_high))
    return sorted(found)


def location(axis, near, far, run_low, run_high, unit):
    across = (near + far) / 2 * unit
    along = (run_low + run_high) / 2 * unit
    return (across, along) if axis == "x" else (along, across)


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
            raise Undecided(f"{layer_name} of {cell_name} has an edge off the axes, we measure Manhattan lines only")
        for axis, near, far, run_low, run_high in violations(metal, metal_edges, width, space, run):
            x, y = location(axis, near, far, run_low, run_high, unit)
            print(f"{rule} {layer_name} at ({x:.3f}, {y:.3f}) um: space {(far - near) * unit:.3f} um, "
                  f"run {(run_high - run_low) * unit:.3f} um, limit {space * unit:.3f} um "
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
