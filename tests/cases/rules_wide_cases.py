import os
import sys

import klayout.db as db

# Each case is two lines side by side on one metal, the first line from x = 0 and the second
# beyond the space. A line is (width, run), both lines start at y = 0, so the parallel run is
# the shorter length. Sizes in um.
CASES = {
    "m1_space_220": ("Metal1", (0.5, 2.0), 0.22, (0.2, 2.0)),
    "m1_space_215": ("Metal1", (0.5, 2.0), 0.215, (0.2, 2.0)),
    "m1_width_300": ("Metal1", (0.3, 2.0), 0.2, (0.2, 2.0)),
    "m1_width_305": ("Metal1", (0.305, 2.0), 0.2, (0.2, 2.0)),
    "m1_run_1000": ("Metal1", (0.5, 1.0), 0.2, (0.2, 1.0)),
    "m1_run_1005": ("Metal1", (0.5, 1.005), 0.2, (0.2, 1.005)),
    "m1_wider_left": ("Metal1", (0.305, 2.0), 0.2, (0.2, 2.0)),
    "m1_wider_right": ("Metal1", (0.2, 2.0), 0.2, (0.305, 2.0)),
    "m1_both_wide": ("Metal1", (0.5, 2.0), 0.2, (0.5, 2.0)),
    "m1_narrow_left": ("Metal1", (0.3, 2.0), 0.2, (0.2, 2.0)),
    "m1_narrow_right": ("Metal1", (0.2, 2.0), 0.2, (0.3, 2.0)),
    "m1_very_wide_10000": ("Metal1", (10.0, 20.0), 0.5, (0.5, 20.0)),
    "m1_very_wide_10005": ("Metal1", (10.005, 20.0), 0.5, (0.5, 20.0)),
    "m1_very_wide_right": ("Metal1", (0.5, 20.0), 0.5, (10.005, 20.0)),
    "m1_very_run_10000": ("Metal1", (12.0, 10.0), 0.5, (0.5, 10.0)),
    "m1_very_run_10005": ("Metal1", (12.0, 10.005), 0.5, (0.5, 10.005)),
    "m1_very_space_600": ("Metal1", (12.0, 20.0), 0.6, (0.5, 20.0)),
    "m1_very_space_595": ("Metal1", (12.0, 20.0), 0.595, (0.5, 20.0)),
    "m2_space_240": ("Metal2", (0.5, 2.0), 0.24, (0.2, 2.0)),
    "m2_space_235": ("Metal2", (0.5, 2.0), 0.235, (0.2, 2.0)),
    "m2_width_390": ("Metal2", (0.39, 2.0), 0.22, (0.2, 2.0)),
    "m2_width_395": ("Metal2", (0.395, 2.0), 0.22, (0.2, 2.0)),
    "m2_run_1000": ("Metal2", (0.5, 1.0), 0.22, (0.2, 1.0)),
    "m2_run_1005": ("Metal2", (0.5, 1.005), 0.22, (0.2, 1.005)),
    "m5_space_240": ("Metal5", (0.5, 2.0), 0.24, (0.2, 2.0)),
    "m5_space_235": ("Metal5", (0.5, 2.0), 0.235, (0.2, 2.0)),
    "m5_width_390": ("Metal5", (0.39, 2.0), 0.22, (0.2, 2.0)),
    "m5_width_395": ("Metal5", (0.395, 2.0), 0.22, (0.2, 2.0)),
    "m5_wider_right": ("Metal5", (0.2, 2.0), 0.22, (0.395, 2.0)),
    "m5_very_wide_10000": ("Metal5", (10.0, 20.0), 0.5, (0.5, 20.0)),
    "m5_very_wide_10005": ("Metal5", (10.005, 20.0), 0.5, (0.5, 20.0)),
    "tm2_space_5000": ("TopMetal2", (6.0, 60.0), 5.0, (2.0, 60.0)),
    "tm2_space_4995": ("TopMetal2", (6.0, 60.0), 4.995, (2.0, 60.0)),
    "tm2_width_5000": ("TopMetal2", (5.0, 60.0), 4.0, (2.0, 60.0)),
    "tm2_width_5005": ("TopMetal2", (5.005, 60.0), 4.0, (2.0, 60.0)),
    "tm2_wider_right": ("TopMetal2", (2.0, 60.0), 4.0, (5.005, 60.0)),
    "tm2_run_50000": ("TopMetal2", (6.0, 50.0), 4.0, (2.0, 50.0)),
    "tm2_run_50005": ("TopMetal2", (6.0, 50.005), 4.0, (2.0, 50.005)),
}

