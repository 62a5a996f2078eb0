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

empty = db.Layout()
empty.create_cell("no_metal")
empty.write(os.path.join(folder, "no_metal.gds"))

with open(os.path.join(folder, "garbled.gds"), "wb") as stream:
    stream.write(b"\x00\x06\x00\x02\x02\x58 this is not a stream file\n" * 4)

print(" ".join(list(CASES) + ["no_metal"]))
