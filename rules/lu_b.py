import math
import sys
import xml.etree.ElementTree as tree

import klayout.db as db

from kit import Undecided, kit_path, read_cell, rule_values

RULE = "LU.b"
CIRCLE_POINTS = 1024
LAYERS = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "cont": "Cont.drawing",
    "metal1": "Metal1.drawing",
}
NEEDED_FOR_TIES = ("psd", "cont", "metal1")


# KIT FILES
def kit_limit():
    values = rule_values()
    try:
        return float(values["LU_b"])
    except (KeyError, TypeError, ValueError) as problem:
        raise Undecided(f"no LU_b in the kit's rule values: {problem}")


def kit_layers():
    path = kit_path("sg13g2.lyp")
    try:
        properties = tree.parse(path).getroot().iter("properties")
    except (OSError, tree.ParseError) as problem:
        raise Undecided(f"cannot read the kit's layer file {path}: {problem}")
    sources = {}
    for entry in properties:
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name and source:
            sources[name] = source.split("@")[0]
    numbers = {}
    for key, name in LAYERS.items():
        if name not in sources:
            raise Undecided(f"the kit's layer file {path} does not name {name}")
        layer, datatype = sources[name].split("/")
        numbers[key] = (int(layer), int(datatype))
    return numbers


def shapes(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return None
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# DERIVED AREAS
def areas(layout, cell, numbers):
    drawn = {key: shapes(layout, cell, number) for key, number in numbers.items()}
    empty = db.Region()
    get = lambda key: drawn[key] if drawn[key] is not None else empty

    # Like the kit's deck, N+ is Activ that pSD does not cover. Magic writes no nSD on our
    # layouts, so Activ with nSD would find no N+ at all.
    substrate = get("nwell") + get("pwell_block")
    activ = get("activ")
    n_plus = (activ - get("psd") - get("nsd_block")) - substrate
    p_tap = (activ & get("psd")) - substrate

    # connected ties
    contacted = get("cont") & p_tap & get("metal1")
    ties = p_tap.interacting(contacted)

    absent = [LAYERS[key] for key in NEEDED_FOR_TIES if drawn[key] is None]
    return n_plus, ties, absent


# DISTANCE
def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def reach(ties, radius):
    # The sum of the ties with a disc, built as each edge swept by the radius and a disc on
    # each corner. KLayout's own minkowski_sum took 0.7 s a step with a disc this fine.
    region = ties.dup()
    if radius == 0:
        return region
    disc = circle(radius)
    pieces = []
    for edge in ties.edges().each():
        dx, dy = edge.dx(), edge.dy()
        length = math.hypot(dx, dy)
        if length == 0:
            continue
        nx, ny = -dy * radius / length, dx * radius / length
        pieces.append(db.Polygon([
            db.Point(round(edge.p1.x + nx), round(edge.p1.y + ny)),
            db.Point(round(edge.p2.x + nx), round(edge.p2.y + ny)),
            db.Point(round(edge.p2.x - nx), round(edge.p2.y - ny)),
            db.Point(round(edge.p1.x - nx), round(edge.p1.y - ny))]))
        pieces.append(disc.moved(edge.p1.x, edge.p1.y))
    region.insert(pieces)
    region.merge()
    return region


def beyond(area, ties, radius):
    return area - reach(ties, radius)


def largest_distance(area, ties, ceiling):
    # Distance in database units to within one unit, by bisection on the covered reach.
    low, high = 0, ceiling
    if beyond(area, ties, low).is_empty():
        return 0
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(area, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def ceiling_for(n_plus, ties):
    box = n_plus.bbox() + ties.bbox()
    return int(math.ceil(math.hypot(box.width(), box.height()))) + 2


# REPORT
def judge(path, cell_name):
    numbers = kit_layers()
    limit_um = kit_limit()
    layout, cell = read_cell(path, cell_name)
    unit = layout.dbu
    n_plus, ties, absent = areas(layout, cell, numbers)
    limit = round(limit_um / unit)

    if n_plus.is_empty():
        print(f"{RULE}: 0 violations in {cell_name}, no N+ Activ outside NWell, largest distance none")
        return 0
    if ties.is_empty():
        # A layout without pSD, Cont or Metal1 has no tie to find, which is the fault itself,
        # as in a cell whose guard ring was deleted.
        reason = "no connected substrate tie in the cell"
        if absent:
            reason += ", the layout holds no " + " and no ".join(absent)
        for area in n_plus.each():
            centre = area.bbox().center()
            print(f"{RULE} N+ Activ at ({centre.x * unit:.3f}, {centre.y * unit:.3f}) um: "
                  f"{reason}")
        noun = "violation" if n_plus.count() == 1 else "violations"
        print(f"{RULE}: {n_plus.count()} {noun} in {cell_name}, no connected substrate tie, largest distance none")
        return 1

    ceiling = ceiling_for(n_plus, ties)
    outside = beyond(n_plus, ties, limit)
    violations = 0
    for area in n_plus.each():
        part = db.Region(area) & outside
        if part.is_empty():
            continue
        violations += 1
        centre = part.bbox().center()
        distance = largest_distance(db.Region(area), ties, ceiling) * unit
        print(f"{RULE} N+ Activ at ({centre.x * unit:.3f}, {centre.y * unit:.3f}) um: "
              f"{part.area() * unit * unit:.6f} um2 beyond {limit_um:.3f} um of a tie, largest distance {distance:.3f} um")

    largest = largest_distance(n_plus, ties, ceiling) * unit
    noun = "violation" if violations == 1 else "violations"
    print(f"{RULE}: {violations} {noun} in {cell_name}, largest distance {largest:.3f} um, limit {limit_um:.3f} um")
    return 1 if violations else 0


def main(arguments):
    if len(arguments) != 2:
        print("usage: lu_b.py LAYOUT.gds TOPCELL", file=sys.stderr)
        return 2
    try:
        return judge(*arguments)
    except Undecided as problem:
        print(f"{RULE}: cannot judge, {problem}")
        return 2
    except Exception as problem:
        print(f"{RULE}: cannot judge, the check failed with {type(problem).__name__}: {problem}")
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
