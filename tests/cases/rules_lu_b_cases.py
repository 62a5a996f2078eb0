import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "rules"))
import lu_b

NUMBERS = lu_b.kit_layers()


# DRAWING
def box(cell, layout, key, x0, y0, x1, y1):
    index = layout.layer(*NUMBERS[key])
    cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))


def tie(cell, layout, x, y, metal=True):
    box(cell, layout, "activ", x, y, x + 1.0, y + 1.0)
    box(cell, layout, "psd", x - 0.1, y - 0.1, x + 1.1, y + 1.1)
    box(cell, layout, "cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)
    if metal:
        box(cell, layout, "metal1", x + 0.3, y + 0.3, x + 0.7, y + 0.7)


def n_plus(cell, layout, x0, x1, y0=0.2, y1=0.8):
    box(cell, layout, "activ", x0, y0, x1, y1)


def write(folder, name, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    draw(cell, layout)
    layout.write(os.path.join(folder, name + ".gds"))


# CASES
# The tie's right edge is at x = 1 um, and each N+ strip lies inside the tie's height, so its
# far end is the distance measured.
def at_limit(cell, layout):
    tie(cell, layout, 0, 0)
    n_plus(cell, layout, 19.0, 21.0)


def past_limit(cell, layout):
    tie(cell, layout, 0, 0)
    n_plus(cell, layout, 19.0, 21.005)


def partly_beyond(cell, layout):
    tie(cell, layout, 0, 0)
    n_plus(cell, layout, 2.0, 41.0)


def in_nwell(cell, layout):
    tie(cell, layout, 0, 0)
    n_plus(cell, layout, 5.0, 7.0)
    n_plus(cell, layout, 40.0, 42.0)
    box(cell, layout, "nwell", 39.0, -1.0, 43.0, 2.0)


def tie_in_nwell(cell, layout):
    tie(cell, layout, 0, 0)
    box(cell, layout, "nwell", -1.0, -1.0, 2.0, 2.0)
    n_plus(cell, layout, 5.0, 7.0)


def tie_without_metal(cell, layout):
    tie(cell, layout, 0, 0, metal=False)
    box(cell, layout, "metal1", 2.0, 0.3, 3.0, 0.7)
    n_plus(cell, layout, 5.0, 7.0)


def near_first(cell, layout):
    tie(cell, layout, 0, 0)
    n_plus(cell, layout, 5.0, 11.0)
    n_plus(cell, layout, 12.0, 16.0)


def far_first(cell, layout):
    tie(cell, layout, 0, 0)
    n_plus(cell, layout, 12.0, 16.0)
    n_plus(cell, layout, 5.0, 11.0)


def beyond_near_first(cell, layout):
    tie(cell, layout, 0, 0)
    n_plus(cell, layout, 22.0, 26.0)
    n_plus(cell, layout, 28.0, 31.0)


def beyond_far_first(cell, layout):
    tie(cell, layout, 0, 0)
    n_plus(cell, layout, 28.0, 31.0)
    n_plus(cell, layout, 22.0, 26.0)


def diagonal_inside(cell, layout):
    tie(cell, layout, 0, 0)
    box(cell, layout, "activ", 14.0, 14.0, 15.142, 15.142)


def diagonal_beyond(cell, layout):
    tie(cell, layout, 0, 0)
    box(cell, layout, "activ", 14.0, 14.0, 15.146, 15.146)


def no_psd_layer(cell, layout):
    n_plus(cell, layout, 5.0, 7.0)


def no_diffusion(cell, layout):
    box(cell, layout, "metal1", 0, 0, 50.0, 1.0)


CASES = {
    "lub_at_limit": at_limit,
    "lub_past_limit": past_limit,
    "lub_partly_beyond": partly_beyond,
    "lub_in_nwell": in_nwell,
    "lub_tie_in_nwell": tie_in_nwell,
    "lub_tie_without_metal": tie_without_metal,
    "lub_near_first": near_first,
    "lub_far_first": far_first,
    "lub_beyond_near_first": beyond_near_first,
    "lub_beyond_far_first": beyond_far_first,
    "lub_diagonal_inside": diagonal_inside,
    "lub_diagonal_beyond": diagonal_beyond,
    "lub_no_psd_layer": no_psd_layer,
    "lub_no_diffusion": no_diffusion,
}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, draw in CASES.items():
        write(folder, name, draw)
    with open(os.path.join(folder, "lub_garbled.gds"), "wb") as garbled:
        garbled.write(b"\x00\x06\x00\x02\x02\x58" + b"not a stream of records " * 8)


if __name__ == "__main__":
    main(sys.argv[1])