# Each 45-degree case is two lines that rise to the right at 45 degrees. A line is (across, rise,
# lift), the first from x = 0 and the second beyond the space, each moved up its slope by lift.
# Across and the space are taken along x and everything is in nm, so every corner lies on the
# 1 nm grid. Measured at right angles to the lines, a width or space is the figure along x over
# sqrt(2), and a run is the second line's rise times sqrt(2) while it lies beside the first.
# Names give that figure in tenths of a nm, rounded down, and doc/rules.md lists each case.
DIAGONAL_CASES = {
    "m1_diagonal_space_2100": ("Metal1", (707, 2000, 0), 297, (410, 2000, 0)),
    "m1_diagonal_space_2298": ("Metal1", (707, 2000, 0), 325, (410, 2000, 0)),
    "m1_diagonal_space_2199": ("Metal1", (707, 2000, 0), 311, (410, 2000, 0)),
    "m1_diagonal_space_2206": ("Metal1", (707, 2000, 0), 312, (410, 2000, 0)),
    "m1_diagonal_width_2998": ("Metal1", (424, 2000, 0), 283, (410, 2000, 0)),
    "m1_diagonal_width_3005": ("Metal1", (425, 2000, 0), 283, (410, 2000, 0)),
    "m1_diagonal_run_9998": ("Metal1", (707, 3000, 0), 283, (410, 707, 1000)),
    "m1_diagonal_run_10012": ("Metal1", (707, 3000, 0), 283, (410, 708, 1000)),
    "m2_diagonal_space_2347": ("Metal2", (707, 2000, 0), 332, (410, 2000, 0)),
    "m2_diagonal_space_2453": ("Metal2", (707, 2000, 0), 347, (410, 2000, 0)),
    "m2_diagonal_space_2397": ("Metal2", (707, 2000, 0), 339, (410, 2000, 0)),
    "m2_diagonal_space_2404": ("Metal2", (707, 2000, 0), 340, (410, 2000, 0)),
    "m2_diagonal_width_3896": ("Metal2", (551, 2000, 0), 311, (410, 2000, 0)),
    "m2_diagonal_width_3903": ("Metal2", (552, 2000, 0), 311, (410, 2000, 0)),
}


def drawing_layers(path):
    layers = {}
    with open(path) as stream:
        for line in stream:
            fields = line.split()
            if len(fields) == 4 and not fields[0].startswith("#") and "NET" in fields[1].split(","):
                layers.setdefault(fields[0], (int(fields[2]), int(fields[3])))
    return layers


def draw(path, name, layer, first, space, second):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    index = layout.layer(*layer)
    width, run = first
    cell.shapes(index).insert(db.DBox(0, 0, width, run))
    other_width, other_run = second
    cell.shapes(index).insert(db.DBox(width + space, 0, width + space + other_width, other_run))
    layout.write(path)


# The line's long edges lie on x - y = start and x - y = start + across, and lift moves it up
# along them. Each end steps once along y and once along x, as an acute corner would fail the
# kit's width rules M1.a and Mn.a.
def diagonal_line(start, across, rise, lift):
    step = across // 2
    corners = [(step, step), (step, 0), (across, 0), (across + rise, rise), (across + rise, rise + across - step),
               (rise + across - step, rise + across - step)]
    return db.Polygon([db.Point(start + lift + x, lift + y) for x, y in corners])


def draw_diagonal(path, name, layer, first, space, second):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    index = layout.layer(*layer)
    cell.shapes(index).insert(diagonal_line(0, *first))
    cell.shapes(index).insert(diagonal_line(first[0] + space, *second))
    layout.write(path)


# A 0.5 um wide Metal1 line on the axes, and a 45-degree line whose lower end starts 0.2 um from
# its side, at x = 0.7 um, and then leaves it, so the two lines run parallel nowhere.
def draw_leaving(path, name, layer):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.Box(0, 0, 500, 2000))
    cell.shapes(index).insert(diagonal_line(23, 354, 1500, 500))
    layout.write(path)


# A Metal1 line whose long edges rise at 30 degrees, 1732 nm along x for 1000 nm up.
def draw_angle_30(path, name, layer):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*layer)).insert(db.Polygon([db.Point(0, 0), db.Point(1732, 1000), db.Point(2232, 1000),
                                                         db.Point(500, 0)]))
    layout.write(path)


# ARGUMENTS
if len(sys.argv) != 2:
    sys.exit("usage: rules_wide_cases.py FOLDER")
folder = sys.argv[1]
os.makedirs(folder, exist_ok=True)
map_path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.map")
layers = drawing_layers(map_path)

# DRAW
for name, (layer_name, first, space, second) in CASES.items():
    draw(os.path.join(folder, f"{name}.gds"), name, layers[layer_name], first, space, second)

for name, (layer_name, first, space, second) in DIAGONAL_CASES.items():
    draw_diagonal(os.path.join(folder, f"{name}.gds"), name, layers[layer_name], first, space, second)

draw_leaving(os.path.join(folder, "m1_diagonal_leaving.gds"), "m1_diagonal_leaving", layers["Metal1"])
draw_angle_30(os.path.join(folder, "m1_angle_30.gds"), "m1_angle_30", layers["Metal1"])

empty = db.Layout()
empty.create_cell("no_metal")
empty.write(os.path.join(folder, "no_metal.gds"))

with open(os.path.join(folder, "garbled.gds"), "wb") as stream:
    stream.write(b"\x00\x06\x00\x02\x02\x58 this is not a stream file\n" * 4)

print(" ".join(list(CASES) + list(DIAGONAL_CASES) + ["m1_diagonal_leaving", "m1_angle_30", "no_metal"]))
